* sg13_hv_nmos test cell, w = 2 um per finger, l = 1 um, 3 fingers, with its substrate tap
.subckt sg13_hv_nmos_w2_l1_ng3 D G S VSS
XM1 D G S VSS sg13_hv_nmos w=6u l=1u ng=3
.ends
