* V_load regulator loop gain and output impedance at vrt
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

* Top level with the regulator loop opened between gate_out and gate_in
xbias vdd 0 vref sense force rptat itail iswing ilevel ireg ibuf flag bias
xcore vdd 0 ramp cap vr vrt vload vmid vlow force rptat itail iswing flag steer pa pb tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 core
xlevel levelvdd 0 vrt levelout vmid vlow levelref levelbias fbo fbi level
xselect vdd 0 sense trim0 trim1 trim2 trim3 trim4 trim5 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 force tap_selector
xinput iin steer 0 input_mirror
xbuffer vdd 0 pa pb ibuf out output_buffer
cload out 0 0.2p

* Meters on the level block's supply, output and feeds
vmsupply vdd levelvdd 0
vmload levelout vload 0
vmref ilevel levelref 0
vmbias ireg levelbias 0

* Hold the ramp above the upper threshold (swing current in R_eq) or below the lower one (in R_d)
* The hold is a source rather than a parameter, so the second operating point starts from the first
* without a reset. A fresh one at ss_cold can settle with the bias block half started.
vhold hold 0 dc 0.2
bhold ramp 0 v = v(vrt) + v(hold)

* Tian injection between gate_out and gate_in, and a probe current into vrt
vinject fbo fbi dc 0 ac 1
iinject 0 fbo dc 0 ac 0
iprobe 0 vrt dc 0 ac 0

.control
set num_threads=1
let state = 0
while state < 2
  if state = 1
    alter vhold dc = -0.7
    set name = rd
  else
    set name = req
  end

  * Operating point of the regulator
  alter @vinject[acmag] = 1
  alter @iinject[acmag] = 0
  alter @iprobe[acmag] = 0
  op
  let headroom = v(vdd) - v(vload)
  echo "pass_vsd_{$name}_v = $&headroom"
  let error = (v(vrt) - v(ilevel)) * 1e3
  echo "static_error_{$name}_mv = $&error"
  let level = v(vrt)
  echo "vrt_{$name}_v = $&level"
  let level = v(fbo)
  echo "gate_{$name}_v = $&level"
  let own = (i(vmsupply) - i(vmload) + i(vmref) + i(vmbias)) * 1e6
  echo "level_supply_{$name}_ua = $&own"
  let load = i(vmload) * 1e6
  echo "pass_current_{$name}_ua = $&load"

  * Skip the figures of a state whose operating point has not settled on the reference
  if abs(error) > 100
    echo "regulator off its reference in state $name, no figures"
  else
    * Loop gain from the voltage and the current injection
    ac dec 40 1k 10g
    set first = $curplot
    alter @vinject[acmag] = 0
    alter @iinject[acmag] = 1
    ac dec 40 1k 10g
    let vx1 = {$first}.v(fbo)
    let ix1 = {$first}.i(vinject)
    let vx2 = v(fbo)
    let ix2 = i(vinject)
    let loopgain = -1 / (1 - 1 / (2 * (ix1 * vx2 - vx1 * ix2) + vx1 + ix2))
    let gaindb = db(loopgain)
    let phasedeg = ph(loopgain) * 180 / pi
    meas ac dcgain find gaindb at=1e3
    meas ac unity when gaindb=0
    meas ac phase find phasedeg at=unity
    if phase > 0
      let phase = phase - 360
    end
    let margin = 180 + phase
    echo "loop_gain_1k_{$name}_db = $&dcgain"
    echo "unity_{$name}_hz = $&unity"
    echo "phase_margin_deg = $&margin"

    * Output impedance at vrt with the loop closed
    alter @iinject[acmag] = 0
    alter @iprobe[acmag] = 1
    ac dec 40 1k 100meg
    let impedance = mag(v(vrt))
    meas ac lowimpedance find impedance at=1e3
    meas ac highimpedance max impedance
    let atpeak = impedance ge 0.9999 * highimpedance
    let peakfrequency = vecmax(atpeak * real(frequency))
    echo "zout_low_ohm = $&lowimpedance"
    echo "zout_ohm = $&highimpedance"
    echo "zout_peak_{$name}_hz = $&peakfrequency"
  end
  let state = state + 1
end
.endc
.end
