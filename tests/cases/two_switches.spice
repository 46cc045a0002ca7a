* saverect with two candidate switches on RFP, gated by different nets

.subckt saverect RFP RFN DCOUT VSS
XM1 RFP G_A DCOUT NW_A sg13_hv_pmos w=460u l=0.45u ng=46
XM2 DCOUT G_X RFP NW_A sg13_hv_pmos w=20u l=0.45u ng=2
XM3 RFN G_B DCOUT NW_B sg13_hv_pmos w=460u l=0.45u ng=46
XMN_A RFP RFN VSS VSS sg13_hv_nmos w=200u l=0.45u ng=20
XMN_B RFN RFP VSS VSS sg13_hv_nmos w=200u l=0.45u ng=20
.ends saverect
