Gilbert mixer: LO-to-IF isolation and output offset, LO running, RF port terminated in 100 ohm

.param lo_amplitude = 0.447
.include $ROOT/blocks/gilbert/benches/sources.inc
Vrfp rf_source_p 0 0
Vrfn rf_source_n 0 0

* Settling, window, step and method are held to a reference of 2.5 ns settling at a 1 ps step
* (doc/gilbert_design.rst).
.option method=trap
.control
set num_threads=1
save v(ifp) v(ifn) v(xdut.lo_base_p) v(xdut.lo_base_n)
let lo_settle = 1.0e-9
let lo_window = 0.2e-9
let lo_step = 4e-12
let lo_stop = lo_settle + lo_window

* The figures exist only for a switched quad. The gate reads the LO at the quad's labelled base
* nets, which every netlist keeps: an ideal pair is 80 % steered at a base difference of
* 2 V_T atanh(0.8), 74.4 mV at 120 C, the hottest corner. A small-signal run at 10 GHz comes
* first, so that a quad the LO cannot reach costs no transient.
alter @vlop[acmag] = 0.447
alter @vlon[acmag] = 0.447
alter @vlon[acphase] = 180
ac lin 1 10g 10g
let lo_drive_ac = mag(v(xdut.lo_base_p) - v(xdut.lo_base_n))
if lo_drive_ac > 0.0744
  tran $&lo_step $&lo_stop 0 $&lo_step
  linearize v(ifp) v(ifn) v(xdut.lo_base_p) v(xdut.lo_base_n)

* Below the drive the gate measure fails and leaves steered at 0, so the test below reads no
* missing vector.
  let drive = v(xdut.lo_base_p) - v(xdut.lo_base_n)
  let steered = 0
  meas tran steered when drive=0.0744 rise=1 from=$&lo_settle to=$&lo_stop

* mean and 10 GHz Fourier amplitude over the window, a whole number of LO periods
  let if_diff = v(ifp) - v(ifn)
  let lo_cos = if_diff * cos(2 * pi * 10e9 * time)
  let lo_sin = if_diff * sin(2 * pi * 10e9 * time)
  meas tran if_integral integ if_diff from=$&lo_settle to=$&lo_stop
  meas tran lo_cos_integral integ lo_cos from=$&lo_settle to=$&lo_stop
  meas tran lo_sin_integral integ lo_sin from=$&lo_settle to=$&lo_stop
  let offset = 1000 * if_integral / lo_window
  let leak = sqrt(lo_cos_integral ^ 2 + lo_sin_integral ^ 2) / (lo_window / 2)
  let isolation = 20 * log10(0.447 / leak)
  if steered > 0
    echo offset_mv = $&offset
    echo iso_db = $&isolation
  end
end
.endc
.end
