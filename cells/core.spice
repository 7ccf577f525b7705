* Converter core

.include "threshold.spice"
.include "steering.spice"
.include "resistor_array.spice"

.subckt core vdd vss ramp cap vr vrt vload vmid vlow force rptat itail iswing flag steer pa pb
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17
+ tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33
+ tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49
+ tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62
xthreshold vdd vss ramp vr vload dummy itail iswing fgate pa pb threshold
xsteering vdd vss ramp cap vr vmid vlow steer flag steering
xarray vss force vr vrt vload dummy pa pb iswing fgate rptat ramp cap
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17
+ tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33
+ tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49
+ tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 resistor_array

* Timing capacitor, 2 pF in four plates
xcap1 cap vss sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81
xcap2 cap vss sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81
xcap3 cap vss sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81
xcap4 cap vss sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81
.ends core
