CI
==

``.ci/run`` is what CI runs on a fresh clone: it checks that the machine's tools are on the path, makes the venv, builds every layout and netlist (``make all``), runs the tests (``make test``: ``make check-devices``, ``make check-lvs``, ``make check-antenna``, ``make check-matching``, ``make check-schematic``, ``make check-model``, and pytest on every core the process may use, reading the results of those checks and of ``make pex``), runs ``signoff run`` on ``signoff/primitives.toml`` and ``signoff/gilbert.toml``, prints ``signoff/pending`` and the known misses, and prints the time of each stage. It fails when any stage fails; ``SIGNOFF OPEN`` exits 0 and passes.

Stage times
-----------

Issue 37 moved the LO base shields' ends and added the wide-line space test. Two fresh clones of commit ``2097c77`` with an empty ``HOME`` ran held to two cores (``taskset -c 6,7``) on 2026-12-24 and 2026-12-25, one after the other on an otherwise idle machine, and both were green: 916 tests passed with three listed misses, ``SIGNOFF OPEN`` for the primitives and ``SIGNOFF PASS`` for the mixer with 6 of 6 faults caught. The first took 1849 s (stages 50, 115, 975 and 709 s) with ``make check-devices`` at 72 s, which scales to 1849 × 141 / 72 = 3621 s, 60.4 minutes; the second 2113 s (48, 110, 1073 and 882 s) with 79 s, 3771 s, 62.9 minutes. Both are over the budget of 60, so ``himpl:ci:budget`` is on ``signoff/pending`` again. Against the run of ``e6a6e43`` below, ``make check-devices`` ran faster and the test and signoff stages slower; the new test itself takes about 2 s of pytest.

Step 13 added the iip3 bench, its second-simulation test and the crossings study's tests. A fresh clone of commit ``e6a6e43`` with an empty ``HOME`` ran held to two cores (``taskset -c 6,7``) on 2026-12-23 on an otherwise idle machine, and was green in 1579 s: 892 tests passed with three listed misses, ``SIGNOFF OPEN`` for the primitives, whose only open row is on ``signoff/pending``, and ``SIGNOFF PASS`` for the mixer with 6 of 6 faults caught and iip3 printed at all four corners (missed, a stretch row). The stages took 41, 118, 815 and 605 s (install, build, test, signoff); ``make check-devices`` took 89 s, ``make check-model`` 205 s, pytest 289 s, the mixer's spec check 330 s and its faults 258 s. Scaled to the slow day's ``make check-devices`` of 141 s, the run is 1579 × 141 / 89 = 2502 s, 42 minutes, under the budget of 60. The run of ``68a7bfc`` below took 1648 s with a faster ``make check-devices``, so the two runs do not give the iip3 bench's share; the bench's own figure is about 45 s of the spec stage on two cores (``doc/gilbert_design.rst``, section *The iip3 bench*).

Steps 11 and 12 of the design plan added the LEF and its rebuilt check, ``make check-antenna``, the datasheet's generator and ``make check-model``. A fresh clone of commit ``68a7bfc`` with an empty ``HOME`` ran held to two cores (``taskset -c 6,7``) on 2026-12-23 while other jobs used four of the other six cores, and was green: 819 tests passed with three listed misses, ``SIGNOFF OPEN`` for the primitives, whose only open row is on ``signoff/pending``, and ``SIGNOFF PASS`` for the mixer with its lef and rebuilt checks passing and 6 of 6 faults caught.

======================  =======
stage                   2 cores
======================  =======
install                 37 s
build                   104 s
test                    830 s
  check-devices         70 s
  check-antenna         36 s
  check-schematic       150 s
  check-model           207 s
  pytest                287 s
signoff                 677 s
  mixer's spec check    363 s
  mixer's faults        295 s
total                   1648 s
======================  =======

Scaled to the slow day's ``make check-devices`` of 141 s, the run is 1648 × 141 / 70 = 3319 s, 55 minutes, under the budget of 60 with 5 minutes to spare. ``make check-model`` adds 207 s, most of it the transistor level's conv and lo runs, which repeat what the signoff run simulates; ``make check-antenna`` adds 36 s.

Step 10 of the design plan resized the mixer on its own extraction (16 RF-pair units a side, the IF twin, the shielded LO bases). Fresh clones of commit ``d6de64f`` with an empty ``HOME`` ran on 2026-12-23 at the same time, one held to two cores (``taskset -c 6,7``) and one to six (``taskset -c 0-5``). Both were green: 691 tests passed with three listed misses, ``SIGNOFF OPEN`` for the primitives, whose only open row is on ``signoff/pending``, and ``SIGNOFF PASS`` for the mixer with 6 of 6 faults caught.

======================  =======  =======
stage                   2 cores  6 cores
======================  =======  =======
install                 36 s     37 s
build                   98 s     98 s
test                    650 s    349 s
  check-devices         73 s     23 s
  pytest                321 s    214 s
signoff                 734 s    406 s
  mixer's spec check    374 s    127 s
  mixer's faults        340 s    268 s
total                   1518 s   890 s
======================  =======  =======

Scaled to the slow day's ``make check-devices`` of 141 s, the two-core run is 1518 × 141 / 73 = 2932 s, 49 minutes, under the budget of 60. The 16-unit netlist is larger, so the spec check on two cores took 374 s against 196 s at step 10b.

Step 10b of the design plan cut the lo bench and gave it a small-signal gate (``doc/gilbert_design.rst``, section *The lo bench*), judged long_load_resistor on Magic's C netlist, and let the tests read the build and run on every core. Fresh clones of commit ``7c09ef0`` (before) and commit ``f847cfe`` (after), each with an empty ``HOME``, ran on 2026-12-23 on one machine. The two-core runs ran side by side, held to ``taskset -c 0,1`` and ``taskset -c 2,3`` with the other four cores idle; the after run ended first, so the before run had the machine to itself for its last 15 minutes. The eight-core runs ran one after the other on an otherwise idle machine. Every run was green: 628 tests passed before and 652 after, each with two listed misses, ``SIGNOFF OPEN`` for the primitives, whose only open row is on ``signoff/pending``, and ``SIGNOFF PASS`` for the mixer with 6 of 6 faults caught. A fault's time is the span between the first and the last file that signoff wrote in its folder.

======================  =================  ================  =======  =================  ================
stage                   2 cores, before    2 cores, after    ratio    8 cores, before    8 cores, after
======================  =================  ================  =======  =================  ================
install                 30 s               30 s                       30 s               30 s
build                   63 s               63 s                       59 s               66 s
test                    511 s              346 s             0.68     322 s              144 s
  check-devices         63 s               65 s                       15 s               16 s
  check-lvs             43 s               42 s                       23 s               25 s
  check-schematic       128 s              102 s                      50 s               47 s
  pytest                262 s              121 s             0.46     219 s              38 s
signoff                 1150 s             440 s             0.38     810 s              273 s
  mixer's spec check    273 s              196 s             0.72     66 s               53 s
  mixer's faults        862 s              230 s             0.27     737 s              213 s
  long_load_resistor    821 s              196 s             0.24     733 s              209 s
  lo_short_isolation    625 s              131 s             0.21     559 s              140 s
total                   1754 s             879 s             0.50     1221 s             513 s
======================  =================  ================  =======  =================  ================

On two cores the run took 0.50 of its time before and the faults stage 0.27, against the plan's 0.6 and 0.4; on eight cores they took 0.42 and 0.29. Scaled to the slow day's ``make check-devices`` of 141 s, the two-core run after is 879 × 141 / 65 = 1907 s, 32 minutes, under the budget of 60; the run before scales to 1754 × 141 / 63 = 3926 s, the 65 minutes of the slow day. long_load_resistor is still the critical path of the faults stage on any number of cores, since signoff gives each fault one core; on Magic's C netlist its 160 runs take about 1.2 s each, extraction included.

The runs below came before step 10b.

A fresh clone of commit ``d94490e``, where the mixer signs off on its own extracted netlist, ran held to two cores (``taskset -c 0,1``) with an empty ``HOME`` on an otherwise idle machine on 2026-12-23, and was green in 3887 s: 628 tests passed with two listed misses, ``SIGNOFF OPEN`` for the primitives, whose only open row is on ``signoff/pending``, and ``SIGNOFF PASS`` for the mixer.

======================  =======
stage                   2 cores
======================  =======
install                 46 s
build                   105 s
  make pex              deck 7 s, wires 3 s, klayout-pex 47 s; ``signoff extract`` 42 s
test                    1301 s
  check-devices         141 s
  check-lvs             106 s
  check-schematic       358 s
  pytest                657 s
signoff                 2435 s
  mixer's spec check    655 s
  mixer's faults        1746 s
total                   3887 s
======================  =======

That is over the plan's 60 minutes on two cores. The parts that this landing did not change ran about twice as long as in the run below (``make check-schematic`` 358 s against 146 s, ``make check-devices`` 141 s against 70 s), so the machine was slower than then. The faults stage is the critical path: long_load_resistor took 1666 s and lo_short_isolation 1260 s, each on one core, 10.4 and 7.9 s a run on Magic's RC netlist of its faulted layout, which they are judged on (finding R17). The spec check on the own netlist took 655 s for its 172 runs.

The run below was the last on Magic's RC netlist.

Both runs were made at the same time on fresh clones of commit ``fc914ad`` with an empty ``HOME`` on 2026-12-22, one held to two cores (``taskset -c 0,1``) and one to four (``taskset -c 2-5``); the remaining two cores ran another job, a fault run of ``signoff``, for the first 15 minutes. Both were green: 544 tests passed with one listed miss, ``SIGNOFF OPEN`` for the primitives, whose only open row is on ``signoff/pending``, and ``SIGNOFF PASS`` for the mixer.

======================  =======  =======
stage                   2 cores  4 cores
======================  =======  =======
install                 11 s     11 s
build                   2 s      2 s
test                    522 s    368 s
  check-devices         70 s     32 s
  check-lvs             57 s     25 s
  check-matching        19 s     15 s
  check-schematic       146 s    84 s
  pytest                228 s    210 s
signoff                 1602 s   1203 s
  mixer's spec check    784 s    400 s
  mixer's faults        803 s    794 s
total                   2137 s   1584 s
======================  =======  =======

``make check-schematic`` adds 146 s on two cores and 84 s on four. The mixer's sign-off is its extracted netlist: 4 op, 4 conv, 4 ifbw and 160 lo runs for the rows, then six faults, of which long_load_resistor and lo_short_isolation each run the lo bench 160 times more on the extracted netlist of a patched layout. Signoff runs each fault's simulations on one core, so the faults stage takes about 13 minutes on two cores or four. Of the pytest time, ``tests/test_gilbert_estimates.py`` runs the sizing script's device facts and the mixer's benches on the schematic, and ``tests/test_matching.py`` runs the kit's LVS deck on its test layouts and on the mixer.

A fresh clone of commit ``f1c2312``, which adds a shared reader of ``sizes.json`` and no change of behaviour, ran on all 8 cores of an otherwise idle machine and was green in 1323 s: install 10 s, build 1 s, test 304 s (``make check-schematic`` 50 s, pytest 194 s), signoff 1007 s (the mixer's spec check 216 s, its faults 785 s).

Earlier runs, before the mixer's layout was signed off: fresh clones of commit ``163906c`` took 917 s on two cores and 561 s on eight shared with another job, and of commit ``1112141`` 495 s on eight idle cores.

The budget of the design plan is 60 minutes on 8 cores and on 2, with each time scaled to a ``make check-devices`` of 141 s on two cores.
