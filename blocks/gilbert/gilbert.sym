v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -100 120 -100 {}
L 4 120 -100 120 100 {}
L 4 120 100 -120 100 {}
L 4 -120 100 -120 -100 {}
L 4 0 -140 0 -100 {}
L 4 0 100 0 140 {}
L 4 -160 -60 -120 -60 {}
L 4 -160 -20 -120 -20 {}
L 4 -160 20 -120 20 {}
L 4 -160 60 -120 60 {}
L 4 120 -20 160 -20 {}
L 4 120 20 160 20 {}
L 4 -20 -20 20 20 {}
L 4 -20 20 20 -20 {}
A 4 0 0 28.28427 0 360 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=VCC dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
B 5 -162.5 -62.5 -157.5 -57.5 {name=RFP dir=in}
B 5 -162.5 -22.5 -157.5 -17.5 {name=RFN dir=in}
B 5 -162.5 17.5 -157.5 22.5 {name=LOP dir=in}
B 5 -162.5 57.5 -157.5 62.5 {name=LON dir=in}
B 5 157.5 -22.5 162.5 -17.5 {name=IFP dir=out}
B 5 157.5 17.5 162.5 22.5 {name=IFN dir=out}
T {VCC} -11 -95 0 0 0.2 0.2 {}
T {VSS} -11 83 0 0 0.2 0.2 {}
T {RFP} -115 -67 0 0 0.2 0.2 {}
T {RFN} -115 -27 0 0 0.2 0.2 {}
T {LOP} -115 13 0 0 0.2 0.2 {}
T {LON} -115 53 0 0 0.2 0.2 {}
T {IFP} 115 -27 0 1 0.2 0.2 {}
T {IFN} 115 13 0 1 0.2 0.2 {}
T {@symname} -120 -125 0 0 0.3 0.3 {}
T {@name} 125 -125 0 0 0.2 0.2 {}
