Gilbert mixer: two-tone IIP3, RF 10.5 and 10.6 GHz at -25 dBm each, IF 500 MHz, IM3 at 400 MHz

* The tones, the LO and every product lie on a 100 MHz grid, so one 10 ns window resolves them all.
* Each tone is available at rf_power_dbm from the 100 ohm differential source, (2 rf_amplitude)^2 / 800 ohm.
* The window starts after settle_ns; tests/test_iip3.py sets both parameters for its second simulation.
.param lo_amplitude = 0.447
.param rf_power_dbm = -25
.param rf_amplitude = {sqrt(0.2 * pow(10, rf_power_dbm / 10))}
.param settle_ns = 3
.csparam tone_power = {rf_power_dbm}
.csparam settle = {settle_ns * 1e-9}
.include $ROOT/blocks/gilbert/benches/sources.inc
Vrfp1 rf_source_p rf_tone_p dc 0 sin(0 {rf_amplitude} 10.5g)
Vrfp2 rf_tone_p 0 dc 0 sin(0 {rf_amplitude} 10.6g)
Vrfn1 rf_source_n rf_tone_n dc 0 sin(0 {-rf_amplitude} 10.5g)
Vrfn2 rf_tone_n 0 dc 0 sin(0 {-rf_amplitude} 10.6g)

* Settling, step and method are held to a reference of gear at 1 ps, read from 20 ns on
* (doc/gilbert_design.rst).
.option method=gear
.control
set num_threads=1
let window = 10e-9
let step = 2e-12
let stop = settle + window
tran $&step $&stop 0 $&step
linearize v(ifp) v(ifn)
let if_diff = v(ifp) - v(ifn)

* Fourier amplitudes of the fundamental (10.5 GHz) and of IM3 (2 x 10.5 - 10.6 GHz) at the IF
let fundamental_cos = if_diff * cos(2 * pi * 500e6 * time)
let fundamental_sin = if_diff * sin(2 * pi * 500e6 * time)
let im3_cos = if_diff * cos(2 * pi * 400e6 * time)
let im3_sin = if_diff * sin(2 * pi * 400e6 * time)
meas tran fundamental_cos_integral integ fundamental_cos from=$&settle to=$&stop
meas tran fundamental_sin_integral integ fundamental_sin from=$&settle to=$&stop
meas tran im3_cos_integral integ im3_cos from=$&settle to=$&stop
meas tran im3_sin_integral integ im3_sin from=$&settle to=$&stop
let fundamental = 2 / window * sqrt(fundamental_cos_integral ^ 2 + fundamental_sin_integral ^ 2)
let im3 = 2 / window * sqrt(im3_cos_integral ^ 2 + im3_sin_integral ^ 2)

* powers into the 2 kohm differential IF load
let fundamental_dbm = 10 * log10(fundamental ^ 2 / (2 * 2000) / 1e-3)
let im3_dbm = 10 * log10(im3 ^ 2 / (2 * 2000) / 1e-3)
echo tone_dbm = $&tone_power
echo fundamental_dbm = $&fundamental_dbm
echo im3_dbm = $&im3_dbm
.endc
.end
