charge pump current, compliance, mismatch and supply current
* ==============================================================================
* charge_pump.sp    pump current, VCTRL compliance and supply current
* ==============================================================================

* ------------------------------------------------------------------------------
* Pump under test
* ------------------------------------------------------------------------------

* Logic levels follow the supply, each chosen by a 0 or 1 selector
vsupply vdd    0 {vdd}
ven     enable 0 1
vup     upset  0 0
vdn     dnset  0 0
ben     en 0 v = v(vdd) * v(enable)
bup     up 0 v = v(vdd) * v(upset)
bdn     dn 0 v = v(vdd) * v(dnset)
vctrl   ctrl 0 0.85
vmeas   ctrl out 0

xpump vdd 0 up dn en out charge_pump

* The kit's mismatch switch, 1 in a mismatch sample
vsampled sampled 0 {MC_MM_SWITCH}

.options itl1=400 itl2=200

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

* VCTRL is swept from 0.05 V to 1.65 V in 20 mV steps, once with UP alone
* asserted and once with DN alone. Each current is compared with its own
* value at 0.85 V. compliance_low_v is the lowest grid point from which every
* point up to 0.85 V keeps both currents within 1 % of those values, and
* compliance_high_v the highest such point above 0.85 V. icp_ua is the mean
* of the two currents at 0.85 V, updn_pct their signed difference over that
* mean, and spo_ps that difference times the 0.7 ns reset overlap of the PFD.
* dummy_mv is the largest |V(dummy) - VCTRL| from 0.5 V to 1.1 V in 50 mV
* steps with UP and DN low. The supply currents are taken at 0.85 V with UP
* and DN low.
*
* A mismatch sample runs the 0.85 V point alone and prints the current
* figures only, because no sampled row uses the sweeps.

.control
set num_threads=1
op
let sampled = v(sampled)

if sampled gt 0.5

  alter vup dc = 1
  op
  let iup_ua = -1e6 * vmeas#branch
  alter vup dc = 0
  alter vdn dc = 1
  op
  let idn_ua = 1e6 * vmeas#branch
  let iup_ua = op2.iup_ua

else

  * With one switch alone on, the buffer cannot carry the other mirror's
  * current and the dummy node runs to a rail, where the default gmin left
  * most sweep points to gmin stepping. 1e-10 S moves a 6 uA current by
  * under 1e-4 %, and is taken back before the disabled supply current.
  option gmin=1e-10

  * UP alone, then DN alone
  alter vup dc = 1
  dc vctrl 0.05 1.65 0.02
  let iup = -vmeas#branch
  alter vup dc = 0
  alter vdn dc = 1
  dc vctrl 0.05 1.65 0.02
  let idn = vmeas#branch
  let iup = dc1.iup

  let middle = 40
  let limit  = 0.01
  let up0 = iup[middle]
  let dn0 = idn[middle]
  let good = (abs(iup / up0 - 1) le limit) & (abs(idn / dn0 - 1) le limit)

  let low = middle
  while low gt 0
    if good[low - 1] eq 0
      break
    end
    let low = low - 1
  end
  let high = middle
  let last = length(good) - 1
  while high lt last
    if good[high + 1] eq 0
      break
    end
    let high = high + 1
  end

  let compliance_low_v  = v(ctrl)[low]
  let compliance_high_v = v(ctrl)[high]
  let iup_ua = 1e6 * up0
  let idn_ua = 1e6 * dn0
  echo "compliance_low_v = $&compliance_low_v"
  echo "compliance_high_v = $&compliance_high_v"

  * dummy node with both switches on it
  alter vdn dc = 0
  dc vctrl 0.5 1.1 0.05
  let dummy_mv = 1000 * vecmax(abs(v(xpump.dummy) - v(ctrl)))
  echo "dummy_mv = $&dummy_mv"

  * supply current, enabled and disabled
  op
  let idd_on_ua = -1e6 * vsupply#branch
  echo "idd_on_ua = $&idd_on_ua"
  option gmin=1e-12
  alter ven dc = 0
  op
  let idd_off_na = -1e9 * vsupply#branch
  echo "idd_off_na = $&idd_off_na"
  let iup_ua = dc2.iup_ua
  let idn_ua = dc2.idn_ua

end

let overlap  = 0.7e-9
let icp_ua   = (iup_ua + idn_ua) / 2
let updn_pct = 100 * (iup_ua - idn_ua) / icp_ua
let spo_ps   = updn_pct / 100 * overlap * 1e12
echo "icp_ua = $&icp_ua"
echo "iup_ua = $&iup_ua"
echo "idn_ua = $&idn_ua"
echo "updn_pct = $&updn_pct"
echo "spo_ps = $&spo_ps"
.endc

.end
