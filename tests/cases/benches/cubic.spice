* Ideal multiplier whose RF difference passes a compressive cubic, x - cubic x^3, and whose IF then passes one RC
* pole, so that each IF line has its own gain. Each LO side divides its 50 ohm source against the 50 ohm termination
* here, so the differential LO at the pins has the amplitude lo_amplitude, the open-circuit amplitude of one side.
* The test gives multiplier_gain, cubic (1/V^2) and pole_frequency.

.subckt gilbert vcc vss rfp rfn lop lon ifp ifn
Rterm_rfp rfp vss 50
Rterm_rfn rfn vss 50
Rterm_lop lop vss 50
Rterm_lon lon vss 50

Brf rf vss V = V(rfp) - V(rfn)
Bproduct product vss V = multiplier_gain * (V(rf) - cubic * V(rf) * V(rf) * V(rf)) * (V(lop) - V(lon)) / lo_amplitude
Rpole product if_diff 1k
Cpole if_diff vss {1 / (2 * 3.14159265358979 * pole_frequency * 1k)}

* outputs on a 2.5 V common mode
Bifp ifp vss V = 2.5 + V(if_diff) / 2
Bifn ifn vss V = 2.5 - V(if_diff) / 2
.ends gilbert
