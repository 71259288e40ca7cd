CI
==

``.ci/run`` is what CI runs on a fresh clone: it checks that the machine's tools are on the path, makes the venv, builds every layout and netlist (``make all``), runs the tests (``make test``: ``make check-devices``, ``make check-lvs``, ``make check-matching`` and pytest), runs ``signoff run`` on ``signoff/primitives.toml`` and ``signoff/gilbert.toml``, prints ``signoff/pending`` and the known misses, and prints the time of each stage. It fails when any stage fails; ``SIGNOFF OPEN`` exits 0 and passes.

Stage times
-----------

Both runs were made on fresh clones of commit ``163906c`` with an empty ``HOME`` on 2026-12-22, once held to two cores (``taskset -c 0,1``) and once on all 8 cores. During the 8-core run another job of up to four cores (a layout being drawn and checked) ran on the same machine, so its times are longer than an idle machine gives; a ``signoff run signoff/gilbert.toml`` alone took 91 s on 8 cores (``doc/gilbert_design.rst``).

======================  =======  ==============
stage                   2 cores  8 cores, shared
======================  =======  ==============
install                 15 s     16 s
build                   1 s      2 s
test                    479 s    326 s
  check-devices         85 s     22 s
  check-lvs             56 s     24 s
  check-matching        12 s     13 s
  pytest                324 s    265 s
signoff                 422 s    217 s
  mixer's spec check    400 s    203 s
total                   917 s    561 s
======================  =======  ==============

A later fresh clone of commit ``1112141``, with ``make check-schematic`` and the mixer's layout added, ran on all 8 cores of an otherwise idle machine: install 15 s, build 3 s, test 382 s (of which ``make check-schematic`` 116 s and pytest 194 s, 528 tests passed and one listed miss), signoff 95 s, 495 s in all.

The mixer's sign-off on its schematic is 4 op, 4 conv, 4 ifbw and 160 lo runs; its lo runs take most of it. Of the pytest time, ``tests/test_gilbert_estimates.py`` runs the sizing script's device facts and the mixer's benches (about 70 s on 8 cores), and ``tests/test_matching.py`` runs the kit's LVS deck on its test layouts.

The budget of the design plan is 60 minutes on 8 cores, and a run must still end on 2.
