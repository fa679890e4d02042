charge pump UP and DN mirror pair at the pump current
* ==============================================================================
* mirror_pair.sp    UP and DN mirror currents and static phase offset
* ==============================================================================

.param iin = 6u

* ------------------------------------------------------------------------------
* Mirrors under test
* ------------------------------------------------------------------------------

vsupply vdd 0 {vdd}
vctrl   ctrl 0 0.85
vdn     ctrl dn 0
vup     ctrl up 0

irefn vdd inn {iin}
irefp inp 0   {iin}

* Cascode gates come from diodes of about a quarter of one side's W/L at the
* same current, standing in for the charge pump's bias branch.
ibiasn vdd vcn {iin}
xbiasn vcn vcn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4
ibiasp vcp 0 {iin}
xbiasp vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2

xdn inn dn vcn 0   gavel_current_mirror_n_w4_l8_r1_cl1
xup inp up vcp vdd gavel_current_mirror_p_w8_l8_r1_cl1

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

* VCTRL is swept from 0.5 V to 1.2 V, inside the charge pump's compliance
* at 1.71 V. The error figures are the largest |I / Iin - 1| of each mirror
* there, the offsets are signed at 0.85 V, and updn_pct is the signed
* (Iup - Idn) / Iin of largest magnitude. spo_ps is that mismatch times the
* reset overlap of the PFD, during which both currents flow.

.control
set num_threads=1
dc vctrl 0.5 1.2 0.01

* reference current of the deck and reset overlap of the PFD
let iref    = @irefn[dc]
let overlap = 0.7e-9

let idn  = i(vdn)
let iup  = -i(vup)
let dn   = idn / iref - 1
let up   = iup / iref - 1
let updn = (iup - idn) / iref

let dn_error_pct  = 100 * vecmax(abs(dn))
let up_error_pct  = 100 * vecmax(abs(up))
let dn_offset_pct = 100 * dn[35]
let up_offset_pct = 100 * up[35]

let high = vecmax(updn)
let low  = vecmin(updn)
let pick = high ge -low
let updn_pct = 100 * (pick * high + (1 - pick) * low)
let spo_ps   = updn_pct / 100 * overlap * 1e12

echo "dn_error_pct = $&dn_error_pct"
echo "up_error_pct = $&up_error_pct"
echo "dn_offset_pct = $&dn_offset_pct"
echo "up_offset_pct = $&up_offset_pct"
echo "updn_pct = $&updn_pct"
echo "spo_ps = $&spo_ps"
.endc

.end
