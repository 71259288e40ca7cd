* Ideal multiplier whose IF passes one RC pole before an ideal output stage.
* Each LO side divides its 50 ohm source against the 50 ohm termination here, so the
* differential LO at the pins has the amplitude lo_amplitude, the open-circuit amplitude of one side.
* The test gives multiplier_gain, pole_resistance and pole_capacitance. The quad's base nets, which the ifbw bench
* reads, carry an ideal copy of the LO on a 0.9 V bias.

.subckt gilbert vcc vss rfp rfn lop lon ifp ifn
Rterm_rfp rfp vss 50
Rterm_rfn rfn vss 50
Rterm_lop lop vss 50
Rterm_lon lon vss 50

Bproduct product vss V = multiplier_gain * (V(rfp) - V(rfn)) * (V(lop) - V(lon)) / lo_amplitude
Rpole product if_diff {pole_resistance}
Cpole if_diff vss {pole_capacitance}

* the LO at the quad's labelled base nets, which the ifbw bench reads for the model's fit
Blo_base_p lo_base_p vss V = 0.9 + (V(lop) - V(lon)) / 2
Blo_base_n lo_base_n vss V = 0.9 - (V(lop) - V(lon)) / 2

* outputs on a 2.5 V common mode
Bifp ifp vss V = 2.5 + V(if_diff) / 2
Bifn ifn vss V = 2.5 - V(if_diff) / 2
.ends gilbert
