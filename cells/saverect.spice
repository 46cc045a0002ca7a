.include saverect_lsn.spice
.include saverect_hsw.spice
.include saverect_cmp.spice
.include saverect_bbs.spice

.subckt saverect RFP RFN DCOUT VSS

* SIDE A
xcmp_a RFP RFN DCOUT VSS G_A NW_A saverect_cmp
xhsw_a RFP DCOUT G_A NW_A saverect_hsw
xbbs_a RFP DCOUT NW_A saverect_bbs

* SIDE B
xcmp_b RFN RFP DCOUT VSS G_B NW_B saverect_cmp
xhsw_b RFN DCOUT G_B NW_B saverect_hsw
xbbs_b RFN DCOUT NW_B saverect_bbs

* LOW SIDE
xlsn RFP RFN VSS saverect_lsn

* WIRE ESTIMATES
* Ideal capacitors for the routing of each net until the core is drawn.
Cwire_rfp RFP VSS 150f
Cwire_rfn RFN VSS 150f
Cwire_dcout DCOUT VSS 200f
Cwire_g_a G_A VSS 50f
Cwire_g_b G_B VSS 50f
Cwire_nw_a NW_A VSS 30f
Cwire_nw_b NW_B VSS 30f

.ends saverect
