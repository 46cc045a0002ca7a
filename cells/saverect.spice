.include saverect_lsn.spice
.include saverect_hsw.spice
.include saverect_cmp.spice
.include saverect_bbs.spice
.include saverect_sup.spice

.subckt saverect RFP RFN DCOUT VSS

* START-UP SUPERVISOR
xsup DCOUT VSS START START_B saverect_sup

* SIDE A
xcmp_a RFP RFN DCOUT VSS G_A NW_A START START_B saverect_cmp
xhsw_a RFP DCOUT G_A NW_A saverect_hsw
xbbs_a RFP DCOUT NW_A saverect_bbs

* SIDE B
xcmp_b RFN RFP DCOUT VSS G_B NW_B START START_B saverect_cmp
xhsw_b RFN DCOUT G_B NW_B saverect_hsw
xbbs_b RFN DCOUT NW_B saverect_bbs

* LOW SIDE
xlsn RFP RFN VSS saverect_lsn

.ends saverect
