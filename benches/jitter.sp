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
xbias vdd 0 vref sense force rptat itail iswing ilevel ireg ibuf flag bias
xcore vdd 0 ramp cap vr vrt vload vmid vlow force rptat itail iswing flag steer pa pb tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 core
xlevel vdd 0 vrt vload vmid vlow ilevel ireg gate gate level
xselect vdd 0 sense trim0 trim1 trim2 trim3 trim4 trim5 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 force tap_selector
xinput iin steer 0 input_mirror
xbuffer vdd 0 pa pb ibuf out output_buffer
cload out 0 0.2p
bhold ramp 0 v = v(vlow) - 0.2

.control
op
let level = v(vr)
echo "vr_high_v = $&level"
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
