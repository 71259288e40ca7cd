CI
==

``.ci/run`` is what CI runs on a fresh clone: it checks that the machine's tools are on the path, makes the venv, builds every layout and netlist (``make all``), runs the tests (``make test``: ``make check-devices``, ``make check-lvs``, ``make check-matching``, ``make check-schematic`` and pytest), runs ``signoff run`` on ``signoff/primitives.toml`` and ``signoff/gilbert.toml``, prints ``signoff/pending`` and the known misses, and prints the time of each stage. It fails when any stage fails; ``SIGNOFF OPEN`` exits 0 and passes.

Stage times
-----------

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

The budget of the design plan is 60 minutes on 8 cores, and a run must still end on 2.
