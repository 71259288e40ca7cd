* sg13_hv_nmos test cell, w = 1 um per finger, l = 0.45 um, 8 fingers, with its substrate tap
.subckt sg13_hv_nmos_w1_l0p45_ng8 D G S VSS
XM1 D G S VSS sg13_hv_nmos w=8u l=0.45u ng=8
.ends
