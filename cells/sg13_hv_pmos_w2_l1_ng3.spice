* sg13_hv_pmos test cell, w = 2 um per finger, l = 1 um, 3 fingers, with its well tie and substrate tap
.subckt sg13_hv_pmos_w2_l1_ng3 D G S B VSS
XM1 D G S B sg13_hv_pmos w=6u l=1u ng=3
.ends
