.subckt saverect_hsw RF DCOUT G NW

* HIGH-SIDE SWITCH
* W 460u in 10u fingers, so Ron about 20 ohm at Vsg 1.8 V with about 1 pF of gate
XM1 RF G DCOUT NW sg13_hv_pmos w=460u l=0.45u ng=46

.ends saverect_hsw
