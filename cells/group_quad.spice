* npn13G2 switching quad: Q1 to Q4 of four Nx = 2 units each, Q1 Q2 Q3 Q4 over Q4 Q3 Q2 Q1 twice,
* with a full border of 24 dummies and a ptap ring on VSS
.subckt group_quad OUTP OUTN LOP LON EP EN VSS
XQ1_1 OUTP LOP EP VSS npn13G2 Nx=2
XQ1_2 OUTP LOP EP VSS npn13G2 Nx=2
XQ1_3 OUTP LOP EP VSS npn13G2 Nx=2
XQ1_4 OUTP LOP EP VSS npn13G2 Nx=2
XQ2_1 OUTN LON EP VSS npn13G2 Nx=2
XQ2_2 OUTN LON EP VSS npn13G2 Nx=2
XQ2_3 OUTN LON EP VSS npn13G2 Nx=2
XQ2_4 OUTN LON EP VSS npn13G2 Nx=2
XQ3_1 OUTP LON EN VSS npn13G2 Nx=2
XQ3_2 OUTP LON EN VSS npn13G2 Nx=2
XQ3_3 OUTP LON EN VSS npn13G2 Nx=2
XQ3_4 OUTP LON EN VSS npn13G2 Nx=2
XQ4_1 OUTN LOP EN VSS npn13G2 Nx=2
XQ4_2 OUTN LOP EN VSS npn13G2 Nx=2
XQ4_3 OUTN LOP EN VSS npn13G2 Nx=2
XQ4_4 OUTN LOP EN VSS npn13G2 Nx=2
XD1 VSS VSS VSS VSS npn13G2 Nx=2
XD2 VSS VSS VSS VSS npn13G2 Nx=2
XD3 VSS VSS VSS VSS npn13G2 Nx=2
XD4 VSS VSS VSS VSS npn13G2 Nx=2
XD5 VSS VSS VSS VSS npn13G2 Nx=2
XD6 VSS VSS VSS VSS npn13G2 Nx=2
XD7 VSS VSS VSS VSS npn13G2 Nx=2
XD8 VSS VSS VSS VSS npn13G2 Nx=2
XD9 VSS VSS VSS VSS npn13G2 Nx=2
XD10 VSS VSS VSS VSS npn13G2 Nx=2
XD11 VSS VSS VSS VSS npn13G2 Nx=2
XD12 VSS VSS VSS VSS npn13G2 Nx=2
XD13 VSS VSS VSS VSS npn13G2 Nx=2
XD14 VSS VSS VSS VSS npn13G2 Nx=2
XD15 VSS VSS VSS VSS npn13G2 Nx=2
XD16 VSS VSS VSS VSS npn13G2 Nx=2
XD17 VSS VSS VSS VSS npn13G2 Nx=2
XD18 VSS VSS VSS VSS npn13G2 Nx=2
XD19 VSS VSS VSS VSS npn13G2 Nx=2
XD20 VSS VSS VSS VSS npn13G2 Nx=2
XD21 VSS VSS VSS VSS npn13G2 Nx=2
XD22 VSS VSS VSS VSS npn13G2 Nx=2
XD23 VSS VSS VSS VSS npn13G2 Nx=2
XD24 VSS VSS VSS VSS npn13G2 Nx=2
.ends
