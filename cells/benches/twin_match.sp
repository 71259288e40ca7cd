twin demo: each half's capacitance with every other net at ground, and its resistance from end to end

.param vr = 0.1

* P driven: DC from AP to BP for the resistance, one AC source on both ends for the capacitance
VAP1 ap1 0 dc {vr} ac 1
VBP1 bp1 0 dc 0 ac 1
VAN1 an1 0 0
VBN1 bn1 0 0
X1 ap1 an1 bp1 bn1 0 twin_demo

* N driven, the same way
VAP2 ap2 0 0
VBP2 bp2 0 0
VAN2 an2 0 dc {vr} ac 1
VBN2 bn2 0 dc 0 ac 1
X2 ap2 an2 bp2 bn2 0 twin_demo

* The termination's body alone, as the extracted netlist models it: postsim=1 leaves its heads to the extraction.
VREF ref 0 {vr}
XREF ref 0 0 rppd w=0.5u l=0.5u b=0 postsim=1

.control
op
let termination_ohm = -v(ref) / i(vref)
let p_r_ohm = -v(ap1) / i(vap1) - termination_ohm
let n_r_ohm = -v(an2) / i(van2) - termination_ohm
let r_mismatch_pct = 200 * (p_r_ohm - n_r_ohm) / (p_r_ohm + n_r_ohm)
print termination_ohm p_r_ohm n_r_ohm r_mismatch_pct

* capacitance at 10 MHz, where the wire resistance takes no part
ac lin 1 10meg 10meg
let p_c_ff = -1e15 * imag(i(vap1) + i(vbp1)) / (2 * pi * 10e6)
let n_c_ff = -1e15 * imag(i(van2) + i(vbn2)) / (2 * pi * 10e6)
let c_mismatch_pct = 200 * (p_c_ff - n_c_ff) / (p_c_ff + n_c_ff)
print p_c_ff n_c_ff c_mismatch_pct
.endc
.end
