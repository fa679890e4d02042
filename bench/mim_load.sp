mim array node load
* ==============================================================================
* mim_load.sp    node load of each top plate of the three-capacitor MIM array
* ==============================================================================

* ------------------------------------------------------------------------------
* Array under test
* ------------------------------------------------------------------------------

xdut t1 b1 t2 b2 t3 b3 0 gavel_mim_array_c16p25_u8_n3_d1

* Top plates are the detection nodes and every bottom plate is on VSS, as in
* the detector. The bottom-plate ammeters also give the plate-to-plate part.
vt1 t1 0 dc 0 ac 1
vt2 t2 0 dc 0 ac 0
vt3 t3 0 dc 0 ac 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

* load_alone_cN_ff is the charge drawn by top plate N per volt with the other
* top plates held, load_all_cN_ff the same with every top plate driven in
* phase. plate_cN_ff is the plate-to-plate part, wiring included, and
* extra_cN_ff the rest of the alone load. spread_alone_pct and spread_all_pct
* are the largest minus the smallest load over their mean, in percent.

.control
set num_threads=1
let omega = 2 * pi * 1e6

* C1 alone
ac lin 1 1e6 1e6
let c = mag(i(vt1)) / omega
set alone1 = "$&c"
let c = mag(i(vb1)) / omega
set plate1 = "$&c"

* C2 alone
alter vt1 acmag = 0
alter vt2 acmag = 1
ac lin 1 1e6 1e6
let c = mag(i(vt2)) / omega
set alone2 = "$&c"
let c = mag(i(vb2)) / omega
set plate2 = "$&c"

* C3 alone
alter vt2 acmag = 0
alter vt3 acmag = 1
ac lin 1 1e6 1e6
let c = mag(i(vt3)) / omega
set alone3 = "$&c"
let c = mag(i(vb3)) / omega
set plate3 = "$&c"

* All driven
alter vt1 acmag = 1
alter vt2 acmag = 1
ac lin 1 1e6 1e6
let c = mag(i(vt1)) / omega
set all1 = "$&c"
let c = mag(i(vt2)) / omega
set all2 = "$&c"
let c = mag(i(vt3)) / omega
set all3 = "$&c"

* Spreads
let alone    = vector(3)
let alone[0] = $alone1
let alone[1] = $alone2
let alone[2] = $alone3
let driven    = vector(3)
let driven[0] = $all1
let driven[1] = $all2
let driven[2] = $all3

let spread_alone_pct = 100 * (vecmax(alone) - vecmin(alone)) / mean(alone)
let spread_all_pct   = 100 * (vecmax(driven) - vecmin(driven)) / mean(driven)

let load_alone_c1_ff = $alone1 * 1e15
let load_alone_c2_ff = $alone2 * 1e15
let load_alone_c3_ff = $alone3 * 1e15
let load_all_c1_ff   = $all1 * 1e15
let load_all_c2_ff   = $all2 * 1e15
let load_all_c3_ff   = $all3 * 1e15
let plate_c1_ff      = $plate1 * 1e15
let plate_c2_ff      = $plate2 * 1e15
let plate_c3_ff      = $plate3 * 1e15
let extra_c1_ff      = ($alone1 - $plate1) * 1e15
let extra_c2_ff      = ($alone2 - $plate2) * 1e15
let extra_c3_ff      = ($alone3 - $plate3) * 1e15

echo "load_alone_c1_ff = $&load_alone_c1_ff"
echo "load_alone_c2_ff = $&load_alone_c2_ff"
echo "load_alone_c3_ff = $&load_alone_c3_ff"
echo "load_all_c1_ff = $&load_all_c1_ff"
echo "load_all_c2_ff = $&load_all_c2_ff"
echo "load_all_c3_ff = $&load_all_c3_ff"
echo "plate_c1_ff = $&plate_c1_ff"
echo "plate_c2_ff = $&plate_c2_ff"
echo "plate_c3_ff = $&plate_c3_ff"
echo "extra_c1_ff = $&extra_c1_ff"
echo "extra_c2_ff = $&extra_c2_ff"
echo "extra_c3_ff = $&extra_c3_ff"
echo "spread_alone_pct = $&spread_alone_pct"
echo "spread_all_pct = $&spread_all_pct"
.endc

.end
