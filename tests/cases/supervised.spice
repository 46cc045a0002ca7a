* saverect with a supervisor whose START reaches both comparators

.subckt small_sup DCOUT VSS START START_B
XMP_OUT START VSS DCOUT DCOUT sg13_hv_pmos w=1u l=0.45u ng=1
XMN_OUT START_B START VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
.ends small_sup

.subckt small_cmp RF RFOTHER DCOUT VSS G NW START START_B
XMP_HOLD G START_B DCOUT DCOUT sg13_hv_pmos w=0.5u l=10u ng=1
XMN_PULL G START RFOTHER VSS sg13_hv_nmos w=1u l=0.45u ng=1
.ends small_cmp

.subckt small_hsw RF DCOUT G NW
XM1 RF G DCOUT NW sg13_hv_pmos w=460u l=0.45u ng=46
.ends small_hsw

.subckt saverect RFP RFN DCOUT VSS
xsup DCOUT VSS START START_B small_sup
xcmp_a RFP RFN DCOUT VSS G_A NW_A START START_B small_cmp
xhsw_a RFP DCOUT G_A NW_A small_hsw
xcmp_b RFN RFP DCOUT VSS G_B NW_B START START_B small_cmp
xhsw_b RFN DCOUT G_B NW_B small_hsw
XMN_A RFP RFN VSS VSS sg13_hv_nmos w=200u l=0.45u ng=20
XMN_B RFN RFP VSS VSS sg13_hv_nmos w=200u l=0.45u ng=20
.ends saverect
