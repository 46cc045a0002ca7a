* saverect as a schematic, one subcircuit a block

.subckt small_cmp RF RFOTHER DCOUT VSS G NW
XMP_HOLD G VSS DCOUT DCOUT sg13_hv_pmos w=0.5u l=10u ng=1
XMN_PULL G RFOTHER VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
.ends small_cmp

.subckt small_hsw RF DCOUT G NW
XM1 RF G DCOUT NW sg13_hv_pmos
+ w=460u l=0.45u ng=46
.ends small_hsw

.subckt small_bbs RF DCOUT NW
XMP_RF RF DCOUT NW NW sg13_hv_pmos w=10u l=0.45u ng=1
XMP_DC DCOUT RF NW NW sg13_hv_pmos w=10u l=0.45u ng=1
.ends small_bbs

.subckt saverect RFP RFN DCOUT VSS
xcmp_a RFP RFN DCOUT VSS G_A NW_A small_cmp
xhsw_a RFP DCOUT G_A NW_A small_hsw
xbbs_a RFP DCOUT NW_A small_bbs
xcmp_b RFN RFP DCOUT VSS G_B NW_B small_cmp
xhsw_b RFN DCOUT G_B NW_B small_hsw
xbbs_b RFN DCOUT NW_B small_bbs
XMN_A RFP RFN VSS VSS sg13_hv_nmos w=200u l=0.45u ng=20
XMN_B RFN RFP VSS VSS sg13_hv_nmos w=200u l=0.45u ng=20
Cwire_g_a G_A VSS 50f
.ends saverect
