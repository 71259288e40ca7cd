* cap_cmim test cell, w = 1.14 um, l = 1.145 um, with its substrate tap
.subckt cmim_w1p14_l1p145 PLUS MINUS VSS
XC1 PLUS MINUS cap_cmim w=1.14u l=1.145u
.ends
