* Test block of the matching checker: a quad of four members, two npn13G2 units each, and a load of
* two members, each two rppd halves in series
.subckt block IFP IFN LOP LON EA EB INA OUTA INB OUTB VSS
XQ1A IFP LOP EA VSS npn13G2 Nx=1
XQ1B IFP LOP EA VSS npn13G2 Nx=1
XQ2A IFN LON EA VSS npn13G2 Nx=1
XQ2B IFN LON EA VSS npn13G2 Nx=1
XQ3A IFP LON EB VSS npn13G2 Nx=1
XQ3B IFP LON EB VSS npn13G2 Nx=1
XQ4A IFN LOP EB VSS npn13G2 Nx=1
XQ4B IFN LOP EB VSS npn13G2 Nx=1
XRA1 INA MIDA VSS rppd w=1u l=2u
XRA2 MIDA OUTA VSS rppd w=1u l=2u
XRB1 INB MIDB VSS rppd w=1u l=2u
XRB2 MIDB OUTB VSS rppd w=1u l=2u
.ends
