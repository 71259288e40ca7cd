* Ideal multiplier for the mixer's benches whose quad's base drive expands: its peak is 3.3 times
* its small-signal amplitude, so the transient's gate passes and the small-signal gate decides.
* Each LO side divides its 50 ohm source against the 50 ohm termination here, so the
* differential LO at the pins has the amplitude lo_amplitude, the open-circuit amplitude of one side.
* The test gives multiplier_gain, output_offset, lo_leak (volts, differential) and lo_small, the
* small-signal amplitude of the differential voltage between the quad's base nets.

.subckt gilbert vcc vss rfp rfn lop lon ifp ifn
Rterm_rfp rfp vss 50
Rterm_rfn rfn vss 50
Rterm_lop lop vss 50
Rterm_lon lon vss 50

* base drive lo_small * sinh(3 x) / 3, x the LO at the pins over its amplitude
Blo_base_p lo_base_p vss V = 0.9 + lo_small / 2 * sinh(3 * (V(lop) - V(lon)) / lo_amplitude) / 3
Blo_base_n lo_base_n vss V = 0.9 - lo_small / 2 * sinh(3 * (V(lop) - V(lon)) / lo_amplitude) / 3

* outputs on a 2.5 V common mode
Bif_diff if_diff vss V = multiplier_gain * (V(rfp) - V(rfn)) * (V(lop) - V(lon)) / lo_amplitude +
+ output_offset + lo_leak * (V(lop) - V(lon)) / lo_amplitude
Bifp ifp vss V = 2.5 + V(if_diff) / 2
Bifn ifn vss V = 2.5 - V(if_diff) / 2
.ends gilbert
