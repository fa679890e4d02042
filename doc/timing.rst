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
grew, which adds about 15 CPU-minutes, and before the transfer bench was
added. Section 6 gives the budget with it.

5 Transfer bench
================

The first extracted transfer runs were made at tt on the first drawing of
the readout top cell, before the PFD's output buffers and the FB buffer of
the readout were changed, each with ``signoff sim CONFIG transfer --corner
tt --samples 0 -j 1`` on the capacitance-only netlist, one ngspice thread,
4.677 us of simulated time (1 us of preset, 1.9 us to lock, eleven points of
six cycles). Copies of bench/transfer.tcl that differed only in the maximum
step were used. CPU time is the user time of ngspice as the driver records
it. The runs are given in the table below.

==========  =========  ========  ============  =========  ==============
extraction  max step   CPU time  CPU-s per us  lock time  nonlinearity
==========  =========  ========  ============  =========  ==============
c           200 ps     617 s     132           no lock    none
c           100 ps     705 s     151           2.05 us    1.160 fF
c           50 ps      1,386 s   296           2.28 us    0.326 fF
c           25 ps      2,168 s   464           2.18 us    0.121 fF
c           12.5 ps    stopped   none          none       none
==========  =========  ========  ============  =========  ==============

At 200 ps the phase error was still 122 ps at the second sweep point, so
the coarse step changes the loop's own settling. The ratio of each point
was compared between settings as the difference of the ratios times the
span, in ps, the largest over the eleven points. 200 ps against 50 ps gave
7.8 ps, 100 ps against 50 ps 10.8 ps and 50 ps against 25 ps 2.7 ps. The
12.5 ps run was stopped by signoff's time-out of 60 minutes, which its
copy of the configuration still held, so no pair of settings has been shown
to agree within the 0.1 ps that the architecture, section 11, asks for.
Within one point the intervals of single cycles scattered by 2 to 3 ps at
50 ps and by 0.1 to 0.3 ps at 25 ps. The bench runs at 25 ps. A transfer
run with wire resistance at tt (50 ps, the readout with its FB buffer and
the first PFD) was stopped by the same time-out, so the comparison of its
readings with the capacitance-only run has not been made.

A first probe with wire resistance (the whole readout, 16,025 resistors,
a fixed 65 fF and no sweep, 50 ps) was stopped after 5,606 CPU-seconds
before it reached 5 us, so it costs more than 1,120 CPU-seconds per
microsecond, against 254 for the same probe on the capacitance-only netlist
(1,273 s for 5 us). The schematic netlist, on which the loop does not lock
because the VCO runs fast without its wiring, took 148 CPU-seconds per
microsecond at 50 ps, so the cost lies in the loop's activity more than in
the parasitics.

5.1 Step and tolerances
-----------------------

The fixed 25 ps step spends most of its time points where nothing moves
fast. Copies of bench/transfer.tcl that differed only in the transient's
options were run at tt on the capacitance-only netlist of the present
readout (the cells.spice of ``signoff sim signoff/readout.toml transfer
--corner tt --samples 0``), with the timeline of section 5, five to eight
runs side by side on eight cores. The intervals of each point were taken
from the edge lists by a script outside the repository, with the bench's
definitions, because the driver prints no interval without lock. Each run
was compared with the 25 ps run of section 6 or with the run of reltol
1e-4, trtol 1 and a 400 ps maximum step, as the largest difference of the
ratio times the span over the eleven points. The runs are given in the table
below. Scatter is the largest spread of the four measured cycles of a point.

=============================================  ========  ==========  ========  ==============  =========
options (maximum step, then the rest)          CPU time  against     ratio     nonlinearity    scatter
=============================================  ========  ==========  ========  ==============  =========
25 ps, defaults                                2,789 s   (itself)    0         0.203 fF        0.95 ps
25 ps, bypass                                  1,612 s   25 ps       0.50 ps   0.242 fF        1.35 ps
25 ps, abstol 1e-10, vntol 1e-4                1,739 s   25 ps       0.15 ps   0.209 fF        1.00 ps
50 ps, trtol 1                                 1,327 s   25 ps       1.30 ps   0.238 fF        1.01 ps
100 ps, trtol 1                                1,018 s   25 ps       2.18 ps   0.364 fF        8.36 ps
200 ps, reltol 1e-4                            875 s     A           2.65 ps   0.451 fF        3.83 ps
200 ps, reltol 1e-4, trtol 1 (A)               1,643 s   25 ps       1.09 ps   0.212 fF        0.23 ps
100 ps, as A                                   1,367 s   A           0.12 ps   0.211 fF        0.35 ps
400 ps, as A                                   1,360 s   A           0.08 ps   0.220 fF        0.33 ps
200 ps, as A with bypass                       1,138 s   A           0.11 ps   0.211 fF        0.09 ps
200 ps, as A with bypass, abstol, vntol (B)    1,054 s   A           0.12 ps   0.205 fF        0.36 ps
400 ps, as B                                   904 s     A           0.15 ps   0.212 fF        0.55 ps
400 ps, as B                                   904 s     B           0.21 ps
400 ps, as B with trtol 2                      891 s     A           0.73 ps   0.169 fF        0.41 ps
400 ps, as B with trtol 3 (the bench)          768 s     A           1.25 ps   0.194 fF        0.61 ps
=============================================  ========  ==========  ========  ==============  =========

With the default trtol of 7 the ratio moved by 2.65 ps. With reltol 1e-4
and trtol 1 the 200 ps and 400 ps maximum steps agree within 0.08 ps, the
0.1 ps of the gavel-cells architecture, section 11, and the scatter of a
point falls from about 1 ps at 25 ps to a few tenths. The fixed 25 ps step
differs from that control by up to 1.09 ps, smoothly over the sweep, which
is a truncation error of the fixed step. Device bypass and the looser
absolute tolerances cut the CPU time by a third, and with them the two
steps differ by 0.21 ps.

The runs of the whole sign-off (section 6) showed that CPU time grows by
about 70 % when every core runs a sweep, so that the 400 ps run with trtol 1
took 1,455 to 1,630 s in CI against 904 s here. The last two rows were run
beside those, with ten sweeps on eight cores. The bench uses trtol 3, at
about half the CPU time of trtol 1 under the same load, and its ratio lies
within 1.25 ps of the tight control, as close as the fixed 25 ps step was.
The 0.1 ps agreement of two step settings therefore holds only for a
control that CI cannot afford, and the unbuilt:run:transfer_step row keeps
it open. A timeline that released PRESET at 0.6 us and started the sweep at
2.625 us cost more CPU time, not less, and left ss_hot still settling at
the sweep's start, so the timeline of section 5 stays.

5.2 Solver and timeline
-----------------------

A .ci/run of main with the bench of section 5.1 was stopped after its
first eight transfer jobs, because their sweeps took 1,235 to 1,398
CPU-seconds each with thirteen ngspice runs on the eight cores (ten of
the .ci/run and three beside it), about 1.75 times the CPU time of the
same deck with fewer runs beside it. That projected the whole .ci/run to
about 7,000 s on eight cores. Copies of the deck that the driver wrote
for tt in that run were then run by hand, side by side, with the results
given in the table below. The phase gate of the figure code was opened
by a scratch script outside the repository, because no run meets the
lock criterion, so the ratio and nonlinearity are those the driver would
give with lock. The load beside the runs (ngspice runs on the eight
cores) differed between pairs, so CPU times compare only within a pair.
Ratio is the largest difference of the ratio times the span from the run
named under against.

===  ========================================  =====  ========  =======  ========  ============
run  options                                   load   CPU time  against  ratio     nonlinearity
===  ========================================  =====  ========  =======  ========  ============
a    VCO running in the preset, to 1.5 us      4      287 s
b    a with KLU                                4      258 s
c    a with method gear                        4      stopped
d    VCO running, to 4.677 us (section 5.1)    8-13   749 s     e        0.48 ps   0.194 fF
e    d run by signoff in the .ci/run           13     1,372 s                      0.218 fF
f    d with KLU                                8-13   689 s     d        0.64 ps   0.287 fF
g    VCO stopped in the preset, to 4.677 us    3-4    543 s     d        0.75 ps   0.169 fF
h    g with KLU                                3-4    526 s     g        1.27 ps   0.276 fF
===  ========================================  =====  ========  =======  ========  ============

Run c had not reached 1.5 us when a and b had finished, and was stopped. The
same deck run by signoff in the .ci/run and by hand (d and e) gave ratios
0.48 ps apart, which is the spread of trtol 3 between two runs of one deck.
KLU saved 3 to 10 % of the CPU time, but both of its runs gave a
nonlinearity about 0.1 fF above their Sparse pair, where the tight control
of section 5.1 gave 0.212 fF, so the bench kept Sparse at first. With the
VCO stopped during the preset, seven copies run to 2.6 us side by side (the
settling runs of Readout blocks, section 8.1, about ten runs on the eight
cores) took 265 to 296 CPU-seconds each, about what run a took for 1.5 us
with the ring running, so the free-running ring was the costliest part of
the preset. It did not lengthen the lock. The sweep now starts at 2.625 us,
0.4 us earlier, and the run ends at 4.277 us.

After the controller came into the bench through d_cosim (Readout blocks,
section 8.1), two more pairs were run by hand from the tt deck, read with
the same scratch script. The pair of the deck before the controller ran
apart, with different runs beside each, and took 661 CPU-seconds with Sparse
and 427 with KLU, a nonlinearity of 0.281 and 0.230 fF and readings within
0.052 fF of each other. The pair of the deck with the controller ran side by
side with six to eight runs on the eight cores and took 746 CPU-seconds with
Sparse and 688 with KLU, 8 % less, a nonlinearity of 0.211 and 0.210 fF and
readings within 0.013 fF. The same Sparse deck, run earlier with four runs
beside it, gave readings equal to those of its pair to the last digit and
took 611 CPU-seconds. The side-by-side pair is the fair measure of the
solvers, and with readings this close the benches now use KLU.

6 Budget with the transfer bench
================================

CI must end within 60 minutes on two cores, about 120 CPU-minutes. The
readout's sign-off makes 40 transfer sweeps: one at tt, the corner and
27 C sweeps of ss_hot and ff_cold, one for each of the 30 mismatch samples
at tt, and five more in the zero-resistor fault, which signoff simulates
at every corner although the clean row fails too.

6.1 Measured
------------

The .ci/run of a fresh clone of main at the commit that keeps ngspice's
default solver in the transfer bench (six cycles a point, of which two
were discarded; the run ends at 4.277 us) took 6,856 s on the eight cores
of this project's machine and ended green (SIGNOFF OPEN for the readout,
every failing item pending). One transfer run at tt with wire resistance
ran beside it throughout (one ngspice, nice 5), and seven scratch runs
ran beside its last 15 minutes, so the .ci/run alone takes somewhat less.
Its parts are given in the table below.

=======================================  ===========
run                                      8 cores
=======================================  ===========
.ci/run, whole                           6,856 s
signoff run signoff/primitives.toml      62 s
signoff run signoff/readout.toml         6,525 s
  of which the spec check                5,220 s
  of which the faults                    1,283 s
signoff run signoff/pierce.toml          2 s
=======================================  ===========

signoff runs the 33 transfer jobs first, eight at a time, and the other
benches after them. The first eight jobs (ten ngspice runs, as ss_hot and
ff_cold run their 27 C sweep beside the corner sweep) took 929 to 1,029
CPU-seconds a sweep and about 1,300 s of wall time, and each later wave of
eight samples about 1,050 to 1,200 s. The fault check ran its three jobs
(five sweeps) after the spec check, with three cores left free. Run g of
section 5.2, the same bench to 4.677 us with three or four runs beside it,
took 543 CPU-seconds, so a sweep costs about twice as much CPU time when
every core runs one.

The bench was then cut to five cycles a point (Readout blocks, section
8.1), which shortens each run from 4.277 us to 4.002 us. The .ci/run of a
fresh clone of main at the commit that names the bench of the reported
runs (five cycles a point) took 6,002 s on the eight cores and ended green:
signoff run signoff/readout.toml 5,660 s, of which the spec check 4,825 s
and the faults 834 s, and its sweeps took 753 to 935 CPU-seconds. The
wire-resistance run of Readout blocks, section 8.3, ran beside its first
75 minutes (one ngspice, nice 0). Sample 7 again held lock and no other
run did.

With the controller in the transfer bench, KLU and the counter bench, the
.ci/run of a fresh clone of main at c9df9db took 6,463 s on the eight
cores and ended green: signoff run signoff/readout.toml 6,375 s, of which
the spec check 5,644 s and the faults 728 s. make check ran the tests and
the layout query beside the sign-off, so the spec check started about
1.5 minutes into the run. The transfer sweeps took 829 to 954
CPU-seconds, and the three counter runs 1,002 to 1,181 CPU-seconds. signoff
ran the transfer jobs first and then the other benches in the order of
the configuration, so the counter runs, then listed after the lock window,
ran from about 70 to 93 minutes into the run with few runs beside them.
They now stand first among the other benches. An earlier .ci/run at
cd3ee68, with the tests before the sign-off, was stopped after about
70 minutes, when its spec check had started 16 minutes into the run and
projected the whole to about 6,900 s.

6.2 Two cores
-------------

A sweep of the present bench costs about 8 CPU-minutes with few runs
beside it (run g of section 5.2, 543 s for 4.677 us, scaled to the
4.002 us run and to the cheaper preset; not measured alone). The runs that
CI makes for the readout, and those still to come, are given in the table
below at that cost.

=================================================  ======  ===========
run                                                sweeps  CPU-minutes
=================================================  ======  ===========
transfer, tt                                       1       8
transfer, ss_hot and ff_cold, corner and 27 C      4       32
lock_held_mc and nonlinearity_mc, 30 samples, tt   30      240
zero-resistor fault, lock_held at three corners    5       40
supply bench, three corners (to come)              3       24
noise bench, tt (to come)                          2       16
loop bench, three corners (to come)                3       24
counter bench, three pins in one run, three        3       57
  corners, 5.46 us a run
every other check of CI, section 4 and the PFD     none    76
total                                                      517
=================================================  ======  ===========

The counter runs are those of Readout blocks, section 9.2 (1,078 to 1,179
CPU-seconds each, three runs on the eight cores). The total is about
8.6 CPU-hours, some 4.3 times the budget, so CI on two cores would take
about 4.3 hours with the benches still to come, and about 3.8 hours with
those of today (453 CPU-minutes). No corner, sample or row was dropped,
so CI does not meet its 60 minutes on two cores.

6.3 Options tried
-----------------

The options tried, and what each gave, are given in the table below.

======================================================  ======================================================
option                                                  result
======================================================  ======================================================
wire resistance on the readout                          more than four times the CPU time (section 5), 6.7
                                                        times in one KLU pair; the readout is extracted with
                                                        capacitance only (Readout blocks, section 8.3)
fixed step of 25 ps and finer                           25 ps took 2,789 CPU-seconds a sweep (section 5.1)
step by truncation error (section 5.1)                  with reltol 1e-4, bypass and looser abstol and
                                                        vntol: trtol 1 at 59 % of the 25 ps CPU time, two
                                                        maximum steps within 0.08 ps; trtol 3 kept, at 28 %
                                                        and 1.25 ps from that control
KLU solver                                              3 to 10 % less CPU time in two early pairs, with the
                                                        nonlinearity about 0.1 fF higher; 8 % less in a pair
                                                        with the controller, readings within 0.013 fF; kept
                                                        (section 5.2)
COUNT_CLK from a digital source in the counter bench    a pulse source cost 1.6 times the CPU time per
                                                        microsecond of a transfer run (Readout blocks, 9.1)
method gear                                             slower than trapezoidal (section 5.2)
PRESET released at 0.6 us with the ring running         more CPU time and ss_hot still settling (section 5.1)
VCO stopped in the preset, sweep from 2.625 us          929 to 1,029 CPU-seconds for the first eight sweeps
                                                        of a .ci/run, against 1,235 to 1,398 before (5.2);
                                                        kept, the latest run settled 0.17 us before the
                                                        sweep (Readout blocks, section 8.1)
five cycles a point, one discarded                      0.275 us less a run; kept (Readout blocks, 8.1)
PRESET held 2 us                                        no earlier lock (Readout blocks, section 8.1)
======================================================  ======================================================

What is left is the lock itself: every run of the .ci/run settled 1.0 to
1.4 us after the release. In the run that held PRESET for 2 us, VCTRL fell
by 0.28 V some 180 ns after the ring and the pump started and the loop
slipped cycles, so the start of the ring and the pump, not the preset,
sets the lock time. A start without that kick, or a loop that locks in
fewer cycles, would shorten each run by up to a third; that and a smaller digital part (the PFD and lock window
hold 206 of the readout's 371 transistors) are the next steps, and even
both would leave CI over its two-core budget.
