* saverect that uses a cell it does not define

.subckt saverect RFP RFN DCOUT VSS
xhsw_a RFP DCOUT G_A NW_A missing_hsw
xhsw_b RFN DCOUT G_B NW_B missing_hsw
.ends saverect
