* kavrelaxcco current-to-frequency converter

.include "bias.spice"
.include "core.spice"
.include "level.spice"
.include "tap_selector.spice"
.include "input_mirror.spice"
.include "output_buffer.spice"

.subckt kavrelaxcco vdd vss iin vref trim0 trim1 trim2 trim3 trim4 trim5 out
xbias vdd vss vref sense force rptat itail iswing ilevel ireg ibuf flag bias
xcore vdd vss ramp cap vr vrt vload vmid vlow force rptat itail iswing flag steer pa pb
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17
+ tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33
+ tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49
+ tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 core

* The regulator's gate node leaves the level block in two halves, joined here, so a testbench can break that loop
xlevel vdd vss vrt vload vmid vlow ilevel ireg gate gate level
xselect vdd vss sense trim0 trim1 trim2 trim3 trim4 trim5
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17
+ tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33
+ tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49
+ tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 force tap_selector
xinput iin steer vss input_mirror
xbuffer vdd vss pa pb ibuf out output_buffer
.ends kavrelaxcco
