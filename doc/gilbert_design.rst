Gilbert down-conversion mixer
=============================

The mixer converts RF at 9 to 11 GHz with a 10 GHz LO to an IF up to 0.5 GHz, from 3.3 V and at most 12 mA. Its limits are those of the locked ``signoff/gilbert.limits.toml``; this page describes the circuit, its sizes and the figures of its schematic. ``doc/gilbert_layout.rst`` describes the layout, and signoff judges its own extracted netlist (``doc/extraction.rst``).

Ports
-----

====  =========  ==========================================================================================
port  direction  use
====  =========  ==========================================================================================
VCC   supply     3.3 V
VSS   supply     ground and substrate
RFP   in         RF, AC-coupled on chip, 50 Ω rppd to VSS
RFN   in         RF, as RFP
LOP   in         LO, AC-coupled on chip, 50 Ω rppd to VSS
LON   in         LO, as LOP
IFP   out        IF, through the IF low-pass, into 2 kΩ across IFP and IFN and 0.1 pF to VSS; DC near 2.5 V
IFN   out        IF, as IFP
====  =========  ==========================================================================================

Circuit
-------

A degenerated npn13G2 RF pair drives a cross-coupled npn13G2 switching quad. Each side of the RF pair is 16 units of Nx = 2 with one rppd degeneration resistor R_E into the tail node; each quad transistor is 4 units of Nx = 2, and Q1 and Q3 load ``out_p`` while Q2 and Q4 load ``out_n``. Units are separate instances in the schematic, as they will be separate devices in the layout, because the kit's mismatch model draws one area deviation for each instance.

The quad collectors carry R_L (two series rppd halves) to VCC and a cap_cmim shunt to VSS, followed by a series rppd (two halves) and a cap_cmim shunt at each IF pin. With 0.1 pF at each IF pin and 2 kΩ across the pair, this two-section ladder keeps the 10 GHz LO away from the IF pins. The tail is a bank of 64 sg13_hv_nmos fingers (8 units of 8) mirroring a reference of 2 fingers, fed from VCC through an rppd. The RF and LO pins end in 50 Ω rppd to VSS and reach the bases through 1 pF cap_cmim. One bias chain from VCC to VSS (rppd, npn13G2 diode, rppd, npn13G2 diode, rppd) sets the quad's base bias ``lo_bias`` and the RF pair's ``rf_bias``, so both follow V_BE over temperature; each has 2 pF of decoupling. Every matched device has its dummies in the schematic with all terminals on VSS: two for the RF pair, a border of 24 for the 2 × 8 quad array, two each for the load and filter resistors and two tail units.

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
     - 16 units of Nx = 2 a side, 0.26 mA a unit
     - the pair's ΔV_BE sets most of the LO leak; 16 units take 3 dB off it against 8 (section *Sizing with the extracted wiring*)
   * - quad
     - 4 units of Nx = 2 each
     - k even for the four-member pattern; the quad's switching-instant error sets most of the offset
   * - R_L
     - 200 Ω (2 × 100 Ω, 6 µm wide)
     - gain; 0.82 V drop leaves 1 V of quad V_CE
   * - IF ladder
     - 214 fF at the collector, 500 Ω (2 × 250 Ω), 75 fF at the pin (29.7 fF drawn)
     - the collector shunt is the largest that, beside the collector wiring, keeps 0.65 GHz of 1 dB bandwidth at slow; R_F and 75 fF at the pin come from a search of the ladder for the best 10 GHz rejection at fast_hot for the gain at slow, and the drawn C_F is 75 fF less the IF pin's wiring
   * - R_E
     - 2.53 Ω (65 × 0.5 µm)
     - solved for 12.1 dB of gain at slow by the equation, the corner of least gain, which gives 9.1 dB on the own extracted netlist
   * - mirror
     - 10 µm fingers, the most the model covers; l = 0.5 µm; reference resistor 8.51 kΩ
     - tail V_DS at least 0.1 V above the finger's knee (90 % of its current at 1 V) at every corner
   * - bias chain
     - 3.70 kΩ, 453 Ω, 2.18 kΩ at 0.25 mA
     - quad V_CE 1.0 V and tail V_DS 0.55 V at tt, with the base currents the chain feeds
   * - pins
     - 50 Ω to VSS, 1 pF coupling, 1 kΩ (RF) and 500 Ω (LO) to the bias nodes
     - a 100 Ω differential termination at low frequency; the couplings and bases load it at the RF

The script computes at every corner the gain of section 2.2 of the design plan (η_sw · 2/π · Z_T(500 MHz) / (R_E + R_wire + 1/g_m + r_E + r_B/(β+1)), with Z_T the loaded ladder's transimpedance and the collector wiring C_wire in parallel with the shunt), the ladder's 1 dB bandwidth, the isolation of section 2.5 (with the worst of 40 taken as 2.3 σ of the pair's ΔV_BE), the offset (the quad's switching-instant error, 2 I ΔV/(π A_LO) for each pair, and the load mismatch, three sigma), the supply current and the headroom table. It refuses a sizing that breaks a limit, leaves less than 10 % of the current limit, or breaks a headroom rule (quad V_CE from 0.8 to 1.25 V, RF pair V_CE at least 0.8 V, tail V_DS at least the knee plus 0.1 V), names what broke, and writes nothing.

The wiring comes from the own extraction (``make wiring``, ``blocks/gilbert/wiring.py``), which writes ``blocks/gilbert/wiring.json`` from ``build/pex/gilbert.rpt`` and ``build/pex/gilbert.spice``: each side's emitter path (R_wire) and its load path from the load's joint to the quad collectors, at the kit's nominal values for tt, its high-R values for slow and its low-R values for fast and fast_hot, and the wiring capacitance of each quad collector (C_wire) and each IF pin, with the coupling between the two nets of a pair counted twice. ``tests/test_wiring.py`` fails when the committed wiring lies more than 10 % from the built layout's, so a layout change that moves the wiring asks for ``make wiring`` and ``make sizing`` again. The switching efficiency comes from a core with no wiring and is taken against the ideal gain with none.

The equation still leaves out what the wiring does at 10.5 GHz: at slow it reads 12.1 dB where the own netlist gives 9.1 dB. The gain target carries that 3 dB (section *Sizing with the extracted wiring*).

Estimates of ``python3 blocks/gilbert/sizing.py`` on commit ``56f9148``, the run that wrote the committed sizes, wiring included:

=====================  ======  ======  ======  ========  =========  ========
row                    tt      slow    fast    fast_hot  limit      margin
=====================  ======  ======  ======  ========  =========  ========
supply current (mA)    8.78    7.63    10.1    9.99      ≤ 12       1.86
largest V_CE (V)       1.00    1.10    0.965   0.98      ≤ 1.5      0.40
gain (dB)              15.0    12.1    17.4    14.2      ≥ 6        6.1
IF bandwidth (GHz)     0.741   0.650   0.840   0.825     ≥ 0.5      0.15
offset, 3σ (mV)        9.2     10.4    8.5     11.2      ±30        18.8
LO isolation (dB)      48.2    50.7    46.1    45.2      ≥ 35       10.2
=====================  ======  ======  ======  ========  =========  ========

Headroom at rest, from the same run (V):

=================  =====  =====  =====  ========
node or drop       tt     slow   fast   fast_hot
=================  =====  =====  =====  ========
R_L drop           0.822  0.794  0.851  0.857
IF DC              2.478  2.506  2.449  2.443
quad V_CE          1.000  1.099  0.940  0.980
quad emitters      1.478  1.407  1.508  1.464
RF pair V_CE       0.917  0.849  0.965  0.829
RF emitters        0.560  0.558  0.543  0.635
R_E drop           0.010  0.010  0.011  0.011
tail V_DS          0.550  0.548  0.533  0.624
tail knee          0.415  0.426  0.424  0.425
=================  =====  =====  =====  ========

The thinnest headroom is the RF pair's V_CE at fast_hot, 29 mV over its 0.8 V rule; the tail keeps at least 0.11 V over its knee.

Schematic figures
-----------------

The benches are plain ngspice decks in ``blocks/gilbert/benches/``, sharing ``sources.inc`` (supply, the 100 Ω differential LO and RF sources AC-coupled through 100 nF, the IF load). ``lo.sp`` prints its two figures only when the gate measure ``steered`` finds the LO at the quad's labelled base nets, ``lo_base_p`` minus ``lo_base_n``, reaching 74.4 mV, which steers an ideal pair by 80 % at 120 °C; the measure is in the bench's ``may_fail``. The base nets are in every netlist, schematic or extracted, where the quad's devices may be merged or renamed.

Signoff judges the extracted netlist (section *Figures on three netlists*); ``make check-schematic`` (``blocks/gilbert/check_schematic.py``) holds the schematic to the same limits, running every bench at every corner with 40 samples for the offset and isolation rows, as ``signoff/gilbert.limits.toml`` writes them. On the tree of commit ``050e844`` it passed all 24 row corners in 62 s on 6 cores; its figures stand beside the extracted ones in section *Figures on three netlists*.

Against the schematic, with the wiring terms set to zero, the sizing script's estimates lie within 0.43 dB of the simulated gain, 1 % of the current and 6 % of the bandwidth at every corner; its isolation estimates are 2.4 to 3.7 dB over the simulated worst of 40, and its offset at fast_hot (three sigma, 11.2 mV) is 0.67 of the simulated 16.8 mV (``python3`` runs of ``sizing.estimates`` against ``make check-schematic``, both on the tree of commit ``050e844``). ``tests/test_gilbert_estimates.py`` holds these comparisons.

Figures on three netlists
-------------------------

Signoff judges the mixer on its own extracted netlist (``doc/extraction.rst``). The table sets every row at each corner on three netlists, all of the sizes and layout of commit ``23cd235``: the schematic (``make check-schematic`` on the tree of commit ``050e844``), Magic's RC netlist (``signoff sim signoff/gilbert.toml BENCH -D own=``, which leaves the own netlist out, on the same tree, with 40 samples for lo) and the own netlist (``signoff run signoff/gilbert.toml`` on the tree of commit ``ac598b7``, which ended in ``SIGNOFF PASS`` with 6 of 6 faults caught). Offset is the mean ± 3σ of 40 samples and isolation the worst of 40.

=================  =========  ===============  ===============  ===============  ===============  =========
row                netlist    tt               slow             fast             fast_hot         limit
=================  =========  ===============  ===============  ===============  ===============  =========
supply current     schematic  8.80             7.70             10.05            10.03            ≤ 12 mA
                   Magic      8.67             7.61             9.89             9.88
                   own        7.82             6.94             8.79             8.83
largest V_CE (V)   schematic  1.00             1.11             0.97             0.97             ≤ 1.5
                   Magic      0.93             1.04             0.97             0.89
                   own        0.99             1.09             0.97             0.96
gain (dB)          schematic  15.36            12.73            17.62            14.30            ≥ 6
                   Magic      10.58            8.26             12.27            9.54
                   own        11.71            9.18             13.65            10.53
IF bandwidth       schematic  0.973            0.851            1.109            1.097            ≥ 0.5 GHz
(GHz)              Magic      0.605            0.527            0.694            0.677
                   own        0.635            0.556            0.723            0.709
offset (mV)        schematic  -14.3 to +12.9   -14.4 to +13.0   -14.0 to +12.7   -17.6 to +15.9   ±30
                   Magic      -11.9 to +17.3   -14.7 to +20.2   -10.0 to +15.8   -15.1 to +21.8
                   own        -12.8 to +12.1   -14.9 to +13.9   -11.6 to +11.1   -16.1 to +15.2
isolation (dB)     schematic  39.7             43.1             36.9             37.2             ≥ 35
                   Magic      43.6             48.7             39.5             41.5
                   own        48.0             49.7             46.8             45.7
=================  =========  ===============  ===============  ===============  ===============  =========

The least margins on the own netlist are 3.18 dB of gain and 11 % of bandwidth at slow, 14 mV of offset and 10.7 dB of isolation at fast_hot. The schematic has none of the wiring: its gain and bandwidth lie above the extracted figures, and its isolation lies below them, 1.9 dB over the limit at fast, because C_F is drawn 45 fF smaller than the 75 fF that the IF pins carry with their wiring. Magic's netlist lumps each side's emitter path, 2 to 3 Ω, in series with R_E of 2.5 Ω, so its gain is 0.9 to 1.4 dB under the own netlist's, and the two sides' lumps differ, which moves its mean offset by about 2.7 mV. The supply current of both extracted netlists lies under the schematic's because the mirror's sources stand above VSS on the ring's wiring (section *Sizing with the extracted wiring*).

With 300 samples a corner on the own netlist (``make mc N=300`` on the tree of commit ``ac598b7``, 1,200 runs on 6 cores):

========  =================  =============  ===============  ======================
corner    offset mean (mV)   offset σ (mV)  mean ± 3σ (mV)   isolation, worst (dB)
========  =================  =============  ===============  ======================
tt        +0.06              4.47           -13.4 to +13.5   48.0
slow      -0.02              5.26           -15.8 to +15.8   49.7
fast      +0.11              4.03           -12.0 to +12.2   45.1
fast_hot  +0.10              5.73           -17.1 to +17.3   45.4
========  =================  =============  ===============  ======================

Every sample was steered. The worst of 300 leaves 10.1 dB of isolation at fast and 10.4 dB at fast_hot, against the aim of 45 dB of step 10 of the design plan.

Sizing with the extracted wiring
--------------------------------

Step 10 of the design plan aims beyond the limits: at least 9 dB of gain at slow and at least 45 dB of isolation in the worst of 300 samples at fast_hot. On the own netlist of commit ``1500b10``, sized with Magic's 2.8 Ω emitter lump, they were 8.19 dB and 40.5 dB. The figures below are ``signoff sim signoff/gilbert.toml conv --corner slow --samples 0`` and ``signoff sim signoff/gilbert.toml lo --corner fast_hot --samples 300`` (or ``--samples 0`` for the figure without mismatch) on the own netlist of ``make pex``, each on the tree named.

Most of that layout's leak did not come from mismatch. Without mismatch it read 47.2 dB at fast_hot (tree of ``f1cea2e``): each quad base column ran on Metal4 over the Metal3 collector and IF bars of its own side, about 1 fF from each base to its own IF pin. With those capacitors taken out of that deck it read 59.0 dB, and with every capacitor between the quad's bases and another signal net taken out, 64.9 dB. The quad's bases now run on Metal5 over a grounded Metal4 shield (``doc/gilbert_layout.rst``), and the leak without mismatch is 56.9 dB on that layout (commit ``0a2e807``) and 65.5 dB on the final one with the IF twin (commit ``56f9148``). There the largest part left is the quad's base buses against its collector buses: without those capacitors the deck reads 77.1 dB.

The rest is the RF pair's mismatch, which more units reduce, and the gain, which R_E trades against isolation one for one. More units cost gain at 10.5 GHz through the row's wiring, which the equation does not see:

======================================================  ===============  ============  ===============
layout and sizing                                       tree             gain at slow  isolation, worst
                                                                         (dB)          of 300 (dB)
======================================================  ===============  ============  ===============
8 units, bases on Metal4, Magic's lump                  ``1500b10``      8.19          40.5
24 units, bases on Metal4, 9.0 dB with 0.8 Ω of wiring  ``f1cea2e`` [1]  6.13          43.9
8 units, shielded bases                                 ``0a2e807``      8.19          43.5
16 units, shielded bases, 11.0 dB by the equation       ``b3e9dcc`` [2]  8.37          46.0
16 units, 11.8 dB                                       ``bbc3895``      8.90          45.7
16 units, 12.1 dB                                       ``7c4e39e``      9.14          45.5
16 units, 12.1 dB, IF twin, C_F less its wiring         ``56f9148``      9.10          44.6
16 units, 12.2 dB, ladder for 0.62 GHz                  ``23cd235``      9.18          45.4
======================================================  ===============  ============  ===============

[1] working tree with ``rf_units = 24`` and 0.8 Ω of emitter wiring in ``blocks/gilbert/sizing.py``. [2] working tree with ``rf_units = 16`` and a gain target of 11.0 dB, on the wiring of the 8-unit layout.

Twenty-four units in one row of 383 µm lost 2 dB of gain against eight sized for the same 9.0 dB by the equation, so the sizing stays at 16. At slow the equation reads 3.0 to 3.1 dB above the own netlist. Taking one group of parasitics at a time out of the own netlist's conv deck at slow (commit ``bbc3895``, 8.90 dB) shows where it goes:

========================================================  ==========
taken out of the deck                                     gain (dB)
========================================================  ==========
capacitance of the RF pair's bases and the RF pins        +1.03
capacitance of the RF pair's collectors                   +0.86
wire resistance of VSS                                    +0.56
wire resistance of the tail and the mirror's gate         +0.53
wire resistance of the RF pair's bases and the RF pins    +0.32
wire resistance of the RF pair's emitters                 +0.25
every capacitor / every wire resistor                     +1.67 / +1.66
========================================================  ==========

The capacitance at the RF pair's bases and collectors costs gain and no isolation, so the sizing carries it in its gain target of 12.2 dB rather than in R_E. The VSS and tail wiring lift the mirror's sources, and the supply current at tt is 11 % under the schematic's (7.82 mA on the own netlist of commit ``56f9148`` against 8.80 mA from ``make check-schematic`` on its tree), which costs gain and isolation alike.

The last row is the committed design: 9.18 dB at slow (0.18 dB over the aim) and 45.4 dB at fast_hot (0.4 dB over it), with 45.1 dB at fast (``signoff sim ... lo --corner fast --samples 300`` on the same commit). The ladder for 0.62 GHz gave 0.8 dB more rejection at 10 GHz for 0.025 GHz of bandwidth at slow, 0.556 GHz on the own netlist against the limit of 0.5. Both aims are met, by margins smaller than the spread that a new set of seeds gives and, at fast, smaller than the lo bench's own error there: at sample 8 of fast_hot, the worst of 40, the bench reads isolation 0.30 dB above its reference of 2.5 ns of settling (``make test`` on commit ``050e844``, a listed miss of ``tests/test_lo_reference.py``); what would widen them is a lower VSS and tail resistance and less capacitance at the RF pair's bases and collectors, which is layout work not done here.

Bench run times
---------------

One run of each bench on the schematic at tt, held to one core (``taskset -c 7 signoff sim signoff/gilbert.toml BENCH --schematic --corner tt --samples 0`` on commit ``1a55823``, wall time including signoff's own work):

=====  ========  =====================================================
bench  time (s)  simulated
=====  ========  =====================================================
op     1.0       operating point
conv   5.6       6 ns at 1 ps
ifbw   23.4      25 ns at 1 ps, 40 tones
lo     5.1       4 ns at 1 ps, the bench of that commit
=====  ========  =====================================================

The plan allows 4 s of one core for an extracted lo run, 480 of them a landing (160 for the rows and 160 for each of the two spec faults). On the extracted netlist the lo bench of that commit took 27 s a run, so the bench now settles for 1 ns and reads five LO periods, 1 to 1.5 ns, at a step of at most 2 ps. One extracted run at each corner, held to one core (``taskset -c 5 signoff sim build/exp.toml lo --corner CORNER --samples 0``, a copy of ``signoff/gilbert.toml`` that sets ``extracted`` to the netlist of ``signoff extract`` for the layout of commit ``f0b06bd``), took 6.8 s at tt, 8.1 s at slow, 7.2 s at fast and 7.4 s at fast_hot, wall time including signoff's own work. Inside a signoff run, where one call simulates many samples, the 160 runs of each spec fault took 4.0 and 5.2 s of one core a run, extraction included (``doc/gilbert_layout.rst``, section "Planted faults"). The budget is therefore about 5 s a run, 40 minutes of one core for the 480 runs of a landing. At slow the shortened bench read an offset of 0.96 mV and 52.17 dB of isolation, against 1.06 mV and 51.81 dB from the same deck with the former 4 ns at 1 ps and its 2 to 4 ns window, which took 24 s.

KLU, ngspice's faster sparse solver, halved the extracted run time but stopped 11 of 160 schematic lo runs at their first time step (``Timestep too small`` on an npn13G2's thermal node), so the benches keep ngspice's default solver.

The lo bench
------------

Each run of ``blocks/gilbert/benches/lo.sp`` starts with a small-signal run at 10 GHz from the LO source and reads the amplitude of the difference between the quad's labelled base nets: 0.36 to 0.39 V on a healthy core (the study's decks of commit ``d413fbf``, own netlist and schematic, tt and fast_hot, sample 10). Under 74.4 mV, the drive that steers an ideal pair 80 % at 120 °C, the bench runs no transient and prints neither figure, so a quad that the LO cannot reach fails the offset and lo_isolation rows in about 0.6 s of ngspice a run (a deck of lo_short_isolation on Magic's RC netlist from ``signoff run signoff/gilbert.toml`` on commit ``9a55f17``). Otherwise a trapezoidal transient at a step of at most 4 ps settles for 1 ns, and the bench reads the offset (the mean of the differential IF) and the isolation (its 10 GHz component) over the next two LO periods, 1.0 to 1.2 ns; the transient's steering measure gates the figures once more. The shared sources set ``.option noopiter``, because Newton's first attempt at the operating point fails in most runs (the kit's npn13G2 at zero bias, where every dummy sits, gives NaN at 120 °C): on one deck of the own netlist at fast_hot (the study's, commit ``d413fbf``), gmin stepping from the start took 71 iterations where the failed attempt and then gmin stepping took 255.

The bench is held to a reference, the same deck with 2.5 ns of settling, a 0.5 ns window and gear at a 1 ps step: isolation at most 0.1 dB above it and 0.3 dB below, offset within 0.2 mV, and offset alone on Magic's netlists of the long_load_resistor copy. ``make -C studies/lo_bench`` runs the reference, the bench of commit ``7c09ef0`` (gear at a step of at most 2 ps, 1 ns of settling, five LO periods) and six candidates at the worst-isolation sample of 40 on each netlist, on signoff's own decks, ngspice alone on one core, each time the least of two runs. Its run on commit ``d413fbf`` (cores 4 to 6, while other jobs used the rest of the machine) gave, for the chosen bench:

=======================  ======  =====================  ================  ================  =======
netlist, corner          sample  reference (mV, dB)     7c09ef0 (Δ)       chosen bench (Δ)  time
=======================  ======  =====================  ================  ================  =======
own, tt                  10      +2.616, 43.35          +0.040, +0.08     +0.057, +0.08     0.57
own, fast_hot            10      +3.167, 42.03          +0.047, +0.08     +0.070, +0.09     0.55
schematic, tt            10      +2.505, 44.33          +0.065, −0.11     +0.092, −0.08     0.57
schematic, fast_hot      10      +2.977, 41.38          +0.063, −0.06     +0.083, −0.01     0.60
Magic RC, fast_hot       10      −37.088                −0.072            −0.082            0.48
Magic C, fast_hot        10      −39.528                −0.004            −0.001            0.56
=======================  ======  =====================  ================  ================  =======

Time is the chosen bench's run over that of the bench of ``7c09ef0`` on the same deck. One run of each on the own netlist at fast_hot, with ngspice's ``rusage``, took 0.89 s against 1.65 s, of which loading the netlist takes 0.16 s, the two operating points 0.12 s and the transient 0.57 s (308 time points), against 0.15, 0.16 and 1.31 s (759 points). At own, fast_hot, the point with least room, the other candidates read:

=====================================  ================  =============  =======  ====
candidate                              isolation (Δ dB)  offset (Δ mV)  Δv (µV)  time
=====================================  ================  =============  =======  ====
trapezoidal, 3 ps, 0.8 ns + 5 periods  +0.10             +0.067         54       0.70
trapezoidal, 3 ps, 1.0 ns + 2 periods  +0.08             +0.064         54       0.64
trapezoidal, 4 ps, 1.0 ns + 2 periods  +0.09             +0.070         112      0.55
trapezoidal, 4 ps, 1.0 ns + 1 period   +0.05             +0.083         112      0.52
trapezoidal, 5 ps, 1.0 ns + 2 periods  +0.11             +0.069         164      0.49
gear, 3 ps, 1.0 ns + 2 periods         +0.15             +0.058         206      0.64
=====================================  ================  =============  =======  ====

Δv is the largest difference between the candidate's differential IF and the reference's over the candidate's window, against a 10 GHz component of about 3.5 mV; for the trapezoidal runs it grows with the step, and gear at 3 ps differs more than any of them. The one-period window is cheaper but not chosen. In earlier runs of the study, whose candidates then held those steps, its isolation read +0.11, +0.05 and +0.02 dB at steps of 3.5, 4 and 5 ps at own, fast_hot and +0.11, +0.03 and −0.05 dB at own, tt, so it does not follow the step as the two-period window does, and at 5 ps on the schematic its steering measure found no crossing in the window. Settling accounts for most of the error at small steps. Over the reference's own waveform at own, fast_hot, windows that start at 0.8, 1.0 and 1.2 ns read 0.066, 0.051 and 0.039 dB above its value at 2.5 ns, so a slow part of the bias settles with a time constant near 0.9 ns.

The error is largest where the leak is smallest. At sample 26 of the fast corner (50.08 dB on the reference) the chosen bench reads 0.26 dB high and the bench of ``7c09ef0`` 0.09 dB, and in ``signoff run signoff/gilbert.toml`` on commit ``9a55f17`` (this bench without ``.option noopiter``) the 160 isolation figures moved by −0.011 to +0.169 dB against those of the run of ``7c09ef0`` in ``doc/ci.rst``, the largest at sample 26 (50 to 52 dB). The row takes the worst sample, where the bench holds: the worst of 40 moved by −0.003 to +0.009 dB at the four corners, and each offset bound by at most 0.032 mV. ``tests/test_lo_reference.py`` runs the bench and its reference at sample 10 of fast_hot on the own netlist and holds the bounds there.

Inside signoff a run costs more than ngspice alone. Forty runs of ``signoff sim signoff/gilbert.toml lo --corner fast_hot --samples 40`` on one core, in a copy of the project with the long_load_resistor patch, took 230 s on Magic's RC netlist and 103 s on its C netlist with the bench of ``7c09ef0``, 152 s and 58 s with this bench before ``.option noopiter`` (commit ``9a55f17``), and 120 s and 48 s with it (commit ``d413fbf``); Magic's extraction takes about 2 s of each. A run on Magic's C netlist costs less than half of one on its RC netlist, and the longer load is a device parameter that no wire resistance takes part in, so the long_load_resistor patch also sets ``parasitics = "c"`` in the copy. In ``signoff run signoff/gilbert.toml`` on commit ``9a55f17`` it was caught at −63.47 mV (fast_hot, mean − 3σ of 40). 
The iip3 bench
--------------

``blocks/gilbert/benches/iip3.sp`` drives the RF port with two tones at 10.5 and 10.6 GHz, each available at −25 dBm from the 100 Ω differential source (25.1 mV peak a side, open-circuit), beside the shared LO. The tones, the LO and every product lie on a 100 MHz grid, so one 10 ns window resolves them all. Gear integration at a step of at most 2 ps settles for 3 ns, and the bench takes the differential IF by Fourier over 3 to 13 ns at 500 MHz, the 10.5 GHz tone, and at 400 MHz, its IM3 product 2f1 − f2. It prints the tone's power (``tone_dbm``) and both lines in dBm into the 2 kΩ load (``fundamental_dbm``, ``im3_dbm``). The bench's post, ``blocks/gilbert/iip3.py``, reads them from the run's log and prints ``iip3_dbm`` by equation 1.14 of the reference thesis (section 1.2.2): the tone's available power plus half the fundamental's height over the IM3 line. The tone power and the settling are the parameters ``rf_power_dbm`` and ``settle_ns``, which ``signoff sim --at`` sets. ``make check-schematic`` leaves stretch rows out, so the bench has run only on the own extracted netlist.

``signoff run signoff/gilbert.toml`` on commit ``d094102`` (``SIGNOFF PASS``, 6 of 6 faults caught, on three cores):

========  =================  =========  ==========
corner    fundamental (dBm)  IM3 (dBm)  IIP3 (dBm)
========  =================  =========  ==========
tt        −27.23             −71.27     −2.98
slow      −29.85             −77.45     −1.20
fast      −25.21             −66.01     −4.60
fast_hot  −28.44             −76.27     −1.09
========  =================  =========  ==========

The stretch row asks for at least 0 dBm and is missed at every corner, by 1.1 dB at fast_hot to 4.6 dB at fast. It gates nothing; more linearity would have to come from the RF pair, which this landing does not change.

The settling and step come from ``make -C studies/iip3_bench`` on commit ``82ee98d``, which runs the bench's decks of the own netlist for 30 ns at steps of 1, 2 and 3 ps and reads the intercept over windows that start at 1 to 20 ns. Against a reference of gear at 1 ps read from 20 ns, in dB, each column giving a step and the start of its window:

========  ===============  =========================  ============  ============  ============  ============  ============
corner    reference (dBm)  bench: 2 ps, from 3 ns     1 ps, 1 ns    1 ps, 3 ns    2 ps, 1 ns    2 ps, 2 ns    3 ps, 3 ns
========  ===============  =========================  ============  ============  ============  ============  ============
tt        −3.003           +0.021                     −0.078        −0.025        −0.044        −0.013        +0.127
slow      −1.169           −0.031                     −0.314        −0.056        −0.306        −0.173        +0.037
fast      −4.605           +0.007                     −0.007        −0.015        +0.012        −0.002        +0.114
fast_hot  −1.057           −0.028                     −0.106        −0.043        −0.099        −0.081        +0.061
========  ===============  =========================  ============  ============  ============  ============  ============

Short settling reads the intercept low, most at slow, where 2 ns still misses by 0.17 dB; a 3 ps step reads it up to 0.13 dB high, on the passing side. The bench lies within 0.031 dB of the reference at every corner. Each run takes 17 to 21 s of one core (``ngspice -b`` on the four decks of the signoff run above, one after another on one core while another job used a second), and ``taskset -c 0 signoff sim signoff/gilbert.toml iip3 -j 1`` on commit ``82ee98d`` took 85 s for the four corners. In the signoff run the bench's four runs took 89 of the spec stage's 731 core-seconds (12 %), and the stage took 264 s on three cores, so the bench adds about 45 s to it on two.

``tests/test_iip3.py`` checks the figure once at tt with a second simulation: the bench as it runs in signoff, and the same deck at −35 and −30 dBm, each read from 20 ns (``--at rf_power_dbm=-35,-30 --at settle_ns=20``). Straight lines through the two lower points, each at the slope the points give, must meet within 1 dB of the bench's intercept, and the slopes must lie within 0.05 of 1 and 0.2 of 3. The two-point line is sensitive: at −35 dBm the IM3 line lies 64 dB under the fundamental, and an error of 0.3 dB in it moves the extrapolated intercept by about 0.8 dB. The study at tt shows the intercept swinging with the window's start long after the bench's 3 ns, as a slowly settling 500 MHz line leaking into the 400 MHz bin would make it; such a leak weighs 20 dB more against IM3 at −35 dBm than at −25 dBm:

================  ==============  ==============  ==================  ===================
window from (ns)  IM3 at −35 dBm  IM3 at −30 dBm  extrapolated (dBm)  from the bench (dB)
================  ==============  ==============  ==================  ===================
3                 −100.50         −85.89          −2.144              +0.838
5                 −101.01         −86.08          −2.925              +0.058
8                 −101.83         −86.32          −4.282              −1.300
10                −100.99         −86.08          −2.881              +0.101
12                −100.50         −85.90          −2.061              +0.921
15                −100.99         −86.07          −2.910              +0.073
20                −100.97         −86.06          −2.886              +0.096
================  ==============  ==============  ==================  ===================

The windows from 15 and 20 ns lie within 0.1 dB of the bench, and the test reads from 20 ns. The test took 70 s on two cores (110 core-seconds, ``taskset -c 0,1`` pytest of it on commit ``82ee98d``), so with the spec stage the bench adds about 100 s to CI on two cores. ``tests/test_gilbert_benches.py`` runs the bench on a stand-in whose RF difference passes a cubic and whose IF passes a pole at 700 MHz, and holds its lines and intercept to a hand calculation within 0.02 dB; another pick of the fundamental or the IM3 product would move the intercept by at least 0.3 dB there, and a tone amplitude off by a factor of two by more than 6 dB.

Known limits of the estimates
-----------------------------

The offset relation counts the quad's ΔV_BE only through the ideal shift of the switching instants, 2 I ΔV/(π A_LO), and reads low against simulation, though within the factor that the test allows. The isolation relation takes the worst of 40 samples as 2.3 σ, and one sample can fall well outside that.
