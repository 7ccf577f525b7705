* V_r0 follower loop gain and output impedance
.include "../cells/kavrelaxcco.spice"

* Supply and references
vsup vdd 0 {vdd}
vrefs vrefs 0 0.2
rref vrefs vref 1k
cref vref 0 10p

* Sensor at 10 uA
isens 0 iin dc 10u
rsens iin 0 100meg
csens iin 0 2p

* Code 32
rtrim0 0 trim0 1k
rtrim1 0 trim1 1k
rtrim2 0 trim2 1k
rtrim3 0 trim3 1k
rtrim4 0 trim4 1k
rtrim5 vdd trim5 1k

* Top level with the follower loop opened at the shunt gate
xbias vdd 0 vref sense force rptat itail ilevel vr0 flag bias
xcore vdd 0 ramp cap vr vr0 vmid force rptat itail flag steer pa pb tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 core
xlevel vdd 0 vr0 vmid ilevel itail fbo fbi level
xselect vdd 0 sense trim0 trim1 trim2 trim3 trim4 trim5 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 force tap_selector
xinput iin steer 0 input_mirror
xbuffer vdd 0 pa pb out output_buffer
cload out 0 0.2p

* Hold the capacitor below vr0 (R_eq current on) or above the top of V_r (off)
bhold ramp 0 v = v(vr0) + {hold}
.param hold=-0.1

* Tian injection between the level shift and the shunt gate, and a probe current into vr0
vinject fbo fbi dc 0 ac 1
iinject 0 fbo dc 0 ac 0
iprobe 0 vr0 dc 0 ac 0

.control
let state = 0
while state < 2
  if state = 1
    alterparam hold=1.0
    reset
    set name = off
  else
    set name = on
  end

  * Inject the voltage, then the current
  alter @vinject[acmag] = 1
  alter @iinject[acmag] = 0
  alter @iprobe[acmag] = 0
  op
  let level = v(vr0)
  echo "vr0_{$name}_v = $&level"
  ac dec 40 1k 10g
  set first = $curplot
  alter @vinject[acmag] = 0
  alter @iinject[acmag] = 1
  ac dec 40 1k 10g

  * Combine the two runs
  let vx1 = {$first}.v(fbo)
  let ix1 = {$first}.i(vinject)
  let vx2 = v(fbo)
  let ix2 = i(vinject)
  let loopgain = -1 / (1 - 1 / (2 * (ix1 * vx2 - vx1 * ix2) + vx1 + ix2))
  let gaindb = db(loopgain)
  let phasedeg = cph(loopgain) * 180 / pi
  meas ac unity when gaindb=0
  meas ac phase find phasedeg at=unity
  let margin = 180 + phase
  echo "unity_{$name}_hz = $&unity"
  echo "phase_margin_deg = $&margin"

  * Output impedance with the loop closed
  alter @iinject[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 40 1k 100meg
  let impedance = mag(v(vr0))
  meas ac lowimpedance find impedance at=1e3
  meas ac highimpedance max impedance
  echo "zout_low_ohm = $&lowimpedance"
  echo "zout_ohm = $&highimpedance"
  let state = state + 1
end
.endc
.end
