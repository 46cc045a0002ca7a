.subckt saverect_lsn RFP RFN VSS

* LOW-SIDE PAIR
* W 200u in 10u fingers, so Ron about 12 ohm at Vgs 1.8 V from the opposite RF pin
XMN_A RFP RFN VSS VSS sg13_hv_nmos w=200u l=0.45u ng=20
XMN_B RFN RFP VSS VSS sg13_hv_nmos w=200u l=0.45u ng=20

.ends saverect_lsn
