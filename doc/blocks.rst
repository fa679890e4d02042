.. ============================================================================
   blocks.rst    readout block characterisation and hand checks
   ============================================================================

==============
Readout blocks
==============

The readout blocks are characterised on their extracted netlists with wire
resistance, at the corners tt (1.8 V, 27 C), ss_hot (ss, 125 C, resistors and
capacitors high) and ff_cold (ff, -40 C, resistors and capacitors low) of the
readout configuration. The figures come from ``signoff sim
signoff/readout.toml BENCH --corner CORNER`` on this machine, unless a line
says otherwise.

1 Detector
==========

The detector holds the three detection paths of the readout. Each path is a
driver, one resistor of a three-resistor interdigitated Rdet array, a
threshold stage and an output buffer. The VCO edge on VCO_IN drives all
three drivers. The sense path ends in the SENSE pin, and the two replica
paths end in the top plates of Cr_lo and Cr_hi. The replicas and the
self-test capacitor are drawn as one common-centroid MIM array, and the
self-test switch connects its unit to SENSE. Every output rises when its
node rises through the threshold, which happens on the falling VCO edge.

The drivers, threshold stages and buffers are starved inverters with their
starving gates tied on, so the three paths are the same cells in one row.
The MIM array sits below the row, clear of every device and well, and the
connections run on metal3 tracks between them. The Rdet array is flattened
into the detector, because Magic writes a res_high_po that sits in a subcell
without its RPM implant (86/20), which then extracts as generic poly.

1.1 Ports and parts
-------------------

The ports are given in the table below.

============  =========  ======================================================
port          direction  function
============  =========  ======================================================
VDD, VSS      supply     1.8 V and ground
VCO_IN        input      VCO edge that drives the three paths
SENSE         inout      MEMS sense pin
SELFTEST      input      connects the self-test capacitor to SENSE when high
FB            output     buffered edge of the sense path
REP_LO        output     buffered edge of the Cr_lo replica path
REP_HI        output     buffered edge of the Cr_hi replica path
============  =========  ======================================================

The parts are given in the table below, with their keys in the parts table.

=============  ==============================================================  =====
key            cell                                                            count
=============  ==============================================================  =====
det_driver     gavel_starved_inverter_n2_p8_l0p15_sn4_sp8_sl0p15               3
det_rdet       gavel_resistor_array_w0p69_l6p1_s2_n3_d1, flattened             1
det_threshold  gavel_starved_inverter_n0p42_p1_l0p15_sn0p84_sp2_sl0p15         3
det_buffer     gavel_starved_inverter_n0p84_p1p68_l0p15_sn0p84_sp1p68_sl0p15   3
det_mim        gavel_mim_array_c16p25_u4_8_1_n3_d1                             1
=============  ==============================================================  =====

The self-test switch is an NMOS of 1 um by 0.15 um in its own p-tap ring,
with its drain on the self-test top plate, so the open switch leaves only its
source junction on SENSE. The layout is 4,032 um2 in the lvs figure of
``signoff run signoff/readout.toml --only drc,lvs,pex``, against 5,000 um2 in
the budget.

1.2 Sizing
----------

Rdet is two segments of 0.69 um by 6.1 um, 6.806 kOhm at tt from the kit's
sheet and head values and 8.04 kOhm at ss_hot. The extracted wiring on SENSE
is 14.6 fF. ``tclsh sizing/loop.tcl -rdet_kohm 8.044 -cnode_ff 14.6`` gives
7.93 time constants of settling and passes every bound. The bench, which adds
the driver and the device capacitance on the node, gives 6.79 at ss_hot.
A first drawing with 8.03 kOhm and a driver PMOS of 4 um settled for 6.47
time constants at tt, which would have failed the 6 at ss_hot.

Cr_lo has four units and Cr_hi eight, so the span is four units, about
69 fF of node load. One unit more or less is not possible in one array with
the single self-test unit on the centre, because a capacitor of odd count
must take the centre unit. Two units (34 fF) would leave 0.75 fF between
each replica and the sense range at tt, and four units leave more than the
3.75 fF of the architecture at both ends. The node loads from the extracted
netlist (``signoff extract signoff/readout.toml detector``) and the kit's
plate value of 16.245 fF a unit at tt are given in the table below. Wiring
is every extracted capacitance from the node to another net.

=============  ============  ================  ==========
node           plates (tt)   extracted wiring  total (tt)
=============  ============  ================  ==========
SENSE          none          14.6 fF           14.6 fF
Cr_lo top      65.0 fF       40.2 fF           105.2 fF
Cr_hi top      130.0 fF      44.1 fF           174.1 fF
self-test top  16.2 fF       19.8 fF           36.1 fF
=============  ============  ================  ==========

The plates move by +19 % and -17 % at ss_hot and ff_cold, and the wiring,
the pin and the MEMS capacitance do not. The threshold gate and the device
junctions are not in the table and are common to the three paths.

1.3 Bench
---------

The bench bench/detector.sp drives VCO_IN from an ideal 40 MHz edge of 10 ps,
puts the MEMS capacitor and 50 fF of pin on SENSE and 10 fF on each output.
It steps the MEMS capacitor over the eleven points from 48.75 fF to 81.25 fF
with alterparam, each point a run of three periods, and averages the second
and third rising edges of FB, REP_LO and REP_HI at half the supply. It then
runs the 65 fF point with SELFTEST high, and 81.25 fF with 100 fF of pin for
the settling. A maximum step of 20 ps gave the intervals of a 5 ps step
within 0.05 ps, and 50 ps moved the span by 0.4 ps. ``signoff run
signoff/readout.toml -j 2`` spent 352 s of wall time in its spec check, which
is the three corners of this bench. The figures are given in the table below.

=======================  ===================================================
figure                   definition
=======================  ===================================================
dt_sense_CS_ps           FB minus REP_LO rising edge, signed, at CS fF
dt_span_CS_ps            REP_HI minus REP_LO rising edge, signed, at CS fF
span_ps                  mean of dt_span over the sweep
slope_ps_per_ff          dt_sense at 81.25 fF less that at 48.75 fF, over 32.5 fF
nonlinearity_ff          largest reading minus Cs over the sweep, two-point
                         calibration at 48.75 and 81.25 fF of the same run
selftest_ff              reading at 65 fF with SELFTEST high less that without
settle_tau               -ln of the SENSE residue over VDD just before each VCO
                         edge of the last period, the worse edge, 81.25 fF with
                         100 fF of pin
idd_ua                   mean VDD current over the second and third periods,
                         mean over the sweep
=======================  ===================================================

1.4 Figures at each corner
--------------------------

The intervals of ``signoff sim signoff/readout.toml detector --corner tt``,
``--corner ss_hot`` and ``--corner ff_cold`` are given in the table below, in
ps.

=========  ===========  ===========  ===========  ==========  ==========  ==========
corner     sense 48.75  sense 65     sense 81.25  span 48.75  span 65     span 81.25
=========  ===========  ===========  ===========  ==========  ==========  ==========
tt         97.32        198.64       299.28       451.87      450.00      448.29
ss_hot     23.71        153.63       282.49       672.62      670.34      668.24
ff_cold    134.08       215.47       296.37       309.69      308.13      306.70
=========  ===========  ===========  ===========  ==========  ==========  ==========

The span falls by 3.0 to 4.4 ps over the sweep. SENSE and the Cr_lo node
share 3.9 fF in the extracted netlist, and a later sense edge loads the
Cr_lo edge more, which fits the sign. The rows and the other figures of the
same runs are given in the table below.

=========  =========  ===========  ==============  =========  ==========  ========
corner     span       slope        nonlinearity    settling   current     self-test
=========  =========  ===========  ==============  =========  ==========  ========
tt         450.0 ps   6.214 ps/fF  0.0061 fF       7.97 tau   37.7 uA     29.8 fF
ss_hot     670.4 ps   7.963 ps/fF  0.0158 fF       6.79 tau   41.3 uA     30.9 fF
ff_cold    308.2 ps   4.994 ps/fF  0.0266 fF       9.31 tau   34.8 uA     28.9 fF
row        >= 240 ps  none         <= 0.05 fF      >= 6 tau   <= 70 uA    none
=========  =========  ===========  ==============  =========  ==========  ========

Every row is met at the three corners. The self-test step is the node load of
the self-test top plate with its switch, about 30 fF, not the 16.25 fF of its
plate, because the top plate carries its shields and track.

Where the replicas sit against the sense range follows from the intervals
over the slope, in fF of node load, as given in the table below.

=========  ==================================  ==================================
corner     SENSE above Cr_lo at 48.75 fF       Cr_hi above SENSE at 81.25 fF
=========  ==================================  ==================================
tt         15.7 fF                             24.0 fF
ss_hot     3.0 fF                              48.4 fF
ff_cold    26.9 fF                             2.1 fF
=========  ==================================  ==================================

At tt both replicas sit more than 3.75 fF outside the sense range. The plates
of Cr_lo grow by 12 fF at ss_hot and those of Cr_hi shrink by 22 fF at
ff_cold, so the margin falls to 3.0 fF and 2.1 fF there. dt_sense stays
positive over the sweep at all three corners.

1.5 Hand check of the span
--------------------------

At tt the span is k (Cr_hi + Cp_hi - Cr_lo - Cp_lo) with k = Rdet ln(VDD /
(VDD - Vth)). The extracted netlist gives 4 x 16.245 fF of plates and
44.14 - 40.20 fF of wiring, 68.92 fF in all. An ngspice DC sweep of SENSE on
build/extracted/detector.spice at tt puts the input at which FB crosses 0.9 V
at Vth = 0.8926 V, so ln(1.8 / 0.9074) = 0.6849. With Rdet = 6.806 kOhm, k is
4.662 ps/fF and the span 321 ps. An operating point of the same netlist with
10 uA drawn from SENSE and VCO_IN low gives 7.877 kOhm for the driver and
Rdet together, so k is 5.395 ps/fF and the span 372 ps, against 450.0 ps
simulated. The same k gives a slope of 5.40 ps/fF against 6.21 ps/fF
simulated. The rest, 21 % of the span and 15 % of the slope, lies in terms
that the model leaves out, and the largest of them is the delay of the
threshold stage, which grows as the input ramp of a larger node slows. A resistor of one segment or a missing replica half would be off
by a factor of two.

1.6 Tests
---------

The bench is tested in tests/test_benches.tcl on fixture detectors in
tests/cases/bench, ideal RC paths with known answers. The linear fixture
checks every figure against its hand value. Fixtures with the slower edge on
either side check the settling, fixtures with REP_HI or REP_LO delayed from FB
check the nonlinearity in both signs against the reading computed in the
test, and pairs of fixtures sit just inside and just past each row. A
fixture without the cell and one whose REP_HI never rises must fail.

1.7 Not covered
---------------

The bench runs without mismatch samples, and with an ideal VCO edge in place
of the VCO's output buffer. The 50 fF pin is a bench element. The supply and
temperature moves of the ratio belong to the readout's transfer and supply
benches and were not run here.
