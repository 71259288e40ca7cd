* cap_cmim test cell, w = 20 um, l = 20 um, with its substrate tap
.subckt cmim_w20_l20 PLUS MINUS VSS
XC1 PLUS MINUS cap_cmim w=20u l=20u
.ends
