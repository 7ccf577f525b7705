* Period jitter estimate at 10 uA from the threshold noise
.include "../cells/kavrelaxcco.spice"

* Supply and references
vsup vdd 0 {vdd}
vrefs vrefs 0 0.2
rref vrefs vref 1k
cref vref 0 10p

* Sensor at full scale
isens 0 iin dc 10u ac 1
rsens iin 0 100meg
csens iin 0 2p

* Code 32
rtrim0 0 trim0 1k
rtrim1 0 trim1 1k
rtrim2 0 trim2 1k
rtrim3 0 trim3 1k
rtrim4 0 trim4 1k
rtrim5 vdd trim5 1k

* Hold the ramp below the lower threshold, so V_r rests high as it does while charging
xbias vdd 0 vref sense force rptat itail ilevel vr0 flag bias
xcore vdd 0 cap vr vr0 sense force rptat itail ilevel flag steer pa pb trim0 trim1 trim2 trim3 trim4 trim5 fb fb core
xinput iin steer 0 input_mirror
xbuffer vdd 0 pa pb out output_buffer
cload out 0 0.2p
vhold cap 0 0.7

.control
op
let swing = v(vr) - v(vr0)
echo "vr_swing_v = $&swing"
* Start at 1 MHz, since slower noise moves the frequency rather than single periods
noise v(vr) isens dec 20 1meg 10g
* ngspice integrates noise to volts rms unless sqrnoise is set
setplot noise2
let vnoise = onoise_total
echo "vr_noise_v = $&vnoise"

* Refer through the ramp slope, two independent crossings a period
let slope = 10e-6 / 2e-12
let period = 1 / (625e9 * 10e-6)
let jitter = sqrt(2) * vnoise / slope / period * 1e6
echo "period_jitter_ppm = $&jitter"
.endc
.end
