npn13G2 quad group: collector currents of the OUTP half (Q1, Q3) and the OUTN half (Q2, Q4) under static bias

* Both LO bases at one DC, each emitter node fed by its own equal current, collectors held at one voltage.
.param vcollector = 2.5
.param vbase = 2.3
.param iemitter = 4m

Voutp outp 0 {vcollector}
Voutn outn 0 {vcollector}
Vbase lo 0 {vbase}
Iep ep 0 {iemitter}
Ien en 0 {iemitter}
Xquad outp outn lo lo ep en 0 group_quad

.control
op
let outp_ma = -1000 * i(voutp)
let outn_ma = -1000 * i(voutn)
let mismatch_pct = 100 * (i(voutp) / i(voutn) - 1)
print outp_ma outn_ma
print mismatch_pct
.endc
.end
