* sg13_hv_pmos test cell, w = 0.3 um per finger, l = 0.4 um, 1 finger, with its well tie and substrate tap
.subckt sg13_hv_pmos_w0p3_l0p4_ng1 D G S B VSS
XM1 D G S B sg13_hv_pmos w=0.3u l=0.4u ng=1
.ends
