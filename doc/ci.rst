CI
==

``.ci/run`` is what CI runs on a fresh clone: it checks that the machine's tools are on the path, makes the venv, builds every layout (``make all``), runs the tests (``make test``), runs ``signoff run`` on ``signoff/primitives.toml`` and ``signoff/gilbert.toml``, prints ``signoff/pending`` and prints the time of each stage. It fails when any stage fails; ``SIGNOFF OPEN`` exits 0 and passes.

Stage times
-----------

Both runs were made on a fresh clone of commit ``ce74281`` with an empty ``HOME`` on 2026-12-22, once on all 8 cores and once held to two (``taskset -c 0,1``).

========= ======= =======
stage     8 cores 2 cores
========= ======= =======
install   14 s    13 s
build     0 s     1 s
test      6 s     6 s
signoff   9 s     10 s
total     30 s    30 s
========= ======= =======

The budget of the design plan is 60 minutes on 8 cores, and a run must still end on 2.
