* saverect cut short while it was written

.subckt saverect RFP RFN DCOUT VSS
XM1 RFP G_A DCOUT NW_A sg13_hv_pmos w=460u l=0.45u ng=46
XM3 RFN G_B DCOUT NW_B sg13_hv_pmos w=460u l=0.45u ng=46
XMN_A RFP RFN VSS VSS sg13_hv_nm
