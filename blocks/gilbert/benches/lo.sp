Gilbert mixer: LO-to-IF isolation and output offset, LO running, RF port terminated in 100 ohm

.param lo_amplitude = 0.447
.include $ROOT/blocks/gilbert/benches/sources.inc
Vrfp rf_source_p 0 0
Vrfn rf_source_n 0 0

.option method=gear
.control
set num_threads=1
save all @q.xdut.xq1_1.qnpn13g2[ic] @q.xdut.xq2_1.qnpn13g2[ic]
tran 1p 4n 0 1p
linearize v(ifp) v(ifn) @q.xdut.xq1_1.qnpn13g2[ic] @q.xdut.xq2_1.qnpn13g2[ic]

* The figures exist only for a switched quad: Q1 and Q2 share one emitter node, and the
* gate measure fails unless Q1 carries at least 90 % of their current (80 % steered). A failed
* measure leaves steered at 0, so the test below reads no missing vector.
let steer = (@q.xdut.xq1_1.qnpn13g2[ic] - @q.xdut.xq2_1.qnpn13g2[ic]) / (@q.xdut.xq1_1.qnpn13g2[ic] + @q.xdut.xq2_1.qnpn13g2[ic])
let steered = 0
meas tran steered when steer=0.8 cross=1 from=2n to=4n

* mean and 10 GHz Fourier amplitude over 2 to 4 ns, twenty LO periods
let if_diff = v(ifp) - v(ifn)
let lo_cos = if_diff * cos(2 * pi * 10e9 * time)
let lo_sin = if_diff * sin(2 * pi * 10e9 * time)
meas tran if_integral integ if_diff from=2n to=4n
meas tran lo_cos_integral integ lo_cos from=2n to=4n
meas tran lo_sin_integral integ lo_sin from=2n to=4n
let offset = 1000 * if_integral / 2n
let leak = sqrt(lo_cos_integral ^ 2 + lo_sin_integral ^ 2) / 1n
let isolation = 20 * log10(0.447 / leak)
if steered > 0
  echo offset_mv = $&offset
  echo iso_db = $&isolation
end
.endc
.end
