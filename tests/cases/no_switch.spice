* saverect without a high-side switch on RFN

.subckt saverect RFP RFN DCOUT VSS
XM1 RFP G_A DCOUT NW_A sg13_hv_pmos w=460u l=0.45u ng=46
XMP_HOLD_B G_B VSS DCOUT DCOUT sg13_hv_pmos w=0.5u l=10u ng=1
XMN_A RFP RFN VSS VSS sg13_hv_nmos w=200u l=0.45u ng=20
XMN_B RFN RFP VSS VSS sg13_hv_nmos w=200u l=0.45u ng=20
.ends saverect
