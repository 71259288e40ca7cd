rppd test cells: resistance against the kit model of the same w and l

.param vr = 0.1

Vw0p5_l0p5 a1 0 {vr}
Xw0p5_l0p5 a1 0 0 rppd_w0p5_l0p5
Vref1 b1 0 {vr}
Xref1 b1 0 0 rppd w=0.5u l=0.5u

Vw1_l2 a2 0 {vr}
Xw1_l2 a2 0 0 rppd_w1_l2
Vref2 b2 0 {vr}
Xref2 b2 0 0 rppd w=1u l=2u

Vw4_l4 a3 0 {vr}
Xw4_l4 a3 0 0 rppd_w4_l4
Vref3 b3 0 {vr}
Xref3 b3 0 0 rppd w=4u l=4u

Vw2_l20 a4 0 {vr}
Xw2_l20 a4 0 0 rppd_w2_l20
Vref4 b4 0 {vr}
Xref4 b4 0 0 rppd w=2u l=20u

.control
op
let w0p5_l0p5_r_ohm = -v(a1) / i(vw0p5_l0p5)
let w1_l2_r_ohm = -v(a2) / i(vw1_l2)
let w4_l4_r_ohm = -v(a3) / i(vw4_l4)
let w2_l20_r_ohm = -v(a4) / i(vw2_l20)
let w0p5_l0p5_r_error_pct = 100 * (i(vref1) / i(vw0p5_l0p5) - 1)
let w1_l2_r_error_pct = 100 * (i(vref2) / i(vw1_l2) - 1)
let w4_l4_r_error_pct = 100 * (i(vref3) / i(vw4_l4) - 1)
let w2_l20_r_error_pct = 100 * (i(vref4) / i(vw2_l20) - 1)
print w0p5_l0p5_r_ohm w1_l2_r_ohm w4_l4_r_ohm w2_l20_r_ohm
print w0p5_l0p5_r_error_pct w1_l2_r_error_pct w4_l4_r_error_pct w2_l20_r_error_pct
.endc
.end
