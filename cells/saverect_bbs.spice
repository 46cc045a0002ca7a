.subckt saverect_bbs RF DCOUT NW

* WELL SELECTOR
* W 10u lifts the well within 2 ns while the well sees only junction current
XMP_RF RF DCOUT NW NW sg13_hv_pmos w=10u l=0.45u ng=1
XMP_DC DCOUT RF NW NW sg13_hv_pmos w=10u l=0.45u ng=1

.ends saverect_bbs
