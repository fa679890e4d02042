VCO frequency over the control range
* ==============================================================================
* vco.sp    VCO frequency at the compliance limits and its gain
* ==============================================================================

* ------------------------------------------------------------------------------
* VCO under test
* ------------------------------------------------------------------------------

vsupply vdd 0 {vdd}
venable en  0 {vdd}
vctrl   ctrl 0 0.5
cload   out 0 10f

xdut vdd 0 ctrl en out vco

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

* VCTRL is held at five points from 0.5 V to 1.1 V, the compliance limits
* that the charge pump rows hold at 1.71 V. Each run starts from zero node
* voltages, which kicks the ring, and the period is taken over four periods
* of VCO_OUT after 0.4 us, so 8 MHz is the lowest it reads. kvco_mhz_per_v
* is the slope of the segment that holds 40 MHz, and lock_vctrl_v is VCTRL
* at 40 MHz on that segment, so neither is printed when 40 MHz lies outside
* the range.

.control
set num_threads=1
let volts = vector(5)
let freqs = vector(5)
let volts[0] = 0.5
let volts[1] = 0.65
let volts[2] = 0.8
let volts[3] = 0.95
let volts[4] = 1.1

let index = 0
while index < 5
  let level = volts[index]
  alter vctrl dc = $&level
  tran 50p 0.9u uic
  meas tran edge_first when v(out)=0.9 rise=1 td=0.4u
  meas tran edge_last when v(out)=0.9 rise=5 td=0.4u
  let freqs[index] = 4 / (edge_last - edge_first)
  if index = 4
    meas tran supply avg i(vsupply) from=0.4u to=0.9u
  end
  let index = index + 1
end

let fmin_mhz = freqs[0] / 1e6
let fmax_mhz = freqs[4] / 1e6
let vco_idd_ua = -supply * 1e6
echo "fmin_mhz = $&fmin_mhz"
echo "fmax_mhz = $&fmax_mhz"
echo "vco_idd_ua = $&vco_idd_ua"

let index = 0
while index < 4
  let low  = freqs[index]
  let high = freqs[index + 1]
  if low <= 40e6
    if high > 40e6
      let kvco_mhz_per_v = (high - low) / (volts[index + 1] - volts[index]) / 1e6
      let lock_vctrl_v   = volts[index] + (40e6 - low) / (high - low) * (volts[index + 1] - volts[index])
      echo "kvco_mhz_per_v = $&kvco_mhz_per_v"
      echo "lock_vctrl_v = $&lock_vctrl_v"
    end
  end
  let index = index + 1
end
.endc

.end
