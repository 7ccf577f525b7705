* Headroom and mirror gain against supply
.include "../cells/kavrelaxcco.spice"

* Supply and references
vsup vdd 0 {vdd}
vrefs vrefs 0 0.2
rref vrefs vref 1k
cref vref 0 10p

* Sensor at full scale
isens 0 iin dc 10u
rsens iin 0 100meg
csens iin 0 2p

* Trim bits, low five and the top one
vlow low 0 0
vtop top 0 0
rtrim0 low trim0 1k
rtrim1 low trim1 1k
rtrim2 low trim2 1k
rtrim3 low trim3 1k
rtrim4 low trim4 1k
rtrim5 top trim5 1k

* Hold the ramp under V_r0, so M2 takes the whole tail and V_r sits at its top
xbias vdd 0 vref sense force rptat itail ilevel vr0 flag bias
xcore vdd 0 ramp cap vr vr0 vmid force rptat itail flag steer pa pb tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 core
xlevel vdd 0 vr0 vmid ilevel itail fb fb level
xselect vdd 0 sense trim0 trim1 trim2 trim3 trim4 trim5 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 force tap_selector
xinput iin steer 0 input_mirror
xbuffer vdd 0 pa pb out output_buffer
cload out 0 0.2p
bhold ramp 0 v = v(vr0) - 0.1

.control
op
let corner = v(vdd)
set cornerSupply = "$&corner"
set m2Carry = 10
set tailCarry = 10
set m4Carry = 10
set steerCarry = 10
set cascodeCarry = 10

* Corner supply and the lowest supply, codes 0 and 63
foreach supply $cornerSupply 1.62
  foreach code 0 63
    let bits = $supply * $code / 63
    alter vsup dc = $supply
    alter vlow dc = $&bits
    alter vtop dc = $&bits
    op
    let m2 = v(pb) - v(xcore.xthreshold.tail)
    let tail = v(xcore.xthreshold.tail)
    let m4 = v(vdd) - v(xcore.xthreshold.d4)
    let cascode = v(xcore.xthreshold.d4) - v(vr)
    let steerNow = v(steer)
    echo "point vdd=$supply code=$code m2_vds=$&m2 tail_vds=$&tail m4_vsd=$&m4 cascode_vsd=$&cascode steer=$&steerNow"
    let least = (m2 + $m2Carry - abs(m2 - $m2Carry)) / 2
    set m2Carry = "$&least"
    let least = (tail + $tailCarry - abs(tail - $tailCarry)) / 2
    set tailCarry = "$&least"
    let least = (m4 + $m4Carry - abs(m4 - $m4Carry)) / 2
    set m4Carry = "$&least"
    let least = (steerNow + $steerCarry - abs(steerNow - $steerCarry)) / 2
    set steerCarry = "$&least"
    let least = (cascode + $cascodeCarry - abs(cascode - $cascodeCarry)) / 2
    set cascodeCarry = "$&least"
  end
end
echo "m2_vds_v = $m2Carry"
echo "tail_vds_v = $tailCarry"
echo "m4_vsd_v = $m4Carry"
echo "steer_v = $steerCarry"
echo "m4_cascode_vsd_v = $cascodeCarry"

* V_r swing at code 32 from 1.62 to 1.98 V
alter vlow dc = 0
alter vsup dc = 1.62
alter vtop dc = 1.62
op
let swingLow = v(vr) - v(vr0)
set swingLowCarry = "$&swingLow"
alter vsup dc = 1.98
alter vtop dc = 1.98
op
let swingHigh = v(vr) - v(vr0)
let shift = 100 * (swingHigh / $swingLowCarry - 1)
echo "swing_supply_pct = $&shift"

* V_r above V_r0 at code 32 and the corner supply, for the mismatch samples
alter vsup dc = $cornerSupply
alter vtop dc = $cornerSupply
op
let swing = v(vr) - v(vr0)
echo "swing_v = $&swing"
.endc
.end
