* sg13_hv_pmos test cell, w = 1 um per finger, l = 0.4 um, 8 fingers, with its well tie and substrate tap
.subckt sg13_hv_pmos_w1_l0p4_ng8 D G S B VSS
XM1 D G S B sg13_hv_pmos w=8u l=0.4u ng=8
.ends
