* rppd test cell, w = 2 um, l = 20 um, with its substrate tap
.subckt rppd_w2_l20 P M VSS
XR1 P M VSS rppd w=2u l=20u
.ends
