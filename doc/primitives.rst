.. ============================================================================
   primitives.rst    primitive characterisation and hand checks
   ============================================================================

=========================
Primitive characterisation
=========================

The primitives are characterised on their extracted netlists by the benches
of the primitives configuration, at the corners tt (1.8 V, 27 C), ss_hot (ss,
125 C, resistors and capacitors high) and ff_cold (ff, -40 C, resistors and
capacitors low). Mismatch rows use 30 fixed-seed samples at tt. The figures
below come from ``signoff sim`` and ``signoff run signoff/primitives.toml``
runs on this machine, unless a line says otherwise.

1 Resistor array
================

The ratio bench drives each resistor of the three-resistor array
gavel_resistor_array_w0p69_l8_s4_n3_d1 from the supply and prints the larger
deviation of R2/R1 and R3/R1 from 1. The figures are given in the table below.

=========  ===========  ====================  =============================
corner     r1 (kOhm)    error, no mismatch    error over 30 samples (mean / largest)
=========  ===========  ====================  =============================
tt         17.174       0 %                   0.866 % / 1.966 %
ss_hot     20.298       0 %                   0.841 % / 1.924 %
ff_cold    14.525       0 %                   0.886 % / 2.000 %
=========  ===========  ====================  =============================

The kit's model carries random mismatch only, with no gradient, and the
extraction gives capacitance without wire resistance, so the common centroid
and the dummies do not show in simulation. The ratio is exactly 1 without
mismatch. The row holds 2.5 %, about 3.3 sigma of one ratio.

Hand check of r1 at tt: each segment is 325 Ohm/sq over (8 + 0.247) um by
0.689 um plus two heads of 409 Ohm together, 4293.5 Ohm, and four segments give
17.174 kOhm, equal to the simulated figure. Magic's own estimate from its
sheet and contact values is 17.09 kOhm. The sigma of R2/R1 over the 60 ratios
at tt was 0.764 % against 0.757 % from the model's area and head terms.

2 Starved inverter
==================

The delay bench drives gavel_starved_inverter_n1_p2_l0p15_sn1_sp2_sl0p5 with
a 100 ps edge into a second stage and sets VP from a replica of the starving
pair, as the VCO's mirror will. It prints the mean of the rising and falling
delays at VN = 1.2 V and 0.5 V. The figures are given in the table below.

=========  ==============  ==============  ============
corner     delay, 1.2 V    delay, 0.5 V    ratio
=========  ==============  ==============  ============
tt         0.147 ns        213.9 ns        1457
ss_hot     0.179 ns        62.6 ns         350
ff_cold    0.121 ns        771.6 ns        6364
=========  ==============  ==============  ============

Hand check at tt, falling edge at VN = 0.5 V: the starving NMOS carries
32.5 nA at that gate voltage, and a 1 uA sink pulled the loaded output through
half the supply in a time that gives 8.36 fF. C V / 2 I is 232 ns against
240 ns simulated. The fast edge gives 0.120 ns against 0.135 ns from the stack
current of 62.8 uA.

The stage delay passes 2.1 to 3.1 ns, the range of a five-stage ring from
48 MHz down to 32 MHz, only for VN between about 0.70 and 0.745 V at every
corner, roughly 600 MHz/V. The bare stage therefore cannot take VCTRL on its
gate. The VCO's V-to-I bias must set the starving current, and the VCO cell
is to be sized with that bias in place.

3 Differential pair
===================

The offset bench holds both drains of gavel_diff_pair_n_w2_l1_f2_r2 at 1.2 V
with a 10 uA tail and a 0.9 V common mode, and finds the differential input
at which the drain currents balance. Without mismatch the offset is below
1e-9 mV at every corner. The figures over 30 samples are given in the table
below.

=========  ================  ==========  =========
corner     mean (signed)     sigma       largest
=========  ================  ==========  =========
tt         0.35 mV           2.67 mV     6.22 mV
ss_hot     0.35 mV           2.68 mV     6.25 mV
ff_cold    0.35 mV           2.66 mV     6.19 mV
=========  ================  ==========  =========

Hand check: each device is 8 um by 1 um, so Pelgrom with 5 mV um gives a
sigma of 2.50 mV, and the kit's own constant of 3.356 mV um with its size
factor of 1.18 gives 1.98 mV. 300 samples at tt gave 2.06 mV.

4 Current mirror
================

The ratio bench forces 20 uA into IN of the cascoded NMOS mirror
gavel_current_mirror_n_w4_l1_r1_cl0p5, biases VC from a diode-connected
device carrying the same current, and sweeps OUT from 0.5 V to 1.3 V, the DN
mirror's share of VCTRL between the charge pump's compliance limits at 1.71 V
with 0.1 V spare at each end. The figures are given in the table below.

=========  ==================  ==============
corner     largest error       Iout at 0.9 V
=========  ==================  ==============
tt         0.075 %             20.006 uA
ss_hot     0.270 %             20.007 uA
ff_cold    0.095 %             20.006 uA
=========  ==================  ==============

At ss_hot the error grows below 0.5 V (-0.59 % at 0.45 V), the compliance
edge. With 30 mismatch samples at tt, run for information only, the sigma of
Iout was 0.43 uA (2.1 %). A charge pump built from these unit sizes would
miss its 2 % UP and DN matching, so its mirrors need larger units.

Hand checks: on the plain PMOS mirror of ratio 2, lambda from one device
(0.068 /V) predicts +1.07 %, -0.80 % and -2.66 % at an output of 0.3, 0.6
and 0.9 V, against +0.94 %, -0.75 % and -2.78 % simulated. A square-law fit
of one NMOS unit predicts 9.9 uA per unit at the bench's gate voltage against
10.0 uA simulated, which confirms that the two input units share the 20 uA.

5 MIM array
===========

A unit is given by its capacitance, and its side follows from the model that
signoff simulates, C = 2.0 fF/um2 x (s + 0.15 um)^2 at tt, so a 16.25 fF unit
is 2.70 um square and the model gives 16.245 fF. Every top-plate track runs
between two VSS shields on metal3 over the whole width of the array, and every
top-plate trunk between two VSS shields on metal4, so each capacitor sees the
same neighbourhood. The shields cost 16 to 23 % of bounding box.
gavel_mim_array_c16p25_u8_n3_d1 is 2,291 um2 and
gavel_mim_array_c200_u4_n4_d1 8,485 um2 in the lvs figures of ``signoff run
signoff/primitives.toml``, against 1,900 um2 and 7,324 um2 in Magic's
bounding box of the drawing without them.

5.1 Ratio
---------

Extraction adds about 0.76 fF of wiring a unit. The ratio bench drives each
top plate of gavel_mim_array_c16p25_u8_n3_d1 in turn at 1 MHz and reads the
bottom-plate currents. The figures of ``signoff sim signoff/primitives.toml
mim_ratio --samples 0`` are given in the table below.

=========  ===========  ===========  ==================
corner     C1           unit         ratio error
=========  ===========  ===========  ==================
tt         136.1 fF     17.007 fF    0.044 %
ss_hot     160.86 fF    20.103 fF    0.037 %
ff_cold    114.22 fF    14.272 fF    0.053 %
=========  ===========  ===========  ==================

Over 30 samples at tt the error ranged from 0.029 % to 0.206 %. The model's
mismatch is 0.47 % over the square root of the unit area in um2.

Hand check: C1 = 8 x 2.0 x (2.70 + 0.15)^2 = 129.96 fF, and the extracted
wiring of 6.14 fF on T1 to B1 gives 136.10 fF, equal to the bench.

The unit moves by +19 % and -17 % over the capacitor corners, so a replica
sized at 95 fF reads about 113 fF at ss_hot, above the smallest sense
capacitance with its pin (98.75 fF). The detector's sizing must allow for
this, and the interval counter must count a signed interval.

5.2 Node load
-------------

In the detector each top plate is a detection node and every bottom plate
is on VSS, so the load that a driver sees is the plate capacitance plus the
top plate's wiring to VSS, to the substrate and to the other plates. The load
bench drives the top plates of gavel_mim_array_c16p25_u8_n3_d1 at 1 MHz with
every bottom plate on VSS, once each alone with the other top plates held
and once all together in phase, and reads the top-plate currents. The spread
is the largest minus the smallest of the three loads over their mean. The
figures of ``signoff sim signoff/primitives.toml mim_load`` at all corners
are given in the table below.

=========  ========================  ========================  ================
corner     alone, C1 / C2 / C3       together, C1 / C2 / C3    spread, alone / together
=========  ========================  ========================  ================
tt         180.87 / 180.92 / 180.53  174.87 / 174.89 / 174.97  0.215 % / 0.054 %
ss_hot     205.63 / 205.68 / 205.29  199.64 / 199.66 / 199.73  0.189 % / 0.047 %
ff_cold    158.99 / 159.04 / 158.65  153.00 / 153.01 / 153.09  0.245 % / 0.061 %
=========  ========================  ========================  ================

Loads are in fF. The load minus the plate-to-plate capacitance of the ratio
bench (extra_cN_ff) is 44.77, 44.88 and 44.49 fF at every corner. With the
6.14 fF of wiring between the plates, 50.9 fF of the 180.9 fF that C1 presents
alone at tt does not follow the MIM corners, and 44.9 fF with all top plates
driven. The detector's replicas must therefore be sized from these loads, not
from the plate capacitance. The 6 fF between alone and together is the
coupling from each top plate to the other two. Both spread rows hold 0.5 %,
and ``signoff run signoff/primitives.toml`` gave the same spreads.

The drawing before the shields were interleaved gave 168.37 / 169.49 /
167.15 fF alone and 152.00 / 141.66 / 151.42 fF together at tt, a spread of
1.39 % and 6.97 % (8.18 % together at ff_cold), from the same bench. The
cause was the order of the top-plate tracks, not the end dummies. The middle
track had a signal track on both sides and the outer ones a shield on one
side, which gave 13.3, 2.9 and 11.4 fF to VSS and 14.2 fF and 13.6 fF
between neighbouring tracks.

Hand check of C1 alone at tt from build/extracted/
gavel_mim_array_c16p25_u8_n3_d1.spice of ``signoff extract``: the plates give
129.96 fF, and the extracted capacitances on T1 add 6.14 fF to B1, 0.22 fF
to B2 and B3, 6.00 fF to T2 and T3, 35.45 fF to VSS and 3.12 fF to the
substrate, which is on ground. The sum is 180.87 fF, equal to the bench, and
without the 6.00 fF to the other top plates 174.87 fF, equal to the bench
with all top plates driven.

The load rows are held at the three corners without mismatch samples. The
kit's mismatch moves only the plates, which the ratio row holds.
