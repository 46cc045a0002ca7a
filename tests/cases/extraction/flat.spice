* Magic's own names for the resistors of fingers.spice
.subckt flat
X4 label1x a_1_1# label0x rhigh l=7u w=0.5u
X5 a_1_1# a_2_2# label0x rhigh l=8u w=0.5u
X6 a_2_2# label2x label0x rhigh l=5u w=0.5u
.ends
