.. ============================================================================
   controller.rst    readout controller datasheet and bench results
   ============================================================================

==========
Controller
==========

The controller sequences the readout's enables, judges lock from the lock
window's MISS flag and counts the two intervals of the readout into codes
(gavel-cells architecture, section 6). It is synthesizable Verilog under
rtl/ with readout_control as its top level. The enable sequencer and the lock
detector run on REF. The interval counter runs on COUNT_CLK, a fast clock
locked to REF, and hands each code pair back to the REF domain.

The modules are given in the table below.

==================  ===========================================================
module              function
==================  ===========================================================
readout_control     top level, reset and input synchronisers, last code pair
enable_sequencer    states OFF to MEASURE, windows, self-test between windows
lock_detector       LOCK after 32 clean REF cycles, dropped after 4 misses
interval_counter    N_sense and N_span over 2^K REF cycles, valid and flag
edge_interval       signed count of COUNT_CLK cycles between two edges
synchroniser        two-flop synchroniser of a bus of single bits
reset_synchroniser  asynchronous assertion and synchronous release of reset
==================  ===========================================================

Every register has an asynchronous reset, because d_cosim does not honour
initial values. There are no initial blocks or delays under rtl/, and every
always block has one clock edge.


1 Ports and parameters
======================

The ports of readout_control are given in the table below. The readout's
pins are those of Readout blocks, section 7.1.

================  =========  ==================================================
port              direction  function
================  =========  ==================================================
ref_clk           input      REF, 40 MHz, the readout's reference
count_clk         input      COUNT_CLK, locked to REF (section 4)
reset_n           input      asynchronous reset, active low
start             input      controller enable, starts the sequence when high
selftest_request  input      level, asks for the self-test capacitor
miss              input      MISS of the readout
rep_lo, fb,       input      REP_LO, FB and REP_HI of the readout
rep_hi
en_bias, en_vco,  output     EN_BIAS, EN_VCO, EN_CP and PRESET of the readout
en_cp, preset
selftest          output     SELFTEST of the readout
lock              output     lock flag
n_sense           output     signed code of FB minus REP_LO, CODE_WIDTH bits
n_span            output     signed code of REP_HI minus REP_LO, CODE_WIDTH bits
code_valid        output     high for one REF cycle when a new code pair is held
code_selftest     output     SELFTEST during the window of the code pair held
================  =========  ==================================================

start and selftest_request pass through two-flop synchronisers on REF, and
reset_n is released through a two-flop synchroniser in each clock domain.
Every output is a register on REF and changes only at a rising REF edge.
The codes and code_selftest change at the edge that raises code_valid.

The parameters are given in the table below.

=============  =======  =====================================================
parameter      default  meaning
=============  =======  =====================================================
K              16       window of 2^K REF cycles, at least 2
CODE_WIDTH     24       bits of each signed code
BIAS_CYCLES    1        REF cycles of EN_BIAS alone before PRESET, at least 1
PRESET_CYCLES  40       REF cycles of PRESET, at least 1
SETTLE_CYCLES  2        REF cycles discarded after lock or a self-test change
LOCK_CYCLES    32       clean REF cycles before LOCK
DROP_CYCLES    4        consecutive misses that drop LOCK
=============  =======  =====================================================

The defaults set the transfer bench's timeline (Readout blocks, section
8.1), where this controller drives the readout through d_cosim (section
8). The 1 us of preset is 40 REF cycles. The sequencer raises EN_BIAS at
the fifth REF edge after reset, which is 105 ns when REF first rises 5 ns
after the release (section 2), and PRESET one cycle later, so that the
preset divider is biased before PRESET joins it to VCTRL. EN_VCO and EN_CP
rise together as PRESET falls, so the VCO stays stopped during the preset
and starts with the pump. The transfer bench discards one cycle after each
capacitance step, so two settling cycles leave one cycle of margin.


2 States and timing
===================

The states of enable_sequencer and the outputs in each are given in the
table below. A state change and its outputs take effect at the same REF
rising edge.

=========  =======  ======  ======  ======  ====================================
state      EN_BIAS  EN_VCO  PRESET  EN_CP   leaves for
=========  =======  ======  ======  ======  ====================================
OFF        0        0       0       0       BIAS when start is high
BIAS       1        0       0       0       PRESET after BIAS_CYCLES
PRESET     1        0       1       0       ACQUIRE after PRESET_CYCLES
ACQUIRE    1        1       0       1       LOCKED when LOCK rises
LOCKED     1        1       0       1       MEASURE after SETTLE_CYCLES with
                                            LOCK and SELFTEST unchanged
MEASURE    1        1       0       1       LOCKED at the end of a window when
                                            a self-test change waits
=========  =======  ======  ======  ======  ====================================

LOCKED and MEASURE return to ACQUIRE when LOCK falls, and every state
returns to OFF when start is low. The lock detector runs while EN_CP is
high and is cleared otherwise.

The timing from reset is given in the table below, counted in REF rising
edges after reset_n rises with start already high, with the times that
follow when REF first rises 5 ns after the release. The transfer and
counter benches release reset at 1 ns and raise START at 10 ns, which
gives the same times (section 8).

=================================  ==========  ========
event                              REF edge    time
=================================  ==========  ========
EN_BIAS rises                      5th         105 ns
PRESET rises                       6th         130 ns
PRESET falls, EN_VCO, EN_CP rise   46th        1130 ns
earliest LOCK                      78th        1930 ns
first window opens                 81st        2005 ns
first code_valid                   100th       2480 ns
=================================  ==========  ========

The first window and code_valid are those of K = 4. After start falls the
enables and SELFTEST are low from the third REF edge, and LOCK from the
fourth. When start rises again EN_BIAS follows at the third REF edge.


3 Lock detection
================

The lock detector samples MISS at every REF rising edge. The lock window
cell launches MISS on the falling REF edge and holds it for a whole period
(Readout blocks, section 6), so it is sampled without a synchroniser. Each
sample is the verdict on the cycle before it.

LOCK rises at the edge of the 32nd consecutive sample with MISS low and
falls at the edge of the 4th consecutive sample with MISS high. A clean
sample between misses restarts the count of misses, and any miss restarts
the count of clean samples. A loss of lock sends the sequencer back to
ACQUIRE, and the window that was open is dropped without a code.


4 Interval counter
==================

4.1 Edge capture
----------------

REP_LO, FB and REP_HI each pass through a two-flop synchroniser on COUNT_CLK
and are taken as rising edges there. An edge is sampled at the first
COUNT_CLK rising edge after it, and the three paths have the same delay
from there on, so their differences are kept. For each kind of
pair (REP_LO with FB, REP_LO with REP_HI) the first edge opens the pair and
the other closes it. Every COUNT_CLK cycle with a pair open adds one count,
upwards when REP_LO came first and downwards when the other edge did. A pair
whose edges arrive in the same COUNT_CLK cycle counts 0. N_sense is
therefore negative when FB leads REP_LO (review case C1), and it passes
through zero without a step.

An edge that falls inside a synchroniser flop's aperture resolves to either
of the two COUNT_CLK edges around it, which moves that pair's count by one.
This is a dither of the window's sum, not a bias, as long as the three
synchronisers are alike.

4.2 Windows
-----------

In MEASURE the sequencer holds a window signal high for 2^K REF cycles and
low for one. The counter takes the window and SELFTEST through synchronisers
and acts on the falling REF edge, which it takes through a synchroniser of
its own. That edge lies half a period away from the readout's edges once
the loop is locked. A window holds the pairs of the 2^K REF rising edges
after its first falling edge, and the REF cycle between two windows is not
counted. A code pair
therefore arrives every 2^K + 1 REF cycles, 1.638 ms at K = 16.

A window is reported only when it spans exactly 2^K REF periods with
exactly 2^K closed pairs of each kind, so a window cut by a loss of lock or
missing an edge gives no code. The counter then toggles a done signal, and
the REF domain takes the codes, which hold still for a whole window, when
the synchronised toggle arrives. code_valid is high after the third REF
rising edge that follows the edge of the window's last pair.

4.3 COUNT_CLK rule
------------------

COUNT_CLK must be locked to REF at

    f_COUNT = 40 MHz x p / 2^K,   p odd,   p >= 2^(K+3)

Over one window COUNT_CLK then makes exactly p cycles. Because p is odd it
shares no factor with 2^K, and the COUNT_CLK phase at the REF edges of a
window takes each of the 2^K values k T_COUNT / 2^K once. The window's sum
is then the number of points of a grid of step T_COUNT / 2^K = T_REF / p
that fall inside the interval, which is

    N = dT x p / T_REF,   within one count,

for an interval that holds still over the window. Both codes count the same
clock, so N_sense / N_span = dT_sense / dT_span, whatever the frequency. The
lower bound of p keeps COUNT_CLK at 320 MHz or more, so that the counter
answers a falling REF edge within three COUNT_CLK periods, less than the
half period before the next rising edge samples its done toggle.

As an example, K = 16 and p = 819,201 give 500.0006 MHz and a step of
25 ns / 819,201 = 30.52 fs. Intervals of 96 ps and 240 ps then read 3,145.7
and 7,864.3 counts, to within one. A plain 500 MHz clock makes 12.5
periods in each REF period, so p = 819,200, which is even. Its phase repeats every second REF
cycle, so each edge meets the clock at one of only two offsets, and the
same intervals read 0 or a multiple of 32,768 (review case C2).


5 Self-test
===========

SELFTEST follows selftest_request, after its synchroniser, in every state
but OFF, where it is low, and MEASURE, where a change waits for the end of
the window. A request made in mid-window lets that window finish with the
old flag. SELFTEST then changes at the next REF edge, the sequencer waits
in LOCKED, and the pair of that cycle and the SETTLE_CYCLES pairs after it
are not counted. code_selftest gives SELFTEST during the window of the code
pair (review case C5). A change in LOCKED restarts the settling count. A
self-test step that drops LOCK returns the sequencer to ACQUIRE, and the
next window follows lock and settling with the new flag.


6 Bench
=======

6.1 Readout model
-----------------

The Icarus bench rtl/tb/tb_readout_control.v drives readout_control from a
model of the readout. REF runs at 40 MHz from 5 ns. COUNT_CLK edge j lies at
1.234567 ns + j 2^K / p REF periods, rounded down to the femtosecond, so it
repeats exactly every window. Each REF cycle gives three edges. FB lies at
the REF rising edge plus a phase error, REP_LO the sense interval before FB
and REP_HI the span interval after REP_LO. The lock window is modelled with
the 71.5 ps window of the lock_window bench at tt (Readout blocks, section
6.4), and MISS is set on the falling REF edge after a cycle outside it and
held for a period. An FB edge within 62.5 ns after SELFTEST changes is
delayed by 1.5 ns, as a sense node that has not settled.

The expected values come from the stimulus. The bench counts its own
COUNT_CLK edges at each readout edge and sums the differences over the
window that ends three REF edges before code_valid. A readout edge on a
COUNT_CLK edge fails the run. Each reported window must also hold pairs with
one SELFTEST value equal to its flag, taken with LOCK high and without a
disturbed FB, and must leave a REF cycle out after the window before it.
LOCK is compared at every REF edge with a count of the MISS samples that the
model gave, 32 clean to assert and 4 missed to drop. The window's codes are
compared with the interval over T_REF / p when its pairs are all alike.

The driver rtl/tb/bench.tcl compiles the bench for each K with ``iverilog
-g2005 -Wall -Wno-timescale`` (the RTL takes the bench's timescale) and
fails on any compiler output, and runs ``vvp -n`` for each case. A case
passes only when every line of its output is the bench's own and the last
is PASS with its name.

6.2 Cases and results
---------------------

The cases and their results are given in the table below. The edge numbers
count REF rising edges from 0 at 5 ns. They come from ``make check-rtl``
with Icarus 13.0 and with Debian's Icarus 12.0, which print the same lines.

=============  ====  ======  ===================================  ===========================
case           K     p       stimulus                             result
=============  ====  ======  ===================================  ===========================
timeline       4     401     phase 0, 100 ps and 300 ps, start    as in section 2, LOCK at
                             dropped and raised again             edge 77, codes 2 and 5
lock_exact     4     401     phase within +-50 ps, then 3 lags    LOCK at 77, held over the
                             and 4 leads of 2 ns                  lags, dropped at 115 by
                                                                  the 4th lead, back at 147
lock_isolated  4     401     a 2 ns lag in one cycle of every 32  no LOCK over 360 cycles
lock_lag       4     401     steady 2 ns lag                      no LOCK over 400 cycles
lock_lead      4     401     steady 2 ns lead                     no LOCK over 400 cycles
lock_slip      4     401     FB at 39 MHz, slipping 641 ps a      no LOCK over 400 cycles
                             cycle
miss_unheld    4     401     steady 2 ns lag with the MISS of     LOCK at 77, the failure
                             review C3, 0.3 to 2 ns after REF     that the cell prevents
selftest       4     401     request in window 115 to 130,        flag 0 for that window,
                             release in window 168 to 183         flag 1 from 134 to 183,
                                                                  flag 0 again from 187
window_abort   4     401     five 2 ns lags in window 115 to 130  LOCK dropped at 128, no
                                                                  code for the window, LOCK
                                                                  at 161, codes from 165
signed         8     3201    FB -160, -40, 0, +40, +160 ps from   -20, -5, 0, 5, 21 against
                             REP_LO, span 300 ps                  -20.49, -5.12, 0, 5.12,
                                                                  20.49
count_odd      8     3201    96 ps and 240 ps                     13 and 31 against 12.29
                                                                  and 30.73
count_even     8     3200    the same at 500 MHz, 12.5 REF        0 and 0 against 12.29 and
                             periods                              30.72
production     16    819201  96 ps and 240 ps, one window         3145 and 7864 against
                                                                  3145.73 and 7864.33
=============  ====  ======  ===================================  ===========================

The count_even case passes when both codes miss the interval by more than a
count, which is the failing case of review C2. miss_unheld passes when LOCK
asserts, which shows why the lock window cell holds MISS over the next
rising edge. The production case takes about 19 s of the bench's 27 s.

6.3 Lint
--------

``verilator --lint-only -Wall --top-module readout_control rtl/*.v`` reads
the RTL, and any warning fails. It gives none with Verilator 5.046 or with
Debian's 5.032.


7 Tests and planted faults
==========================

tests/test_rtl.tcl runs the lint, every bench case and the checks of the
codes, and make test runs it with the project's other tests (``make
check-rtl`` runs it alone). The planted faults in tests/faults/ are each
applied to a copy of rtl/ by a test that expects the named case to fail
with the named message. They are given in the table below.

=============================  ==================================  ============
patch                          fault                               caught by
=============================  ==================================  ============
lock_after_31.patch            LOCK after 31 clean cycles          lock_exact
unsigned_sense.patch           N_sense counts the magnitude        signed, and
                                                                   counter_fault_unsigned
selftest_mid_window.patch      SELFTEST follows in mid-window      selftest
settle_one_cycle.patch         one settling cycle instead of two   selftest
=============================  ==================================  ============

A missing iverilog, vvp or verilator, a lint warning, a garbled RTL file, a
bench output line that is not the bench's own, a missing PASS, an unknown
case and a missing COUNT_CLK numerator must each fail.


8 Model for d_cosim
===================

``make`` compiles the same RTL with ngspice's vlnggen script, which runs
Verilator and builds build/cosim/readout_control.so, with K = 4, the window
of the readout benches. vlnggen names the library after its first source
file and exits 0 even when Verilator fails, so the Makefile passes
readout_control.v first and then checks that the library exists. The
transfer and counter benches (Readout blocks, sections 8 and 9) load it as
a d_cosim instance through bench/readout_deck.tcl. Its inputs are taken in
the port order of readout_control, and its outputs are the eight single
bits followed by N_sense and N_span, each most significant bit first, as
Verilator's port list for the model gives them. The analog inputs pass an
adc_bridge at VDD / 2 with 1 ps of delay, the model's outputs follow 1 ps
after their input event, and the enables and LOCK drive the readout through
a dac_bridge with 100 ps ramps.

With reset released at 1 ns and START rising at 10 ns, the controller
raises EN_BIAS at 105 ns, PRESET at 130 ns and EN_VCO and EN_CP at
1130 ns, and with MISS low throughout LOCK follows 32 REF cycles later, at
1930 ns (test transfer_ideal_driver, on the readout of ideal elements,
reads a lock time of 1.920 us from the START crossing). The transfer bench
takes MISS from the readout's lock window and holds COUNT_CLK, the
self-test request and the counter's edge inputs low, so the counter makes
no events there. The counter bench holds MISS low instead, so that MEASURE
starts whatever the loop's phase offset, and drives COUNT_CLK at
40 MHz x 201 / 16 = 502.5 MHz from 1900 ns.

The codes of a window become valid at the third REF rising edge after the
REF edge of the window's last pair. The counter bench takes each window's
cycles from that rule, and test counter_window_rule checks it by running
the model alone in ngspice on ideal edges with one long sense interval in
the first cycle of one window and in the last cycle of the next: a rule one
cycle off in either direction misses one of them by 2.4 counts.


9 Not covered
=============

The Icarus bench drives the controller from an ideal model of the readout.
The real lock window and the real edges come in through d_cosim in the
transfer and counter benches, but the lock window's stuck cases are
exercised only by its own bench. Metastability is not simulated, because
Icarus resolves every sample at once. No case runs with COUNT_CLK below its
320 MHz bound, and none with a jittered COUNT_CLK. The RTL has not been
synthesised.