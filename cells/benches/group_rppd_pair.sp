rppd pair group: resistance of member A against member B

.param vr = 0.1

Va ap 0 {vr}
Vb bp 0 {vr}
Xpair ap 0 bp 0 0 group_rppd_pair

.control
op
let a_r_ohm = -v(ap) / i(va)
let b_r_ohm = -v(bp) / i(vb)
let mismatch_pct = 100 * (i(vb) / i(va) - 1)
print a_r_ohm b_r_ohm
print mismatch_pct
.endc
.end
