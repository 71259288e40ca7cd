Gilbert mixer: power-up, VCC ramped from 0 V to its corner's supply in 1 us, sources at rest

.param lo_amplitude = 0
.csparam supply = {vdd}
.include $ROOT/blocks/gilbert/benches/sources.inc
Vrfp rf_source_p 0 0
Vrfn rf_source_n 0 0

.control
set num_threads=1

* operating point at the full supply, the target of the ramp
op
let idd = -1000 * i(vcc)
let if_dc = (v(ifp) + v(ifn)) / 2
set op_idd_ma = $&idd
set op_tail_v = $&v(xdut.tail)
set op_if_dc_v = $&if_dc
set op_lo_bias_v = $&v(xdut.lo_bias)
set op_rf_bias_v = $&v(xdut.rf_bias)

* The transient starts from its own operating point with VCC at 0 V. The block settles within
* nanoseconds of the ramp's end, but the bench's 100 nF couplings then charge to the pins' DC,
* the drop on the block's ground wiring (about 65 mV at tt), with a time constant near 17 us,
* and their current moves the bias by millivolts while they do; 100 us is six of those.
alter @vcc[pwl] = [ 0 0 1e-6 $&supply ]
tran 1n 100u 0 10n

* collector-emitter voltage of every npn13G2, read on the nets as in the op bench
let vce_q1 = v(xdut.out_p) - v(xdut.quad_emitter_p)
let vce_q2 = v(xdut.out_n) - v(xdut.quad_emitter_p)
let vce_q3 = v(xdut.out_p) - v(xdut.quad_emitter_n)
let vce_q4 = v(xdut.out_n) - v(xdut.quad_emitter_n)
let vce_rf_p = v(xdut.quad_emitter_p) - v(xdut.rf_emitter_p)
let vce_rf_n = v(xdut.quad_emitter_n) - v(xdut.rf_emitter_n)
let vce_diode_lo = v(xdut.lo_bias) - v(xdut.chain_lo)
let vce_diode_rf = v(xdut.rf_bias) - v(xdut.chain_rf)

* the upper envelope of the eight, as max(a, b) = (a + b + |a - b|) / 2; dummies sit at 0 V
let envelope = vce_q1
foreach name vce_q2 vce_q3 vce_q4 vce_rf_p vce_rf_n vce_diode_lo vce_diode_rf
  let envelope = (envelope + $name + abs(envelope - $name)) / 2
end
let envelope = (envelope + abs(envelope)) / 2
let vce_peak_v = vecmax(envelope)
let vce_peak_us = 1e6 * vecmax((envelope >= vce_peak_v) * time)

* bias at the end of the run against the operating point: within 1 mV and 0.1 % of the current
let last = length(time) - 1
let idd_error_pct = 100 * (-1000 * i(vcc)[last] - $op_idd_ma) / $op_idd_ma
let tail_error_mv = 1000 * (v(xdut.tail)[last] - $op_tail_v)
let if_dc_error_mv = 1000 * ((v(ifp)[last] + v(ifn)[last]) / 2 - $op_if_dc_v)
let lo_bias_error_mv = 1000 * (v(xdut.lo_bias)[last] - $op_lo_bias_v)
let rf_bias_error_mv = 1000 * (v(xdut.rf_bias)[last] - $op_rf_bias_v)
let bias_reached = abs(idd_error_pct) <= 0.1 & abs(tail_error_mv) <= 1 & abs(if_dc_error_mv) <= 1 & abs(lo_bias_error_mv) <= 1 & abs(rf_bias_error_mv) <= 1

echo vce_peak_v = $&vce_peak_v
echo vce_peak_us = $&vce_peak_us
echo op_idd_ma = $op_idd_ma
echo idd_error_pct = $&idd_error_pct
echo tail_error_mv = $&tail_error_mv
echo if_dc_error_mv = $&if_dc_error_mv
echo lo_bias_error_mv = $&lo_bias_error_mv
echo rf_bias_error_mv = $&rf_bias_error_mv
echo bias_reached = $&bias_reached
.endc
.end
