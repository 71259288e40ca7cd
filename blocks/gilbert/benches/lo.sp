Gilbert mixer: LO-to-IF isolation and output offset, LO running, RF port terminated in 100 ohm

.param lo_amplitude = 0.447
.include $ROOT/blocks/gilbert/benches/sources.inc
Vrfp rf_source_p 0 0
Vrfn rf_source_n 0 0

.option method=gear
.control
set num_threads=1
save all
tran 1p 1.5n 0 2p
linearize v(ifp) v(ifn) v(xdut.lo_base_p) v(xdut.lo_base_n)

* The figures exist only for a switched quad. The gate reads the LO at the quad's labelled base
* nets, which every netlist keeps: an ideal pair is 80 % steered at a base difference of
* 2 V_T atanh(0.8), 74.4 mV at 120 C, the hottest corner. Below that the gate measure fails
* and leaves steered at 0, so the test below reads no missing vector.
let drive = v(xdut.lo_base_p) - v(xdut.lo_base_n)
let steered = 0
meas tran steered when drive=0.0744 rise=1 from=1n to=1.5n

* mean and 10 GHz Fourier amplitude over 1 to 1.5 ns, five LO periods
let if_diff = v(ifp) - v(ifn)
let lo_cos = if_diff * cos(2 * pi * 10e9 * time)
let lo_sin = if_diff * sin(2 * pi * 10e9 * time)
meas tran if_integral integ if_diff from=1n to=1.5n
meas tran lo_cos_integral integ lo_cos from=1n to=1.5n
meas tran lo_sin_integral integ lo_sin from=1n to=1.5n
let offset = 1000 * if_integral / 0.5n
let leak = sqrt(lo_cos_integral ^ 2 + lo_sin_integral ^ 2) / 0.25n
let isolation = 20 * log10(0.447 / leak)
if steered > 0
  echo offset_mv = $&offset
  echo iso_db = $&isolation
end
.endc
.end
