npn13G2 test cells: collector current against the kit model of the same Nx

.param vbe = 0.85
.param vce = 1.0

Vbase b 0 {vbe}

Vnx1 c1 0 {vce}
Xnx1 c1 b 0 0 npn13g2_nx1
Vref1 r1 0 {vce}
Xref1 r1 b 0 0 npn13G2 Nx=1

Vnx2 c2 0 {vce}
Xnx2 c2 b 0 0 npn13g2_nx2
Vref2 r2 0 {vce}
Xref2 r2 b 0 0 npn13G2 Nx=2

Vnx4 c4 0 {vce}
Xnx4 c4 b 0 0 npn13g2_nx4
Vref4 r4 0 {vce}
Xref4 r4 b 0 0 npn13G2 Nx=4

Vnx10 c10 0 {vce}
Xnx10 c10 b 0 0 npn13g2_nx10
Vref10 r10 0 {vce}
Xref10 r10 b 0 0 npn13G2 Nx=10

.control
op
let nx1_ic_ma = -1000 * i(vnx1)
let nx2_ic_ma = -1000 * i(vnx2)
let nx4_ic_ma = -1000 * i(vnx4)
let nx10_ic_ma = -1000 * i(vnx10)
let nx1_ic_error_pct = 100 * (i(vnx1) / i(vref1) - 1)
let nx2_ic_error_pct = 100 * (i(vnx2) / i(vref2) - 1)
let nx4_ic_error_pct = 100 * (i(vnx4) / i(vref4) - 1)
let nx10_ic_error_pct = 100 * (i(vnx10) / i(vref10) - 1)
print nx1_ic_ma nx2_ic_ma nx4_ic_ma nx10_ic_ma
print nx1_ic_error_pct nx2_ic_error_pct nx4_ic_error_pct nx10_ic_error_pct
.endc
.end
