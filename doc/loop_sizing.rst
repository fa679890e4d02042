.. ============================================================================
   loop_sizing.rst    hand sizing of the readout loop and detection
   ============================================================================

===========
Loop sizing
===========

The readout loop is a charge-pump PLL whose filter is R in series with C1,
with C2 across both. Its feedback runs through the sense node, which the VCO
edge charges through Rdet. The hand sizing script sizing/loop.tcl computes the
loop and detection figures from these values and exits non-zero when a bound
fails. The starting point of the gavel-cells architecture, section 3, fails the
phase margin bound, so the loop values were moved. The script carries the
moved values as its defaults.

1 Model
=======

The open loop gain is taken with the phase detector gain Icp / 2 pi, the VCO
as an integrator and half a reference period of sampling delay::

    L(s) = (Icp / 2 pi) Z(s) (2 pi Kvco / s) exp(-s Td),   Td = 1 / (2 REF)
    Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)))

Kvco is entered in MHz/V and converted to rad/s/V. The architecture's fn
formula, sqrt(Icp Kvco / (2 pi C1)) / (2 pi), gives its 2.2 MHz only in that
convention (2.251 MHz at the starting point), while Kvco in Hz/V would give
0.898 MHz. The damping is (R / 2) sqrt(Icp C1 Kvco / 2 pi) with Kvco in
rad/s/V, 0.849 at the starting point. Both describe the loop without C2 and
without the delay and carry no bound.

The crossover fc is the frequency at which the magnitude of L is 1. The
magnitude falls monotonically, so fc is found by bisection on a log scale
between 1 Hz and 1 THz. The phase margin is 180 degrees plus the phase of L at
fc, with the delay::

    PM = atan(2 pi fc R C1) - atan(2 pi fc R C1 C2 / (C1 + C2)) - 360 fc Td   (degrees)

The sense node carries Cs at 81.25 fF, 100 fF of pin parasitic and 22 fF of
its own wiring and driver load, 203.25 fF in all. The 22 fF is the on-block
wiring figure of Design review of the architecture, DR2, and stands until the
readout is extracted. Rdet is the ss_hot value. The detection pole is
1 / (2 pi Rdet C), and the settling is Td / (Rdet C) in time constants.

The inputs are given in the table below. Each can be set by an option
(``-c1_pf 6``) or by a line of an input file (``-file path``, one name and
value a line, ``#`` for comments), and options override the file.

==============  ======  ========  ==================================
name            unit    default   architecture starting point
==============  ======  ========  ==================================
icp_ua          uA      6         20
kvco_mhz_v      MHz/V   60        about 60
c1_pf           pF      6         6
r_kohm          kOhm    36        20
c2_pf           pF      0.25      0.6
rdet_kohm       kOhm    8         about 8
ref_mhz         MHz     40        40
cs_ff           fF      81.25     81.25
cpin_ff         fF      100       100
cnode_ff        fF      22        not given
==============  ======  ========  ==================================

A missing input file stops the script with exit status 2 and a message on
stderr before anything is printed. The same holds for a value that is not a
plain decimal number, a negative value, an unknown name, a name given twice in
a file, and zero for Icp, Kvco, C1, Rdet or REF.

The script prints the inputs and figures as ``name = value`` lines and one
``PASS bound`` or ``FAIL bound`` line for each bound. The bounds are given in
the table below. Exit status 1 means that a bound failed.

==============  =========  ===================================================
figure          bound      meaning
==============  =========  ===================================================
ref_over_fc     >= 10      REF over the crossover
margin_deg      >= 45      phase margin with C2 and the sampling delay
pole_over_fc    >= 20      detection pole over the crossover
settling_tau    >= 6       time constants of the sense node in half a period
==============  =========  ===================================================

2 Starting point
================

The figures of the starting point are given in the table below. The runs take
cnode_ff as 0 to match the architecture's sense node, which leaves the loop
figures unchanged.

=======  =========  =======  =========  ======  ==========  ===================
Kvco     fn         zeta     fc         REF/fc  margin      bounds failed
=======  =========  =======  =========  ======  ==========  ===================
60       2.251 MHz  0.849    3.594 MHz  11.13   39.7 deg    margin
90       2.757 MHz  1.039    5.083 MHz  7.87    33.3 deg    REF/fc, margin
=======  =========  =======  =========  ======  ==========  ===================

This confirms Design review of the architecture, DR10. At 3.59 MHz the zero
gives 69.7 degrees of lead, and the C2 pole and the delay take 13.8 and 16.2
degrees back. REF / fn is 17.8 at 60 MHz/V, so a check against fn alone does
not show the failure. The bounds were kept as the architecture gives them.

3 Moved sizing
==============

The architecture allows any value to be moved when the script is rerun and
the reason written down (gavel-cells architecture, section 3). Icp, R and C2
were moved and C1 was kept.

With C1 / C2 at 10 the zero and the C2 pole give at most 56 degrees of lead,
and the delay costs 4.5 degrees per MHz of crossover. To keep 45 degrees at
both ends of a 1.5 times Kvco spread, fc would have to stay under about
2.4 MHz at 90 MHz/V and near 1.7 MHz at 60 MHz/V, with nothing to spare. C2 was therefore reduced to C1 / 24, which
raises the peak lead to 67 degrees. Icp was reduced from 20 uA to 6 uA, which
brings fc at 90 MHz/V from 5.1 MHz down to 3.0 MHz. R was raised to 36 kOhm,
which puts the zero at 0.74 MHz and the C2 pole at 18.4 MHz, so fc at both
Kvco values sits below the 3.7 MHz lead peak, where the delay costs less. These values
were chosen from a sweep of Icp, C1, C2 and R for the best worst-case margin
at 60 and 90 MHz/V over the tt, ss_hot and ff_cold values of R and C, with C1
plus C2 held near the starting point.

The side effects are given in the table below.

========================  ===============  ===============
quantity                  starting point   moved sizing
========================  ===============  ===============
C1 + C2                   6.6 pF           6.25 pF
MIM plate at 2 fF/um2     3,300 um2        3,125 um2
ripple step, Icp / C2     33 uA/pF         24 uA/pF
R in 4.29 kOhm segments   4.7              8.4
pull-in slew, Icp / C1    3.3 V/us         1.0 V/us
fc at 60 MHz/V            3.59 MHz         2.09 MHz
========================  ===============  ===============

The plate area falls, so the loop filter stays inside its 8,000 um2. A reset
overlap leaves a charge proportional to Icp on C2, so the ripple on VCTRL falls
to 0.72 of the starting point. The segment length is that of Primitive
characterisation, section 1. The lower slew and crossover lengthen lock, so
the lock time of the loop bench is to be checked against the 5 us transfer
run. The architecture's fn row of about 2.2 MHz no longer applies, and fn is
now 1.23 MHz.

4 Runs at 60 and 90 MHz/V
=========================

The output of the script at the default sizing and 60 MHz/V is given below::

    icp_ua         = 6
    kvco_mhz_v     = 60
    c1_pf          = 6
    r_kohm         = 36
    c2_pf          = 0.25
    rdet_kohm      = 8
    ref_mhz        = 40
    cs_ff          = 81.25
    cpin_ff        = 100
    cnode_ff       = 22
    fn_mhz         = 1.2328
    damping        = 0.83656
    fc_mhz         = 2.0866
    ref_over_fc    = 19.17
    margin_deg     = 54.698
    delay_ns       = 12.5
    sense_c_ff     = 203.25
    tau_ns         = 1.626
    pole_mhz       = 97.881
    pole_over_fc   = 46.909
    settling_tau   = 7.6876
    PASS bound ref_over_fc >= 10
    PASS bound margin_deg >= 45
    PASS bound pole_over_fc >= 20
    PASS bound settling_tau >= 6

The output at 90 MHz/V (``-kvco_mhz_v 90``), without the input lines, is
given below::

    fn_mhz         = 1.5099
    damping        = 1.0246
    fc_mhz         = 3.0173
    ref_over_fc    = 13.257
    margin_deg     = 53.397
    delay_ns       = 12.5
    sense_c_ff     = 203.25
    tau_ns         = 1.626
    pole_mhz       = 97.881
    pole_over_fc   = 32.44
    settling_tau   = 7.6876
    PASS bound ref_over_fc >= 10
    PASS bound margin_deg >= 45
    PASS bound pole_over_fc >= 20
    PASS bound settling_tau >= 6

5 Corners
=========

R and the MIM capacitors move with the corner. From Primitive
characterisation, sections 1 and 5, R scales by 1.182 at ss_hot and 0.846 at
ff_cold, and the capacitors by 1.182 and 0.839. The script at those values
gives the figures in the table below.

=========  =======  =========  ======  ==========
corner     Kvco     fc         REF/fc  margin
=========  =======  =========  ======  ==========
tt         40       1.472 MHz  27.2    52.2 deg
tt         60       2.087 MHz  19.2    54.7 deg
tt         90       3.017 MHz  13.3    53.4 deg
ss_hot     60       2.361 MHz  16.9    56.6 deg
ss_hot     90       3.437 MHz  11.6    51.2 deg
ff_cold    60       1.903 MHz  21.0    48.6 deg
ff_cold    90       2.681 MHz  14.9    50.9 deg
ff_cold    40       1.392 MHz  28.7    43.9 deg
=========  =======  =========  ======  ==========

Every bound holds at 60 and 90 MHz/V at all three corners. At the ff_cold
values the margin falls under 45 degrees below about 44 MHz/V, so each
corner's Kvco from the vco bench must be run with that corner's R and C.

If the 8 kOhm of Rdet is read as a tt value, the ss_hot value is 9.46 kOhm.
The sense node then settles for 6.50 time constants, and the pole is 27.4
times fc at 90 MHz/V, so both detection bounds still hold.

6 Measured VCO gain
===================

The vco bench measures Kvco on the extracted VCO as the slope of the 0.15 V
segment of VCTRL that holds 40 MHz (``signoff sim signoff/readout.toml vco
--at vdd=1.8`` at each corner, capacitance-only extraction). The script was rerun with each
corner's Kvco and that corner's R and C from section 5, and
``make sizing-report`` writes its whole output to doc/loop_corners.txt, which
a test regenerates and compares. The figures are given in the table below.

=========  ===========  =========  =======  =========  ======  ==========
corner     Kvco         fn         damping  fc         REF/fc  margin
=========  ===========  =========  =======  =========  ======  ==========
tt         84.1 MHz/V   1.460 MHz  0.991    2.836 MHz  14.1    53.9 deg
ss_hot     69.2 MHz/V   1.218 MHz  1.155    2.696 MHz  14.8    55.2 deg
ff_cold    95.4 MHz/V   1.697 MHz  0.817    2.820 MHz  14.2    50.9 deg
=========  ===========  =========  =======  =========  ======  ==========

Every bound holds at every corner. At the values in force the four bounds
hold for Kvco from about 25 to 122 MHz/V at 6 uA of pump current, which
sets the limits of the vco_gain row with room for the spread of Icp.

7 Checks
========

Hand check at the starting point: Kvco in rad/s/V over 2 pi is 60e6, so fn is
sqrt(20e-6 x 60e6 / 6e-12) / 2 pi = 1.41421e7 / 6.28319 = 2.25079 MHz, and the
damping is 10e3 x sqrt(20e-6 x 6e-12 x 60e6) = 0.848528. The script prints
2.2508 MHz and 0.84853.

The tests hold each bound just passed and just missed, on top of the moved
sizing. The cases are given in the table below.

==============  ==================================  ========  ========
bound           inputs, passed / missed             passed    missed
==============  ==================================  ========  ========
settling_tau    rdet_kohm 10.2 / 10.3               6.030     5.971
pole_over_fc    ref_mhz 21, rdet_kohm 18.6 / 18.9   20.18     19.86
ref_over_fc     ref_mhz 21 / 20.7                   10.06     9.92
margin_deg      r_kohm 24.2 / 24                    45.13     44.86
==============  ==================================  ========  ========
