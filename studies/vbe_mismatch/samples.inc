* Both emitters are fed 4 mA with base and collector on ground, so V_CB = 0
* and V_CE = V_BE, close to the RF pair's 0.95 V. Every instance draws its own
* area from the kit's mismatch model, whatever its Nx.

.param emitter_current = 4m

.subckt sample
xleft_nx1 0 0 left_nx1 0 npn13G2 Nx=1
xright_nx1 0 0 right_nx1 0 npn13G2 Nx=1
ileft_nx1 left_nx1 0 dc emitter_current
iright_nx1 right_nx1 0 dc emitter_current

xleft_nx4 0 0 left_nx4 0 npn13G2 Nx=4
xright_nx4 0 0 right_nx4 0 npn13G2 Nx=4
ileft_nx4 left_nx4 0 dc emitter_current
iright_nx4 right_nx4 0 dc emitter_current
.ends sample

x1 sample
x2 sample
x3 sample
x4 sample
x5 sample
x6 sample
x7 sample
x8 sample
x9 sample
x10 sample
x11 sample
x12 sample
x13 sample
x14 sample
x15 sample
x16 sample
x17 sample
x18 sample
x19 sample
x20 sample
x21 sample
x22 sample
x23 sample
x24 sample
x25 sample
x26 sample
x27 sample
x28 sample
x29 sample
x30 sample
x31 sample
x32 sample
x33 sample
x34 sample
x35 sample
x36 sample
x37 sample
x38 sample
x39 sample
x40 sample

* Nominal devices for the emitter-side resistance; mm_ok=0 turns the area draw off.
xunit_nx1 0 0 unit_nx1 0 npn13G2 Nx=1 mm_ok=0
iunit_nx1 unit_nx1 0 dc emitter_current ac 1
xunit_nx4 0 0 unit_nx4 0 npn13G2 Nx=4 mm_ok=0
iunit_nx4 unit_nx4 0 dc emitter_current ac 1

.control
set num_threads=1
op

let sample = 1
while sample <= 40
  set n = "$&sample"
  let dvbe_nx1 = 1000 * (v(x{$n}.right_nx1) - v(x{$n}.left_nx1))
  let dvbe_nx4 = 1000 * (v(x{$n}.right_nx4) - v(x{$n}.left_nx4))
  let area_left = @q.x{$n}.xleft_nx1.qnpn13g2[area]
  let area_right = @q.x{$n}.xright_nx1.qnpn13g2[area]
  echo dvbe_nx1_mv_{$n} = $&dvbe_nx1
  echo dvbe_nx4_mv_{$n} = $&dvbe_nx4
  echo area_nx1_left_{$n} = $&area_left
  echo area_nx1_right_{$n} = $&area_right
  let sample = sample + 1
end

* Nominal operating point
let vbe_nx1 = -v(unit_nx1)
let vbe_nx4 = -v(unit_nx4)
let rise_nx1 = v(xunit_nx1.t)
let rise_nx4 = v(xunit_nx4.t)
let inverse_gm_nx1 = 1 / @q.xunit_nx1.qnpn13g2[gm]
let inverse_gm_nx4 = 1 / @q.xunit_nx4.qnpn13g2[gm]
echo vbe_nx1_v = $&vbe_nx1
echo vbe_nx4_v = $&vbe_nx4
echo junction_rise_nx1_k = $&rise_nx1
echo junction_rise_nx4_k = $&rise_nx4
echo inverse_gm_nx1_ohm = $&inverse_gm_nx1
echo inverse_gm_nx4_ohm = $&inverse_gm_nx4

* The thermal pole of a unit sits near 30 MHz, so 500 MHz reads the
* resistance with the junction temperature frozen, as the signal sees it.
ac lin 1 500meg 500meg
let emitter_nx1 = real(-v(unit_nx1))
let emitter_nx4 = real(-v(unit_nx4))
echo emitter_resistance_nx1_ohm = $&emitter_nx1
echo emitter_resistance_nx4_ohm = $&emitter_nx4
.endc
