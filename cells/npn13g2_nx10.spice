* npn13G2 test cell, Nx = 10, with its substrate tap
.subckt npn13g2_nx10 C B E VSS
XQ1 C B E VSS npn13G2 Nx=10
.ends
