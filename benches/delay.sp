* One-way delay of the threshold circuit with the steering pair loaded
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

* Thresholds of the threshold bench, timing capacitance, and at 1, 5 and 10 uA the plate slopes I/C
* (charging and discharging) and the turning levels that the converter reaches
.param upper=1.0343 lower=0.7671 cap=2.242p
.param su1=0.4588e6 sd1=0.4397e6 top1=1.0375 bottom1=0.7569
.param su5=2.2470e6 sd5=2.1877e6 top5=1.0440 bottom5=0.7450
.param su10=4.4567e6 sd10=4.2069e6 top10=1.0446 bottom10=0.7414

* Each segment holds the plate below both thresholds, then drives it up, down and up between the turning levels
.param low={lower-0.15}
.param s1=6u s5={s1+1.6u+(top1-low)/su1+(top1-bottom1)/sd1+(top1-bottom1)/su1}
.param s10={s5+1.6u+(top5-low)/su5+(top5-bottom5)/sd5+(top5-bottom5)/su5}
.param e10={s10+1.6u+(top10-low)/su10+(top10-bottom10)/sd10+(top10-bottom10)/su10}

* Sensor at 1, 5 and 10 uA
isens 0 iin pwl(0 1u {s5} 1u {s5+10n} 5u {s10} 5u {s10+10n} 10u)
rsens iin 0 100meg
csens iin 0 2p

vhold cap 0 pwl(0 {low}
+ {s1+1u} {low} {s1+1u+(top1-low)/su1} {top1} {s1+1u+(top1-low)/su1+(top1-bottom1)/sd1} {bottom1}
+ {s1+1u+(top1-low)/su1+(top1-bottom1)/sd1+(top1-bottom1)/su1} {top1} {s5-0.1u} {top1} {s5} {low}
+ {s5+1u} {low} {s5+1u+(top5-low)/su5} {top5} {s5+1u+(top5-low)/su5+(top5-bottom5)/sd5} {bottom5}
+ {s5+1u+(top5-low)/su5+(top5-bottom5)/sd5+(top5-bottom5)/su5} {top5} {s10-0.1u} {top5} {s10} {low}
+ {s10+1u} {low} {s10+1u+(top10-low)/su10} {top10} {s10+1u+(top10-low)/su10+(top10-bottom10)/sd10} {bottom10}
+ {s10+1u+(top10-low)/su10+(top10-bottom10)/sd10+(top10-bottom10)/su10} {top10} {e10} {top10})

* Reference levels and times for the measures
vupper nupper 0 {upper}
vlower nlower 0 {lower}
vcap ncap 0 {cap*1e12}
vs1 ns1 0 {s1}
vs5 ns5 0 {s5}
vs10 ns10 0 {s10}
vsu1 nsu1 0 {su1*1e-6}
vsu5 nsu5 0 {su5*1e-6}
vsu10 nsu10 0 {su10*1e-6}
vsd1 nsd1 0 {sd1*1e-6}
vsd5 nsd5 0 {sd5*1e-6}
vsd10 nsd10 0 {sd10*1e-6}

.control
set num_threads=1
save i(vhold) v(ramp) v(cap) v(nupper) v(nlower) v(ncap) v(ns1) v(ns5) v(ns10)
+ v(nsu1) v(nsu5) v(nsu10) v(nsd1) v(nsd5) v(nsd10)
tran 0.5n 16u 0 1n
meas tran upper find v(nupper) at=1u
meas tran lower find v(nlower) at=1u
meas tran picofarad find v(ncap) at=1u
let capacitance = picofarad * 1e-12

* Fit an ideal switch that moves the same charge from just before each threshold to the next one.
* Its time after the sensed ramp crosses the threshold is the one-way delay, and its current over the
* second half of that span is the capacitor current of the new state.

* 1 uA
meas tran start find v(ns1) at=1u
meas tran rising find v(nsu1) at=1u
meas tran falling find v(nsd1) at=1u
let rising = rising * 1e6
let falling = falling * 1e6
meas tran crossup when v(ramp)=$&upper rise=1 from=$&start
meas tran crossdown when v(ramp)=$&lower fall=1 from=$&crossup
meas tran crossnext when v(ramp)=$&upper rise=1 from=$&crossdown

let before = crossup - 30n
let after = crossup - 10n
let finish = crossdown - 5n
let half = (crossup + crossdown) / 2
meas tran first avg i(vhold) from=$&before to=$&after
meas tran late avg i(vhold) from=$&half to=$&finish
meas tran charge integ i(vhold) from=$&before to=$&finish
meas tran vstart find v(cap) at=$&before
meas tran vfinish find v(cap) at=$&finish
let first = first + capacitance * rising
let late = late - capacitance * falling
let charge = charge + capacitance * (vfinish - vstart)
let delay = ((charge + first * before - late * finish) / (first - late) - crossup) * 1e9
echo "delay_up_1u_ns = $&delay"
let ratio = -late / 1e-6
echo "ratio_down_1u = $&ratio"

let before = crossdown - 30n
let after = crossdown - 10n
let finish = crossnext - 5n
let half = (crossdown + crossnext) / 2
meas tran first avg i(vhold) from=$&before to=$&after
meas tran late avg i(vhold) from=$&half to=$&finish
meas tran charge integ i(vhold) from=$&before to=$&finish
meas tran vstart find v(cap) at=$&before
meas tran vfinish find v(cap) at=$&finish
let first = first - capacitance * falling
let late = late + capacitance * rising
let charge = charge + capacitance * (vfinish - vstart)
let delay = ((charge + first * before - late * finish) / (first - late) - crossdown) * 1e9
echo "delay_down_1u_ns = $&delay"
let ratio = late / 1e-6
echo "ratio_up_1u = $&ratio"

* 5 uA
meas tran start find v(ns5) at=1u
meas tran rising find v(nsu5) at=1u
meas tran falling find v(nsd5) at=1u
let rising = rising * 1e6
let falling = falling * 1e6
meas tran crossup when v(ramp)=$&upper rise=1 from=$&start
meas tran crossdown when v(ramp)=$&lower fall=1 from=$&crossup
meas tran crossnext when v(ramp)=$&upper rise=1 from=$&crossdown

let before = crossup - 30n
let after = crossup - 10n
let finish = crossdown - 5n
let half = (crossup + crossdown) / 2
meas tran first avg i(vhold) from=$&before to=$&after
meas tran late avg i(vhold) from=$&half to=$&finish
meas tran charge integ i(vhold) from=$&before to=$&finish
meas tran vstart find v(cap) at=$&before
meas tran vfinish find v(cap) at=$&finish
let first = first + capacitance * rising
let late = late - capacitance * falling
let charge = charge + capacitance * (vfinish - vstart)
let delay = ((charge + first * before - late * finish) / (first - late) - crossup) * 1e9
echo "delay_up_5u_ns = $&delay"
let ratio = -late / 5e-6
echo "ratio_down_5u = $&ratio"

let before = crossdown - 30n
let after = crossdown - 10n
let finish = crossnext - 5n
let half = (crossdown + crossnext) / 2
meas tran first avg i(vhold) from=$&before to=$&after
meas tran late avg i(vhold) from=$&half to=$&finish
meas tran charge integ i(vhold) from=$&before to=$&finish
meas tran vstart find v(cap) at=$&before
meas tran vfinish find v(cap) at=$&finish
let first = first - capacitance * falling
let late = late + capacitance * rising
let charge = charge + capacitance * (vfinish - vstart)
let delay = ((charge + first * before - late * finish) / (first - late) - crossdown) * 1e9
echo "delay_down_5u_ns = $&delay"
let ratio = late / 5e-6
echo "ratio_up_5u = $&ratio"

* 10 uA
meas tran start find v(ns10) at=1u
meas tran rising find v(nsu10) at=1u
meas tran falling find v(nsd10) at=1u
let rising = rising * 1e6
let falling = falling * 1e6
meas tran crossup when v(ramp)=$&upper rise=1 from=$&start
meas tran crossdown when v(ramp)=$&lower fall=1 from=$&crossup
meas tran crossnext when v(ramp)=$&upper rise=1 from=$&crossdown

let before = crossup - 30n
let after = crossup - 10n
let finish = crossdown - 5n
let half = (crossup + crossdown) / 2
meas tran first avg i(vhold) from=$&before to=$&after
meas tran late avg i(vhold) from=$&half to=$&finish
meas tran charge integ i(vhold) from=$&before to=$&finish
meas tran vstart find v(cap) at=$&before
meas tran vfinish find v(cap) at=$&finish
let first = first + capacitance * rising
let late = late - capacitance * falling
let charge = charge + capacitance * (vfinish - vstart)
let delay = ((charge + first * before - late * finish) / (first - late) - crossup) * 1e9
echo "delay_up_10u_ns = $&delay"
let ratio = -late / 10e-6
echo "ratio_down_10u = $&ratio"

let before = crossdown - 30n
let after = crossdown - 10n
let finish = crossnext - 5n
let half = (crossdown + crossnext) / 2
meas tran first avg i(vhold) from=$&before to=$&after
meas tran late avg i(vhold) from=$&half to=$&finish
meas tran charge integ i(vhold) from=$&before to=$&finish
meas tran vstart find v(cap) at=$&before
meas tran vfinish find v(cap) at=$&finish
let first = first - capacitance * falling
let late = late + capacitance * rising
let charge = charge + capacitance * (vfinish - vstart)
let delay = ((charge + first * before - late * finish) / (first - late) - crossdown) * 1e9
echo "delay_down_10u_ns = $&delay"
let ratio = late / 10e-6
echo "ratio_up_10u = $&ratio"
.endc
.end
