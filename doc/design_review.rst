Design review
=============

This is the project's own table of the findings of the design review of the plan, *Design review of the HIMPL plan*. R1 to R9 come from its first round, R10 to R12 from its second review, R13 to R16 from its review of the second round's changes, R17 to R21 from its review of the extraction change, and R27 to R29 from its review of the verification cost and the shared core; R22 to R26, from its review of the I/Q pair's plan, join the table with the pair's work (``himpl:release:iq_pair``). R10, R11 and R12 are also the three cases of issue 9, *Cases from a second review of the plan*. Sections named below are those of the *HIMPL design plan*. Each row gives what covers the finding: a test or run that exists today, or, where the part is not built yet, the step of the order of work (section 9) that will add it and the row of ``signoff/pending`` that holds it open until then.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 29 29

   * - id
     - severity
     - case
     - fix
     - covered by
   * - R1
     - high
     - The gain estimate left the HBT's own emitter and base resistance out, assumed much less switching loss than a probe of the core showed, and ignored the filter's series resistor loading the output. With the filter that isolation needs, the slow corner fell short of the 6 dB limit.
     - Section 2.2: the gain equation carries r_E, r_B/(β+1), the transimpedance of the loaded IF ladder and a simulated switching efficiency, and the first cut moves to a higher R_L / R_E ratio sized at the slow corner. Section 2.6: the sizing estimate is held within 1 dB of simulation.
     - ``tests/test_gilbert_estimates.py`` holds the sizing script's gain estimate within 1 dB of the schematic's conv bench at tt and slow; ``signoff run signoff/gilbert.toml`` holds the conversion_gain row on the extracted netlist at every corner (7.33 dB at slow on the working tree of commit ``5d66e68``, ``doc/gilbert_layout.rst``), and ``make check-schematic`` holds it on the schematic (10.46 dB at slow).
   * - R2
     - high
     - The filter the plan asked for, two coincident real poles, cannot be built as a loaded RC ladder, and any ladder that rejects enough LO costs gain or 0.5 GHz bandwidth at the slow corner. With one unit a side, the margin left to share between gain and isolation was under a decibel.
     - Section 2.5: isolation written from the pair's worst ΔV_BE, the gain and the filter's relative attenuation, held at every corner; margin taken from k unit instances and the R_L / R_E ratio, not from the filter alone.
     - The sizing script's corner table (``blocks/gilbert/sizing.py``, two-section ladder solved for 0.65 GHz at slow) and the lo_isolation and if_bandwidth rows on the extracted netlist in every ``signoff run signoff/gilbert.toml`` (42.9 dB at fast and 0.577 GHz at slow on the working tree of commit ``5d66e68``, ``doc/gilbert_layout.rst``); ``make check-schematic`` holds the schematic to them.
   * - R3
     - high
     - A bridge between LO+ and LO- either shorts two ports, so signoff refuses to extract, or merges the quad's base nets, so a probe of the lost net stops ngspice. Both are errors, which signoff does not count as catching a planted fault, and without a gate the short would read as perfect isolation.
     - Section 1.1: the lo bench prints offset and isolation only when a measure of the quad's steering, read from ``@q...[ic]`` probes, holds; never through an ngspice error or exit code. Section 6.2: the bridge sits past the coupling capacitors.
     - The lo bench's gate (``blocks/gilbert/benches/lo.sp``, measure ``steered`` in ``may_fail``) and ``tests/test_gilbert_benches.py``, where an unsteered quad prints neither figure. The gate now reads the LO at the quad's labelled base nets rather than ``@q`` probes, which do not survive extraction (``doc/gilbert_layout.rst``). Against the case as written, signoff 1.6c does not stop ngspice when the short merges the two base nets: it keeps the lost label on the joined net through 1 Ω, so the probe still reads, finds no LO difference and fails the gate. The gate thus reads the very nets the short joins, and would turn the catch into an error if signoff stopped keeping the label. The faults lo_short_isolation and lo_short_lvs of ``signoff/gilbert.toml`` bridge the quad's base buses past the coupling capacitors; in ``signoff run signoff/gilbert.toml`` on the working tree of commit ``5d66e68`` the first was caught by the isolation row, all 160 runs printing no ``iso_db``, and the second by LVS (``doc/gilbert_layout.rst``).
   * - R4
     - high
     - The CI estimate counted only the sign-off's own lo runs and left out the runs of the two spec faults, each given one core, and the schematic runs. At the run time then assumed, the lo bench alone would fill the budget on two cores.
     - Section 7: a ceiling of 4 s for one extracted lo run, fault cores counted, the time of each stage printed, and CI timed on two cores at steps 1, 7 and 8. Section 5.3: the schematic Monte Carlo leaves CI if it outgrows its share.
     - ``.ci/run`` prints the time of each stage, and ``doc/ci.rst`` gives runs on 8 and on 2 cores. One extracted run of the lo bench takes 6.8 to 8.1 s of one core even after its settling and window were cut to 1 ns and five LO periods, so the ceiling is now about 7.5 s a run (``doc/gilbert_design.rst``); ``doc/ci.rst`` gives the two-core time with the layout and its faults in.
   * - R5
     - high
     - The ring rule accepted any closed loop around the group, so the outer block ring hid a gap cut into the quad's own ring. The dummy rule looked only at row and column ends, so a missing corner dummy of a bordered array passed.
     - Section 5.2: the group's ring is the innermost ptap loop, holding every device of the group and none of another; ``matching.toml`` lists every dummy site, corners included.
     - ``tests/test_matching.py``: a 2 µm gap cut into an inner ring that sits inside a closed outer ring fails "ring gap", and a removed corner dummy of a bordered array fails "missing dummy"; ``make check-matching`` passes on the demo groups (``doc/primitives.rst``) and on the mixer, whose ``blocks/gilbert/matching.toml`` lists the quad's 24 border sites; on copies of the mixer's layout a removed corner dummy of the quad fails in ``tests/test_matching.py``, and the faults missing_dummy and ring_gap of ``signoff/gilbert.toml`` fail ``make check-matching`` with "missing dummy in quad" and "ring gap in quad" (``doc/gilbert_layout.rst``).
   * - R6
     - medium
     - An interdigitated ABAB row has a centroid error of one pitch, so a correct build would fail both the checker and the placer's own check. The ends of a one-row array were also counted as missing dummies.
     - Section 3.2: loads and filter resistors in ABBA rows, and no ABAB offered; one dummy rule (row ends for one row, a full border for two dimensions) shared by ``place.py`` and ``matching.toml``.
     - ``himpl/place.py`` offers ABBA, ABBA over BAAB, the four-member quad and mirror rows, refuses ABAB, and places dummies by the one rule, with its tests in ``tests/test_place.py`` (2 dummies for one row, 24 for a 2 × 8 array, corners included); the checker passes the ABBA rppd pair and the 2 × 8 quad, and on the mixer its ABBA loads and filter resistors, the RF pair's row with end dummies and the quad's border (``make check-matching``).
   * - R7
     - medium
     - The kit's mismatch model draws one area deviation per instance whatever its Nx. A schematic with one instance a side and a layout of several units therefore see different ΔV_BE spreads, and schematic and extracted isolation disagree.
     - Section 2.1: every matched HBT is k unit instances in both schematic and layout, with k in ``sizes.json``; section 2.5 budgets σ/√k.
     - ``blocks/gilbert/schematic.py`` draws k unit instances from ``sizes.json`` (16 a side in the RF pair, 4 in each quad transistor), held by ``tests/test_gilbert_schematic.py``. The datasheet (``doc/gilbert_datasheet.rst``, ``make datasheet``) sets the schematic's offset and isolation beside the extracted ones at every corner. Signoff's LVS alone cannot show k, because netgen merges parallel units (R15).
   * - R8
     - medium
     - Pending rows under the project's fault names did not cover signoff's own fault items, and a stretch row listed as pending would be flagged as covering nothing; the plan's own example was such a row.
     - Section 6.4: signoff's rows under signoff's keys, ``himpl`` rows only for what signoff does not run, and no stretch row pending.
     - ``signoff lock`` and the lock item of ``signoff run signoff/gilbert.toml`` hold ``signoff/pending`` to the locked list; both passed on the working tree of commit ``5d66e68``, and the run printed no note of a stale row. Every row of the mixer now holds after extraction, so the list has no ``gilbert:spec`` row; every fault of the plan is a ``[[fault]]`` of ``signoff/gilbert.toml``, so no ``himpl:fault`` row is left, and the list holds neither stretch row.
   * - R9
     - medium
     - Two steps of the order of work, the schematic and the layout, each held far more than the three hours of one issue.
     - Section 9: split into schematic and sizing, benches with the schematic sign-off, layout with DRC and LVS, and closure after extraction with its faults; iip3 moved beside the views.
     - No test or run applies; the order of work is the fix.
   * - R10
     - high
     - Isolation was never simulated hot with fast R, C and HBT. The pair's V_BE mismatch grows with temperature while the fast filter rejects least, and none of the three extreme corners combines the two, so a mixer could pass every row and still fail isolation when hot.
     - Section 1: a fourth locked corner, fast_hot (ff, bcs, bcs, bcs, 120 °C, 3.3 V), at which offset and lo_isolation hold over 40 samples; sections 2.5 and 2.6: the sizing script budgets isolation there. The locked ``signoff/gilbert.limits.toml`` holds the corner, and ``signoff run signoff/gilbert.toml`` lists it.
     - The lo bench at fast_hot in every ``signoff run signoff/gilbert.toml``, on the extracted netlist (44.0 dB worst of 40, offset -14.1 to +17.1 mV, working tree of commit ``5d66e68``, ``doc/gilbert_layout.rst``), on the schematic in ``make check-schematic``, and the sizing script's fast_hot column. At fast_hot with VCC at 3.135 V, ``make -C studies/crossings`` on commit ``3ac9a80`` read 46.0 dB worst of 40 and offset -15.0 to +14.2 mV (``studies/crossings/README.rst``). The shortest simulation of the case, ``make -C studies/vbe_mismatch``, was run; see below.
   * - R11
     - high
     - Two-letter patterns balance the quad pair against pair, while offset depends on the IFP devices (Q1, Q3) against the IFN devices (Q2, Q4). In a 2 × 2 cross of the two pairs the pair centroids coincide and the checker reports no error, yet the IFP and IFN devices sit a pitch apart, so a gradient becomes offset that no mismatch sample shows.
     - Section 3.2: a four-member quad pattern, Q1 Q2 Q3 Q4 over Q4 Q3 Q2 Q1 with k even. Section 5.2: the checker's centroid error is the largest distance from the centroid of any of the four members to the group's.
     - ``himpl/place.py`` draws the quad as Q1 Q2 Q3 Q4 over Q4 Q3 Q2 Q1 (``group_quad``, centroid error 0.0000 µm in ``make check-matching``); the checker's centroid error is the largest distance of any member's centroid from the group's, and the 2 × 2 cross of two pairs fails in ``tests/test_matching.py``, on the test block and on a copy of the mixer whose quad is drawn as such crosses (4.9266 µm, ``doc/gilbert_layout.rst``); the mixer's own quad has a centroid error of 0.0000 µm.
   * - R12
     - high
     - No bench ran with wire and via resistance, although R_E is only 10 to 15 Ω: signoff's netlist was used for capacitance, and the own extractor came after closure and fed only a report. Resistance in the emitter and load paths could then cost gain at the slow corner and add offset with every row passing.
     - Section 4: the mixer's ``[[cell]]`` sets ``parasitics = "rc"``, so every bench at every corner runs with wire and via resistance; the own extractor is compared with Magic's resistance on one net and with a hand calculation.
     - The mixer's ``[[cell]]`` in ``signoff/gilbert.toml`` lists its layout with ``parasitics = "rc"``, so op, conv, ifbw and lo run on Magic's RC netlist at every corner in every ``signoff run signoff/gilbert.toml`` (``doc/gilbert_layout.rst``). Since commit ``1500b10`` the cell names the own extracted netlist of ``make pex`` as its ``extracted`` netlist, with every drawn path's wire and via resistance (``doc/extraction.rst``), and every bench runs on it at every corner.
   * - R13
     - high
     - A steering gate built on a failed measure that the printed figures read voids the run when LO is shorted, and signoff scores a void run as an error, not a catch.
     - Section 1.1: the gate's measure is listed in the bench's ``may_fail``, both figures are printed only inside an ``if`` on it, and derived figures are computed in ``.control``.
     - The lo bench computes its figures in ``.control`` and prints them only inside an ``if`` on the gate measure, which is in the bench's ``may_fail``; ``tests/test_gilbert_benches.py`` runs it on a stand-in quad whose base nets are tied, and on stand-ins driven 3 % under and over the gate's 74.4 mV. In ``signoff run signoff/gilbert.toml`` on the working tree of commit ``5d66e68`` the fault lo_short_isolation was caught by the isolation row as a failed row, not an error: all 160 runs ended with the gate measure failed and no figure printed.
   * - R14
     - high
     - ``make check-model`` runs the lo bench on the Verilog-A model, which holds no npn13G2, so the gate's ``@q`` probes find nothing and the check fails every time.
     - Section 5.4: the gate's probes come from an include chosen per netlist, and the model exports a steering output with the same threshold.
     - The gate no longer probes devices: it reads the LO at the quad's labelled base nets, ``lo_base_p`` and ``lo_base_n``, which the schematic, the extracted netlist and a model's wrapper subcircuit can all carry, so no per-netlist include is needed. The model's subcircuit (``blocks/gilbert/model/gilbert.spice``) carries its LO drive on those two nets, and ``tests/test_check_model.py`` runs the model through the lo bench with ``signoff sim signoff/gilbert_model.toml lo`` and reads both figures, so the gate passed.
   * - R15
     - high
     - Netgen merges parallel npn13G2 units and series rppd halves, so a unit of a k-unit member loses its instance name. A checker that finds members by name takes a member's centroid from one unit, fails a correct build, and leaves the two layout faults uncatchable on a clean copy.
     - Section 5.2: units assigned to members by their terminal nets, from the kit's KLayout LVS extraction and the LVS net cross-reference; dummies found by site.
     - ``himpl/check/matching.py`` assigns each extracted unit to its member by its terminal nets through the kit's LVS net cross-reference and finds dummies by their sites; ``tests/test_matching.py`` passes a member of k = 2 parallel units and an ABBA load of two series halves laid out correctly, and the mixer with every unit found: 4 in each quad member, 16 in each RF half and two series halves in each load (``make check-matching``).
   * - R16
     - medium
     - Signoff's netlist carries the kit's nominal via resistance at every corner, while the kit's extraction styles span well above and below it, so the gain at the slow corner with high-R vias is lower than the signed-off netlist shows; the gain equation had no wire term.
     - Section 2.2: emitter-path and load-path wiring in the gain equation, at high-R values for slow and low-R values for fast and fast_hot, with enough cuts to keep the spread small. Section 4: ``make pex`` reports each matched path at all three styles.
     - The sizing script takes the emitter-path and load-path wiring into its gain equation and the collector and IF-pin wiring into its ladder from the own extraction's report and netlist (``make wiring``, ``blocks/gilbert/wiring.json``), at the kit's high-R values for slow, its low-R values for fast and fast_hot and its nominal values for tt; ``tests/test_sizing.py`` holds the corner-to-style choice and ``tests/test_wiring.py`` the reading and a committed wiring no more than 10 % from the built layout's. The emitter path spreads from 0.31 to 0.83 Ω a side over the three styles (``make pex`` on commit ``23cd235``, ``doc/extraction.rst``). The sized design gives 9.18 dB at slow on the own netlist (``doc/gilbert_design.rst``, section *Sizing with the extracted wiring*).
   * - R17
     - high
     - With ``extracted`` set, a faulted layout gives an own netlist that no longer matches the schematic, which signoff refuses before any bench runs, so the two layout faults judged by a row become errors and neither is caught.
     - Sections 4 and 6.2: the patches of long_load_resistor and lo_short_isolation also remove ``extracted`` from the copy's configuration, so the faulted layout is judged on Magic's RC netlist.
     - ``tests/faults/long_load_resistor.patch`` and ``tests/faults/lo_short.patch`` take ``extracted`` out of the copy's ``signoff/gilbert.toml``; in ``signoff run signoff/gilbert.toml`` on commit ``1500b10`` with ``extracted`` set, long_load_resistor was caught at −60.6 mV of offset and lo_short_isolation by 160 of 160 runs with no isolation figure (``doc/gilbert_layout.rst``).
   * - R18
     - high
     - The kit's LVS runner simplifies both netlists unless given ``--no_simplify``, merging the eight units of an RF-pair side into one device with m = 8, which the mismatch model draws once, and joining each load's two halves.
     - Section 4: devices from the deck run with ``--no_simplify``; the netlist holds the schematic's count of each device kind and no ``m``.
     - ``tests/test_pex.py``: the own netlist holds the schematic's count of every device kind, every instance name and no ``m``, and in one mismatch sample XQRF_P1 and XQRF_P8 carry collector currents 10.7 % apart, 3.3 % apart without mismatch (``doc/extraction.rst``).
   * - R19
     - medium
     - Once ``extracted`` is set, signoff writes no Magic RC netlist for the mixer, and ``signoff extract`` returns the own netlist, so the report's comparison with Magic would stop the build or drop out silently.
     - Section 4: Magic's RC netlist from ``signoff extract`` on a variant of the configuration without ``extracted``, compared in ``make test``, failing when that netlist is missing.
     - ``signoff/gilbert.toml`` sets ``extracted = "$own"``, and ``make pex`` takes Magic's netlist from ``signoff extract signoff/gilbert.toml -D own=``, which leaves it out, and stops when that netlist is missing; ``tests/test_pex_report.py`` holds the comparisons in ``make test``.
   * - R20
     - medium
     - If ``make`` writes the committed LEF itself, a ``[[rebuilt]]`` check compares a file with itself, and a LEF written from every label adds the quad's inner labels as pins.
     - Section 3.3: views built into ``build/views/``, committed copies renewed only by ``make views``; pins from the schematic's eight ports.
     - ``make`` writes ``build/views/gilbert.lef`` and only ``make views`` renews ``blocks/gilbert/gilbert.lef``, which ``[[rebuilt]]`` in ``signoff/gilbert.toml`` compares with it; ``tests/test_views.py`` takes the pins from the schematic's ports in either order of a swapped pair and gives an inner label no pin; signoff's lef check judges the committed LEF.
   * - R21
     - medium
     - trnoise does not repeat in this ngspice, and a 50 ns record has about five independent bins near 500 MHz, so a fixed 10 % match of transient against ``.noise`` passes or fails at random.
     - Section 1.1: sources sized from ``.noise`` with trnoise's own density, a tolerance derived from record length and band, the figure printed with its spread.
     - Step 14 (``himpl:bench:nf_dsb``).
   * - R27
     - high
     - A fault run inside signoff costs more than ngspice alone, so cutting the lo bench alone leaves long_load_resistor at about half of its time, not the 0.4 that step 10b promised, and a gated run still pays for parsing and the operating point.
     - Section 7: the fixed and per-step parts of a run measured; long_load_resistor may be judged on Magic's C netlist of its faulted layout, its patch saying so; the gate's cost stated as minutes.
     - ``tests/faults/long_load_resistor.patch`` sets ``parasitics = "c"`` in the copy and says why in its first lines; ``doc/gilbert_design.rst`` (section *The lo bench*) gives the runs inside and outside signoff, and ``doc/ci.rst`` the faults stage before and after.
   * - R28
     - high
     - The I/Q pair's budget applied the lo bench's cut to the iq bench, whose 2 ns window cannot shrink, and priced its fault runs at the own netlist's rate.
     - Sections 7 and 10.4: the iq bench gets its own reference and cut, faults priced at Magic's rate, CI times given with the day's ``make check-devices``, both blocks timed on two cores before the pair's layout lands.
     - The CI times of ``doc/ci.rst`` carry the time of ``make check-devices`` in each run; the iq bench and the two-block timing come with the pair (``himpl:release:iq_pair``).
   * - R29
     - medium
     - A short or coarse transient reads isolation high at every sample and corner, so a symmetric tolerance lets a worst sample under the limit read as a pass.
     - Section 1.1: the chosen bench reads isolation at most 0.1 dB above the reference and at most 0.3 dB below, offset within 0.2 mV; trapezoidal integration checked for ringing; on Magic's netlist only offset is held.
     - ``blocks/gilbert/lo_reference.py`` holds these bounds, with cases just past each in ``tests/test_lo_reference.py``, which also runs the bench and its reference at the worst sample of fast_hot on the own netlist; ``make -C studies/lo_bench`` tabulates every candidate at six points (``doc/gilbert_design.rst``).

Cases from the second review
----------------------------

Issue 9 brings three cases, which are rows R10 to R12 above.

1. Fixed: the locked specification now holds the corner fast_hot with offset and lo_isolation over 40 samples, and the study below shows the case in direction, though smaller than the issue's arithmetic.
2. Fixed in the library: ``himpl/place.py`` draws the quad as four members, Q1 Q2 Q3 Q4 over Q4 Q3 Q2 Q1, and the matching checker compares every member's centroid with the group's, so the 2 × 2 cross of two pairs fails (``tests/test_matching.py``). The mixer's layout uses both, and the checker holds its quad in ``make check-matching``.
3. Fixed: every bench runs at every corner on the own extracted netlist, which carries the drawn paths' own wire and via resistance (``doc/extraction.rst``).

V_BE mismatch hot and cold
~~~~~~~~~~~~~~~~~~~~~~~~~~

``studies/vbe_mismatch`` draws 40 npn13G2 pairs with a fixed seed, each device at 4 mA emitter current with V_CB = 0, on the typical, fast cold, fast hot and slow hot cards, for Nx = 1 and Nx = 4. The figures below are those of ``make -C studies/vbe_mismatch`` on the working tree of 2026-12-22 (commit ``2a69003``), fast card at 120 °C against -40 °C. The isolation change is the plan's isolation formula (section 2.5) with R_E = 12 Ω and the IF network held fixed, from the worst of the 40 samples and the device's emitter-side resistance.

.. list-table::
   :header-rows: 1

   * - Nx
     - σ ΔV_BE, hot over cold
     - junction temperature, hot over cold
     - isolation, hot minus cold
   * - 1
     - 1.24 dB
     - 3.85 dB
     - -0.79 dB
   * - 4
     - 2.83 dB
     - 4.33 dB
     - -1.58 dB

The issue takes the mismatch to grow as absolute temperature, 20 log(393/233) = 4.5 dB, and isolation to fall by 2.5 to 3.5 dB. The mismatch grows less because the area draw also moves each device's emitter and base resistance, and the drop across that resistance does not grow with absolute temperature; self-heating narrows the ratio of junction temperatures as well. Isolation does fall when hot, so the fourth corner stays, but by about 0.8 to 1.6 dB.
