loop filter zero and C2 pole
* ==============================================================================
* loop_filter.sp    zero and C2 pole of the loop filter impedance
* ==============================================================================

* ------------------------------------------------------------------------------
* Filter under test
* ------------------------------------------------------------------------------

xdut vctrl 0 loop_filter
vin  vctrl 0 dc 0 ac 1

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

* For R in series with C1, and C2 across both, the real part of Z falls to
* half its low-frequency value exactly at the C2 pole, 1 / (2 pi R C1 C2 /
* (C1 + C2)), and the real part of Y over omega squared exactly at the zero,
* 1 / (2 pi R C1). Both are read on falling curves, so a filter without one
* of its corners gives no crossing and the run fails. The low-frequency
* values are read at 10 kHz, where the zero moves them by 0.02 %, because at
* 1 kHz the real part of Y is so small beside its imaginary part that the
* solver's rounding shows. ctotal_pf is C1 + C2 from the admittance there.

.control
set num_threads=1
ac dec 100 1e4 1e10
let y     = -i(vin)
let zreal = real(1 / y)
let gnorm = real(y) / (2 * pi * frequency) ^ 2
let cimag = imag(y) / (2 * pi * frequency)
meas ac zreal_low find zreal at=1e4
meas ac gnorm_low find gnorm at=1e4
meas ac ctotal find cimag at=1e4
let zreal_half = zreal_low / 2
let gnorm_half = gnorm_low / 2
meas ac pole_hz when zreal=zreal_half fall=1
meas ac zero_hz when gnorm=gnorm_half fall=1

let zero_mhz   = zero_hz / 1e6
let pole_mhz   = pole_hz / 1e6
let ctotal_pf  = ctotal * 1e12
echo "zero_mhz = $&zero_mhz"
echo "pole_mhz = $&pole_mhz"
echo "ctotal_pf = $&ctotal_pf"
.endc

.end
