sg13_hv_nmos and sg13_hv_pmos test cells: drain current in saturation against the kit model of the same size

.param vgs = 1.5
.param vds = 1.5

Vgn gn 0 {vgs}
Vsp sp 0 {vds}
Vgp gp 0 0

Vn_w0p3_l0p45_ng1 d1 0 {vds}
Xn_w0p3_l0p45_ng1 d1 gn 0 0 sg13_hv_nmos_w0p3_l0p45_ng1
Vrn1 r1 0 {vds}
Xrn1 r1 gn 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1

Vn_w1_l0p45_ng1 d2 0 {vds}
Xn_w1_l0p45_ng1 d2 gn 0 0 sg13_hv_nmos_w1_l0p45_ng1
Vrn2 r2 0 {vds}
Xrn2 r2 gn 0 0 sg13_hv_nmos w=1u l=0.45u ng=1

Vn_w1_l0p45_ng8 d3 0 {vds}
Xn_w1_l0p45_ng8 d3 gn 0 0 sg13_hv_nmos_w1_l0p45_ng8
Vrn3 r3 0 {vds}
Xrn3 r3 gn 0 0 sg13_hv_nmos w=8u l=0.45u ng=8

Vn_w2_l1_ng3 d4 0 {vds}
Xn_w2_l1_ng3 d4 gn 0 0 sg13_hv_nmos_w2_l1_ng3
Vrn4 r4 0 {vds}
Xrn4 r4 gn 0 0 sg13_hv_nmos w=6u l=1u ng=3

* pmos: source and body at vds, gate and drain at 0
Vp_w0p3_l0p4_ng1 d5 0 0
Xp_w0p3_l0p4_ng1 d5 gp sp sp 0 sg13_hv_pmos_w0p3_l0p4_ng1
Vrp1 r5 0 0
Xrp1 r5 gp sp sp sg13_hv_pmos w=0.3u l=0.4u ng=1

Vp_w1_l0p4_ng1 d6 0 0
Xp_w1_l0p4_ng1 d6 gp sp sp 0 sg13_hv_pmos_w1_l0p4_ng1
Vrp2 r6 0 0
Xrp2 r6 gp sp sp sg13_hv_pmos w=1u l=0.4u ng=1

Vp_w1_l0p4_ng8 d7 0 0
Xp_w1_l0p4_ng8 d7 gp sp sp 0 sg13_hv_pmos_w1_l0p4_ng8
Vrp3 r7 0 0
Xrp3 r7 gp sp sp sg13_hv_pmos w=8u l=0.4u ng=8

Vp_w2_l1_ng3 d8 0 0
Xp_w2_l1_ng3 d8 gp sp sp 0 sg13_hv_pmos_w2_l1_ng3
Vrp4 r8 0 0
Xrp4 r8 gp sp sp sg13_hv_pmos w=6u l=1u ng=3

.control
op
let n_w0p3_l0p45_ng1_id_ma = -1000 * i(vn_w0p3_l0p45_ng1)
let n_w1_l0p45_ng1_id_ma = -1000 * i(vn_w1_l0p45_ng1)
let n_w1_l0p45_ng8_id_ma = -1000 * i(vn_w1_l0p45_ng8)
let n_w2_l1_ng3_id_ma = -1000 * i(vn_w2_l1_ng3)
let p_w0p3_l0p4_ng1_id_ma = 1000 * i(vp_w0p3_l0p4_ng1)
let p_w1_l0p4_ng1_id_ma = 1000 * i(vp_w1_l0p4_ng1)
let p_w1_l0p4_ng8_id_ma = 1000 * i(vp_w1_l0p4_ng8)
let p_w2_l1_ng3_id_ma = 1000 * i(vp_w2_l1_ng3)
let n_w0p3_l0p45_ng1_id_error_pct = 100 * (i(vn_w0p3_l0p45_ng1) / i(vrn1) - 1)
let n_w1_l0p45_ng1_id_error_pct = 100 * (i(vn_w1_l0p45_ng1) / i(vrn2) - 1)
let n_w1_l0p45_ng8_id_error_pct = 100 * (i(vn_w1_l0p45_ng8) / i(vrn3) - 1)
let n_w2_l1_ng3_id_error_pct = 100 * (i(vn_w2_l1_ng3) / i(vrn4) - 1)
let p_w0p3_l0p4_ng1_id_error_pct = 100 * (i(vp_w0p3_l0p4_ng1) / i(vrp1) - 1)
let p_w1_l0p4_ng1_id_error_pct = 100 * (i(vp_w1_l0p4_ng1) / i(vrp2) - 1)
let p_w1_l0p4_ng8_id_error_pct = 100 * (i(vp_w1_l0p4_ng8) / i(vrp3) - 1)
let p_w2_l1_ng3_id_error_pct = 100 * (i(vp_w2_l1_ng3) / i(vrp4) - 1)
print n_w0p3_l0p45_ng1_id_ma n_w1_l0p45_ng1_id_ma n_w1_l0p45_ng8_id_ma n_w2_l1_ng3_id_ma
print p_w0p3_l0p4_ng1_id_ma p_w1_l0p4_ng1_id_ma p_w1_l0p4_ng8_id_ma p_w2_l1_ng3_id_ma
print n_w0p3_l0p45_ng1_id_error_pct n_w1_l0p45_ng1_id_error_pct n_w1_l0p45_ng8_id_error_pct n_w2_l1_ng3_id_error_pct
print p_w0p3_l0p4_ng1_id_error_pct p_w1_l0p4_ng1_id_error_pct p_w1_l0p4_ng8_id_error_pct p_w2_l1_ng3_id_error_pct
.endc
.end
