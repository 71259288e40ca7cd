* sg13_hv_nmos mirror: reference R and outputs A and B of two units each (w = 15 um in two fingers, l = 0.5 um)
* in the row A B R R B A, with a dummy at each end and a ptap ring on VSS
.subckt group_mirror REF OUTA OUTB VSS
XMR1 REF REF VSS VSS sg13_hv_nmos w=15u l=0.5u ng=2
XMR2 REF REF VSS VSS sg13_hv_nmos w=15u l=0.5u ng=2
XMA1 OUTA REF VSS VSS sg13_hv_nmos w=15u l=0.5u ng=2
XMA2 OUTA REF VSS VSS sg13_hv_nmos w=15u l=0.5u ng=2
XMB1 OUTB REF VSS VSS sg13_hv_nmos w=15u l=0.5u ng=2
XMB2 OUTB REF VSS VSS sg13_hv_nmos w=15u l=0.5u ng=2
XMD1 VSS VSS VSS VSS sg13_hv_nmos w=15u l=0.5u ng=2
XMD2 VSS VSS VSS VSS sg13_hv_nmos w=15u l=0.5u ng=2
.ends
