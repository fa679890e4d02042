.. ============================================================================
   timing.rst    wall times of CI and the sign-off runs
   ============================================================================

=========
Run times
=========

CI must end within 60 minutes on a machine of two cores. The times below were
taken on this project's machine (8 cores, 23 GiB), once with all cores and
once with .ci/run held to two cores by ``taskset -c 0,1``, on a fresh clone of
main at the commit that added the whole primitive library, the layout query
and the loop sizing script. The numbers are wall times as .ci/run and the
Makefile print them.

1 Whole runs
============

Sections 1 and 2 give the times of the primitive library alone, before any
readout block existed, and section 4 those of main with the six readout
blocks. The wall time of .ci/run and of its parts is given in the table
below. The
two-core column is the .ci/run of a fresh clone under ``taskset -c 0,1``. The
eight-core column is the .ci/run of a fresh clone of the next commit, and the
parts that signoff does not time were run one by one in a fresh clone with
all eight cores.

=====================================  ==============  ==============
run                                    8 cores         2 cores
=====================================  ==============  ==============
.ci/run, whole (make check inside)     82 s            120 s
layouts from nothing (make layouts)    1.3 s           not timed
project tests (tclsh tests/run.tcl)    56 s            not timed
make check-layout (24 cells)           1.3 s           not timed
signoff run signoff/primitives.toml    24 s            57 s
signoff run signoff/readout.toml       0 s             1 s
signoff run signoff/pierce.toml        1 s             1 s
=====================================  ==============  ==============

The readout and Pierce configurations hold only pending rows at present, so
their runs judge nothing but the lock and the spec table.

2 Sign-off groups
=================

The groups of the two-core primitives run are given in the table below, as
signoff prints them. They overlap, because signoff runs groups side by side.

=========  ========  ======================================================
group      time      contents
=========  ========  ======================================================
drc        13 s      KLayout and Magic rules on 24 cells
lvs        22 s      Magic extraction and netgen on 24 cells
pex        22 s      extraction for the benches
spec       39 s      5 benches at three corners, 3 rows with 30 samples
faults     18 s      guard ring opened, MIM spacing cut
=========  ========  ======================================================

3 Bench costs
=============

One extracted run of each readout bench was timed with ``/usr/bin/time`` on
``signoff sim signoff/readout.toml BENCH --corner tt``, one ngspice thread,
on this project's machine. The user time includes the extraction and the
deck's writing, which take a few seconds. The figures are given in the
table below.

===========  ==========  ===============  =========  ==============  ===============
bench        extraction  simulated        CPU time   CPU-s per us    runs in CI
===========  ==========  ===============  =========  ==============  ===============
vco          c           5 x 0.9 us       58 s       13              6 (3 corners, 2 supplies)
detector     rc          12 x 75 ns       154 s      171             3
loop_filter  rc          one AC sweep     3.8 s      none            3
pfd          rc          20 x 31.5 ns     629 s      998             3
lock_window  rc          25 runs, 1.2 us  377 s      314             3
===========  ==========  ===============  =========  ==============  ===============

The VCO's extraction with wire resistance (2,447 resistors) took about
21 CPU-minutes for one run of an earlier version of the bench, five points
of 1.3 us, some twenty times the capacitance-only run, which is why the VCO
is extracted with capacitance only (Readout blocks, section 1.3). The
detector resolves a few picoseconds and keeps its wire resistance. Its cost per microsecond is high because its step is 20 ps, but
its run is short. The pfd bench runs nine points of its sweep with a 20 ps
step and eleven of its dead zone grid with 10 ps, which a 1 ps step of the
error needs at ff_cold (Readout blocks, section 5.2). With buf_1 outputs it
took 300 s, and a version with every run at 20 ps took 152 s. The buf_8
outputs and the buf_2 reset delay (Readout blocks, section 5.1) raised the
PFD's wiring resistors from 665 to 1,141 and the run to the 629 s of the
table. Both times were taken while the machine ran other benches.

The lock window's run is 22 bisection trials of 36 ns, ten cycles of a
steady lag and two stuck runs of 86 ns, each from its own operating point.
Its three corners add about 22 CPU-minutes to ``signoff run
signoff/readout.toml``. That run, with the VCO, the detector and the lock
window, held to two cores by ``taskset -c 0,1``, took 1,297 s of wall time
and 36 CPU-minutes of user time, of which its spec check took 1,219 s. The
whole .ci/run was not timed with the cell in it.

4 Budget
========

The .ci/run of a fresh clone of main with all six readout blocks (the
commit that lists every block in the README), held to two cores by
``taskset -c 0,1`` on this project's machine, took 35 minutes of wall time
and 61 CPU-minutes. Its parts are given in the table below.

=======================================  ===========
run                                      2 cores
=======================================  ===========
make check, whole                        2,108 s
signoff run signoff/primitives.toml      101 s
signoff run signoff/readout.toml         1,850 s
  of which the spec check                1,766 s
  of which the starving-device fault     83 s
signoff run signoff/pierce.toml          1 s
=======================================  ===========

The readout's spec check is mostly the lock window (about 22 CPU-minutes
over its three corners), the PFD (about 15 with buf_1 outputs, about 30
with buf_8) and the charge pump with its 30 samples. CI fitted the
60 minutes on two cores with 25 minutes to spare before the PFD's outputs
grew, which adds about 15 CPU-minutes. The whole .ci/run has not been timed
again since. The transfer run of the next issue will not fit into that
margin as it stands. Its budget is to be rewritten from the first timed
extracted transfer run, as the architecture, section 8, asks, before
further benches are added.
