Primitives
==========

HIMPL draws every device of the mixer from its own code in ``himpl/devices/``; each dimension comes from a named rule of the SG13G2 layout rules in ``himpl/tech.py``. No code of the kit's PCells is used. The kit's PCells are drawn only by ``make check-devices``, in the build folder, to compare against.

Devices
-------

.. list-table::
   :header-rows: 1

   * - device
     - code
     - sizes
     - terminals
   * - npn13G2
     - ``npn13g2.py``
     - Nx 1 to 10, emitter 0.07 × 0.9 µm
     - C and B on Metal1, E on Metal2
   * - rppd
     - ``rppd.py``
     - straight, w ≥ 0.5 µm, l ≥ 0.5 µm
     - P, M on Metal1
   * - cap_cmim
     - ``cmim.py``
     - w, l ≥ 1.14 µm, area 1.3 to 5625 µm²
     - PLUS on TopMetal1, MINUS on Metal5
   * - sg13_hv_nmos
     - ``mos_hv.py``
     - w 0.3 to 10 µm a finger, l 0.45 to 10 µm, 1 to 32 fingers
     - D, G, S on Metal1; the body is the substrate
   * - sg13_hv_pmos
     - ``mos_hv.py``
     - w 0.3 to 10 µm a finger, l 0.40 to 10 µm, 1 to 32 fingers
     - D, G, S, B on Metal1; its own ntap and NWell
   * - ptap, ntap
     - ``taps.py``
     - strips of at least one contact
     - TIE on Metal1

Sizes are on the 5 nm grid. A size outside its range raises ``DeviceError`` naming the parameter and its range, and nothing is drawn. MOS sources take the even contact columns and meet in a strap below the Activ, drains the odd ones and a strap above it; one GatPoly bar joins the gates.

Test cells
----------

Each test cell in ``cells/`` holds one device and a ptap with labelled ports; ``cells/generate.py`` draws them into ``build/gds`` and ``cells/CELL.spice`` is the schematic. ``signoff/primitives.toml`` holds each extracted cell against the kit's model of the same size at the four corners of the mixer's specification (tt, slow, fast, fast_hot). Its limits are the project's own: 1 % for collector current at V_BE = 0.85 V and V_CE = 1 V, resistance, and drain current at V_GS = V_DS = ±1.5 V; 3 % for capacitance, where the wiring adds capacitance.

The figures below come from ``signoff run signoff/primitives.toml`` on commit ``b526c42`` (2026-12-22), which ended in ``SIGNOFF OPEN`` with DRC, LVS and extraction passing on all 19 cells and only the row of the smallest capacitor open. The largest error over the four corners is given.

.. list-table::
   :header-rows: 1

   * - test cells
     - figure
     - limit
     - worst of four corners
   * - npn13g2_nx1, _nx2, _nx4, _nx10
     - collector current
     - ±1 %
     - -1.0e-06 % (nx4, fast_hot)
   * - rppd_w0p5_l0p5, _w1_l2, _w4_l4, _w2_l20
     - resistance
     - ±1 %
     - 8.9e-14 % (w0p5_l0p5, fast)
   * - cmim_w5_l5
     - capacitance
     - ±3 %
     - +1.15 % (fast)
   * - cmim_w20_l20
     - capacitance
     - ±3 %
     - +0.29 % (fast)
   * - cmim_w1p14_l1p145
     - capacitance
     - ±3 %
     - +7.17 % (fast), unmet
   * - sg13_hv_nmos_w0p3_l0p45_ng1, _w1_l0p45_ng1, _w1_l0p45_ng8, _w2_l1_ng3
     - drain current
     - ±1 %
     - -9.1e-07 % (ng8, fast)
   * - sg13_hv_pmos_w0p3_l0p4_ng1, _w1_l0p4_ng1, _w1_l0p4_ng8, _w2_l1_ng3
     - drain current
     - ±1 %
     - -1.5e-06 % (ng8, slow)

The primitive cells are extracted with capacitance only (``parasitics = "c"``), so the npn13G2, rppd and MOS rows compare the extracted device parameters through the model; the cap_cmim rows also see the wiring's capacitance. The minimum capacitor, 1.14 × 1.145 µm, is 7 % over its model because the TopMetal1 and Metal5 that the rules require around so small a plate add a fixed fringe; three recorded attempts in ``signoff/out_of_reach/`` reached +7.08 % at best, and the row stands on ``signoff/pending`` as out of reach. The mixer uses no capacitor that small.

Equivalence with the kit's PCells
---------------------------------

``make check-devices`` draws every size in ``tests/cases/device_sizes.toml`` with HIMPL and with the kit's SG13_dev PCell, extracts both with the kit's KLayout LVS deck without netlist simplification, and requires the same number of devices with equal parameters (w, l, Nx, le, we, AS, AD, PS, PD as the deck reports them). The kit's MOS PCell leaves its fingers unstrapped, so each finger is compared as a device of its own. On commit ``b526c42`` it passed on all 16 sizes (three to four a kind, each kind's minimum and its largest test cell among them) in 20 s on 8 cores.

The kit's LVS deck
------------------

Signoff's LVS is Magic and netgen. ``make check-lvs`` also runs the kit's KLayout LVS deck in compare mode on every test cell, against a CDL netlist that ``make all`` writes from the cell's SPICE schematic (``himpl/cdl.py``). The deck exits 0 whatever it finds, so the check reads its verdict from the log and requires the cross-reference to back it. On the working tree of commit ``9efba01`` with the check added (2026-12-22) every cell matched in both:

.. list-table::
   :header-rows: 1

   * - test cells
     - signoff LVS (Magic, netgen)
     - kit's KLayout LVS deck
   * - npn13g2_nx1, _nx2, _nx4, _nx10
     - pass
     - match, 1 device each
   * - rppd_w0p5_l0p5, _w1_l2, _w4_l4, _w2_l20
     - pass
     - match, 1 device each
   * - cmim_w1p14_l1p145, _w5_l5, _w20_l20
     - pass
     - match, 1 device each
   * - sg13_hv_nmos_w0p3_l0p45_ng1, _w1_l0p45_ng1, _w1_l0p45_ng8, _w2_l1_ng3
     - pass
     - match, 1 device each
   * - sg13_hv_pmos_w0p3_l0p4_ng1, _w1_l0p4_ng1, _w1_l0p4_ng8, _w2_l1_ng3
     - pass
     - match, 1 device each

The kit's deck compares a MOS by its total width and length and reads no finger count, so a test cell of 8 fingers also matches a schematic of 4 fingers of the same total width; that case is listed in ``tests/known_misses.toml``, and ``make check-devices`` holds the finger count. Broken copies of the test cells fail the check (``tests/test_check_lvs.py``): an rppd without its PolyRes marker, an npn13G2 with one emitter window 10 nm narrower on each side, an rppd without its substrate tap, and an npn13G2 against a schematic with one emitter more or fewer.

The kit's antenna rules
-----------------------

Signoff runs the kit's KLayout DRC deck without its antenna rules (``signoff help checks``: "antennas aside"). ``make check-antenna`` (``himpl/check/antenna.py``) runs them alone, ``run_drc.py --antenna_only``, on every cell of ``signoff/primitives.toml``, the demo groups among them, and on the mixer, each in ``build/check-antenna/CELL``; ``make test`` runs it. It counts every item of every rule in the deck's report, ``CELL_CELL_antenna.lyrdb``, and fails on any item. It also fails when the report is missing, cannot be parsed, lacks one of the deck's 31 rules, or is of another cell or deck; when the deck's exit code does not agree with its report (the runner exits 0 when clean, 1 with violations); and when the deck runs longer than 5 minutes. No rule is switched off. A violation is mended by a diode in the layout.

The rules judge MOS gates alone, GatPoly over Activ: the ratio of the poly, contact, metal and via areas on a gate's net to the gate's area, with a higher limit when the net reaches diffusion. The npn13G2's base is a junction, not a gate, so of the 24 cells only the eight MOS test cells, group_mirror and the mixer have gates to judge, and in the mixer they are the tail mirror's.

``make -o build/kpex-venv/installed check-antenna`` on commit ``7cfa97b``, held to two cores (``taskset -c 0,1``), took 31 s and found no violation:

====================================================  =====  ==========  =============
cells                                                 count  violations  time per cell
====================================================  =====  ==========  =============
npn13g2, rppd, cap_cmim and MOS test cells            19     0           2.2 to 2.4 s
group_quad, group_rppd_pair, group_mirror, twin_demo  4      0           2.3 to 2.5 s
gilbert                                               1      0           5.3 s
====================================================  =====  ==========  =============

Most of a small cell's time is the start of KLayout. Within ``make -o build/kpex-venv/installed test`` on commit ``14702b4``, on the same two cores, it took 31 s again, the mixer 5.3 s, and passed, as did the whole run in 614 s (721 tests passed, three listed misses). ``tests/test_check_antenna.py`` holds the check to reports with one violation and with none, and to missing and garbled reports and disagreeing exit codes from a stand-in runner. On the kit's deck itself, a 0.45 × 0.3 µm gate with 59 µm of GatPoly over field oxide passes and one with 61 µm fails Ant.a (limit 200 times the gate's area, reached at 60 µm), and the MOS test cell ``sg13_hv_nmos_w0p3_l0p45_ng1`` with 100 µm of Metal1 on its gate (``tests/faults/antenna_gate_wire.patch``, applied to a copy of ``cells/generate.py``) fails Ant.b at every metal from Metal1 to TopMetal2.

Demo groups
-----------

``himpl/place.py`` draws common-centroid arrays with their dummies, ``himpl/ring.py`` closes a ptap ring around them and ``himpl/route.py`` draws via stacks, straps and the shielded twin. Each is proven on a demo cell that ``signoff/primitives.toml`` extracts with wire resistance (``parasitics = "rc"``) and holds to one row: its matched halves agree within 0.5 % at every corner. ``cells/groups.py`` and ``cells/twin.py`` draw them and print how long each takes.

.. list-table::
   :header-rows: 1

   * - cell
     - devices
     - pattern and dummies
     - row (halves compared)
     - worst of four corners
   * - group_quad
     - npn13G2 Nx = 2, Q1 to Q4 of 4 units each
     - Q1 Q2 Q3 Q4 over Q4 Q3 Q2 Q1, twice; full border of 24 dummies; ptap ring
     - current into OUTP (Q1, Q3) against OUTN (Q2, Q4)
     - 6.0e-12 %
   * - group_rppd_pair
     - rppd 6 × 2.04 µm, A and B of two series halves each
     - ABBA; a dummy at each end; ptap ring
     - resistance of A against B
     - 4.4e-07 %
   * - group_mirror
     - sg13_hv_nmos 2 × 7.5 µm, l = 0.5 µm; reference R, outputs A and B of two units each
     - A B R R B A; a dummy at each end; ptap ring
     - output current of A against B
     - -0.021 %
   * - twin_demo
     - two 0.5 µm Metal3 wires over a Metal2 plane, 50 µm with two bends, each ending in an rppd
     - shields on both sides, equal length and cuts by construction
     - capacitance and resistance of half P against half N
     - 0 %

The figures are those of ``signoff run signoff/primitives.toml`` on commit ``0aaa5d0`` (2026-12-22), which ended in ``SIGNOFF OPEN`` with DRC, LVS and extraction passing on all 23 cells and only the row of the smallest capacitor open. ``make check-lvs`` matches the four demo cells in the kit's KLayout LVS deck too, counting parallel units and series halves as the deck combines them.

The quad's row is met without wire resistance: Magic extracted 189 fF of the quad's wiring and kept no resistor, as it does for the wires of an npn13G2 (signoff's own help says so). Until the own wire extractor exists (``himpl:extract:own_wire_rc`` on ``signoff/pending``), ``tests/test_groups.py`` holds the quad's wiring to be its own mirror image with OUTP and OUTN, EP and EN exchanged. Each pair of its buses lies on Metal5 and Metal3, which have equal sheet and via resistance in the kit's extraction but not equal capacitance, so the mixer's own quad must balance its buses in capacitance as well.

Pitches come from the rules: npn13G2 units share one substrate tie (7.65 × 6.21 µm at Nx = 2), rppd units keep Gat.b across and CntB.b1 along (6.18 × 3.12 µm at 6 × 2.04 µm), and MOS units keep Act.b across and M1.b along.

Matching checker
----------------

``make check-matching`` runs ``himpl/check/matching.py`` on each demo cell with its description (``cells/CELL.matching.toml``, written by the generators from the placement and committed). The checker runs the kit's KLayout LVS deck flat against the schematic, assigns each extracted unit to its member by its terminal nets through the net cross-reference, and reports each group's centroid error (the largest distance from any member's centroid to the group's), every listed dummy site, the innermost ptap loop around the group, and each twin's lengths, cuts and shields. On commit ``0aaa5d0`` all four cells passed: centroid error 0.0000 µm in each group, 24, 2 and 2 dummy sites held, closed rings, and twin halves of 51.000 µm and 10 cuts each; one run took 4.1 s for the quad. Broken copies (a corner or edge dummy removed, a 2 µm gap in an inner ring inside a closed outer ring, a unit moved just past the tolerance, a 2 × 2 cross of two pairs, twin halves of unequal length or cuts, a shield cut short) fail with their own message in ``tests/test_matching.py``.
