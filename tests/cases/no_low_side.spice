* saverect shaped as an extracted netlist with no low-side pair

.subckt saverect DCOUT RFN RFP VSS
X0 RFP a_120_80# DCOUT w_10_10# sg13_hv_pmos w=230u l=0.45u ng=23
X1 DCOUT a_120_80# RFP w_10_10# sg13_hv_pmos w=230u l=0.45u ng=23
X2 a_120_80# VSS DCOUT DCOUT sg13_hv_pmos w=0.5u l=10u ng=1
X3 RFP DCOUT w_10_10# w_10_10# sg13_hv_pmos w=10u l=0.45u ng=1
X4 DCOUT RFP w_10_10# w_10_10# sg13_hv_pmos w=10u l=0.45u ng=1
X5 RFN a_900_80# DCOUT w_800_10# sg13_hv_pmos w=230u l=0.45u ng=23
X6 RFN a_900_80# DCOUT w_800_10# sg13_hv_pmos w=230u l=0.45u ng=23
X7 a_900_80# VSS DCOUT DCOUT sg13_hv_pmos w=0.5u l=10u ng=1
X8 RFN DCOUT w_800_10# w_800_10# sg13_hv_pmos w=10u l=0.45u ng=1
X9 DCOUT RFN w_800_10# w_800_10# sg13_hv_pmos w=10u l=0.45u ng=1
C0 RFP VSS 0.15p
C1 a_120_80# VSS 0.05p
C2 a_900_80# RFN 0.02p
.ends
