Lock window width and MISS capture
* ==============================================================================
* lock_window.sp    window width for lead and lag, MISS at every REF edge
* ==============================================================================

* ------------------------------------------------------------------------------
* Cell and bench elements
* ------------------------------------------------------------------------------

xdut vdd 0 up dn ref miss lock_window

vdd  vdd  0 {vdd}
cmiss miss 0 5f

* Ideal PFD pulses and REF at 40 MHz. REF rises at 10 ns, UP with it and DN
* with FB, and both fall together 0.7 ns after the later one, the PFD's
* reset overlap.
vref ref 0 pulse(0 {vdd} 10n 50p 50p 12.45n 25n)
vup  up  0 pulse(0 {vdd} 10n 50p 50p 0.7n 25n)
vdn  dn  0 pulse(0 {vdd} 10n 50p 50p 0.7n 25n)

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

* A cycle counts as flagged when MISS is above half the supply at the REF
* rising edge one period after it. Each trial holds one error at 10 ns and
* none after it, and reads MISS at 35 ns. window_lag_ps (FB late) and
* window_lead_ps (FB early) are the smallest error that flags, found by
* bisection between 0 and 512 ps to 1 ps. Neither is printed unless 0
* stays quiet and 512 ps flags.
*
* miss_capture holds a steady 2 ns lag over ten cycles, stuck_capture UP
* rising at 10 ns and never falling, then DN the same, over four. Each is 1
* only when MISS is high at every REF rising edge after the first.
*
* Every run starts with reset, so no state of a run carries into the next.

.control
set num_threads=1
save miss vdd

let supply = @vdd[dc]
let side = 0
let step = 0
let low = 0
let high = 0
let error = 0
let late = 0
let up_width = 0
let dn_width = 0
let dn_delay = 0
let flagged = 0
let valid = 0
let window = 0
let edge = 0
let held = 0
let probe_time = 0

* lag first, then lead
while side < 2
  let low = 0
  let high = 512p
  let valid = 1
  let step = 0
  while step < 11
    if step = 0
      let error = 0
    end
    if step = 1
      let error = high
    end
    if step > 1
      let error = (low + high) / 2
    end
    if side = 1
      let error = -error
    end
    let late = error
    if late < 0
      let late = 0
    end
    let up_width = 0.7n + late
    let dn_width = 0.7n + late - error
    let dn_delay = 10n + error
    reset
    alter @vup[pulse] = [ 0 $&supply 10n 50p 50p $&up_width 1 ]
    alter @vdn[pulse] = [ 0 $&supply $&dn_delay 50p 50p $&dn_width 1 ]
    tran 25p 36n
    meas tran miss_level find v(miss) at=35.025n
    meas tran supply_level find v(vdd) at=35.025n
    let flagged = 0
    if miss_level > supply_level / 2
      let flagged = 1
    end
    destroy all
    if step = 0
      if flagged = 1
        let valid = 0
      end
    end
    if step = 1
      if flagged = 0
        let valid = 0
      end
    end
    if step > 1
      if flagged = 1
        let high = abs(error)
      else
        let low = abs(error)
      end
    end
    let step = step + 1
  end
  let window = (low + high) / 2 * 1e12
  if valid = 1
    if side = 0
      echo "window_lag_ps = $&window"
    else
      echo "window_lead_ps = $&window"
    end
  end
  let side = side + 1
end

* steady 2 ns lag
reset
alter @vup[pulse] = [ 0 $&supply 10n 50p 50p 2.7n 25n ]
alter @vdn[pulse] = [ 0 $&supply 12n 50p 50p 0.7n 25n ]
tran 25p 236n
let held = 1
let edge = 1
while edge < 10
  let probe_time = 10.025n + edge * 25n
  meas tran miss_level find v(miss) at=$&probe_time
  meas tran supply_level find v(vdd) at=$&probe_time
  if miss_level < supply_level / 2
    let held = 0
  end
  let edge = edge + 1
end
destroy all
echo "miss_capture = $&held"

* UP stuck high, then DN stuck high
let held = 1
let side = 0
while side < 2
  reset
  if side = 0
    alter @vup[pulse] = [ 0 $&supply 10n 50p 50p 1 2 ]
    alter @vdn[pulse] = [ 0 0 10n 50p 50p 1n 25n ]
  else
    alter @vup[pulse] = [ 0 0 10n 50p 50p 1n 25n ]
    alter @vdn[pulse] = [ 0 $&supply 10n 50p 50p 1 2 ]
  end
  tran 25p 86n
  let edge = 1
  while edge < 4
    let probe_time = 10.025n + edge * 25n
    meas tran miss_level find v(miss) at=$&probe_time
    meas tran supply_level find v(vdd) at=$&probe_time
    if miss_level < supply_level / 2
      let held = 0
    end
    let edge = edge + 1
  end
  destroy all
  let side = side + 1
end
echo "stuck_capture = $&held"
.endc

.end
