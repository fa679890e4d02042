<!-- ========================================================================
     README.md    gavel-cells, SKY130 analog primitives and blocks
     ======================================================================== -->

# gavel-cells

gavel-cells is a library of analog layout primitives for SKY130, written as
Magic Tcl procs, and the blocks built from them. The first block is a
PLL-based capacitance-to-time readout for a MEMS sense pin, with the 40 MHz
Pierce amplifier that gives it its reference. Every layout and schematic
netlist is generated from source, and the sign-off command `signoff` judges
what was built.

## 1 Getting started

On a fresh machine with the tools below, these two commands build everything
and test it:

    make
    make check

`make` draws every layout into build/ (Magic .mag and GDS), writes the
schematic netlists and builds the controller's Verilator model that the
readout benches load through d_cosim (build/cosim/). `make check` runs the
project's own tests (the layout query on each readout block among them) and
the layout query on the primitives (`make check-layout-primitives`) beside
`signoff run` on every configuration in signoff/. Only a run whose last line
is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is listed in signoff/pending, which holds every figure not yet met
and every part not yet built.

## 2 Tools

The project needs the tools in the table below on the PATH, with the SKY130
PDK (sky130A) under `PDK_ROOT` (default /opt/pdk).

| tool    | used for |
|---------|----------|
| signoff | DRC, LVS, extraction, benches over corners and mismatch, and the verdict |
| magic   | drawing the layouts from the Tcl procs, and extraction inside signoff |
| netgen, klayout | LVS and DRC inside signoff |
| ngspice | benches and the project's bench tests, d_cosim, and its vlnggen script, which builds the controller's model for the benches |
| tclsh   | the netlister and the tests (Tcl 8.6) |
| iverilog, verilator, g++ | the controller's Icarus bench, its lint, and its Verilator model for d_cosim |
| make    | the build |

.ci/run installs the Debian packages that are missing and then runs
`make check` with an empty HOME.

## 3 Primitives

Each primitive is a proc in the namespace `gavel`, in its own file under
layout/gavel/. A proc takes its sizes as options, draws one cell named from
them into build/, and returns the cell name. The sweep points that sign-off
checks are listed in layout/cells/sweep.tcl and in signoff/primitives.toml.

| proc | cell | options |
|------|------|---------|
| gavel::guard_ring | closed p-tap or n-well tap ring with a probe device | -type, -box, -width, -probe |
| gavel::resistor_array | interdigitated res_high_po resistors with dummies | -width, -length, -segments, -count, -dummies |
| gavel::starved_inverter | inverter with NMOS and PMOS starving devices | -wn, -wp, -l, -swn, -swp, -sl |
| gavel::diff_pair | common-centroid NMOS or PMOS pair in ABBA rows with dummies | -type, -w, -l, -fingers, -rows |
| gavel::current_mirror | mirror of whole ratio with optional cascode and dummies | -type, -w, -l, -ratio, -cascode, -cl |
| gavel::mim_array | cap_mim_m3_1 units in common centroid, end dummies or a dummy ring | -unit_ff, -units, -count, -dummies |
| gavel::mim_bank | unmatched cap_mim_m3_1 capacitors, each from a few large units | -caps_ff, -side |

Every device-bearing cell carries its own guard ring. The layout query in
layout/query/ finds the matched sets of every built cell from its extracted
circuit (the two sides of a pair, the units of a mirror, the resistors or
capacitors of an array). It checks that the groups of a set are of one size
and that their centroids coincide within 5 nm. Each row of a set must end at
both sides in a dummy no further than one device pitch from the end unit,
and every dummy must be tied to the port of its kind (VSS for NMOS,
resistors and capacitors, VDD for PMOS). Each MOSFET and resistor must lie
with its whole outline inside a closed guard ring, a p-tap ring carrying
VSS or an n-tap ring carrying VDD, and a PMOS n-well may pass the ring's
outer edge only by the well's enclosure of the tap. The query knows the
rails only by these two names and does not check MIM capacitors against a
ring. It leaves the capacitors of a cell with the Magic property
`unmatched mim` (the MIM bank) out of its sets, and it allows a dummy the
largest step of its row, which is wider than the common step in the
cascode mirrors. The full list of what it proves and
does not prove is in Primitive characterisation, section 6.

`make check-layout` runs the query on the readout blocks of
build/readout.cells as well, and `make check-layout-primitives` on the
primitives alone. A block is flattened into a scratch cell and extracted,
and each device is given to the instance whose device paint holds it, or
to the block itself. Matched sets, sizes, centroids and dummies are found
among the devices of one instance at a time, in the instance's own frame,
and among the block's own devices, so identical parts side by side never
form a set. Rings and dummy ties are checked on every device against the
block's own VSS and VDD, so a ring that reaches its rail only through the
substrate fails. Devices of kit standard cells (sky130_fd_sc_*) take part
in none of these checks, because they are the foundry's drawing.

The hand sizing of the readout loop is sizing/loop.tcl, run as
`tclsh sizing/loop.tcl` with `-name value` options or `-file FILE`.

## 4 Readout blocks

The readout's cells are drawn by one script each in layout/cells/ (a proc
`block::NAME`), listed in layout/cells/blocks.tcl, which `make` runs in
Magic after the primitive sweep. The primitive instances of every block are
the parts of layout/cells/parts.tcl, whose netlists the netlister writes
beside those of the sweep. Each block's schematic is written by hand in
netlist/blocks/ and includes the netlists of its parts. The blocks are
cells of signoff/readout.toml, and the report Readout blocks in doc/ gives
their design and characterisation. A res_high_po that sits in a subcell
extracts as generic poly, so resistor arrays are flattened into their block
(`gavel::place_flat`).

| block | contents | bench |
|-------|----------|-------|
| vco | five starved stages, degenerated V-to-I bias with offset current, two buffer stages | vco: fmin and fmax at the pump's compliance limits, Kvco, current |
| detector | three drivers, a three-resistor Rdet array, three threshold stages and buffers, replica and self-test units in one MIM array, self-test switch | detector: the two intervals and their ratio over the eleven sweep points, span, nonlinearity, settling, current |
| charge_pump | cascoded UP and DN mirrors, own 6 uA reference, current-steering switches, unity-gain dummy branch | charge_pump: compliance limits at 1.71 V, Icp, UP and DN mismatch as static phase offset, current |
| loop_filter | 36 kOhm res_high_po zero resistor, C1 of 6 pF and C2 of 0.25 pF from a MIM bank | loop_filter: zero and C2 pole of the impedance at each corner |
| pfd | two sky130_fd_sc_hd__dfrtp_1 flip-flops, a NAND2 and a buffer in the reset path, tap cells | pfd: reset overlap, dead zone, mean UP minus DN over -2 to +2 ns and its gain |
| lock_window | two sampling flops behind starved-inverter window delays, flag NAND, MISS flop on the falling REF edge | lock_window: window for lag and lead, MISS at every REF edge with a steady 2 ns lag and with UP or DN stuck |
| readout | the six blocks above, VCTRL preset divider and transmission gate, five sky130_fd_sc_hd__buf_2 output buffers, the PFD's FB buffer and two equal loads on the replica edges, met5 VDD and VSS trunks | transfer (bench/transfer.tcl, a tclsh driver, with the controller in d_cosim): lock held, lock time, nonlinearity, temperature drift and supply current over the eleven sweep points; counter (bench/counter.tcl): the controller's codes against the edge times at 0, 50 and 100 fF of pin; the supply, noise and loop benches are pending |

The readout is extracted with capacitance only, because its transfer runs
with wire resistance cost several times as much. One transfer run at tt with
wire resistance read within 0.12 fF of the capacitance-only run (report
Readout blocks, section 8.3). A transfer sweep costs about 8 CPU-minutes on
a free core and about twice that when every core runs one, and the readout's
sign-off makes 40 sweeps (three corners, two 27 C runs, 30 mismatch samples
and the zero-resistor fault). The .ci/run took 6,463 s on eight cores, with
the counter bench and the controller in the benches, and would take nearly
four hours on two cores, far over the 60 minutes that CI is meant to fit
(report Run times, section 6).

The controller that sequences the readout, detects lock and counts the two
intervals is Verilog under rtl/, and the report Controller in doc/ is its
datasheet. `make test` runs its Verilator lint and its Icarus bench cases
with the other tests, and `make check-rtl` runs them alone. `make` also
compiles it with ngspice's vlnggen script into a Verilator model
(build/cosim/readout_control.so, K = 4) that the transfer and counter
benches load through d_cosim, so the enables and LOCK in those runs come
from the controller.

The pending list names the blocks that are not built yet. `make
sizing-report` reruns the loop sizing at each corner's measured Kvco
(sizing/corners/) and writes doc/loop_corners.txt.

## 5 Layout of the repository

| folder | contents |
|--------|----------|
| layout/gavel | primitive procs, geometry.tcl and devices.tcl |
| layout/cells | sweep table, parts table, block scripts and build scripts |
| layout/query | centroid, dummy and guard ring query and its driver |
| sizing | hand sizing script of the loop and detection |
| netlist | netlister and the schematic netlists it writes (committed, compared on every run); blocks/ holds the block schematics |
| bench | ngspice decks |
| rtl | controller Verilog, with its Icarus bench and the driver of the bench and lint in tb/ |
| signoff | configurations, locked limits and the pending list |
| tests | unit tests, cases, fixtures and planted faults |
| doc | design review table, timings and reports |
