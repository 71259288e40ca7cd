Own extraction of the mixer
===========================

``make pex`` writes the mixer's own extracted netlist, ``build/pex/gilbert.spice``, and its report, ``build/pex/gilbert.rpt``, from the layout ``build/gds/gilbert.gds`` and the schematic ``build/gilbert/gilbert.spice``; ``make all`` runs it. It replaces Magic's RC netlist in the mixer's sign-off, because Magic gives the wiring at npn13G2 terminals no resistance and joins all the emitters of a net at one point (``doc/gilbert_layout.rst``, section *Wiring in the sizing*): ``signoff/gilbert.toml`` names it as the mixer's ``extracted`` netlist, and signoff checks that it matches the schematic and holds at least half of Magic's capacitance before it runs every bench on it. ``signoff extract signoff/gilbert.toml -D own=`` leaves it out and gives Magic's RC netlist, which the report compares with.

Method
------

.. list-table::
   :header-rows: 1

   * - quantity
     - engine
     - code
   * - devices, their sizes and their nets
     - the kit's KLayout LVS deck, run flat with ``--no_simplify`` against the schematic; instance and net names from its cross-reference
     - ``himpl/pex/extract.py``
   * - wire and via resistance
     - the project's own wire extractor, with the kit's sheet and cut values
     - ``himpl/pex/wires.py``, ``himpl/pex/stack.py``
   * - capacitance
     - klayout-pex 0.6.12, ``--2.5D --mode CC`` with cap_cmim black-boxed; where it is not installed, the own area and fringe model
     - ``himpl/pex/kpex.py``, ``himpl/pex/caps.py``

The header of the netlist names the engine of each quantity.

**Devices.** The deck runs on the layout against a copy of the schematic in which the shorted dummies are left out, as the deck drops them, and each MOS finger is a device of its own. With ``--no_simplify`` the deck keeps every unit of a k-unit member as a device, so the netlist holds the schematic's count of every device kind and no ``m`` (finding R18); without it the eight units of an RF-pair side would become one device that the mismatch model draws once. The fingers on one Activ are joined again into the schematic's multi-finger MOS. The dummies are written from the schematic, every terminal on their one net. Sizes are those the deck measures on the layout.

**Wires.** The deck's own shapes of each net on Metal1 to TopMetal2 and on every via layer are cut into rectangles. A rectangle carries current along its longer side: the points where something meets it (a device terminal, a label, a via array, a neighbouring rectangle) are projected onto its centre line, consecutive points are joined by the sheet resistance times the squares between them, and each point hangs off the line through the squares of its offset across the rectangle. The cuts of a via layer between two rectangles are grouped into arrays by 2 µm tiles, each array its cut count at the value a cut, so that a large array joins its two layers all over. A device meets the wiring on the conductor above its contacts (Cont and EmWind under Metal1, Vmim under TopMetal1), at one point a 2 µm tile of contacts; the contacts themselves belong to the device, since the kit's models take their terminals at Metal1. The npn13G2's own Metal1 is wiring, so each unit of a k-unit member has its own path to the node that the units share. A gate or a resistor end meets its contacts through the poly it lies on. Bulk terminals sit on their net's main node. The values are those of the kit's Magic extraction technology (``ihp-sg13g2-extract.tech``, section extract, style ngspice): nominal, high-R (variants hrhc and hrlc) and low-R (lrhc and lrlc); Via1 to Via4 are 9, 20 and 5 Ω a cut.

**Netlist.** A net's node at its label carries the net's name, its other nodes ``NET__N``. Wires under 1 mΩ are drawn as shorts. A node that only wires touch is eliminated wherever the star-mesh equivalent of its wires among its neighbours adds no wire, which is exact: dangling branches go, series chains and parallel pairs become one wire, and most of the mesh of stacked plates folds up. Each net's capacitance sits at its main node. klayout-pex's substrate is the net of the bulk terminals, VSS. Metal that reaches no device (Magic finds 26 such pieces, 49 fF in all) is not in the deck's netlist and is left out.

**klayout-pex.** It runs on a flat copy of the layout: on the hierarchical layout its deck builds each MIM's bottom plate cell by cell, finds no cap_cmim and counts the 1 pF capacitors as wiring (about 1025 fF on LOP in a run on the hierarchical layout of commit ``f83b9c8``, 18 fF on the flat copy). Its RC mode cannot serve this layout: ``kpex extract --2.5D --mode RC`` on the same flat copy (layout of commit ``f83b9c8``) stopped with exit 1, since its technology data has no layer derived from the emitter window, EmWind 33/0. In CC mode it warns that 236 of 29416 Cont shapes, at the HBT terminals, lie outside its contact layers, and leaves them out of the capacitance.

Matched paths
-------------

Resistance in ohms of each matched path, all units of a member tied together, resistor bodies left out, at the three values a cut and a square. The figures are from ``make pex`` on commit ``23cd235``.

=============================================  ========  ========  ========  ===================
path                                           nominal   high-R    low-R     P − N, nominal
=============================================  ========  ========  ========  ===================
RF pair emitters to R_E, P                     0.470     0.819     0.306     0.001
RF pair emitters to R_E, N                     0.469     0.817     0.305
RF pair collectors to quad emitters, P         1.350     2.466     0.879     0.016
RF pair collectors to quad emitters, N         1.335     2.447     0.867
RF pair bases to the coupling capacitor, P     7.030     10.117    5.185     −0.113
RF pair bases to the coupling capacitor, N     7.143     10.221    5.292
quad bases to the coupling capacitor, P        6.464     8.840     4.895     −1.212
quad bases to the coupling capacitor, N        7.676     11.276    5.644
VCC label to the first load half, P            9.073     12.860    6.931     −0.544
VCC label to the first load half, N            9.617     13.496    7.382
load joint, P and N                            4.268     7.583     2.844     0.000
second load half to the quad collectors, P     3.483     6.356     2.281     0.111
second load half to the quad collectors, N     3.372     6.223     2.191
=============================================  ========  ========  ========  ===================

The emitter path of one RF-pair side is 0.47 Ω with 16 units (0.64 Ω with the 8 of commit ``6802090``), where Magic's netlist of the 8-unit layout put 3.16 Ω (P) and 2.49 Ω (N) in series with R_E, and the hand count of ``doc/gilbert_layout.rst`` gives 0.15 Ω of cuts. With 8 units, one unit's own path to R_E was 2.4 to 3.4 Ω, against about 6.6 Ω of R_E, so the units did not share the tail current equally: on the own netlist at tt, XQRF_P1 carries 481 µA and XQRF_P8 465 µA with no mismatch (a run of ``tests/test_pex.py`` on the tree of commit ``6802090``). R_E is now 2.53 Ω, so the units' own paths set more of the sharing. The imbalance between the two halves of every path is under 0.12 Ω but for the supply and the quad's bases: VCC reaches the N load 0.54 Ω further than the P load, about 1.3 mV of offset at 4 mA a side through the filter's divider, and the quad's N base path is 1.21 Ω longer than P's, the largest that the report names, where the N base bus lands on its Metal5 column through a short via stack (``doc/gilbert_layout.rst``, *Open items*).

The ground return is weaker than Magic's netlist shows. The tail mirror's sources reach the VSS label on the outer ring through 13.5 to 14.3 Ω of Metal1 rings, where Magic's netlist gives 2.5 Ω; at tt the sources then sit 0.10 V above VSS and the supply current is 8.09 mA, against 8.68 mA on Magic's netlist and 8.80 mA on the schematic (``signoff sim`` of the op bench on a configuration with ``extracted`` set, commit ``f83b9c8``).

Comparisons
-----------

The report compares each quantity with a second source, within a ratio of 1/1.6 to 1.6, which a factor of two falls outside. ``tests/test_pex_report.py`` holds every verdict. The figures are from ``make pex`` on commit ``23cd235``.

=====================================================  ===================================  ============  =======
comparison                                             figures                              worst ratio   verdict
=====================================================  ===================================  ============  =======
RF pair emitter path, cuts only, against the hand      P 0.170 Ω and N 0.169 Ω, hand 0.15   1.14 (high)   pass
count (nominal and high-R)                             (0.377 and 0.376 against 0.33)
each net's capacitance against Magic's                 28 nets, 0.70 to 1.04                0.70          pass
                                                       (quad_emitter_n)
each net's resistance against Magic's, nets without    13 nets, 0.69 to 0.84                0.69          pass
an npn13G2 (largest between two device terminals)      (filter_mid_p)
straight Metal1 wire, 100 × 20 µm, resistance          0.550 Ω, hand 0.550 Ω                1.00          pass
the same wire's capacitance to substrate by            79.53 fF, hand 70.03 fF plate and    1.00          pass
klayout-pex                                            9.50 fF fringe
own capacitance model against klayout-pex              28 nets, 0.24 to 1.04                0.24          miss
                                                                                            (mirror_gate)
=====================================================  ===================================  ============  =======

The own capacitance model counts each conductor as a plate over substrate alone, so it misses the coupling between nets; it serves only where klayout-pex is missing, and the miss is listed in ``tests/known_misses.toml``. The figures are from ``make pex`` on commit ``6802090``.

Reduction
---------

``make pex`` also writes ``build/pex/gilbert_unreduced.spice`` from the same extraction, with every wire resistor and node: no short is merged and no node eliminated. ``tests/test_pex_reduction.py`` runs the conv bench and the lo bench at tt on both netlists and holds the reduced netlist's conversion gain within 0.05 dB of the unreduced one's and its offset within 0.2 mV at two mismatch samples (signoff's seeds 1 and 2); isolation is printed but not held. The figures are from ``signoff sim signoff/gilbert.toml conv --corner tt -j 1 -D own=NETLIST`` and ``signoff sim signoff/gilbert.toml lo --corner tt --samples 2 -j 1 -D own=NETLIST`` after ``make pex``, and the run times of one lo run at tt without mismatch from ``taskset -c 4 signoff sim signoff/gilbert.toml lo --corner tt --samples 0 -j 1 -D own=NETLIST`` (least of three) and from ``taskset -c 4 ngspice -b run.sp`` on the deck that it wrote, with its ``.spiceinit`` (least of five), all on the tree of commit ``3ed9563``.

==========================  ========  ==========  ===================  ===================  =============  ===========
netlist                     R lines   conv gain   offset, seeds 1, 2   isolation, seeds     lo run,        lo run,
                                                                       1, 2                 ngspice        signoff sim
==========================  ========  ==========  ===================  ===================  =============  ===========
reduced                     964       10.1901 dB  5.24465, 2.79472 mV  45.6008, 45.0342 dB  0.77 s         3.58 s
unreduced                   10473     10.1890 dB  5.24447, 2.79455 mV  45.6008, 45.0340 dB  2.04 s         5.34 s
==========================  ========  ==========  ===================  ===================  =============  ===========

The unreduced netlist's 10473 wire resistors include 1506 shorts under 1 mΩ, which the reduced netlist merges. One conv run at tt takes 31.5 s on the unreduced netlist and 11.3 s on the reduced one (``taskset -c 4 signoff sim signoff/gilbert.toml conv --corner tt -j 1 -D own=NETLIST``, one run each, same tree), so most of the test's time goes to the unreduced conv run.

Run time
--------

``taskset -c 0 make pex`` took 1 min 46 s on one core on the tree of commit ``7b668ad``: the deck 10 s, the wires 7 s, klayout-pex 80 s on the mixer, and the report with its straight wire the rest; ``signoff extract`` adds 42 s for Magic's netlist. The netlist holds 107 devices, 964 resistors (3314 before the elimination) and 110 capacitors.

One lo run at tt takes 4.1 s on one core on the own netlist and 8.2 s on Magic's RC netlist, and 5.5 s on the own netlist before the elimination, whose figures it repeats to 0.00001 mV of offset and 0.0001 dB of isolation; these are ngspice alone on signoff's decks of ``signoff sim ... lo --corner tt --samples 0``, on the tree of commit ``a93797a`` with the elimination added. Step 10 of the plan asks for 3 s.
