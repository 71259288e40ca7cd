* npn13G2 test cell, Nx = 2, with its substrate tap
.subckt npn13g2_nx2 C B E VSS
XQ1 C B E VSS npn13G2 Nx=2
.ends
