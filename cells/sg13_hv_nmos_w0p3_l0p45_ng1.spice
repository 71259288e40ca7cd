* sg13_hv_nmos test cell, w = 0.3 um per finger, l = 0.45 um, 1 finger, with its substrate tap
.subckt sg13_hv_nmos_w0p3_l0p45_ng1 D G S VSS
XM1 D G S VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
.ends
