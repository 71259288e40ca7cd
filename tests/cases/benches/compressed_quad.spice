* Ideal multiplier for the mixer's benches whose quad's base drive compresses: small-signal it is
* five times its peak, so the small-signal gate passes and the transient's gate decides.
* Each LO side divides its 50 ohm source against the 50 ohm termination here, so the
* differential LO at the pins has the amplitude lo_amplitude, the open-circuit amplitude of one side.
* The test gives multiplier_gain, output_offset, lo_leak (volts, differential) and lo_peak, the
* peak differential voltage between the quad's base nets.

.subckt gilbert vcc vss rfp rfn lop lon ifp ifn
Rterm_rfp rfp vss 50
Rterm_rfn rfn vss 50
Rterm_lop lop vss 50
Rterm_lon lon vss 50

* base drive lo_peak * tanh(5 x) / tanh(5), x the LO at the pins over its amplitude
Blo_base_p lo_base_p vss V = 0.9 + lo_peak / 2 * tanh(5 * (V(lop) - V(lon)) / lo_amplitude) / tanh(5)
Blo_base_n lo_base_n vss V = 0.9 - lo_peak / 2 * tanh(5 * (V(lop) - V(lon)) / lo_amplitude) / tanh(5)

* outputs on a 2.5 V common mode
Bif_diff if_diff vss V = multiplier_gain * (V(rfp) - V(rfn)) * (V(lop) - V(lon)) / lo_amplitude +
+ output_offset + lo_leak * (V(lop) - V(lon)) / lo_amplitude
Bifp ifp vss V = 2.5 + V(if_diff) / 2
Bifn ifn vss V = 2.5 - V(if_diff) / 2
.ends gilbert
