* Headroom of the threshold stack and supply rejection of the swing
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

* Bias block on its own supply branch, so its current can be read
vbias vdd vddbias dc 0
xbias vddbias 0 vref sense force rptat itail iswing ilevel ireg ibuf flag bias
xcore vdd 0 ramp cap vr vrt vload vmid vlow force rptat itail iswing flag steer pa pb tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 core
xlevel vdd 0 vrt vload vmid vlow ilevel ireg gate gate level
xselect vdd 0 sense trim0 trim1 trim2 trim3 trim4 trim5 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 force tap_selector
xinput iin steer 0 input_mirror
xbuffer vdd 0 pa pb ibuf out output_buffer
cload out 0 0.2p

* Hold the capacitor plate a fixed step from vr, so the pair sees a fixed input and the loop has
* one operating point. A step of 0.1 V is just past the lower threshold with the switch nearly on,
* zero is the middle of a crossing, and -0.1 V is just short of the upper threshold with the switch
* nearly off. The swing is taken at 0.3 V, where the switch is whole. The plate takes I_C from
* the steering pair through R_s.
vstep step 0 0.1
bhold cap 0 v = v(vr) + v(step)

.control
op
let corner = v(vdd)
set cornerSupply = "$&corner"
set tailCarry = 10
set steerCarry = 10
set foldCarry = 10
set cascodeCarry = 10
set passCarry = 10

* Corner supply and the lowest supply, codes 0 and 63, both thresholds and the crossing
foreach supply $cornerSupply 1.62
  foreach code 0 63
    foreach step 0.1 0 -0.1
      let bits = $supply * $code / 63
      alter vsup dc = $supply
      alter vlow dc = $&bits
      alter vtop dc = $&bits
      alter vstep dc = $step
      op
      let tail = v(xcore.xthreshold.tail)
      let steerNow = v(steer)
      let fold = v(xcore.xthreshold.fy)
      let cascode = v(xcore.xthreshold.sw) - v(xcore.xthreshold.fy)
      let pass = v(vdd) - v(vload)
      let swingNow = v(vrt) - v(vr)
      echo "point vdd=$supply code=$code step=$step tail=$&tail steer=$&steerNow fy=$&fold sw-fy=$&cascode vdd-vload=$&pass vrt-vr=$&swingNow"
      let least = (tail + $tailCarry - abs(tail - $tailCarry)) / 2
      set tailCarry = "$&least"
      let least = (steerNow + $steerCarry - abs(steerNow - $steerCarry)) / 2
      set steerCarry = "$&least"
      let least = (fold + $foldCarry - abs(fold - $foldCarry)) / 2
      set foldCarry = "$&least"
      let least = (cascode + $cascodeCarry - abs(cascode - $cascodeCarry)) / 2
      set cascodeCarry = "$&least"
      let least = (pass + $passCarry - abs(pass - $passCarry)) / 2
      set passCarry = "$&least"
    end
  end
end
echo "tail_vds_v = $tailCarry"
echo "steer_v = $steerCarry"
echo "fold_vds_v = $foldCarry"
echo "fold_cascode_vds_v = $cascodeCarry"
echo "pass_vsd_v = $passCarry"

* Swing I_sw R_eq at code 32 from 1.62 to 1.98 V, switch on
alter vstep dc = 0.3
alter vlow dc = 0
alter vsup dc = 1.62
alter vtop dc = 1.62
op
let swingLow = v(vrt) - v(vr)
set swingLowCarry = "$&swingLow"
alter vsup dc = 1.98
alter vtop dc = 1.98
op
let swingHigh = v(vrt) - v(vr)
let shift = 100 * (swingHigh / $swingLowCarry - 1)
echo "swing_supply_pct = $&shift"

* Swing at code 32 and the corner supply, for the mismatch samples, and the bias block's supply current
alter vsup dc = $cornerSupply
alter vtop dc = $cornerSupply
op
let swing = v(vrt) - v(vr)
let biasCurrent = 1e6 * i(vbias)
echo "swing_v = $&swing"
echo "bias_supply_ua = $&biasCurrent"
.endc
.end
