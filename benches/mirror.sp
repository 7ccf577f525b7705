* Capacitor current of the input mirror through the steering pair, R_s and the timing capacitance
.include "../cells/kavrelaxcco.spice"

* Supply and references
vsup vdd 0 pwl(0 0 1u {vdd})
vrefs vrefs 0 0.2
rref vrefs vref 1k
cref vref 0 10p

* Code 32
vhigh high 0 pwl(0 0 1u {vdd})
rtrim0 0 trim0 1k
rtrim1 0 trim1 1k
rtrim2 0 trim2 1k
rtrim3 0 trim3 1k
rtrim4 0 trim4 1k
rtrim5 high trim5 1k

* Converter with the capacitor plate held by a source
xbias vdd 0 vref sense force rptat itail iswing ilevel ireg ibuf flag bias
xcore vdd 0 ramp cap vr vrt vload vmid vlow force rptat itail iswing flag steer pa pb tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 core
xlevel vdd 0 vrt vload vmid vlow ilevel ireg gate gate level
xselect vdd 0 sense trim0 trim1 trim2 trim3 trim4 trim5 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 force tap_selector
xinput iin steer 0 input_mirror
xbuffer vdd 0 pa pb ibuf out output_buffer
cload out 0 0.2p

* Sensor at 1, 5 and 10 uA, 6.1 us each, the first after a 6 us start
isens 0 iin pwl(0 1u 12.1u 1u 12.11u 5u 18.2u 5u 18.21u 10u)
rsens iin 0 100meg
csens iin 0 2p

* Hold the plate at the centre of the thresholds, after a swing below both and after one above both.
* At 5 uA a 1 V/us triangle of 0.1 V below the centre follows the first hold, so that the state current
* cancels out of C. It stays below the centre because the sensed ramp runs I*R_s above the plate.
.param centre=0.90 low=0.62 high=1.18
.param a=6u b=12.1u c=18.2u
vhold cap 0 pwl(0 {low} {a+1.5u} {low} {a+1.7u} {centre} {a+3.2u} {centre} {a+3.4u} {high}
+ {a+4.4u} {high} {a+4.6u} {centre} {b} {centre} {b+0.1u} {low}
+ {b+1.5u} {low} {b+1.7u} {centre} {b+3.2u} {centre} {b+3.3u} {centre-0.1} {b+3.4u} {centre}
+ {b+3.5u} {centre-0.1} {b+3.6u} {centre} {b+3.9u} {centre} {b+4.1u} {high}
+ {b+4.6u} {high} {b+4.8u} {centre} {c} {centre} {c+0.1u} {low}
+ {c+1.5u} {low} {c+1.7u} {centre} {c+3.2u} {centre} {c+3.4u} {high}
+ {c+4.4u} {high} {c+4.6u} {centre} {c+6.1u} {centre})

.control
set num_threads=1
save i(vhold) v(ramp) v(cap) v(vr) v(iin)
tran 1n 24.3u 0 5n

* Plate current over the last 0.5 us of each hold, and the drop across R_s at 5 uA
meas tran up1 avg i(vhold) from=8.7u to=9.2u
meas tran down1 avg i(vhold) from=11.6u to=12.1u
meas tran up5 avg i(vhold) from=14.8u to=15.3u
meas tran down5 avg i(vhold) from=17.7u to=18.2u
meas tran dvup5_ramp avg v(ramp) from=14.8u to=15.3u
meas tran dvup5_cap avg v(cap) from=14.8u to=15.3u
meas tran dvdown5_ramp avg v(ramp) from=17.7u to=18.2u
meas tran dvdown5_cap avg v(cap) from=17.7u to=18.2u
meas tran up10 avg i(vhold) from=20.9u to=21.4u
meas tran down10 avg i(vhold) from=23.8u to=24.3u

* The steering pair must have switched between the two holds
meas tran vrup5 avg v(vr) from=14.8u to=15.3u
meas tran vrdown5 avg v(vr) from=17.7u to=18.2u
let vr_step = vrup5 - vrdown5
echo "vr_step_v = $&vr_step"

let ratio = up1 / 1e-6
echo "ratio_up_1u = $&ratio"
let ratio = -down1 / 1e-6
echo "ratio_down_1u = $&ratio"
let ratio = up5 / 5e-6
echo "ratio_up_5u = $&ratio"
let ratio = -down5 / 5e-6
echo "ratio_down_5u = $&ratio"
let ratio = up10 / 10e-6
echo "ratio_up_10u = $&ratio"
let ratio = -down10 / 10e-6
echo "ratio_down_10u = $&ratio"
let rs = ((dvup5_ramp - dvup5_cap) - (dvdown5_ramp - dvdown5_cap)) / (up5 - down5)
echo "r_s_ohm = $&rs"

* Timing capacitance from the triangle, without the 0.2 ns corners of R_s and the ramp node
meas tran rising avg i(vhold) from=15.41u to=15.49u
meas tran falling avg i(vhold) from=15.51u to=15.59u
let capacitance = (falling - rising) / 2e6 * 1e12
echo "cap_pf = $&capacitance"

* The state must hold through the triangle
meas tran upafter5 avg i(vhold) from=15.75u to=16.0u
let change = (upafter5 / up5 - 1) * 100
echo "state_change_pct = $&change"

* Input pin voltage while charging
meas tran vin1 avg v(iin) from=8.7u to=9.2u
meas tran vin5 avg v(iin) from=14.8u to=15.3u
meas tran vin10 avg v(iin) from=20.9u to=21.4u
echo "vin_1u_v = $&vin1"
echo "vin_5u_v = $&vin5"
echo "vin_10u_v = $&vin10"
.endc
.end
