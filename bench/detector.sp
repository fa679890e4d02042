detector transfer over the sense sweep
* ==============================================================================
* detector.sp    sense and span intervals of the detector over the sweep
* ==============================================================================

* ------------------------------------------------------------------------------
* Cell and bench elements
* ------------------------------------------------------------------------------

.param cs = 48.75f
.param cpin = 50f
.param selftest = 0
.param supply = {vdd}

xdut vdd 0 vco sense test fb rep_lo rep_hi detector

vdd  vdd  0 {vdd}
vtest test 0 {selftest * supply}

* Ideal VCO edge at 40 MHz, rising at 0 and falling at 12.5 ns
vvco vco 0 pulse(0 {vdd} 0 10p 10p 12.49n 25n)

* MEMS capacitor and pin parasitic on SENSE
cmems sense 0 {cs}
cpin  sense 0 {cpin}

* PFD and lock window inputs on every output
cfb    fb     0 10f
crepl  rep_lo 0 10f
creph  rep_hi 0 10f

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

* Every run lasts three periods. Outputs rise on the falling VCO edges, and
* rises 2 and 3 are averaged, so the first cycle after the operating point
* is left out. A maximum step of 20 ps gave the intervals of a 5 ps step
* within 0.05 ps. dt_sense is FB minus REP_LO, dt_span REP_HI minus REP_LO,
* both signed, in ps. The reading uses the two-point calibration at the
* ends of the sweep. The settling run puts 100 fF on the pin at 81.25 fF and
* takes the residue of SENSE just before the two VCO edges of the last
* period, in time constants, -ln(residue / VDD), from the worse of the two.

.control
set num_threads=1
let points = 11
let cs_ff = 48.75 + 3.25 * vector(11)
let dt_sense = vector(11)
let dt_span = vector(11)
let idd = vector(11)
let test_sense = vector(2)
let test_span = vector(2)

let index = 0
while index < points
    let value = cs_ff[index] * 1e-15
    alterparam cs = $&value
    reset
    tran 2p 75n 0 20p
    let half = v(vdd)[0] / 2
    meas tran fb2 when v(fb)=$&half rise=2
    meas tran fb3 when v(fb)=$&half rise=3
    meas tran lo2 when v(rep_lo)=$&half rise=2
    meas tran lo3 when v(rep_lo)=$&half rise=3
    meas tran hi2 when v(rep_hi)=$&half rise=2
    meas tran hi3 when v(rep_hi)=$&half rise=3
    meas tran current avg i(vdd) from=25n to=75n
    let dt_sense[index] = 1e12 * ((fb2 - lo2) + (fb3 - lo3)) / 2
    let dt_span[index] = 1e12 * ((hi2 - lo2) + (hi3 - lo3)) / 2
    let idd[index] = -1e6 * current
    let index = index + 1
end

* Self-test step at 65 fF
let value = 65e-15
alterparam cs = $&value
alterparam selftest = 1
reset
tran 2p 75n 0 20p
let half = v(vdd)[0] / 2
meas tran fb2 when v(fb)=$&half rise=2
meas tran fb3 when v(fb)=$&half rise=3
meas tran lo2 when v(rep_lo)=$&half rise=2
meas tran lo3 when v(rep_lo)=$&half rise=3
meas tran hi2 when v(rep_hi)=$&half rise=2
meas tran hi3 when v(rep_hi)=$&half rise=3
let test_sense[0] = 1e12 * ((fb2 - lo2) + (fb3 - lo3)) / 2
let test_span[0] = 1e12 * ((hi2 - lo2) + (hi3 - lo3)) / 2

* Settling at the largest load
let value = 81.25e-15
alterparam cs = $&value
alterparam selftest = 0
alterparam cpin = 100e-15
reset
tran 2p 75n 0 20p
let level = v(vdd)[0]
meas tran high find v(sense) at=49.99n
meas tran low find v(sense) at=62.49n
let residue = abs(level - high)
if abs(low) > residue
    let residue = abs(low)
end
let settle_tau = -ln(residue / level)

* Ratio, reading and nonlinearity
let ratio = dt_sense / dt_span
let gain = 32.5 / (ratio[10] - ratio[0])
let reading = 48.75 + (ratio - ratio[0]) * gain
let error = reading - cs_ff
let nonlinearity_ff = vecmax(abs(error))
let test_reading = 48.75 + (test_sense[0] / test_span[0] - ratio[0]) * gain
let selftest_ff = test_reading - reading[5]
let slope_ps_per_ff = (dt_sense[10] - dt_sense[0]) / 32.5
let span_ps = mean(dt_span)
let idd_ua = mean(idd)

let dt_sense_48p75_ps = dt_sense[0]
let dt_sense_65_ps = dt_sense[5]
let dt_sense_81p25_ps = dt_sense[10]
let dt_span_48p75_ps = dt_span[0]
let dt_span_65_ps = dt_span[5]
let dt_span_81p25_ps = dt_span[10]
let ratio_48p75 = ratio[0]
let ratio_81p25 = ratio[10]

echo "dt_sense_48p75_ps = $&dt_sense_48p75_ps"
echo "dt_sense_65_ps = $&dt_sense_65_ps"
echo "dt_sense_81p25_ps = $&dt_sense_81p25_ps"
echo "dt_span_48p75_ps = $&dt_span_48p75_ps"
echo "dt_span_65_ps = $&dt_span_65_ps"
echo "dt_span_81p25_ps = $&dt_span_81p25_ps"
echo "ratio_48p75 = $&ratio_48p75"
echo "ratio_81p25 = $&ratio_81p25"
echo "span_ps = $&span_ps"
echo "slope_ps_per_ff = $&slope_ps_per_ff"
echo "nonlinearity_ff = $&nonlinearity_ff"
echo "selftest_ff = $&selftest_ff"
echo "settle_tau = $&settle_tau"
echo "idd_ua = $&idd_ua"
.endc

.end
