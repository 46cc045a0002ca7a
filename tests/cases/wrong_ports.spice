* saverect with a supply pin that the bench does not drive

.subckt saverect RFP RFN DCOUT VSS VDD
XM1 RFP G_A DCOUT NW_A sg13_hv_pmos w=460u l=0.45u ng=46
XM3 RFN G_B DCOUT NW_B sg13_hv_pmos w=460u l=0.45u ng=46
.ends saverect
