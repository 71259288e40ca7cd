* Shielded twin demo: two halves of about 50 um on Metal3 over a Metal2 plane, each ending in an rppd
.subckt twin_demo AP AN BP BN VSS
XRP AP BP VSS rppd w=0.5u l=0.5u
XRN AN BN VSS rppd w=0.5u l=0.5u
.ends
