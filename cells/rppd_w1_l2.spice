* rppd test cell, w = 1 um, l = 2 um, with its substrate tap
.subckt rppd_w1_l2 P M VSS
XR1 P M VSS rppd w=1u l=2u
.ends
