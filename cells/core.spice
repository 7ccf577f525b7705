* Converter core

.include "threshold.spice"
.include "level.spice"
.include "steering.spice"
.include "resistor_array.spice"
.include "tap_selector.spice"

.subckt core vdd vss cap vr vr0 sense force rptat itail ilevel flag steer pa pb trim0 trim1 trim2 trim3 trim4 trim5 fbo fbi
xthreshold vdd vss cap vr itail pa pb threshold

* The follower's feedback node leaves the core in two halves, which the top level joins, so a testbench can break that loop
xlevel vdd vss vr0 vmid ilevel itail fbo fbi level
xsteering vdd vss cap vr vmid vr0 steer flag steering
xarray vss force vr vr0 rptat tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34
+ tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53
+ tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 resistor_array
xselect vdd vss sense trim0 trim1 trim2 trim3 trim4 trim5 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10
+ tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29
+ tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48
+ tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 force tap_selector

* Timing capacitor, 2 pF in four plates
xcap1 cap vss sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81
xcap2 cap vss sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81
xcap3 cap vss sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81
xcap4 cap vss sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81

* Estimated wire loads until the core is drawn
cwirevr vr vss 15f
cwirecap cap vss 20f
cwirepb pb vss 5f
.ends core
