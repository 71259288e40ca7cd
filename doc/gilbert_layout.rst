Gilbert mixer layout
====================

``blocks/gilbert/layout.py`` draws the mixer of ``doc/gilbert_design.rst`` from ``blocks/gilbert/sizes.json`` into ``build/gds/gilbert.gds``, top cell ``gilbert``. Every device, ring and wire comes from HIMPL: the devices of ``himpl/devices/``, the placement of ``himpl/place.py``, the rings of ``himpl/ring.py``, the via stacks and twins of ``himpl/route.py``, and the matched groups of ``himpl/groups.py``, which also draw the demo groups of ``cells/groups.py``. No kit PCell, macro or ideal element is used. A missing or garbled ``sizes.json`` stops the build with a message, and nothing is written.

::

    python3 blocks/gilbert/layout.py --png build/gilbert_layout.png

draws the layout and a picture of it with ``klayout.lay.LayoutView`` and the kit's layer properties (``$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp``).

Floorplan
---------

The block is 348.4 × 253.4 µm (signoff's ``gilbert.area_um2`` = 88273 µm² on commit ``23cd235``) and mirror-symmetric about its vertical axis, P on the left, with the exceptions named below. From the bottom up, the column on the axis holds the RF input (coupling capacitors, terminations, bias resistors), the tail mirror, the two degeneration resistors, the RF pair, the quad, the loads, the filter resistors and the LO input. RF enters at the bottom edge and LO at the top edge, each as a shielded twin on Metal3 over a Metal2 plane, from the edge to the Metal5 plates of its coupling capacitors, which stand on either side of the axis. IF leaves at the left edge as a shielded twin from the filter resistors' outer heads, in a lane of its own between the quad's upper collector bars and the filter; the heads also reach the filter capacitors beside the core on Metal3 bars under the filter resistors, and the shunt capacitors stand beside the loads. The bias chain and the mirror's reference resistor stand in a ring of their own on the right, and the two decoupling capacitors on the left; these and the IF twin are where the floorplan is not symmetric.

Each group sits in its own ptap ring, and an outer ptap ring 2 µm wide goes round the whole. Every group ring is tied to the outer ring on Metal1 at the left side, the bias ring at the right side, and the Metal5 plates of the side capacitors (VSS) reach the outer ring through a via stack.

Inside the column, the RF pair's collector buses meet the quad's emitter buses through Metal4 columns in line with both groups' tracks: the two arrays share one column pitch and their columns line up. These buses, and the quad's collector buses, lie side by side on Metal3, P nearer the array. Each collector track of the quad rises on Metal4 through two Metal3 bars, one under the loads and one under the filter resistors, so the loads and the filter reach the collectors without a separate route. The RF pair's emitter buses, 6 µm wide, P on Metal5 over N on Metal3, lie under the row, and its base buses above the collector buses, away from the emitters. The base buses of both pairs run out past the ring, P on Metal5 to the left and N on Metal3 to the right, to the taps of the coupling capacitors' top plates: the RF pair's on Metal4, the quad's on Metal5 over a grounded Metal4 shield. On their way up each quad base crosses the collector and IF bars of its own side only; with the bases on Metal4 that gave each base about 1 fF to its own IF pin, the largest LO leak of the layout (``doc/gilbert_design.rst``, section *Sizing with the extracted wiring*). The shield runs from just over the quad's base bus to just under the LO input's tap, 1 µm wider than the base wire on each side, and a Metal1 strap from the ring of the loads and from that of the filter resistors grounds it on each side.

.. figure:: gilbert_layout.png

   The layout, drawn by ``layout.picture()`` of ``blocks/gilbert/layout.py`` at 900 pixels wide from the ``build/gds/gilbert.gds`` of commit ``23cd235``; the command above draws it at 1600.

Groups
------

.. list-table::
   :header-rows: 1

   * - group
     - members
     - pattern
     - dummies
     - ring
   * - quad
     - Q1 to Q4, 4 units each, npn13G2 Nx = 2
     - Q1 Q2 Q3 Q4 Q1 Q2 Q3 Q4 over Q4 Q3 Q2 Q1 Q4 Q3 Q2 Q1
     - full border, 24
     - own ptap
   * - RF pair
     - QRF_P and QRF_N, 16 units each, Nx = 2
     - one row, ABBA eight times (A = P)
     - one at each row end, 2
     - own ptap
   * - loads
     - RL_P1 + RL_P2 and RL_N1 + RL_N2, rppd 6 × 2.04 µm
     - ABBA (A = P), halves in series over the ring
     - one at each row end, 2
     - own ptap
   * - filter resistors
     - RF_P1 + RF_P2 and RF_N1 + RF_N2, rppd 4 × 3.58 µm
     - ABBA (A = P)
     - one at each row end, 2
     - own ptap
   * - degeneration
     - RE_P and RE_N, rppd 65 × 0.5 µm
     - side by side, P on the left
     - none, as in the schematic
     - own ptap
   * - tail mirror
     - MT_1 to MT_8 (8 fingers of 10 µm) and MR (2 fingers)
     - one row, four outputs, the reference, four outputs
     - one at each row end, 2
     - own ptap
   * - RF input, LO input
     - the pair's coupling capacitors, terminations and bias resistors
     - P on the left
     - none
     - own ptap
   * - bias
     - the bias chain (three rppd, two npn13G2 diodes) and the mirror's reference resistor
     - one column
     - none
     - own ptap

The layout holds the schematic's 123 devices, dummies included: 76 npn13G2, 26 rppd, 10 cap_cmim and 11 sg13_hv_nmos.

Ports and labels
----------------

All labels are on metal in the top cell.

==================  =======  =================================================
label               layer    on
==================  =======  =================================================
VCC                 Metal4   the supply column from the loads' VCC bar to the bias chain
VSS                 Metal1   the outer ring's lower side
RFP, RFN            Metal3   the RF twin's halves at the bottom edge
LOP, LON            Metal3   the LO twin's halves at the top edge
IFP, IFN            Metal3   the IF twin's halves at the left edge
lo_base_p           Metal5   the quad's base bus of Q1 and Q4
lo_base_n           Metal3   the quad's base bus of Q2 and Q3
quad_emitter_p      Metal3   the quad's emitter bus of Q1 and Q2
quad_emitter_n      Metal3   the quad's emitter bus of Q3 and Q4
==================  =======  =================================================

Views
-----

``make`` writes the block's LEF, ``build/views/gilbert.lef``, with ``himpl/views/lef.py`` from the GDS and the ports of the schematic's netlist (its ``.subckt`` line and xschem's ``*.PININFO`` line, which give the order and the directions). Each of the eight ports is a pin on the merged metal under its label in the table above: VCC POWER, VSS GROUND, RF and LO inputs, IF outputs. The quad's four inner labels are no ports and give no pins. Every other shape of Metal1 to TopMetal2 is an obstruction, the pins' own metal left out. The LEF keeps the layout's coordinates and moves the block's lower-left corner to 0 0 with ``ORIGIN``. ``make views`` copies it to the committed ``blocks/gilbert/gilbert.lef``, which the mixer's ``[[cell]]`` names for signoff's lef check and a ``[[rebuilt]]`` entry holds equal to the built one, so a layout change with the view not renewed fails signoff. ``tests/test_views.py`` holds the pins to the schematic's ports and the symbol's pins (``blocks/gilbert/gilbert.sym``) to them too.

Shielded twins
--------------

Each twin has its halves at a 3 µm pitch, a grounded shield on each side and a grounded Metal2 plane below, tied to the outer ring where it crosses it. The RF and LO halves are 2 µm wide, and each ends in a via stack of 24 Via3 and 24 Via4 cuts onto its capacitor's Metal5 plate. The IF halves are 1 µm wide, and each ends in a Via3 stack onto its feed from the filter.

=====  ===================  ============
twin   length of each half  cuts a half
=====  ===================  ============
RF     9.37 µm              48
LO     12.07 µm             48
IF     112.74 µm            14
=====  ===================  ============

The RF and LO twins reach only from the edge to the coupling capacitors. Past the capacitors, each pair's two bases leave on opposite sides of the axis, to taps beside the capacitors' outer edges, so the rest of each path is two single wires that are mirror images of each other, not a twin.

The IF twin
~~~~~~~~~~~

The LO and RF twins hold the axis at the top and the bottom, so the IF pair leaves at a side. It leaves on the left, where its lane meets only the column of ``lo_base_p`` and the groups' Metal1 ties to the outer ring; on the right it would also cross the bias chain's column up to the lo_bias bar. The filter row takes its heads as IFP, IFN, out_n and out_p from left to right, so that the two IF heads stand side by side at its P end; RF_P still joins out_p to IFP and RF_N out_n to IFN. Each head reaches the capacitors' bar of its net on Metal2, and then feeds its half of the twin: IFP, the outer head, drops on Metal2 past IFN's Metal4 run to one filter pitch (4.18 µm) below it, so its longer drop makes up IFN's longer run, and both close in to the twin's pitch by equal steps. From head to pin the two halves are thus equal by construction, a feed of 16.85 µm with 48 cuts and the twin itself, and ``block.paths`` records both. The feed's geometry follows the filter's pitch and the twin's lane follows the upper collector bars, so both move with the sizes.

The LO base columns, the quad and the LO input enclose the loads and the filter, so any IF route to an edge crosses an LO path; the capacitors' bars cross the two base columns as before. The twin crosses the Metal4 column of ``lo_base_p`` once, at right angles, and the own extraction gives each half about 0.4 fF from it, so what it couples is common to both.

The run is long, and its plane and shields add capacitance to the IF pins. ``make pex`` gives IFP and IFN 9.5 and 10.3 fF of wiring on commit ``f1cea2e``, and 31.2 and 32.3 fF on commit ``fbe214e``; the same layout with 2 µm halves, tried and not committed, gave 39.4 and 40.6 fF. One run of each bench on the own netlist, held to one core (``taskset -c 6 signoff sim signoff/gilbert.toml BENCH --corner CORNER --samples N``, with ``-D own=`` naming a copy of that commit's ``build/pex/gilbert.spice`` and ``--out`` a folder of its own):

==========================================  ================  ================  ================
figure                                      ``f1cea2e``       ``fbe214e``       2 µm halves
==========================================  ================  ================  ================
IF bandwidth at slow (GHz)                  0.598             0.563             0.551
gain at slow (dB)                           8.19              8.05              8.04
isolation at fast_hot, worst of 40 (dB)     42.12             43.18             not run
==========================================  ================  ================  ================

The twin takes 0.035 GHz of bandwidth at slow, which leaves 13 % of margin, and filters the LO a little further. Since commit ``56f9148`` the sizing counts the IF pins' wiring in the 75 fF at each pin and draws C_F that much smaller.

Matched paths
-------------

Both halves of each matched path have the same cut count. The figures below are by hand: cuts at 9 Ω each at the kit's nominal values and 20 Ω at its high-R values (Via1 to Via4 alike in the kit's Magic extraction styles), parallel arrays combined, and metal left out. ``make pex`` holds the emitter path to them (``doc/extraction.rst``).

Emitter path, from the RF pair's emitters to the degeneration resistor's head, each side. Each unit's emitter pad rises on the three Metal4 tracks that its column leaves free, and under the emitter bus Metal4 columns continue those tracks down to the side's plate:

=============================================  ==============  ==========  =========
step                                           cuts            nominal Ω   high-R Ω
=============================================  ==============  ==========  =========
emitter contacts in the device (Via1)          16 × 16 units   0.035       0.078
emitter bar to Metal3 pad (Via2)               24 × 16 units   0.023       0.052
pad to three Metal4 tracks (Via3)              24 × 16 units   0.023       0.052
tracks onto the emitter bus (Via4 P, Via3 N)   84 × 16 units   0.007       0.015
bus to the plate's columns (Via4 P, Via3 N)    1064 P, 1092 N  0.008       0.019
plate to the head (Via3, Via2, Via1)           540 each        0.050       0.111
total                                                          0.15        0.33
=============================================  ==============  ==========  =========

Load path, from the VCC bar to the quad's collectors, each side, resistor bodies left out:

=============================================  ==============  ==========  =========
step                                           cuts            nominal Ω   high-R Ω
=============================================  ==============  ==========  =========
VCC bar to strap (Via2)                        16              0.563       1.250
strap to the first head (Via1)                 14              0.643       1.429
series joint: two heads, two joint stacks      14, 16, 16, 14  2.411       5.357
last head and strap onto the collector bar     14, 16          1.205       2.679
bar to the quad's tracks (Via3)                10 × 8 columns  0.113       0.250
track to the collector pads (Via3)             2 × 8 units     0.563       1.250
collector pads (Via2, Via1)                    9 × 8 each      0.250       0.556
total                                                          5.75        12.77
=============================================  ==============  ==========  =========

Wiring in the sizing
--------------------

The sizing takes the layout's wiring from the own extraction (``make wiring`` writes ``blocks/gilbert/wiring.json``; ``doc/gilbert_design.rst``, section *Sizing*): each side's emitter path and load path at the kit's three sets of via and sheet values, and the wiring capacitance of the quad's collectors and of the IF pins, the coupling within each pair counted twice. Until commit ``b3e9dcc`` it took Magic's lump of 2.8 Ω a side for the emitter path, where Magic joins every npn13G2 emitter of a net at one point and puts the whole path of that one unit in series with R_E, and 165 fF of collector wiring from Magic's netlist. The committed wiring, written from the layout of commit ``56f9148`` and within 10 % of that of ``23cd235``, is 0.48 Ω a side at nominal values (0.83 Ω high-R, 0.31 Ω low-R), 7.7 Ω of load path (13.9 Ω, 5.1 Ω), 129 fF on each collector and 45 fF on each IF pin.

``make pex`` on commit ``f1cea2e`` gave 29.3 fF between out_p and out_n, of 95.8 fF (out_p) and 98.7 fF (out_n) of wiring in all, where Magic's netlist of the same run gave 44.1 fF; on commit ``fbe214e`` they are 29.6 fF and 44.6 fF. Benches on copies of the own netlist, run as in the section on the IF twin, show what the coupling does:

===============================================  =========  ==================  ========================
netlist                                          commit     bandwidth at slow   isolation at fast_hot,
                                                            (GHz)               worst of 40 (dB)
===============================================  =========  ==================  ========================
as extracted                                     f1cea2e    0.598               42.12
coupling capacitor deleted                       f1cea2e    0.639               not run
coupling capacitor put from each net to VSS      f1cea2e    0.618               not run
as extracted                                     fbe214e    0.563               43.18
coupling capacitor deleted                       fbe214e    not run             42.60
===============================================  =========  ==================  ========================

For the differential IF the coupling is part of the collector shunt: it takes up to 0.04 GHz of bandwidth at slow and gives 0.6 dB of isolation at fast_hot, as a drawn shunt of twice its size would, and the sizing counts it in the collector's wiring and draws the shunt that much smaller. Mirroring every other column, so that like tracks face each other, would only move that capacitance into the shunt capacitors, so the tracks stay as they are.

At 10.5 GHz the wiring at the RF pair's bases, emitters and collectors costs gain that neither term covers. With the bases first routed under the emitter buses, 75 fF between each base and its emitter cost 1.1 dB at slow (a conv run with that capacitance taken out of the extracted netlist); the bases now run above the collectors and the coupling is 27 fF. The two collector buses of the RF pair and the quad's emitter buses lie side by side on Metal3 rather than over each other on Metal3 and Metal5.

Sign-off
--------

On commit ``fbe214e``, which brings in the IF twin, ``signoff run signoff/gilbert.toml --only drc,lvs`` passed both checks and ``--only spec`` passed 7 of 7 items on the own netlist of ``make pex`` in 5.4 minutes on two cores (``taskset -c 6,7``); the faults are in the section on planted faults, and no whole run was made. The spec run's figures:

==================  ==============  ==============  ==============  ==============  ==========
row                 tt              slow            fast            fast_hot        limit
==================  ==============  ==============  ==============  ==============  ==========
supply current      8.09            7.14            9.14            9.16            ≤ 12 mA
largest V_CE (V)    0.99            1.09            0.95            0.96            ≤ 1.5
gain (dB)           10.06           8.05            11.60           9.42            ≥ 6
IF bandwidth (GHz)  0.637           0.563           0.716           0.707           ≥ 0.5
offset (mV)         -10.4 to +10.0  -11.3 to +10.6  -9.9 to +9.6    -13.9 to +13.2  ±30
isolation (dB)      44.5            45.2            43.9            43.2            ≥ 35
==================  ==============  ==============  ==============  ==============  ==========

Since commit ``1500b10``, ``signoff/gilbert.toml`` names the own extracted netlist of ``make pex`` as the mixer's ``extracted`` netlist (``doc/extraction.rst``), and ``signoff run signoff/gilbert.toml`` on that commit ended in ``SIGNOFF PASS`` with every row met at every corner on it and 6 of 6 faults caught; ``doc/gilbert_design.rst`` sets its figures beside those of the schematic and of Magic's RC netlist. The rest of this section is the sign-off on Magic's RC netlist that came before.

Until then ``signoff/gilbert.toml`` listed the layout with ``parasitics = "rc"``, so every bench ran at every corner on Magic's RC extraction of it. ``signoff run signoff/gilbert.toml`` on the working tree of commit ``5d66e68`` (with the three faults of the section below added) passed lvs, drc, pex and spec on the mixer: LVS matched the netlist that ``make all`` writes (``build/gilbert/gilbert.spice``, whose sizes are ``.param`` expressions; signoff's LVS evaluates them) uniquely, with every device size within its tolerance, and every row held at every corner on the extracted netlist, each beside the schematic's figure from ``make check-schematic`` (``doc/gilbert_design.rst``):

=================  ==========  ==============  ==============  ==============  ==============  ==========
row                netlist     tt              slow            fast            fast_hot        limit
=================  ==========  ==============  ==============  ==============  ==============  ==========
supply current     schematic   8.80            7.70            10.05           10.02           ≤ 12 mA
                   extracted   8.68            7.60            9.90            9.88
largest V_CE (V)   schematic   1.00            1.11            0.95            0.97            ≤ 1.5
                   extracted   0.95            1.06            0.95            0.91
gain (dB)          schematic   12.41           10.46           13.98           11.84           ≥ 6
                   extracted   9.21            7.33            10.65           8.64
IF bandwidth       schematic   0.873           0.772           0.991           0.981           ≥ 0.5 GHz
(GHz)              extracted   0.661           0.577           0.749           0.737
offset (mV)        schematic   -12.0 to +10.9  -12.6 to +11.3  -11.5 to +10.4  -15.3 to +13.8  ±30
                   extracted   -10.1 to +12.6  -11.4 to +13.5  -9.3 to +12.3   -14.1 to +17.1
isolation (dB)     schematic   44.2            46.9            42.3            41.3            ≥ 35
                   extracted   47.5            46.1            42.9            44.0
=================  ==========  ==============  ==============  ==============  ==============  ==========

Offset is the mean ± 3σ of 40 samples and isolation the worst of 40. The least margins after extraction are 1.33 dB of gain and 15 % of bandwidth at slow, 12.9 mV of offset and 7.9 dB of isolation; signoff's ``gilbert.area_um2`` is 54891.

Extraction costs 3.1 dB of gain at slow. Conv runs at slow on copies of the extracted netlist of the layout before its last change (base buses still under the emitters; 7.02 dB) split the loss: with the emitter path's wire resistance set to 1 mΩ the gain rose to 8.39 dB, with all wire resistance so set to 8.76 dB; with the capacitance of the RF pair's base and emitter nets taken out it rose by 1.10 dB, of the quad's emitter nets by 0.65 dB, of the LO nets by 0.16 dB and of the collector and IF nets by 0.34 dB. The sizing's wiring terms cover the emitter resistance and the collector capacitance; the capacitance at 10.5 GHz on the RF pair's and the quad's nets is what its equation leaves out (``doc/gilbert_design.rst`` keeps 3 dB of room for it at slow).

Own checks
----------

``make check-lvs`` compares the mixer with its schematic in the kit's KLayout LVS deck, beside signoff's Magic and netgen LVS. ``himpl/cdl.py`` writes ``build/cdl/gilbert.cdl`` from the netlist that ``make all`` writes, ``build/gilbert/gilbert.spice``, evaluating every size, such as ``Nx={quad_nx}`` or ``w={load_w*1u}``, from that file's own ``.param`` lines; a size it cannot evaluate stops it. The deck joins parallel units and series halves before it compares, so the schematic's 107 devices become 42: each quad member, each RF half, each load and filter resistor and the tail's eight units are one device each, and so are the dummies of each size. A copy of the layout without one unit of Q1, and a copy of the netlist with Q1's collector and base swapped, both fail (``tests/test_check_lvs.py``).

``make check-antenna`` runs the antenna rules of the kit's KLayout DRC deck, which signoff's DRC leaves out, on the mixer (``doc/primitives.rst``, section *The kit's antenna rules*). They judge MOS gates alone, so of the mixer only the tail mirror's gates; it found no violation on commit ``7cfa97b``.

The kit's KLayout DRC deck checks the wide-line space rules, M1.e and M1.f on Metal1 and Mn.e and Mn.f on Metal2 to Metal5, between a metal and the wide part of that same metal. Run on a small test cell (``run_drc.py --table=metal1 --table=metaln``), its M1.e, M2.f and M4.e checks marked a wide line too close to a narrow one, but not two wide lines at the same space; M1.f is written the same way and was not tried. ``test_wide_lines_keep_their_space`` in ``tests/test_gilbert_layout.py`` checks them between any two lines on the mixer's five metals, and ``make test`` runs it. The LO base shields keep 0.24 µm (Mn.e) from the Metal4 above and below their ends.

``blocks/gilbert/matching.toml`` is the mixer's description for the matching checker. ``make matching`` (``blocks/gilbert/matching.py``) writes it from the groups that ``layout.py`` places, and ``tests/test_matching.py`` holds the committed file to what the placement writes. It names each member by its schematic instances, lists every dummy site of each pattern, the quad's border of 24 with its corners included, gives each group a tolerance of one grid step, 0.005 µm, and names the RF, LO and IF twins by their labels. The degeneration resistors, which stand side by side, and the input and bias groups are not common-centroid groups and are not listed. The checker assigns each extracted unit to its member by its terminal nets, so the units of one member count separately although the deck joins them; it finds the mirror's gate fingers as units of their own.

=============  ==============  ===========================  ===========  ==============  ======
group          members         units found                  dummy sites  centroid error  ring
=============  ==============  ===========================  ===========  ==============  ======
quad           Q1 to Q4        4 each                       24           0.0000 µm       closed
rf_pair        QRF_P, QRF_N    8 each                       2            0.0000 µm       closed
load           RL_P, RL_N      2 series halves each         2            0.0000 µm       closed
filter         RF_P, RF_N      2 series halves each         2            0.0000 µm       closed
tail_mirror    MT, MR          64 and 2 gate fingers        2            0.0000 µm       closed
=============  ==============  ===========================  ===========  ==============  ======

All three twins have halves of equal length and cut count with a shield all along each side. The checker measures each half's whole Metal3 shape, end pads included, and counts every cut on it, the outer ring's cuts under it included, so its figures, 11.870 µm and 68 cuts a half for RF, 14.570 µm and 68 for LO and 114.735 µm and 26 for IF, are not those of the table of twins above. It sees only the twin's Metal3; the IF feeds' equality rests on their construction.

Four layout faults must fail the checker. Two are ``[[fault]]`` entries of ``signoff/gilbert.toml``, patches that ``signoff`` applies to a copy of the project before it runs ``make check-matching``; the other two are cases of ``tests/test_matching.py`` on copies of the layout.

=====================================================  ======================================  ===============================================================
fault                                                  where                                   what the checker prints
=====================================================  ======================================  ===============================================================
the fifth dummy of the quad's top row left out         ``tests/faults/missing_dummy.patch``    ``missing dummy`` at the site, and ``FAIL: missing dummy in quad``
a 2 µm gap in the quad's own ring, outer ring closed   ``tests/faults/ring_gap.patch``         ``ring gap`` with the loop's box, and ``FAIL: ring gap in quad``
the quad's corner dummy removed                        ``tests/test_matching.py``              ``missing dummy`` at the corner site
the quad drawn as 2 × 2 crosses of the two pairs       ``tests/test_matching.py``              ``centroid error: member Q3 is 4.9266 µm from the group's centroid``
=====================================================  ======================================  ===============================================================

In the crosses, Q1 (0, 0), Q2 (1, 1), Q3 (1, 0) and Q4 (0, 1), the two pairs share the quad's centroid, while every member lies off it by half the pitch of 7.65 × 6.21 µm in each direction.

``make check-lvs`` on commit ``fbe214e``, held to two cores, printed ``gilbert 42 42 match`` and ``check-lvs: PASS: 24 cells, 75 devices compared, 0 mismatches, 0 cells could not run, 63 s``; ``make check-matching`` printed the table above with the three twins and ``check-matching: PASS: build/gds/gilbert.gds, 5.0 s``. Each patch was applied to a scratch copy of the project on an earlier layout, where the checker passed before the patch and failed with the words in the table after it, and both were caught by ``make check-matching`` in the faults stage of the ``signoff run`` of the section above.

Planted faults
--------------

Three ``[[fault]]`` entries of ``signoff/gilbert.toml`` plant errors in the layout that only the extracted netlist or LVS can show. Since commit ``1500b10`` the patches of long_load_resistor and lo_short also take ``extracted`` out of the copy's configuration, since signoff refuses an own netlist that no longer matches the schematic, so the faulted layout is judged on Magic's RC netlist as before; the run of the sign-off section caught both, at the same −60.59772 mV and with 160 of 160 runs printing no isolation figure. Since step 10b of the plan the long_load_resistor patch also sets ``parasitics = "c"``, so that fault is judged on Magic's C netlist, and the lo bench skips the transient of a quad that its small-signal gate finds unreached (``doc/gilbert_design.rst``, section *The lo bench*). Each is a patch of ``blocks/gilbert/layout.py`` in ``tests/faults/`` that signoff applies to a copy of the project, where ``python3 blocks/gilbert/layout.py`` draws the layout again; a fault is caught when an item that passes on the clean project fails on the copy.

=====================  =================================  =================  ======================================================================
fault                  patch                              must fail          what the run printed
=====================  =================================  =================  ======================================================================
long_load_resistor     ``long_load_resistor.patch``       spec:offset        ``-60.59772 mV (at least -30, at most 30) at fast_hot, 3sigma of 40 samples``
lo_short_isolation     ``lo_short.patch``                 spec:lo_isolation  ``160 of 160 runs gave no value``
lo_short_lvs           ``lo_short.patch``                 lvs                ``rppd: 17 in the layout, 18 in the schematic``, and the nets lo_base_p, lo_base_n and lo_bias unmatched
=====================  =================================  =================  ======================================================================

``long_load_resistor`` draws the half of RL_P at ``out_p`` from an rppd 2.45 µm long instead of 2.04 µm, 20 % longer on the 5 nm grid. By hand, that half's body gains 260 Ω/sq × 0.41 / 6.006 = 17.7 Ω, while its contact heads, 11.7 Ω of its 100 Ω, stay as they were. With 4 mA a side, ``out_p`` then sits 71 mV below ``out_n``, and the filter resistors and the bench's 2 kΩ load pass 2000/3400 of that to the IF pins: an offset of about -42 mV. The run's figures, with the row's limit of ±30 mV:

========  ==========  ======  ================
corner    mean (mV)   σ (mV)  mean ± 3σ (mV)
========  ==========  ======  ================
tt        -40.1       4.49    -53.6 to -26.7
slow      -37.8       4.76    -52.1 to -23.5
fast      -42.3       4.39    -55.5 to -29.1
fast_hot  -43.0       5.86    -60.6 to -25.4
========  ==========  ======  ================

``lo_short_isolation`` and ``lo_short_lvs`` share ``lo_short.patch``, which carries the quad's ``lo_base_n`` bus out on Metal3 past the left side of the quad's ring and joins it there to the ``lo_base_p`` bus on Metal5 through a via stack, so that LO+ and LO- are shorted past the coupling capacitors. On the pin side the bridge would short the ports LOP and LON: ``signoff sim`` at tt on a scratch copy with a Metal3 bridge between the LO twin's halves stopped with ``gilbert can't be extracted: the ports LOP and LON are shorted``, an error, which is no catch. With the short at the quad, signoff keeps the lost label ``lo_base_n`` on the joined net through 1 Ω, so the bench's probe still finds it. In all 160 runs the gate found no 74.4 mV of difference between the base nets and its measure failed, as the bench's ``may_fail`` allows; no run printed a figure, and none stopped on any other ngspice error. LVS found the two LO bias resistors in parallel.

The figures of this section are from ``signoff run build/faults.toml --only faults`` on the working tree of commit ``5d66e68`` with these faults added, held to two cores (``taskset -c 6,7``); ``build/faults.toml`` is a copy of ``signoff/gilbert.toml`` that holds only these three faults. It printed ``PASS faults 3 of 3 items passed`` and ``SIGNOFF PARTIAL`` after 36.8 min. Each spec fault costs 160 lo runs, four corners of 40 samples. With ``--only faults`` signoff also ran the whole spec check once on the clean project (160 lo runs with op, conv and ifbw, 1555 s on one core), where both rows passed; a whole ``signoff run`` takes that from its own spec check. The 160 runs of ``long_load_resistor`` took 838 s on one core with their extraction, 5.2 s a run, and those of ``lo_short_isolation`` 638 s, 4.0 s a run, the two faults side by side. The whole ``signoff run signoff/gilbert.toml`` of the sign-off section above caught the same three with the same words, the offset at the same -60.59772 mV, and ``cut_spacing`` by drc (``V3.b``).

On commit ``fbe214e``, ``signoff run signoff/gilbert.toml --only faults``, held to two cores, caught all six faults of the configuration in 10.9 minutes: long_load_resistor at -61.69 mV at fast_hot, lo_short_isolation with 160 of 160 runs printing no isolation, lo_short_lvs with the LO bias resistors in parallel, cut_spacing by ``V3.b``, and missing_dummy and ring_gap with the words of the table above. The two spec faults must run from ``signoff/gilbert.toml`` itself, since their patches take ``extracted`` out of it: from a copy in ``build/`` the faulted layout was judged on the clean layout's own netlist, and neither was caught.

Open items
----------

The quad's base buses lie beside its collector buses in an order that couples each base more to one collector than to the other: 5.6 and 4.2 fF from lo_base_p and lo_base_n to out_p, 5.0 and 7.3 fF to out_n (commit ``56f9148``). That is now the largest LO leak left without mismatch (``doc/gilbert_design.rst``, section *Sizing with the extracted wiring*), well under the part that mismatch gives, and is not mended. The M3 to M5 via stack that lands the quad's N base bus on its Metal5 column makes the N base path 1.2 Ω longer than P's at nominal values (``make pex`` on commit ``56f9148``), about 0.1 ps against the base capacitance.
