cap_cmim test cells: capacitance PLUS to MINUS against the kit model of the same w and l, at 1 MHz

* MINUS is driven and PLUS held at ground, so the current into PLUS comes through the PLUS to MINUS capacitance alone.
Vminus minus 0 dc 0 ac 1

Vw1p14_l1p145 a1 0 0
Xw1p14_l1p145 a1 minus 0 cmim_w1p14_l1p145
Vref1 b1 0 0
Xref1 b1 minus cap_cmim w=1.14u l=1.145u

Vw5_l5 a2 0 0
Xw5_l5 a2 minus 0 cmim_w5_l5
Vref2 b2 0 0
Xref2 b2 minus cap_cmim w=5u l=5u

Vw20_l20 a3 0 0
Xw20_l20 a3 minus 0 cmim_w20_l20
Vref3 b3 0 0
Xref3 b3 minus cap_cmim w=20u l=20u

.control
ac lin 1 1meg 1meg
let omega = 2 * pi * real(frequency)
let w1p14_l1p145_c_ff = 1e15 * imag(i(vw1p14_l1p145)) / omega
let w5_l5_c_ff = 1e15 * imag(i(vw5_l5)) / omega
let w20_l20_c_ff = 1e15 * imag(i(vw20_l20)) / omega
let w1p14_l1p145_c_error_pct = 100 * (imag(i(vw1p14_l1p145)) / imag(i(vref1)) - 1)
let w5_l5_c_error_pct = 100 * (imag(i(vw5_l5)) / imag(i(vref2)) - 1)
let w20_l20_c_error_pct = 100 * (imag(i(vw20_l20)) / imag(i(vref3)) - 1)
print w1p14_l1p145_c_ff w5_l5_c_ff w20_l20_c_ff
print w1p14_l1p145_c_error_pct w5_l5_c_error_pct w20_l20_c_error_pct
.endc
.end
