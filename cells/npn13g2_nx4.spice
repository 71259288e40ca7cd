* npn13G2 test cell, Nx = 4, with its substrate tap
.subckt npn13g2_nx4 C B E VSS
XQ1 C B E VSS npn13G2 Nx=4
.ends
