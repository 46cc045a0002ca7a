* extracted-style netlist for the merge tests
.subckt saverect RFP RFN DCOUT VSS
X0 RFP g_a DCOUT nw_a sg13_hv_pmos ad=1p pd=10u as=2p ps=20u w=10u l=0.45u pre_layout=0
X1 DCOUT g_a RFP nw_a sg13_hv_pmos ad=3p pd=30u as=4p ps=40u w=10u l=0.45u pre_layout=0
X2 RFP g_a DCOUT nw_a sg13_hv_pmos ad=1p pd=10u as=2p ps=20u w=10u l=0.45u pre_layout=0
X3 RFP g_a DCOUT nw_a sg13_hv_pmos ad=1p pd=10u as=2p ps=20u w=10u l=0.5u pre_layout=0
X4 DCOUT joint_1 VSS rhigh l=7u w=0.5u
X5 joint_1 joint_2 VSS rhigh l=8u w=0.5u
X6 joint_2 bias VSS rhigh l=5u w=0.5u
X7 bias bias VSS VSS sg13_hv_nmos ad=0.3p pd=2u as=0.3p ps=2u w=1u l=0.5u pre_layout=0
C0 joint_1 VSS 4f
C1 joint_2 RFP 2f
C2 RFP RFN 3f
C3 RFN RFP 1f
C4 g_a VSS 0.05f
C5 net_1_5_2 RFN 2f
Rfloat0 net_1_5_2 0 1e15
Rfloat1 net_3_2_5 0 1e15
Rfloat2 net_n0_5_4 0 1e15
.ends saverect
