sg13_hv_nmos mirror group: drain currents of outputs A and B from one reference

.param iref = 1m
.param vout = 1.0

Iref 0 ref {iref}
Vouta outa 0 {vout}
Voutb outb 0 {vout}
Xmirror ref outa outb 0 group_mirror

.control
op
let ref_v = v(ref)
let a_ma = -1000 * i(vouta)
let b_ma = -1000 * i(voutb)
let mismatch_pct = 100 * (i(vouta) / i(voutb) - 1)
print ref_v a_ma b_ma
print mismatch_pct
.endc
.end
