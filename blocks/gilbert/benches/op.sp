Gilbert mixer: operating point with the sources at rest

.param lo_amplitude = 0.447
.include $ROOT/blocks/gilbert/benches/sources.inc
Vrfp rf_source_p 0 0
Vrfn rf_source_n 0 0

.control
op
let idd_ma = -1000 * i(vcc)

* collector-emitter voltage of every npn13G2, read on the nets of its terminals; dummies sit at 0 V
let vce_q1 = v(xdut.out_p) - v(xdut.quad_emitter_p)
let vce_q2 = v(xdut.out_n) - v(xdut.quad_emitter_p)
let vce_q3 = v(xdut.out_p) - v(xdut.quad_emitter_n)
let vce_q4 = v(xdut.out_n) - v(xdut.quad_emitter_n)
let vce_rf_p = v(xdut.quad_emitter_p) - v(xdut.rf_emitter_p)
let vce_rf_n = v(xdut.quad_emitter_n) - v(xdut.rf_emitter_n)
let vce_diode_lo = v(xdut.lo_bias) - v(xdut.chain_lo)
let vce_diode_rf = v(xdut.rf_bias) - v(xdut.chain_rf)
compose vce values $&vce_q1 $&vce_q2 $&vce_q3 $&vce_q4 $&vce_rf_p $&vce_rf_n $&vce_diode_lo $&vce_diode_rf 0
let vce_max_v = vecmax(vce)

let tail_vds_v = v(xdut.tail)
let if_dc_v = (v(ifp) + v(ifn)) / 2
echo idd_ma = $&idd_ma
echo vce_max_v = $&vce_max_v
echo tail_vds_v = $&tail_vds_v
echo if_dc_v = $&if_dc_v
.endc
.end
