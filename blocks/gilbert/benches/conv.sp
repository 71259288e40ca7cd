Gilbert mixer: conversion gain, RF 10.5 GHz at -40 dBm, IF 500 MHz

.param lo_amplitude = 0.447
.param rf_amplitude = 4.47m
.include $ROOT/blocks/gilbert/benches/sources.inc
Vrfp rf_source_p 0 dc 0 sin(0 {rf_amplitude} 10.5g)
Vrfn rf_source_n 0 dc 0 sin(0 {-rf_amplitude} 10.5g)

.option method=gear
.control
set num_threads=1
tran 1p 6n 0 1p
linearize v(ifp) v(ifn) v(rfp) v(rfn)

* Fourier amplitudes over one 2 ns window, four IF periods after the start
let if_diff = v(ifp) - v(ifn)
let rf_diff = v(rfp) - v(rfn)
let if_cos = if_diff * cos(2 * pi * 500e6 * time)
let if_sin = if_diff * sin(2 * pi * 500e6 * time)
let rf_cos = rf_diff * cos(2 * pi * 10.5e9 * time)
let rf_sin = rf_diff * sin(2 * pi * 10.5e9 * time)
meas tran if_cos_integral integ if_cos from=4n to=6n
meas tran if_sin_integral integ if_sin from=4n to=6n
meas tran rf_cos_integral integ rf_cos from=4n to=6n
meas tran rf_sin_integral integ rf_sin from=4n to=6n
let if_tone = sqrt(if_cos_integral ^ 2 + if_sin_integral ^ 2)
let rf_tone = sqrt(rf_cos_integral ^ 2 + rf_sin_integral ^ 2)
let gain_db = 20 * log10(if_tone / rf_tone)
echo gain_db = $&gain_db
.endc
.end
