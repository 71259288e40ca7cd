Gilbert down-conversion mixer
=============================

The mixer converts RF at 9 to 11 GHz with a 10 GHz LO to an IF up to 0.5 GHz, from 3.3 V and at most 12 mA. Its limits are those of the locked ``signoff/gilbert.limits.toml``; this page describes the circuit, its sizes and the figures of its schematic. The layout is not drawn yet.

Ports
-----

====  =========  ======================================================================
port  direction  use
====  =========  ======================================================================
VCC   supply     3.3 V
VSS   supply     ground and substrate
RFP   in         RF, AC-coupled on chip, 50 Ω to VSS (100 Ω differential with RFN)
RFN   in         RF, as RFP
LOP   in         LO, AC-coupled on chip, 50 Ω to VSS (100 Ω differential with LON)
LON   in         LO, as LOP
IFP   out        IF, DC near 2.5 V, through the IF low-pass
IFN   out        IF, as IFP
====  =========  ======================================================================

Circuit
-------

A degenerated npn13G2 RF pair drives a cross-coupled npn13G2 switching quad. Each side of the RF pair is 8 units of Nx = 2 with one rppd degeneration resistor R_E into the tail node; each quad transistor is 4 units of Nx = 2, and Q1 and Q3 load ``out_p`` while Q2 and Q4 load ``out_n``. Units are separate instances in the schematic, as they will be separate devices in the layout, because the kit's mismatch model draws one area deviation for each instance.

The quad collectors carry R_L (two series rppd halves) to VCC and a cap_cmim shunt to VSS, followed by a series rppd (two halves) and a cap_cmim shunt at each IF pin. With the 0.1 pF and 1 kΩ half load, this two-section ladder keeps the 10 GHz LO away from the IF pins. The tail is a bank of 64 sg13_hv_nmos fingers (8 units of 8) mirroring a reference of 2 fingers, fed from VCC through an rppd. The RF and LO pins end in 50 Ω rppd to VSS and reach the bases through 1 pF cap_cmim. One bias chain from VCC to VSS (rppd, npn13G2 diode, rppd, npn13G2 diode, rppd) sets the quad's base bias ``lo_bias`` and the RF pair's ``rf_bias``, so both follow V_BE over temperature; each has 2 pF of decoupling. Every matched device has its dummies in the schematic with all terminals on VSS: two for the RF pair, a border of 24 for the 2 × 8 quad array, two each for the load and filter resistors and two tail units.

Labelled inner nets, for the benches: ``rf_base_p/n``, ``rf_emitter_p/n``, ``tail``, ``quad_emitter_p/n`` (the RF pair's collectors), ``lo_base_p/n``, ``out_p/n``, ``lo_bias``, ``rf_bias``.

Sizing
------

``blocks/gilbert/sizing.py`` (``make sizing``) writes ``sizes.json`` (unit counts and sizes) and ``sizes.spice`` (the same sizes as ``.param`` lines, µm). ``blocks/gilbert/schematic.py`` draws ``gilbert.sch`` from the unit counts, and every size in it is one of those parameters. The script first runs short ngspice decks of the kit's models at each corner for the device facts: V_BE of each unit at its current, the mirror's V_GS and finger current, the rppd and cap_cmim corner factors, β, 200 mismatch pairs of units and of load resistors, and a transient of the switching core with resistive loads, which gives the switching efficiency η_sw and the LO swing at the quad bases.

The choices and what follows from them:

.. list-table::
   :header-rows: 1

   * - size
     - value
     - reason
   * - tail current
     - 8.2 mA at tt (reference 0.275 mA, 1:32)
     - gain, with the total under 12 mA less 10 % at the fast corner
   * - RF pair
     - 8 units of Nx = 2 a side, 0.5 mA a unit
     - the pair's ΔV_BE sets LO leakage; at 0.5 mA a unit the resistive part of the mismatch is small, and 8 units halve the rest
   * - quad
     - 4 units of Nx = 2 each
     - k even for the four-member pattern; the quad's switching-instant error sets most of the offset
   * - R_L
     - 200 Ω (2 × 100 Ω, 6 µm wide)
     - gain; 0.82 V drop leaves 1 V of quad V_CE
   * - IF ladder
     - 347 fF at the collector, 500 Ω (2 × 250 Ω), 75 fF at the pin
     - the collector shunt is the largest that keeps 0.65 GHz of 1 dB bandwidth at slow; R_F and C_F come from a search of the ladder for the best 10 GHz rejection at fast_hot for the gain at slow
   * - R_E
     - 8.21 Ω (25 × 0.52 µm)
     - solved for 9.5 dB of gain at slow, the corner of least gain, which leaves room for the wiring's resistance
   * - mirror
     - 10 µm fingers, the most the model covers; l = 0.5 µm; reference resistor 8.51 kΩ
     - tail V_DS at least 0.1 V above the finger's knee (90 % of its current at 1 V) at every corner
   * - bias chain
     - 3.70 kΩ, 277 Ω, 2.36 kΩ at 0.25 mA
     - quad V_CE 1.0 V and tail V_DS 0.55 V at tt, with the base currents the chain feeds
   * - pins
     - 50 Ω to VSS, 1 pF coupling, 1 kΩ (RF) and 500 Ω (LO) to the bias nodes
     - a 100 Ω differential match; the coupling corners are far below the RF

The script computes at every corner the gain of section 2.2 of the design plan (η_sw · 2/π · Z_T(500 MHz) / (R_E + 1/g_m + r_E + r_B/(β+1)), with Z_T the loaded ladder's transimpedance), the ladder's 1 dB bandwidth, the isolation of section 2.5 (with the worst of 40 taken as 2.3 σ of the pair's ΔV_BE), the offset (the quad's switching-instant error, 2 I ΔV/(π A_LO) for each pair, and the load mismatch, three sigma), the supply current and the headroom table. It refuses a sizing that breaks a limit, leaves less than 10 % of the current limit, or breaks a headroom rule (quad V_CE from 0.8 to 1.25 V, RF pair V_CE at least 0.8 V, tail V_DS at least the knee plus 0.1 V), names what broke, and writes nothing.

Estimates of ``python3 blocks/gilbert/sizing.py`` on commit ``21f5291``, the run that wrote the committed sizes:

=====================  ======  ======  ======  ========  =========  ========
row                    tt      slow    fast    fast_hot  limit      margin
=====================  ======  ======  ======  ========  =========  ========
supply current (mA)    8.78    7.63    10.1    9.99      ≤ 12       1.86
largest V_CE (V)       1.00    1.10    0.94    0.98      ≤ 1.5      0.40
gain (dB)              11.5    9.5     13.2    11.2      ≥ 6        3.5
IF bandwidth (GHz)     0.753   0.650   0.876   0.859     ≥ 0.5      0.15
offset, 3σ (mV)        9.2     10.4    8.5     11.2      ±30        18.8
LO isolation (dB)      47.4    49.4    45.8    44.0      ≥ 35       9.0
=====================  ======  ======  ======  ========  =========  ========

Headroom at rest, from the same run (V):

=================  =====  =====  =====  ========
node or drop       tt     slow   fast   fast_hot
=================  =====  =====  =====  ========
R_L drop           0.822  0.794  0.851  0.857
IF DC              2.478  2.506  2.449  2.443
quad V_CE          1.000  1.103  0.939  0.980
quad emitters      1.478  1.403  1.510  1.464
RF pair V_CE       0.894  0.829  0.939  0.805
RF emitters        0.584  0.574  0.571  0.659
R_E drop           0.034  0.033  0.035  0.035
tail V_DS          0.550  0.541  0.536  0.623
tail knee          0.415  0.426  0.424  0.425
=================  =====  =====  =====  ========

The thinnest headroom is the RF pair's V_CE at fast_hot, 5 mV over its 0.8 V rule; the tail keeps at least 0.11 V over its knee.

Schematic figures
-----------------

The benches are plain ngspice decks in ``blocks/gilbert/benches/``, sharing ``sources.inc`` (supply, the 100 Ω differential LO and RF sources AC-coupled through 100 nF, the IF load). ``lo.sp`` prints its two figures only when the gate measure ``steered`` finds Q1 and Q2 steered by at least 80 % (``@q`` probes of their first units); the measure is in the bench's ``may_fail``.

``signoff run signoff/gilbert.toml`` on commit ``21f5291`` (2026-12-22) judged the schematic, with the layout still empty, and ended in ``SIGNOFF OPEN``: every row was met on the schematic and stays open only for the layout.

=================  ======  ======  ======  ========  ========
row                tt      slow    fast    fast_hot  limit
=================  ======  ======  ======  ========  ========
supply current     8.79    7.70    10.05   10.02     ≤ 12 mA
largest V_CE (V)   1.00    1.11    0.94    0.97      ≤ 1.5
gain (dB)          11.45   9.58    12.92   11.00     ≥ 6
IF bandwidth       0.725   0.632   0.835   0.827     ≥ 0.5 GHz
=================  ======  ======  ======  ========  ========

The lo bench over 40 samples a corner in the same run, tabulated by ``python3 blocks/gilbert/mc.py --read build/signoff/gilbert/spec/lo``:

========  =================  =============  ===============  ======================
corner    offset mean (mV)   offset σ (mV)  mean ± 3σ (mV)   isolation, worst (dB)
========  =================  =============  ===============  ======================
tt        -0.57              3.80           -12.0 to +10.8   48.8
slow      -0.61              3.96           -12.5 to +11.3   51.3
fast      -0.53              3.63           -11.4 to +10.4   46.7
fast_hot  -0.75              4.81           -15.2 to +13.7   45.6
========  =================  =============  ===============  ======================

With 300 samples a corner, ``make mc N=300`` on commit ``21f5291`` (2026-12-22) gave the table below; an earlier run of the same command on commit ``cd4b9c1`` took 9 min 49 s on 8 cores for its 1,200 runs, 3.7 s of one core a run.

========  =================  =============  ===============  ======================
corner    offset mean (mV)   offset σ (mV)  mean ± 3σ (mV)   isolation, worst (dB)
========  =================  =============  ===============  ======================
tt        -0.15              4.05           -12.3 to +12.0   43.8
slow      -0.18              4.26           -12.9 to +12.6   46.5
fast      -0.13              3.83           -11.6 to +11.4   41.7
fast_hot  -0.22              5.20           -15.8 to +15.4   40.5
========  =================  =============  ===============  ======================

Against the limits (offset within ±30 mV, isolation at least 35 dB) the margins on the schematic are 14.8 mV and 10.6 dB over the 40 samples of the sign-off, both at fast_hot; the worst of 300 samples leaves 5.5 dB of isolation. The sizing script's estimates lie within 0.3 dB of the simulated gain, 1 % of the current and 5 % of the bandwidth at every corner; its isolation estimates are 0.9 to 1.9 dB under the simulated worst, and its offset at fast_hot (three sigma, 11.2 mV) is 0.78 of the simulated 14.4 mV. ``tests/test_gilbert_estimates.py`` holds these comparisons.

``make check-schematic`` (``blocks/gilbert/check_schematic.py``) runs every bench on the schematic at every corner, with 40 samples for the offset and isolation rows, and holds each figure to the limits as ``signoff/gilbert.limits.toml`` writes them. It keeps the schematic held once the layout exists, when signoff judges only the extracted netlist. On the working tree committed as ``9cea098`` it passed all 24 row corners in 171 s on 8 cores shared with another job, with the figures of the tables above.

Bench run times
---------------

One run of each bench on the schematic at tt, held to one core (``taskset -c 7 signoff sim signoff/gilbert.toml BENCH --schematic --corner tt --samples 0`` on commit ``1a55823``, wall time including signoff's own work):

=====  ========  =====================================================
bench  time (s)  simulated
=====  ========  =====================================================
op     1.0       operating point
conv   5.6       6 ns at 1 ps
ifbw   23.4      25 ns at 1 ps, 40 tones
lo     5.1       4 ns at 1 ps; 3.7 s of ngspice a run over the 1,200 runs of ``make mc N=300``
=====  ========  =====================================================

A full ``signoff run signoff/gilbert.toml`` on the schematic is 4 op, 4 conv, 4 ifbw and 160 lo runs, 91 s on 8 cores. The plan allows 4 s of one core for an extracted lo run. The same lo bench at a 2 ps step (a copy of ``lo.sp`` with ``tran 2p 4n 0 2p``, 8 samples at fast_hot on the schematic) gave every sample's offset within 0.003 mV and its isolation within 0.08 dB of the 1 ps run, in 3.2 s instead of 4.7 s; the layout's extracted netlist will decide the step.

Known limits of the estimates
-----------------------------

The offset relation counts the quad's ΔV_BE only through the ideal shift of the switching instants, 2 I ΔV/(π A_LO), and reads low against simulation, though within the factor that the test allows. The isolation relation takes the worst of 40 samples as 2.3 σ, and one sample can fall well outside that.
