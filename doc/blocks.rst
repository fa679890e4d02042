.. ============================================================================
   blocks.rst    characterisation of the readout blocks
   ============================================================================

==============
Readout blocks
==============

The readout blocks are drawn from the primitives and their own devices, one
cell each, and signed off as cells of the readout configuration with wire
resistance extracted. The figures below come from ``signoff sim
signoff/readout.toml`` runs on the extracted netlists at the corners tt
(1.8 V, 27 C), ss_hot (ss, 125 C, resistors and capacitors high) and ff_cold
(ff, -40 C, resistors and capacitors low), unless a line says otherwise.

1 Charge pump
=============

The cell charge_pump steers a 6 uA UP current and a 6 uA DN current either
to VCTRL or to a dummy node that a unity-gain buffer holds at VCTRL, so the
mirror outputs stay at the same voltage whichever way they are steered. It
makes its own reference current and cascode biases and draws nothing when
EN_CP is low.

1.1 Ports
---------

The ports are given in the table below.

=======  =========  ======================================================
port     direction  function
=======  =========  ======================================================
VDD      supply     1.8 V
VSS      supply     ground
UP       input      sources Icp into VCTRL while high
DN       input      sinks Icp from VCTRL while high
EN_CP    input      enables the pump and its bias, leaves VCTRL floating while low
VCTRL    output     pump current to the loop filter
=======  =========  ======================================================

1.2 Circuit
-----------

The reference is the pair of four-segment resistors of
gavel_resistor_array_w0p35_l20_s4_n2_d1 in series, 167 kOhm at tt, fed from
VDD through a PMOS switch into the input of the DN mirror
gavel_current_mirror_n_w4_l8_r1_cl1, so the DN current is the mirror's copy
of the reference current. A cascoded copy of the DN input, drawn as two
fingers of the same w 4 l 8 unit under a w 4 l 1 cascode, sinks the input
current of the UP mirror gavel_current_mirror_p_w8_l8_r1_cl1. The copy's
cascode holds its drain near the DN input's inner node. Without it the UP
current was 0.66 to 0.99 % above the DN current in schematic scratch runs,
because the UP mirror's input sits 0.1 to 0.3 V above that node.

The cascode gates come from two branches of about 3 uA. An NMOS of w 2 l 4
driven from the reference loads a PMOS diode of w 1 l 4, which gives VCP,
and a PMOS of w 1 l 4 on VCP feeds an NMOS diode of w 0.5 l 4, which gives
VCN. These diodes carry half the current of the bias diodes of the mirror
pair bench at half their W/L. The chain starts by itself, because with VCN
low the resistor pulls the DN input high, which turns on the VCP branch and
then the VCN branch.

The UP switches are PMOS devices of w 2 l 0.15 and the DN switches NMOS
devices of w 1 l 0.15. UP and DN are inverted inside the cell for the
switches to the dummy node. The buffer is an NMOS pair
gavel_diff_pair_n_w2_l1_f2_r2 with a PMOS mirror load of w 8 l 1 and a tail
of w 2 l 4 driven from the reference, connected as a follower from VCTRL to
the dummy node. It carries only the difference of the UP and DN currents
while both steer to the dummy node. While one switch alone is on, the buffer
cannot carry the other mirror's current and the dummy node runs to a rail.
That moves charge when the other switch turns on after a long pulse, but not
the static currents.

EN_CP low opens the reference switch and pulls the DN input and VCN to VSS
and the UP input and VCP to VDD, so every mirror and the buffer tail are off.

1.3 Bench
---------

The bench bench/charge_pump.sp holds VCTRL with a source and sweeps it from
0.05 V to 1.65 V in 20 mV steps, once with UP alone high and once with DN
alone high. Each current is compared with its own value at VCTRL 0.85 V. The
lower compliance limit is the lowest grid point from which every grid point
up to 0.85 V keeps both currents within 1 % of those values, and the upper
limit is the highest such point above 0.85 V. Icp is the mean of the UP and
DN currents at 0.85 V. The signed mismatch is (Iup - Idn) / Icp at 0.85 V,
and the static phase offset is that mismatch times the 0.7 ns reset overlap
of the gavel-cells architecture, section 3. The supply current is taken at
0.85 V with UP and DN low, enabled and disabled. The dummy error is the
largest difference between the dummy node and VCTRL from 0.5 V to 1.1 V in
50 mV steps with UP and DN low. A mismatch sample runs the 0.85 V point
alone and prints only the current figures.

The rows of signoff/readout.toml are given in the table below.

=======================  ===================  =================================
row                      limit                condition
=======================  ===================  =================================
pump_compliance_low      at most 0.5 V        VDD 1.71 V
pump_compliance_high     at least 1.1 V       VDD 1.71 V
pump_phase_offset        -30 ps to 30 ps      mean and 3 sigma of 30 samples, tt
pump_current             4.5 uA to 7.0 uA     each corner at 1.8 V
pump_supply_current      at most 40 uA        each corner at 1.8 V
pump_area                at most 2,000 um2    layout bounding box
=======================  ===================  =================================

The compliance rows make the VCO range rows, taken at VCTRL 0.5 V and 1.1 V,
reachable (Design review of the architecture, DR6). The current band comes
from the loop sizing, section 1.6.

1.4 Figures
-----------

The figures at 1.8 V are given in the table below (``signoff sim
signoff/readout.toml charge_pump``, nominal runs).

=========  ========  ===========  ============  ==========  ===========  ===========
corner     Icp       Iup - Idn    phase offset  supply      disabled     dummy error
=========  ========  ===========  ============  ==========  ===========  ===========
tt         5.877 uA  -0.126 %     -0.88 ps      25.03 uA    0.036 nA     3.57 mV
ss_hot     5.160 uA  -0.083 %     -0.58 ps      22.04 uA    0.803 nA     5.12 mV
ff_cold    6.736 uA  -0.184 %     -1.29 ps      28.62 uA    0.033 nA     4.87 mV
=========  ========  ===========  ============  ==========  ===========  ===========

The figures at 1.71 V are given in the table below (the same runs).

=========  ========  ================  ================  ==========  ===========
corner     Icp       compliance low    compliance high   supply      dummy error
=========  ========  ================  ================  ==========  ===========
tt         5.393 uA  0.29 V            1.35 V            22.88 uA    4.83 mV
ss_hot     4.755 uA  0.35 V            1.33 V            20.25 uA    4.19 mV
ff_cold    6.159 uA  0.25 V            1.39 V            26.01 uA    6.50 mV
=========  ========  ================  ================  ==========  ===========

At 1.8 V the compliance runs from 0.29 V to 1.43 V at tt, 0.35 V to 1.41 V
at ss_hot and 0.25 V to 1.47 V at ff_cold.

The mismatch over 30 fixed-seed samples is given in the table below
(``signoff sim signoff/readout.toml charge_pump`` at tt, and with
``--corner ss_hot`` and ``--corner ff_cold`` for information).

=========  ==========  ==============  ===============  ============  =============
corner     Icp sigma   UP - DN mean    UP - DN sigma    offset mean   offset 3 sigma
=========  ==========  ==============  ===============  ============  =============
tt         0.036 uA    -0.010 %        0.666 %          -0.07 ps      13.99 ps
ss_hot     0.029 uA    0.016 %         0.606 %          0.11 ps       12.73 ps
ff_cold    0.045 uA    -0.052 %        0.720 %          -0.36 ps      15.13 ps
=========  ==========  ==============  ===============  ============  =============

The row takes the mean plus and minus 3 sigma, -14.07 ps to 13.92 ps at tt,
against 30 ps. The mirror pair bench with ideal 6 uA sources gave 0.76 % of
UP - DN sigma at tt (Primitive characterisation, section 4). The pump adds
the copy that sinks the UP mirror's input, so its 0.67 % is lower than
expected. A sigma from 30 samples is uncertain by about 13 %, and the
samples draw other values than the pair bench.

1.5 Reference spread
--------------------

Icp follows (VDD - Vgs) / R of the reference, so it moves with the supply,
the resistor corner and the threshold of the DN input. The spread is given
in the table below (nominal runs as above, and ``--at vdd=1.89``).

=========  ========  ========  ========
corner     1.71 V    1.8 V     1.89 V
=========  ========  ========  ========
tt         5.393 uA  5.877 uA  6.361 uA
ss_hot     4.755 uA  5.160 uA  5.567 uA
ff_cold    6.159 uA  6.736 uA  7.309 uA
=========  ========  ========  ========

Icp moves by 5.38 uA/V at tt, which is +-8.2 % over the supply range. The
spread over corners and supplies is 4.755 uA to 7.309 uA. The supply current
at ff_cold and 1.89 V is 31.14 uA.

At ff_cold and 1.89 V, Icp lies 0.31 uA above the band of section 1.6, which
the pump_current row holds at 1.8 V only. That corner also has the loop
filter's resistor low, and sizing/loop.tcl with the ff_cold filter at 7.5 uA
gives 50.3 degrees and REF / fc of 17.5 at 60 MHz/V, and 50.5 degrees and
12.2 at 90 MHz/V, so the loop keeps its bounds there.

1.6 Current band
----------------

The pump current band is taken from sizing/loop.tcl with the loop filter at
the tt, ss_hot and ff_cold values of Loop sizing, section 5 (R 36, 42.55 and
30.46 kOhm, C1 6, 7.09 and 5.03 pF, C2 C1 / 24), at 60 and 90 MHz/V. The
figures at the ends of the band are given in the table below.

========  =========  ======  =========  =========  ==========
Icp       filter     Kvco    fc         REF / fc   margin
========  =========  ======  =========  =========  ==========
4.5 uA    tt         60      1.624 MHz  24.6       53.3 deg
4.5 uA    tt         90      2.319 MHz  17.2       54.8 deg
4.5 uA    ss_hot     60      1.811 MHz  22.1       57.8 deg
4.5 uA    ss_hot     90      2.633 MHz  15.2       55.5 deg
4.5 uA    ff_cold    60      1.519 MHz  26.3       45.5 deg
4.5 uA    ff_cold    90      2.096 MHz  19.1       49.6 deg
7.0 uA    tt         60      2.397 MHz  16.7       54.7 deg
7.0 uA    tt         90      3.481 MHz  11.5       51.7 deg
7.0 uA    ss_hot     60      2.724 MHz  14.7       55.1 deg
7.0 uA    ss_hot     90      3.958 MHz  10.1       47.9 deg
7.0 uA    ff_cold    60      2.161 MHz  18.5       49.9 deg
7.0 uA    ff_cold    90      3.073 MHz  13.0       50.8 deg
========  =========  ======  =========  =========  ==========

Every bound holds at both ends. The margin with the ff_cold filter at
60 MHz/V falls under 45 degrees below about 4.35 uA (44.9 degrees at
4.3 uA), and REF / fc with the ss_hot filter at 90 MHz/V falls under 10
above 7.0 uA (9.98 at 7.1 uA). Inside the band REF / fc falls steadily
with Icp and the margin peaks once, so neither goes below its value at an
end, and the band holds at every filter corner. The pump's own reference
uses the same kind of resistor as the loop filter's zero, so Icp is low
where R is high (ss_hot) and high where R is low (ff_cold). The band does
not rely on that.

1.7 Hand check of the reference current
---------------------------------------

One w 0.35 l 20 segment of res_high_po is 20.86 kOhm at tt in an
operating-point run of the kit model, so the eight segments in series are
166.9 kOhm. A scratch operating point of the extracted cell at tt and 1.8 V,
enabled with UP and DN low, gave 1.7378 V at the resistor's top, after the
62 mV of the PMOS switch, and 0.7544 V at the DN input. The resistor current
is then 0.9834 V / 166.9 kOhm = 5.892 uA, against 5.881 uA of DN current
in the same run and 5.881 uA in the bench at tt. Both resistors in parallel
would give about four times that current, and one resistor alone about
twice.

1.8 Tests
---------

The bench is tested on behavioural pump cells in tests/cases/bench/ by
tests/test_benches.tcl. Each current of a fixture is 1 % off its 0.85 V
value half way between two grid points, with UP setting the upper limit and
DN the lower in one fixture and the other way round in the second, and with
Iup and Idn 10 % apart in either order. Two fixtures put the compliance,
Icp, offset and supply figures just past each limit of the rows, and one
more runs as a mismatch sample, which must print the current figures
alone. A cell without the pump, a cell with a garbled expression and a cell
without a dummy node must each make the bench fail.

1.9 Open items
--------------

The layout's bounding box is 5,207.9 um2 in the lvs figure of ``signoff run
signoff/readout.toml --only drc,lvs,pex``, against the 2,000 um2 of the
gavel-cells architecture, section 3. The two cascoded mirror parts alone
take 1,160 um2 of bounding box, and the own devices sit in two guard rings
beside them, joined by a channel of met3 tracks about 12 um high. The
pump_area row stays open in signoff/pending.

Below 0.5 V the buffer's NMOS pair runs out of tail headroom. In schematic
scratch runs at 1.71 V the dummy error at VCTRL 0.4 V was 2.1 mV at tt,
9.0 mV at ss_hot and 75.8 mV at ff_cold. That moves charge sharing at the
bottom of the compliance range, below the VCO's range, and not the static
currents.
