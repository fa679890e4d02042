.. ============================================================================
   design_review.rst    architecture review findings, fixes and coverage
   ============================================================================

=============
Design review
=============

The design review covered the first version of the gavel-cells architecture,
the plan for the PLL-based capacitance-to-time readout and its 40 MHz Pierce
reference. It looked for failures in ordinary operation, at limits, errors and
mode changes, and against the budgets. Its findings reduce to the ten given
below. The plan in its current form (the architecture) carries every fix, and
no requirement was eased to reach it.


1 Findings
==========

The repository, CI, the sign-off plumbing, the six primitives of the
library, the layout query and the loop sizing script are built at present.
The six readout blocks exist with their benches, the readout top cell with
its transfer and counter benches, and the controller with its Icarus bench
and its d_cosim model, which drives the readout in both benches. The
supply, noise and loop benches and the Pierce amplifier do not exist yet,
so the last column names the planned test or run and marks it not yet run
where its part is missing.

The findings, their fixes and the test or run that covers each are given in
the table below.

.. list-table::
   :header-rows: 1
   :widths: 14 26 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1 Lock detector blind to one sign of phase error
     - LOCK_UP and LOCK_DN were sampled once, after REF, and an FB lead ends
       before that instant. A VCO limited to 39 MHz slips one cycle in 39 and
       shows a lag in 2 of them at most, so LOCK asserts on an unlocked loop.
     - critical
     - The lock_window cell compares the UP and DN pulse widths with a
       starved-inverter delay and pulses MISS for an error of either sign.
       The lock detector counts cycles without MISS (the architecture,
       sections 5 and 6).
     - Rows window_lag and window_lead of the lock_window bench, one for
       each sign, at three corners (Readout blocks, section 6). The
       controller's Icarus bench, in make test, drives MISS from a model of
       the lock window with its 71.5 ps tt window. A steady 2 ns lag
       (lock_lag), a steady 2 ns lead (lock_lead) and FB at 39 MHz slipping
       641 ps a cycle (lock_slip) never assert LOCK over 400 cycles, and
       errors within 50 ps of either sign assert it after exactly 32 cycles
       (lock_exact, Controller, section 6.2). The transfer run with REF
       outside the VCO range, which must not assert LOCK, is not yet run.
   * - DR2 Detection sized without the sense pin parasitic
     - Rdet of 15 kOhm allowed for 65 fF and 22 fF of block wiring only. A
       0.5 pF pin gives an 8.7 ns time constant and 1.4 time constants of
       settling per half period, and the reading departs from the delay
       equation.
     - critical
     - SENSE is characterised with 50 fF of fixed pin parasitic and must
       settle with up to 100 fF. Rdet is about 8 kOhm from that bound at
       ss_hot, the replicas include the 50 fF, and an ESD pad on SENSE is
       excluded unless the detection is resized (the architecture, sections
       2, 3 and 11).
     - The settling bound in sizing/loop.tcl, with 81.25 fF, 100 fF of pin
       and 22 fF of node wiring, held by its tests in make check (7.69 time
       constants with 8 kOhm). The detector bench carries the 50 fF pin and
       holds the settling with 100 fF in the row detector_settling, 6.79
       time constants at ss_hot (Readout blocks, section 2). The transfer
       bench carries the same 50 fF of pin beside the MEMS capacitor
       (Readout blocks, section 8). The supply and noise benches are not
       yet built.
   * - DR3 CI budget short by 2.6 to 4.9 times
     - The ring bench costs 2.7 to 5 CPU-seconds per simulated microsecond at
       20 transistors. Scaled to the readout, about 11 times larger, a 12 us
       transfer run takes 360 to 660 CPU-seconds and the 40 runs take 240 to
       440 CPU-minutes against 90.
     - critical
     - Both intervals come from one VCO edge, so a reading is valid two
       cycles after a step and a sweep point needs about 6 cycles. The
       transfer run drops to about 5 us, and the measurement PFDs move into
       the controller to leave one PFD in the analog netlist. The budget is
       rewritten from the timed first extracted transfer run, and no corner,
       sample or row is dropped to fit (the architecture, sections 7 and 8).
     - The first extracted transfer runs at tt, timed at four maximum steps
       and then at truncation-error step settings (report Run times,
       sections 5 and 5.1), the solver and timeline runs (section 5.2), and
       the .ci/run with the whole readout sign-off, 40 sweeps, which took
       6,856 s on eight cores (section 6.1). A sweep costs about 8
       CPU-minutes on a free core, and CI's readout runs with the benches
       still to come about 9 CPU-hours against 120 CPU-minutes
       (section 6.2). The budget does not fit two cores, and no corner,
       sample or row was dropped.
   * - DR4 Supply steps inside the transfer run fail the lock time and supply
       rows
     - A step of VDD from 1.71 V to 1.89 V moves a starved ring by about
       4 MHz and opens a 3.9 ns phase error. LOCK drops and returns some 45
       cycles later, near 10.2 us, which puts the held lock time over 10 us.
       At ss_hot the 1.89 V reading still carries 20 ps of loop error, about
       2 fF.
     - critical
     - Lock time ends at the first LOCK assertion that holds through the
       sweep. The supply row has a bench of its own, which locks at 61 fF
       and ramps VDD with dwells sized from the loop bench at the slowest
       corner. Its figure is supply.vdd_shift_ff (the architecture, sections
       2 and 7).
     - Transfer bench and supply bench. Not yet run.
   * - DR5 Gain follows the resistor's temperature coefficient
     - The slope Rdet ln(VDD / (VDD - Vth)) tracks res_high_po, which rises
       4.9 to 6 % from 27 C to 125 C. Against a 27 C calibration the
       81.25 fF reading moves 0.8 fF, over the 0.65 fF row, and drift taken
       at 61 fF with a calibration per corner temperature could not show it.
       MIM units sized on area alone shift the replica centre by 9 to 13 fF.
     - major
     - The reading is the ratio of two intervals against replicas below and
       above the span, which cancels Rdet, Vth / VDD and the fixed delays.
       Each reading uses the calibration at 1.8 V and 27 C of the same
       process corner and sample, drift is the largest move over the whole
       sweep, and MIM units are sized with their perimeter term (the
       architecture, sections 2 and 3).
     - Transfer bench, with the sweep run at the corner temperature and at
       27 C at ss_hot and ff_cold (Readout blocks, section 8). Both runs
       are made and shown to be one mismatch sample, but the present
       readout misses the lock criterion on a static phase offset, so no
       drift figure is printed yet. Read with the phase gate opened, the
       drift would be 0.22 fF at ss_hot and 0.27 fF at ff_cold (Readout
       blocks, section 8.2).
   * - DR6 VCO range checked where the charge pump cannot go
     - A cascoded PMOS source needs about 0.5 V, which stops VCTRL near
       1.21 V at 1.71 V. A VCO that reaches 55 MHz at 1.5 V passes the old
       range check but needs 1.25 V for 40 MHz at ss_hot. Near that limit
       the UP current follows VDD, and a 2 % change of the current ratio with
       0.7 ns of reset overlap gives 14 ps of static phase offset, the whole
       supply budget for a reading taken against REF.
     - major
     - The charge_pump bench measures the VCTRL compliance limits at 1.71 V,
       and the vco bench holds fmin and fmax at those limits at every corner.
       The reading is taken between FB and the replicas, after the loop, to
       keep the static phase offset out of it (the architecture, sections 3,
       7 and 11).
     - The vco bench in signoff run signoff/readout.toml holds fmin below
       32 MHz at VCTRL 0.5 V and fmax above 48 MHz at VCTRL 1.1 V with VDD
       at 1.71 V at every corner (rows vco_range_low and vco_range_high,
       24.4 to 25.5 MHz and 71.6 to 85.2 MHz, Readout blocks, section 1).
       The charge_pump bench in the same run holds the pump's compliance
       limits at 1.71 V below 0.5 V and above 1.1 V (rows
       pump_compliance_low and pump_compliance_high, 0.25 to 0.35 V and
       1.33 to 1.39 V, Readout blocks, section 3).
   * - DR7 Counter cannot resolve the reading
     - The intervals are a few hundred picoseconds at most. A COUNT_CLK that
       is a whole multiple of REF places its edge at the same offset in each
       cycle, and any shorter interval counts zero. An unrelated 1 GHz clock
       over 16 cycles per point resolves 62.5 ps, about 6 fF.
     - major
     - COUNT_CLK must not be a whole multiple of REF, the production window
       is 2^16 cycles, and both codes count the same clock to make their
       ratio independent of its frequency. The binding rows are judged on the
       simulated edge times. The counter has a bench at the production
       window and one comparison with ngspice, to within one count of the
       short window used there (the architecture, sections 6 and 7).
     - The controller's Icarus bench, in make test, counts 96 ps and
       240 ps at K 8 with COUNT_CLK at 40 MHz x 3201 / 256 and reads 13 and
       31 against 12.29 and 30.73 (count_odd). At K 16 and 40 MHz x
       819,201 / 65,536 it reads 3,145 and 7,864 against 3,145.73 and
       7,864.33 (production). The bench requires every code within one count
       of the interval over T_REF / p and equal to the COUNT_CLK edges that
       it counts between its own readout edges (Controller, section 6.2).
       The counter bench compares the codes of 16-cycle windows on the
       extracted readout with the ngspice edge times of the same cycles,
       row code_error at every corner (Readout blocks, section 9).
   * - DR8 Planted faults and the rows that must catch them
     - The starving-device and zero-resistor patches fail LVS before any
       bench runs. The catching row named for the VCO fault,
       spec:vco_fmax, did not exist. A transfer driver that exits without
       lock prints no lock_held = 0, and the lock row reads as a crash.
     - major
     - A layout fault is expected to fail LVS as well, and its entry names
       the row that shows the circuit failing. The VCO range rows are the
       project's rows. Without lock the transfer driver prints lock_held = 0
       and leaves out only the figures that need lock (the architecture,
       section 7).
     - The [[fault]] entries in CI, each added with the part that it tests.
       The starving-device fault is caught by spec:vco_range_high in signoff
       run signoff/readout.toml. The zero-resistor short, planted on a copy
       and run with ``signoff sim signoff/readout.toml transfer --corner
       tt``, read lock_held = 0 with phase errors of 1.3 to 3.4 ns, and
       the driver printed lock_held = 0 and idd_ua without the figures that
       need lock. The fault check of the whole signoff run ran the short at
       all three corners, which printed lock_held = 0, and reports that the
       clean lock_held fails too, so the short can catch nothing until the
       loop holds lock; it stays pending (Run times, section 6.1).
   * - DR9 Loop-filter area budget short
     - C1 and C2 need 3,300 um2 of plate, and a common-centroid array with a
       dummy ring takes 6,600 to 12,000 um2 where 5,000 um2 was allowed.
       Diffusion, tap and well edges are forbidden under capm, so no circuit
       can be placed below the capacitors.
     - minor
     - The loop filter has 8,000 um2, and the dummy ring of mim_array is
       optional. The readout total is about 30,000 um2 against the
       60,000 um2 row (the architecture, sections 3 and 4).
     - The area row (readout.area_um2), met at 26,549 um2 in ``signoff run
       signoff/readout.toml --only drc,lvs,pex`` (Readout blocks, section
       7), and the loop filter's area row (filter_area), met at 4,094 um2
       with C1 and C2 drawn by gavel::mim_bank (Readout blocks, section 4).
   * - DR10 Sizing checked against fn instead of the crossover
     - With C2 and half a reference period of sampling delay the loop
       crosses over at 3.6 MHz (REF / fc of 11) with about 40 degrees of
       margin. A phase step undershoots by 25 %, which a second-order fit
       reads as damping 0.6 where the script gave 0.85. At 90 MHz/V the
       margin falls to 33 degrees while REF / fn still passes.
     - minor
     - sizing/loop.tcl computes the crossover and phase margin with C2 and
       the sampling delay, requires REF / fc of at least 10 and 45 degrees of
       margin, and uses the Kvco measured by the vco bench at each corner
       (the architecture, section 3).
     - The tests of sizing/loop.tcl run in make check. They reproduce this
       case at the starting point (39.7 degrees at 60 MHz/V, 33.3 degrees
       and REF / fc of 7.9 at 90 MHz/V) and hold each bound just passed and
       just missed. The moved sizing of the report Loop sizing passes all
       four bounds at both gains. The rerun with the Kvco that the vco bench
       measures at each corner (69 to 95 MHz/V) passes all four bounds
       (make sizing-report, Loop sizing, section 6), and the vco_gain row
       holds Kvco inside the range the bounds allow. The loop bench
       comparison is not yet run.


2 Second reading of the plan
============================

A second reading of the plan and the specification raised the five cases
below. Each was carried as a rule for its part and as an ``unbuilt:`` row of
the pending list until the part existed, and is shown by the shortest
simulation of that part. The supply bench of C4 is not built yet.

The cases, the rules adopted and their state are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 18 34 32 16

   * - Case
     - Failing case
     - Rule for the part
     - State
   * - C1 FB ahead of REP_LO, unsigned counter
     - A pin parasitic of 20 fF with 48.75 fF of MEMS capacitance gives
       68.75 fF against the 95 fF replica, so FB leads REP_LO by about
       160 ps. A counter started by REP_LO and stopped by FB then counts
       almost a whole period, or 0 if it clips. A replica that runs 4 % high
       at ss_hot does the same with the 50 fF pin.
     - N_sense is the signed difference of the REP_LO and FB rising-edge
       times in COUNT_CLK cycles, so the code passes smoothly through zero.
       The counter check runs at 48.75 fF with 0, 50 and 100 fF of pin
       parasitic at every corner.
     - The controller's Icarus bench case signed, in make test, moves FB
       from 160 ps ahead of REP_LO to 160 ps behind it at K 8 and reads
       -20, -5, 0, 5 and 21 against -20.49, -5.12, 0, 5.12 and 20.49
       (Controller, section 6.2). The planted fault unsigned_sense.patch,
       which counts the magnitude, fails it. The counter bench runs
       48.75 fF with 0, 50 and 100 fF of pin on the extracted readout at
       every corner, row code_error (Readout blocks, section 9), and the
       same patch in the controller model fails that bench's figure on the
       readout of ideal elements (test counter_fault_unsigned).
   * - C2 COUNT_CLK that samples only two phases
     - 500 MHz from the reference is 12.5 times 40 MHz, so the sampling phase
       repeats every two reference cycles and every edge is sampled on one
       fixed 1 ns grid. Intervals of 96 ps and 240 ps then give codes of 0
       or about 32,768 instead of about 3,100 and 7,900.
     - COUNT_CLK is 40 MHz x p / 2^K, locked to REF, with p odd, so a window
       of 2^K cycles samples 2^K evenly spaced phases. The datasheet states
       it and the counter bench uses such a clock.
     - The rule, with p at least 2^(K+3), is stated in Controller, section
       4.3. The Icarus bench case count_odd (p 3201 at K 8) reads 96 ps and
       240 ps within one count, and count_even, at 500 MHz (p 3200), reads 0
       and 0 for both, the failing case. The counter bench runs COUNT_CLK at
       40 MHz x 201 / 16 (Readout blocks, section 9).
   * - C3 MISS shorter than a REF period
     - With FB 2 ns late and a 0.3 ns window, MISS is high from about 0.3 ns
       to 2 ns after the REF edge. The detector samples on the next REF
       edge, reads 0 and asserts LOCK after 32 cycles whatever the lag.
     - lock_window captures each miss and holds MISS past the next REF
       rising edge, and keeps it high while UP or DN stays stuck. The
       lock_window cell and the lock detector are tested together with a
       steady 2 ns lag, which must never assert LOCK.
     - Row miss_capture of the lock_window bench, a steady 2 ns lag with
       MISS high at every REF rising edge, at three corners (Readout
       blocks, section 6). The controller's Icarus bench drives the lock
       detector with a model of the cell, whose MISS is held for a period.
       A steady 2 ns lag never asserts LOCK (lock_lag), nor does a miss held
       for one cycle in every 32 (lock_isolated). The unheld MISS of this
       case asserts LOCK after 32 cycles (miss_unheld). In the transfer
       bench the controller's lock detector takes MISS from the extracted
       lock window through d_cosim, and LOCK did not rise in the tt run,
       where FB lay about 300 ps ahead of REF (Readout blocks, section 8.1).
   * - C4 Supply row blind to lost lock
     - At ss_hot the loop may settle at 39 MHz at 1.71 V. FB, REP_LO and
       REP_HI still come from one VCO edge, so the ratio and the reading
       hold and vdd_shift_ff passes while LOCK is low.
     - The supply driver fails unless LOCK is high and FB lies within 100 ps
       of REF on every averaged cycle at 1.71, 1.8 and 1.89 V.
     - Not built yet. Pending row ``unbuilt:case:supply_lock``.
   * - C5 Self-test request in mid-window
     - A request at cycle 32,768 of a 65,536-cycle window averages half a
       window with and half without the 16.25 fF capacitor, a false step of
       about 8 fF. Release corrupts a normal reading the same way.
     - SELFTEST changes only between windows, the settling cycles are
       discarded and a new window starts. Each code pair carries a valid
       strobe and a self-test flag, and the controller bench makes a
       mid-window request.
     - The controller's Icarus bench case selftest, in make test, sets the
       request in the middle of one window and clears it in the middle of
       another. Each window ends with its old flag, and every reported
       window holds pairs of one SELFTEST value, none of them from the
       62.5 ns in which its model disturbs FB after a change (Controller,
       section 6.2). The planted faults selftest_mid_window.patch and
       settle_one_cycle.patch fail it.
