* Ideal multiplier for the mixer's benches, with the quad's base nets tied, so the quad never switches.
* Each LO side divides its 50 ohm source against the 50 ohm termination here, so the
* differential LO at the pins has the amplitude lo_amplitude, the open-circuit amplitude of one side.
* The test gives multiplier_gain, output_offset and lo_leak (volts, differential).

.subckt gilbert vcc vss rfp rfn lop lon ifp ifn
Rterm_rfp rfp vss 50
Rterm_rfn rfn vss 50
Rterm_lop lop vss 50
Rterm_lon lon vss 50

* both base nets on an ideal copy of the LO common mode on a 0.9 V bias
Blo_base lo_base_p vss V = 0.9 + (V(lop) + V(lon)) / 2
Vtie lo_base_n lo_base_p 0

* outputs on a 2.5 V common mode
Bif_diff if_diff vss V = multiplier_gain * (V(rfp) - V(rfn)) * (V(lop) - V(lon)) / lo_amplitude +
+ output_offset + lo_leak * (V(lop) - V(lon)) / lo_amplitude
Bifp ifp vss V = 2.5 + V(if_diff) / 2
Bifn ifn vss V = 2.5 - V(if_diff) / 2
.ends gilbert
