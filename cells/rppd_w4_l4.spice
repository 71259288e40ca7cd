* rppd test cell, w = 4 um, l = 4 um, with its substrate tap
.subckt rppd_w4_l4 P M VSS
XR1 P M VSS rppd w=4u l=4u
.ends
