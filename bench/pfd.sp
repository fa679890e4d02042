pfd reset overlap, dead zone and gain
* ==============================================================================
* pfd.sp    reset overlap, dead zone and mean UP minus DN over phase error
* ==============================================================================

* ------------------------------------------------------------------------------
* Cell and bench elements
* ------------------------------------------------------------------------------

.param error = 0
.param load = 40f
.param supply = {vdd}

xdut vdd 0 ref fb up dn pfd

vdd vdd 0 {vdd}

* Ideal 40 MHz edges. FB rises with REF at 3 ns, which resets the flip-flops
* from whatever state the operating point left, and then by the phase error
* after REF at 28 ns.
vref ref 0 pulse(0 {supply} 3n 20p 20p 12.48n 25n)
vfb  fb  0 pwl(0 0 3n 0 3.02n {supply} 15.5n {supply} 15.52n 0
+ {28n + error} 0 {28.02n + error} {supply})

* Charge pump switch gates and the lock window inputs. In the readout each
* output charges 40 fF from outside the PFD, its extracted wiring through the
* pump and the lock window with the gates it reaches, measured on the
* readout's rc netlist (Readout blocks, section 5.2).
cup up 0 {load}
cdn dn 0 {load}

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

* Every run lasts 31.5 ns and measures the second REF edge at 28 ns, from
* 25.5 ns on. Both
* outputs are low outside 25.5 to 31.5 ns for every error of the sweep,
* so that window holds the whole charge of a period. The error is FB minus
* REF, so a late FB gives a positive UP minus DN. The sweep runs with a
* maximum step of 20 ps and the dead zone grid with 10 ps. At ff_cold a 1 ps
* error moved UP minus DN by +1.94 and -0.16 ps with 20 ps, and by +1.13
* and -1.11 ps with 10 ps, against +1.10 and -1.10 ps with 5 ps.
*
* overlap_ns is the time UP and DN are both above half the supply at zero
* error, from the later rise to the earlier fall. reset_ns is the low time
* of RESET_B.
*
* updn_ns is the integral of (UP - DN) / VDD over the window, the charge of
* an ideal pump in units of Icp. The sweep holds nine errors from -2 to
* +2 ns, denser near zero, where the NAND input that arrives last changes. The gain is the least-squares slope of updn_ns against the error,
* which an ideal pump of 6 uA turns into uA/rad, and nonlinearity_ps is the
* largest distance of a point from that line.
*
* The dead zone is the smallest step of the grid from which, at that step
* and at every larger one, of both signs, the change of updn_ns from a zero
* error run of the same step has the sign of the error and at least half
* its size. When the largest step fails, no dead zone is printed.

.control
set num_threads=1
let sweep_points = 9
let sweep_ns = vector(9)
let sweep_ns[0] = -2
let sweep_ns[1] = -1
let sweep_ns[2] = -0.5
let sweep_ns[3] = -0.1
let sweep_ns[4] = 0
let sweep_ns[5] = 0.1
let sweep_ns[6] = 0.5
let sweep_ns[7] = 1
let sweep_ns[8] = 2
let sweep_updn = vector(9)
let grid_points = 5
let grid_ps = vector(5)
let grid_zero = 0
let grid_ps[0] = 1
let grid_ps[1] = 3
let grid_ps[2] = 5
let grid_ps[3] = 7
let grid_ps[4] = 10
let late_updn = vector(5)
let early_updn = vector(5)
let index = 0
let level = 0
let overlap_ns = 0
let up_width_ns = 0
let dn_width_ns = 0
let reset_ns = 0

* sweep over +-2 ns, with the edges of the zero error run
while index < sweep_points
    let value = sweep_ns[index] * 1e-9
    alterparam error = $&value
    reset
    tran 1p 31.5n 0 20p
    let level = v(vdd)[0]
    meas tran up_area integ v(up) from=25.5n to=31.5n
    meas tran dn_area integ v(dn) from=25.5n to=31.5n
    let sweep_updn[index] = 1e9 * (up_area - dn_area) / level
    if index = 4
        let half = level / 2
        meas tran up_rise when v(up)=$&half rise=1 td=25.5n
        meas tran up_fall when v(up)=$&half fall=1 td=25.5n
        meas tran dn_rise when v(dn)=$&half rise=1 td=25.5n
        meas tran dn_fall when v(dn)=$&half fall=1 td=25.5n
        meas tran reset_fall when v(xdut.reset_b)=$&half fall=1 td=25.5n
        meas tran reset_rise when v(xdut.reset_b)=$&half rise=1 td=25.5n
        let first_fall = up_fall
        if dn_fall < first_fall
            let first_fall = dn_fall
        end
        let last_rise = up_rise
        if dn_rise > last_rise
            let last_rise = dn_rise
        end
        let overlap_ns = 1e9 * (first_fall - last_rise)
        let up_width_ns = 1e9 * (up_fall - up_rise)
        let dn_width_ns = 1e9 * (dn_fall - dn_rise)
        let reset_ns = 1e9 * (reset_rise - reset_fall)
    end
    let index = index + 1
end

* dead zone grid, FB late then early, from its own zero error run
alterparam error = 0
reset
tran 1p 31.5n 0 10p
meas tran up_area integ v(up) from=25.5n to=31.5n
meas tran dn_area integ v(dn) from=25.5n to=31.5n
let grid_zero = 1e9 * (up_area - dn_area) / level
let index = 0
while index < grid_points
    let value = grid_ps[index] * 1e-12
    alterparam error = $&value
    reset
    tran 1p 31.5n 0 10p
    meas tran up_area integ v(up) from=25.5n to=31.5n
    meas tran dn_area integ v(dn) from=25.5n to=31.5n
    let late_updn[index] = 1e9 * (up_area - dn_area) / level
    let value = -grid_ps[index] * 1e-12
    alterparam error = $&value
    reset
    tran 1p 31.5n 0 10p
    meas tran up_area integ v(up) from=25.5n to=31.5n
    meas tran dn_area integ v(dn) from=25.5n to=31.5n
    let early_updn[index] = 1e9 * (up_area - dn_area) / level
    let index = index + 1
end

* least-squares line over the sweep
let mean_error = mean(sweep_ns)
let mean_updn = mean(sweep_updn)
let slope = mean((sweep_ns - mean_error) * (sweep_updn - mean_updn)) / mean((sweep_ns - mean_error) * (sweep_ns - mean_error))
let line = mean_updn + slope * (sweep_ns - mean_error)
let nonlinearity_ps = 1000 * vecmax(abs(sweep_updn - line))
let gain_ratio = slope
let gain_ua_per_rad = 6 * slope / (2 * pi)
let ideal_ua_per_rad = 6 / (2 * pi)

* dead zone, scanned down from the largest step
let late_change = 1000 * (late_updn - grid_zero)
let early_change = 1000 * (early_updn - grid_zero)
let dead_zone_ps = 0
let index = grid_points - 1
while index >= 0
    if late_change[index] < 0.5 * grid_ps[index]
        break
    end
    if early_change[index] > -0.5 * grid_ps[index]
        break
    end
    let dead_zone_ps = grid_ps[index]
    let index = index - 1
end

let updn_m2_ns = sweep_updn[0]
let updn_m1_ns = sweep_updn[1]
let updn_0_ns = sweep_updn[4]
let updn_p1_ns = sweep_updn[7]
let updn_p2_ns = sweep_updn[8]
let change_late_1ps = late_change[0]
let change_early_1ps = early_change[0]

echo "overlap_ns = $&overlap_ns"
echo "up_width_ns = $&up_width_ns"
echo "dn_width_ns = $&dn_width_ns"
echo "reset_ns = $&reset_ns"
echo "updn_m2_ns = $&updn_m2_ns"
echo "updn_m1_ns = $&updn_m1_ns"
echo "updn_0_ns = $&updn_0_ns"
echo "updn_p1_ns = $&updn_p1_ns"
echo "updn_p2_ns = $&updn_p2_ns"
echo "gain_ratio = $&gain_ratio"
echo "gain_ua_per_rad = $&gain_ua_per_rad"
echo "ideal_ua_per_rad = $&ideal_ua_per_rad"
echo "nonlinearity_ps = $&nonlinearity_ps"
echo "change_late_1ps = $&change_late_1ps"
echo "change_early_1ps = $&change_early_1ps"
if dead_zone_ps > 0
    echo "dead_zone_ps = $&dead_zone_ps"
end
.endc

.end
