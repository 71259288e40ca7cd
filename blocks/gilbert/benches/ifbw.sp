Gilbert mixer: 1 dB IF bandwidth, 40 RF tones at 10 GHz plus 50 MHz to 2 GHz, -50 dBm each

* The tones are on a 50 MHz grid, so one 20 ns window resolves every one of them. Their phases
* follow n^2 (Schroeder), so that the sum stays near the size of a few tones and the pair stays small-signal.
.param lo_amplitude = 0.447
.param rf_amplitude = 1.414m
.include $ROOT/blocks/gilbert/benches/sources.inc
Vrfp0 rf_source_p rf_tone_p0 0
Vrfn0 rf_source_n rf_tone_n0 0
Vrfp1 rf_tone_p0 rf_tone_p1 dc 0 sin(0 {rf_amplitude} 1.005e+10 0 0 4.5)
Vrfp2 rf_tone_p1 rf_tone_p2 dc 0 sin(0 {rf_amplitude} 1.01e+10 0 0 18)
Vrfp3 rf_tone_p2 rf_tone_p3 dc 0 sin(0 {rf_amplitude} 1.015e+10 0 0 40.5)
Vrfp4 rf_tone_p3 rf_tone_p4 dc 0 sin(0 {rf_amplitude} 1.02e+10 0 0 72)
Vrfp5 rf_tone_p4 rf_tone_p5 dc 0 sin(0 {rf_amplitude} 1.025e+10 0 0 112.5)
Vrfp6 rf_tone_p5 rf_tone_p6 dc 0 sin(0 {rf_amplitude} 1.03e+10 0 0 162)
Vrfp7 rf_tone_p6 rf_tone_p7 dc 0 sin(0 {rf_amplitude} 1.035e+10 0 0 220.5)
Vrfp8 rf_tone_p7 rf_tone_p8 dc 0 sin(0 {rf_amplitude} 1.04e+10 0 0 288)
Vrfp9 rf_tone_p8 rf_tone_p9 dc 0 sin(0 {rf_amplitude} 1.045e+10 0 0 364.5)
Vrfp10 rf_tone_p9 rf_tone_p10 dc 0 sin(0 {rf_amplitude} 1.05e+10 0 0 450)
Vrfp11 rf_tone_p10 rf_tone_p11 dc 0 sin(0 {rf_amplitude} 1.055e+10 0 0 544.5)
Vrfp12 rf_tone_p11 rf_tone_p12 dc 0 sin(0 {rf_amplitude} 1.06e+10 0 0 648)
Vrfp13 rf_tone_p12 rf_tone_p13 dc 0 sin(0 {rf_amplitude} 1.065e+10 0 0 760.5)
Vrfp14 rf_tone_p13 rf_tone_p14 dc 0 sin(0 {rf_amplitude} 1.07e+10 0 0 882)
Vrfp15 rf_tone_p14 rf_tone_p15 dc 0 sin(0 {rf_amplitude} 1.075e+10 0 0 1012.5)
Vrfp16 rf_tone_p15 rf_tone_p16 dc 0 sin(0 {rf_amplitude} 1.08e+10 0 0 1152)
Vrfp17 rf_tone_p16 rf_tone_p17 dc 0 sin(0 {rf_amplitude} 1.085e+10 0 0 1300.5)
Vrfp18 rf_tone_p17 rf_tone_p18 dc 0 sin(0 {rf_amplitude} 1.09e+10 0 0 1458)
Vrfp19 rf_tone_p18 rf_tone_p19 dc 0 sin(0 {rf_amplitude} 1.095e+10 0 0 1624.5)
Vrfp20 rf_tone_p19 rf_tone_p20 dc 0 sin(0 {rf_amplitude} 1.1e+10 0 0 1800)
Vrfp21 rf_tone_p20 rf_tone_p21 dc 0 sin(0 {rf_amplitude} 1.105e+10 0 0 1984.5)
Vrfp22 rf_tone_p21 rf_tone_p22 dc 0 sin(0 {rf_amplitude} 1.11e+10 0 0 2178)
Vrfp23 rf_tone_p22 rf_tone_p23 dc 0 sin(0 {rf_amplitude} 1.115e+10 0 0 2380.5)
Vrfp24 rf_tone_p23 rf_tone_p24 dc 0 sin(0 {rf_amplitude} 1.12e+10 0 0 2592)
Vrfp25 rf_tone_p24 rf_tone_p25 dc 0 sin(0 {rf_amplitude} 1.125e+10 0 0 2812.5)
Vrfp26 rf_tone_p25 rf_tone_p26 dc 0 sin(0 {rf_amplitude} 1.13e+10 0 0 3042)
Vrfp27 rf_tone_p26 rf_tone_p27 dc 0 sin(0 {rf_amplitude} 1.135e+10 0 0 3280.5)
Vrfp28 rf_tone_p27 rf_tone_p28 dc 0 sin(0 {rf_amplitude} 1.14e+10 0 0 3528)
Vrfp29 rf_tone_p28 rf_tone_p29 dc 0 sin(0 {rf_amplitude} 1.145e+10 0 0 3784.5)
Vrfp30 rf_tone_p29 rf_tone_p30 dc 0 sin(0 {rf_amplitude} 1.15e+10 0 0 4050)
Vrfp31 rf_tone_p30 rf_tone_p31 dc 0 sin(0 {rf_amplitude} 1.155e+10 0 0 4324.5)
Vrfp32 rf_tone_p31 rf_tone_p32 dc 0 sin(0 {rf_amplitude} 1.16e+10 0 0 4608)
Vrfp33 rf_tone_p32 rf_tone_p33 dc 0 sin(0 {rf_amplitude} 1.165e+10 0 0 4900.5)
Vrfp34 rf_tone_p33 rf_tone_p34 dc 0 sin(0 {rf_amplitude} 1.17e+10 0 0 5202)
Vrfp35 rf_tone_p34 rf_tone_p35 dc 0 sin(0 {rf_amplitude} 1.175e+10 0 0 5512.5)
Vrfp36 rf_tone_p35 rf_tone_p36 dc 0 sin(0 {rf_amplitude} 1.18e+10 0 0 5832)
Vrfp37 rf_tone_p36 rf_tone_p37 dc 0 sin(0 {rf_amplitude} 1.185e+10 0 0 6160.5)
Vrfp38 rf_tone_p37 rf_tone_p38 dc 0 sin(0 {rf_amplitude} 1.19e+10 0 0 6498)
Vrfp39 rf_tone_p38 rf_tone_p39 dc 0 sin(0 {rf_amplitude} 1.195e+10 0 0 6844.5)
Vrfp40 rf_tone_p39 rf_tone_p40 dc 0 sin(0 {rf_amplitude} 1.2e+10 0 0 7200)
Vrfp41 rf_tone_p40 0 0
Vrfn1 rf_tone_n0 rf_tone_n1 dc 0 sin(0 {-rf_amplitude} 1.005e+10 0 0 4.5)
Vrfn2 rf_tone_n1 rf_tone_n2 dc 0 sin(0 {-rf_amplitude} 1.01e+10 0 0 18)
Vrfn3 rf_tone_n2 rf_tone_n3 dc 0 sin(0 {-rf_amplitude} 1.015e+10 0 0 40.5)
Vrfn4 rf_tone_n3 rf_tone_n4 dc 0 sin(0 {-rf_amplitude} 1.02e+10 0 0 72)
Vrfn5 rf_tone_n4 rf_tone_n5 dc 0 sin(0 {-rf_amplitude} 1.025e+10 0 0 112.5)
Vrfn6 rf_tone_n5 rf_tone_n6 dc 0 sin(0 {-rf_amplitude} 1.03e+10 0 0 162)
Vrfn7 rf_tone_n6 rf_tone_n7 dc 0 sin(0 {-rf_amplitude} 1.035e+10 0 0 220.5)
Vrfn8 rf_tone_n7 rf_tone_n8 dc 0 sin(0 {-rf_amplitude} 1.04e+10 0 0 288)
Vrfn9 rf_tone_n8 rf_tone_n9 dc 0 sin(0 {-rf_amplitude} 1.045e+10 0 0 364.5)
Vrfn10 rf_tone_n9 rf_tone_n10 dc 0 sin(0 {-rf_amplitude} 1.05e+10 0 0 450)
Vrfn11 rf_tone_n10 rf_tone_n11 dc 0 sin(0 {-rf_amplitude} 1.055e+10 0 0 544.5)
Vrfn12 rf_tone_n11 rf_tone_n12 dc 0 sin(0 {-rf_amplitude} 1.06e+10 0 0 648)
Vrfn13 rf_tone_n12 rf_tone_n13 dc 0 sin(0 {-rf_amplitude} 1.065e+10 0 0 760.5)
Vrfn14 rf_tone_n13 rf_tone_n14 dc 0 sin(0 {-rf_amplitude} 1.07e+10 0 0 882)
Vrfn15 rf_tone_n14 rf_tone_n15 dc 0 sin(0 {-rf_amplitude} 1.075e+10 0 0 1012.5)
Vrfn16 rf_tone_n15 rf_tone_n16 dc 0 sin(0 {-rf_amplitude} 1.08e+10 0 0 1152)
Vrfn17 rf_tone_n16 rf_tone_n17 dc 0 sin(0 {-rf_amplitude} 1.085e+10 0 0 1300.5)
Vrfn18 rf_tone_n17 rf_tone_n18 dc 0 sin(0 {-rf_amplitude} 1.09e+10 0 0 1458)
Vrfn19 rf_tone_n18 rf_tone_n19 dc 0 sin(0 {-rf_amplitude} 1.095e+10 0 0 1624.5)
Vrfn20 rf_tone_n19 rf_tone_n20 dc 0 sin(0 {-rf_amplitude} 1.1e+10 0 0 1800)
Vrfn21 rf_tone_n20 rf_tone_n21 dc 0 sin(0 {-rf_amplitude} 1.105e+10 0 0 1984.5)
Vrfn22 rf_tone_n21 rf_tone_n22 dc 0 sin(0 {-rf_amplitude} 1.11e+10 0 0 2178)
Vrfn23 rf_tone_n22 rf_tone_n23 dc 0 sin(0 {-rf_amplitude} 1.115e+10 0 0 2380.5)
Vrfn24 rf_tone_n23 rf_tone_n24 dc 0 sin(0 {-rf_amplitude} 1.12e+10 0 0 2592)
Vrfn25 rf_tone_n24 rf_tone_n25 dc 0 sin(0 {-rf_amplitude} 1.125e+10 0 0 2812.5)
Vrfn26 rf_tone_n25 rf_tone_n26 dc 0 sin(0 {-rf_amplitude} 1.13e+10 0 0 3042)
Vrfn27 rf_tone_n26 rf_tone_n27 dc 0 sin(0 {-rf_amplitude} 1.135e+10 0 0 3280.5)
Vrfn28 rf_tone_n27 rf_tone_n28 dc 0 sin(0 {-rf_amplitude} 1.14e+10 0 0 3528)
Vrfn29 rf_tone_n28 rf_tone_n29 dc 0 sin(0 {-rf_amplitude} 1.145e+10 0 0 3784.5)
Vrfn30 rf_tone_n29 rf_tone_n30 dc 0 sin(0 {-rf_amplitude} 1.15e+10 0 0 4050)
Vrfn31 rf_tone_n30 rf_tone_n31 dc 0 sin(0 {-rf_amplitude} 1.155e+10 0 0 4324.5)
Vrfn32 rf_tone_n31 rf_tone_n32 dc 0 sin(0 {-rf_amplitude} 1.16e+10 0 0 4608)
Vrfn33 rf_tone_n32 rf_tone_n33 dc 0 sin(0 {-rf_amplitude} 1.165e+10 0 0 4900.5)
Vrfn34 rf_tone_n33 rf_tone_n34 dc 0 sin(0 {-rf_amplitude} 1.17e+10 0 0 5202)
Vrfn35 rf_tone_n34 rf_tone_n35 dc 0 sin(0 {-rf_amplitude} 1.175e+10 0 0 5512.5)
Vrfn36 rf_tone_n35 rf_tone_n36 dc 0 sin(0 {-rf_amplitude} 1.18e+10 0 0 5832)
Vrfn37 rf_tone_n36 rf_tone_n37 dc 0 sin(0 {-rf_amplitude} 1.185e+10 0 0 6160.5)
Vrfn38 rf_tone_n37 rf_tone_n38 dc 0 sin(0 {-rf_amplitude} 1.19e+10 0 0 6498)
Vrfn39 rf_tone_n38 rf_tone_n39 dc 0 sin(0 {-rf_amplitude} 1.195e+10 0 0 6844.5)
Vrfn40 rf_tone_n39 rf_tone_n40 dc 0 sin(0 {-rf_amplitude} 1.2e+10 0 0 7200)
Vrfn41 rf_tone_n40 0 0

.option method=gear
.control
set num_threads=1
tran 1p 25n 0 1p
linearize v(ifp) v(ifn) v(rfp) v(rfn) v(lop) v(lon) v(xdut.lo_base_p) v(xdut.lo_base_n)
let if_diff = v(ifp) - v(ifn)
let rf_diff = v(rfp) - v(rfn)

* gain at each IF of the grid, by Fourier over 5 to 25 ns; the datasheet plots the lines 'if_gain HZ DB'
let gain = vector(40)
let n = 1
while n <= 40
  let if_frequency = 50e6 * n
  let rf_frequency = 10e9 + if_frequency
  let if_cos = if_diff * cos(2 * pi * if_frequency * time)
  let if_sin = if_diff * sin(2 * pi * if_frequency * time)
  let rf_cos = rf_diff * cos(2 * pi * rf_frequency * time)
  let rf_sin = rf_diff * sin(2 * pi * rf_frequency * time)
  meas tran if_cos_integral integ if_cos from=5n to=25n
  meas tran if_sin_integral integ if_sin from=5n to=25n
  meas tran rf_cos_integral integ rf_cos from=5n to=25n
  meas tran rf_sin_integral integ rf_sin from=5n to=25n
  let gain[n - 1] = 20 * log10(sqrt(if_cos_integral ^ 2 + if_sin_integral ^ 2) / sqrt(rf_cos_integral ^ 2 + rf_sin_integral ^ 2))
  let point = gain[n - 1]
  echo if_gain $&if_frequency $&point
  let rf_pin = 2 / 20n * sqrt(rf_cos_integral ^ 2 + rf_sin_integral ^ 2)
  echo rf_pin $&rf_frequency $&rf_pin
  let n = n + 1
end

* LO amplitude at the pins and at the quad's bases, 10 GHz Fourier over 5 to 25 ns; the model's fit
* reads these lines and the 'rf_pin HZ V' lines above
let lo_pin = v(lop) - v(lon)
let lo_base = v(xdut.lo_base_p) - v(xdut.lo_base_n)
let lo_pin_cos = lo_pin * cos(2 * pi * 10e9 * time)
let lo_pin_sin = lo_pin * sin(2 * pi * 10e9 * time)
let lo_base_cos = lo_base * cos(2 * pi * 10e9 * time)
let lo_base_sin = lo_base * sin(2 * pi * 10e9 * time)
meas tran lo_pin_cos_integral integ lo_pin_cos from=5n to=25n
meas tran lo_pin_sin_integral integ lo_pin_sin from=5n to=25n
meas tran lo_base_cos_integral integ lo_base_cos from=5n to=25n
meas tran lo_base_sin_integral integ lo_base_sin from=5n to=25n
let lo_pin_amplitude = 2 / 20n * sqrt(lo_pin_cos_integral ^ 2 + lo_pin_sin_integral ^ 2)
let lo_base_amplitude = 2 / 20n * sqrt(lo_base_cos_integral ^ 2 + lo_base_sin_integral ^ 2)
echo lo_amplitude $&lo_pin_amplitude $&lo_base_amplitude

* first IF where the gain is 1 dB under its 50 MHz value, between grid points; the top of the grid if none
let reference = gain[0]
let bw1db_ghz = 2
let found = 0
let n = 1
while n < 40
  let below = gain[n]
  if found = 0
    if below < reference - 1
      let above = gain[n - 1]
      let bw1db_ghz = 0.05 * (n + (above - reference + 1) / (above - below))
      let found = 1
    end
  end
  let n = n + 1
end
let gain_50mhz_db = gain[0]
let gain_500mhz_db = gain[9]
echo gain_50mhz_db = $&gain_50mhz_db
echo gain_500mhz_db = $&gain_500mhz_db
echo bw1db_ghz = $&bw1db_ghz
.endc
.end
