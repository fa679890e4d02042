.. ============================================================================
   primitives.rst    primitive characterisation and hand checks
   ============================================================================

==========================
Primitive characterisation
==========================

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
Iout was 0.43 uA (2.1 %), and 2.9 % at the charge pump's 6 uA. These units
are in weak inversion at 3 uA each, so their gm / Id of about 20 /V
multiplies the threshold mismatch.

The charge pump's mirrors therefore use units of 8 um length, which raise
the overdrive at 6 uA and quadruple the gate area:
gavel_current_mirror_n_w4_l8_r1_cl1 for DN and
gavel_current_mirror_p_w8_l8_r1_cl1 for UP, both with 1 um cascodes. The
pair bench forces 6 uA into each input, biases each cascode gate from a
diode of about a quarter of one side's W/L, holds both outputs at VCTRL
and sweeps it from 0.5 V to 1.2 V. It prints each mirror's largest error
over that range, each mirror's signed error at 0.85 V, and the signed
UP minus DN current of largest magnitude, which times the PFD's 0.7 ns
reset overlap is the static phase offset. The nominal figures are given in
the table below (``signoff sim signoff/primitives.toml mirror_pair`` at
each corner).

=========  ==============  ==============  ==================
corner     DN error        UP error        phase offset
=========  ==============  ==============  ==================
tt         0.023 %         0.019 %         -0.28 ps
ss_hot     0.064 %         0.028 %         0.45 ps
ff_cold    0.029 %         0.025 %         -0.37 ps
=========  ==============  ==============  ==================

The same runs with 30 fixed-seed samples at each corner gave the spreads in
the table below. The rows hold the mean and 3 sigma of each mirror within
3.0 % and of the phase offset within 30 ps. 30 ps over 0.7 ns is 4.3 % of
UP and DN mismatch, and 3.0 % is that shared in quadrature by two mirrors.

=========  ==============  ==============  ==============  ===================
corner     DN sigma        UP sigma        UP - DN sigma   offset, 3 sigma
=========  ==============  ==============  ==============  ===================
tt         0.54 %          0.51 %          0.76 %          16.8 ps
ss_hot     0.45 %          0.45 %          0.67 %          14.8 ps
ff_cold    0.66 %          0.58 %          0.90 %          19.7 ps
=========  ==============  ==============  ==============  ===================

Units of half the length (w 4 l 4 and w 8 l 4) gave 1.35 % of UP minus DN
sigma at 0.9 V at tt, 30 samples, in a scratch copy of this bench with bias
diodes scaled to those units. That is about 28 ps at 3 sigma, so the row
leaves no room for shorter units.

Hand check of the DN sigma at tt: one side is two 4 um by 8 um units, so the
kit's threshold constant of 3.356 mV um with its size factor of 1.18 gives
0.70 mV of sigma between the two sides. A single nfet of 8 um by 8 um at
6 uA has gm / Id of 8.8 /V in an operating-point run, which predicts
0.62 % against the 0.54 % of the bench.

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

The units may also be given as one count for each capacitor, such as
``-units {4 8 1}``, with at most one odd count. The odd capacitor takes the
centre unit of an array of odd rows and columns, and the others fill the
two halves as before, so every centroid stays at the centre. The sweep point
gavel_mim_array_c16p25_u4_8_1_n3_d1 is the detector's Cr_lo, Cr_hi and
self-test capacitor, one row of 13 units in a dummy ring, and passes drc,
lvs and the layout query. The equal-unit sweep points are drawn exactly as
before.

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

5.3 Unequal capacitors
----------------------

C1 and C2 of the loop filter need no matching, and the matched array with
its dummy ring and shields reaches about 0.44 fF/um2. gavel::mim_bank
therefore draws each capacitor from the fewest equal square units no
larger than its -side option (30 um by default, the largest unit of the
kit's cap_mim_m3_1 generator), with no dummies and no common centroid. The
capacitors are given in fF as one list (``-caps_ff {6000 250}``), from one
to four of 9.25 to 8,000 fF each, and a capacitor whose units would fall
under 2 um is refused. A unit's side follows from the same model as in the
array. The units of one capacitor sit 1.48 um apart in a grid of about
square shape, on one metal3 bottom plate with one metal4 sheet over them,
and the capacitors stand side by side with 1.20 um between their plates.
Each capacitor has its ports Tn on metal4 and Bn on metal3 and no VSS port.

The cell carries the Magic property ``unmatched mim``, so the layout query
leaves its capacitors out of its matched sets (section 6). The sweep points
passed drc, lvs and the layout query in ``signoff run
signoff/primitives.toml``. Their density, the model's capacitance at tt over
the area figure of that run's lvs, is given in the table below.

=========================================  ==========================  ==========  ============
sweep point                                capacitors (units x side)   area        density
=========================================  ==========================  ==========  ============
gavel_mim_bank_c9p25_s2                    9.25 fF (1 x 2.00 um)       6.57 um2    1.41 fF/um2
gavel_mim_bank_c1000_1000_s10              2 x 1,000 fF (5 x 9.85 um)  1,473 um2   1.36 fF/um2
gavel_mim_bank_c6000_250_s30               6,002 fF (4 x 27.24 um),    3,908 um2   1.60 fF/um2
                                           250 fF (1 x 11.03 um)
gavel_mim_bank_c8000_500_100_9p25_s30      7,998 fF (5 x 28.13 um),    6,838 um2   1.26 fF/um2
                                           500, 100 and 9.25 fF
                                           (1 unit each)
=========================================  ==========================  ==========  ============

A capacitor whose unit count leaves its grid short of a full row, as the
five units of the second and fourth points, wastes the empty place, and
the foot of 0.60 um that holds each Bn port costs most in the smallest
point. Magic's extraction adds about 0.093 fF/um2 of metal4 over every unit
to its bottom plate (69 fF on each 27.24 um unit), which the loop filter's
bench includes (Readout blocks, section 4).

6 Layout query
==============

The layout query reads each built cell's .mag and the .ext that Magic
extracts from it, and checks what LVS and DRC cannot see. ``make
check-layout`` runs it on every cell listed in build/primitives.cells and
every block listed in build/readout.cells (section 6.1), and exits non-zero
on any failure. ``make check-layout-primitives`` runs it on the primitives
alone, and ``make check`` runs that target. A file that is missing, cut short or holds a
line the query does not understand fails the cell.

The kind of a port comes from its label. VSS is the ground port and VDD the
supply port. NMOS devices, resistors and capacitors belong to the ground
port, and PMOS devices to the supply port. The checks are given in the
table below, each with the prefix of its failure lines.

=========  ==================================================================
prefix     what every built cell must show
=========  ==================================================================
size       every group of a matched set has the reference group's model, w
           and l (the reference is the group first by name)
centroid   the centroids of the groups of a set, device by device along a
           stack, coincide within 5 nm in x and in y
dummy      each row of a set's units ends at both sides in a dummy of the end
           unit's model and size, no further from the end unit than one
           device pitch
ring       each MOSFET and res_high_po lies with its whole outline inside a
           closed tap ring, a p-tap ring carrying the ground port for NMOS
           devices and resistors and an n-tap ring carrying the supply port
           for PMOS devices, and the ring's node is the device body
ring       the n-well under each PMOS passes the outer edge of its n-tap ring
           by 0.18 um at most, the well's enclosure of the tap
tie        every dummy has all of its terminals on the port of its kind
ports      the port labels of the .mag and the ports of the .ext agree by
           name and box
=========  ==================================================================

Devices are grouped from the extracted nets. Parallel fingers that share
gate, body and source and drain nets form one group, resistor segments in
series form one group, and capacitor units that share both plates form one
group. Finger groups in series over nets of their own form a stack. A
device is a dummy when its terminals share one net, or when each terminal
lies on a supply port or on a node that touches no other device.

Matched sets are found from the circuit, not from equal sizes alone. MOS
groups and stacks of one channel join a set when they share a net other
than a supply port, such as the common source of a pair or the gate of a
mirror.
Resistor groups join when they share a row, and capacitor groups likewise.
Groups of equal model and size always join. A set needs two groups, three
units and one group of two units, which keeps a lone inverter pair out. A
cell whose Magic property ``unmatched`` names the kind mim (the MIM bank)
has its capacitors left out of every set, while its rings and ties are
still checked. Any other kind in that property fails the cell.

The device pitch of a row is the largest step between neighbouring units of
the end unit's size in that row. A row with one such unit takes the largest
step of the set's other rows, and a set with no row of two units fails. A
device outline is its channel with its source and drain diffusion, or a
resistor's body with both heads. The outline may touch the ring's inner
edge. The n-well limit is measured as a square grow of the ring's outer
edge.

``make check-layout-primitives`` passed on all 31 cells of the sweep, and ``tclsh
tests/run.tcl`` passed the query's tests, which run the cases of
tests/cases/query through Magic.

The query does not prove the following.

* Ground and supply ports are known only by the names VSS and VDD. A cell
  with other rail names has no ground or supply port for the query, so its
  rings and dummies fail.
* A set joins every MOS group of its channel that shares a signal net with
  it. A tail device on the source of a pair would join the pair's set and
  fail on size or centroid, so a cell that holds one must be checked by
  other means.
* Resistors and capacitors that are meant to match but lie in different
  rows and differ in size are not joined, so their size difference is not
  seen.
* The pitch is the largest step in the row. Where the steps are uneven, a
  dummy can sit further out than the common step by the difference before
  it fails. In the cascode mirror gavel_current_mirror_n_w4_l1_r1_cl0p5 the
  steps are 2.72 um and 3.55 um, so its end dummies are allowed 0.83 um
  more than their own spacing.
* Gate poly, contacts beyond the heads and implants are not part of the
  outline. MIM capacitors are not checked against any ring, and a notch
  in a closed ring counts as inside it.
* A dummy's body is checked only through its ring.

6.1 Blocks
----------

A readout block holds its parts as instances, its resistor arrays painted
in by gavel::place_flat, its own devices and, in some blocks, kit standard
cells. The query flattens a copy of the block in Magic, keeping every label
of an instance under the name INSTANCE.NAME, and extracts the copy. Each
device of the extraction is given to the instance, at any depth, whose own
device paint (channel, resistor body or capacitor plate) holds the device's
position, or to the block when no instance holds it. An instance inside an
instance is an owner of its own, named OUTER.INNER. A device held by
two instances fails the block. A use line that Magic cannot resolve to a
.mag beside the block or in the kit's libraries fails the block, and so
does an arrayed instance or a transform other than a quarter turn or a
mirror.

The checks are split between the owners of the devices and the whole block
as given in the table below.

==========================  ============================================
scope                       checks
==========================  ============================================
each instance               size, centroid and dummy, on the instance's
                            own devices with positions moved back into
                            the instance's frame
the block's own devices     size, centroid and dummy, on the devices no
                            instance holds, flattened arrays included
every device of the block   ring and tie, against the block's VSS and VDD
the block                   ports
==========================  ============================================

The ports of one owner are the block's ports, every net that the owner
shares with a device of another owner, and every net that carries a label
of the instance. Nets are named by the block's port where they carry one,
because Magic may name a node after a plain label and give the port only
as an equivalent. The node of a ring comes from Magic's own tracing, which
does not pass through the substrate, so a ring that reaches its rail only
through the substrate keeps a name of its own and fails. Devices of kit
standard cells (cells named sky130_fd_sc_*) are in no size, centroid,
dummy, ring or tie check, because they are the foundry's drawing and carry
no guard ring of their own. Their nets still count when the ports and
floating nodes of the other devices are found.

``make check`` runs the query on the primitives as a gate
(``make check-layout-primitives``), and on each block as the test
query_block_NAME of tests/test_query.tcl. ``make check-layout`` on the
three blocks that ``make`` draws gave the results in the table below.

===========  ======  ============================================================
block        result  failures
===========  ======  ============================================================
detector     ok
vco          FAIL    size, centroid and dummy among the block's own NMOS bias
                     devices (enable switch, offset device and two-finger input
                     device), which share a drain net and so form a set
vco          FAIL    ring: the n-wells of the five abutting stages merge into
                     one well, as do those of the two buffers, and each passes
                     its own stage's n-tap ring by far more than 0.18 um, around
                     all 14 PMOS devices of the stages and buffers
charge_pump  FAIL    size, centroid and dummy among the block's own switches,
                     bias devices and sink, which share nets and so form sets
===========  ======  ============================================================

The set failures come from sets that the query finds from the circuit and
that were not meant to match, as with a tail device on the source of a pair
in section 6. The merged n-wells lie in the drawing and break no kit rule.
An earlier run also found that the VCO's resistor array reached VSS only
through the substrate, and the VCO now ties that ring to VSS in metal. The
tests query_block_vco and query_block_charge_pump are listed in
tests/misses.txt until they pass, and query_block_detector gates CI.

On blocks, the query does not prove the following beyond the list above.

* The block's own devices form one owner. Own devices that share a net
  are joined into a set as in a primitive, and two flattened resistor
  arrays of one size in one block would be joined as well.
* A net that carries an instance's label is a port of that instance's
  owner, so a part's port that the block leaves open is not seen as open.
  LVS sees it.
* Taps and n-wells of kit standard cells are drawn paint, so they count in
  the ring and n-well checks of the devices around them.
* The n-well rule is kept per ring, so parts that abut and merge their
  wells fail it, as the vco does.

