* rppd pair: A and B, each two series halves of w = 6 um, l = 2.04 um, in an ABBA row
* with a dummy at each end and a ptap ring on VSS
.subckt group_rppd_pair AP AM BP BM VSS
XRA1 AP A_MIDDLE VSS rppd w=6u l=2.04u
XRA2 AM A_MIDDLE VSS rppd w=6u l=2.04u
XRB1 BP B_MIDDLE VSS rppd w=6u l=2.04u
XRB2 BM B_MIDDLE VSS rppd w=6u l=2.04u
XRD1 VSS VSS VSS rppd w=6u l=2.04u
XRD2 VSS VSS VSS rppd w=6u l=2.04u
.ends
