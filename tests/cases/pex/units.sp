Gilbert mixer: collector currents of two units of the positive RF transistor, sources at rest

.param lo_amplitude = 0.447
.include $ROOT/blocks/gilbert/benches/sources.inc
Vrfp rf_source_p 0 0
Vrfn rf_source_n 0 0

.control
op
let p1_ic_ua = 1e6 * @q.xdut.xqrf_p1.qnpn13g2[ic]
let p8_ic_ua = 1e6 * @q.xdut.xqrf_p8.qnpn13g2[ic]
let difference_ua = p1_ic_ua - p8_ic_ua
echo p1_ic_ua = $&p1_ic_ua
echo p8_ic_ua = $&p8_ic_ua
echo difference_ua = $&difference_ua
.endc
.end
