* cap_cmim test cell, w = 5 um, l = 5 um, with its substrate tap
.subckt cmim_w5_l5 PLUS MINUS VSS
XC1 PLUS MINUS cap_cmim w=5u l=5u
.ends
