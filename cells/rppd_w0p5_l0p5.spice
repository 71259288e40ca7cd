* rppd test cell, w = 0.5 um, l = 0.5 um, with its substrate tap
.subckt rppd_w0p5_l0p5 P M VSS
XR1 P M VSS rppd w=0.5u l=0.5u
.ends
