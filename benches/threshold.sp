* Threshold circuit: static thresholds, one-way delays, their drift with temperature and the V_rt step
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

* Converter without its input mirror, so the steering pair carries no current
xbias vdd 0 vref sense force rptat itail iswing ilevel ireg ibuf flag bias
xcore vdd 0 ramp cap vr vrt vload vmid vlow force rptat itail iswing flag steer pa pb tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 core
xlevel vdd 0 vrt vload vmid vlow ilevel ireg gate gate level
xselect vdd 0 sense trim0 trim1 trim2 trim3 trim4 trim5 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 force tap_selector
xbuffer vdd 0 pa pb ibuf out output_buffer
cload out 0 0.2p
rsteer steer 0 1meg

* Drive the capacitor plate through 1 kOhm: a slow triangle, then ramps of I_C/C at 1, 5 and 10 uA
.param low=0.3 high=1.6 settle=7u slow=6u
.param t1={settle+2*slow} ramp1={(high-low)/0.5e6} ramp5={(high-low)/2.5e6} ramp10={(high-low)/5e6}
.param t2={t1+1u+2*ramp1+1u} t3={t2+2*ramp5+1u}
vdrive drive 0 pwl(0 {low} {settle} {low} {settle+slow} {high} {t1} {low}
+ {t1+1u} {low} {t1+1u+ramp1} {high} {t1+1u+ramp1+1u} {high} {t2} {low}
+ {t2+ramp5} {high} {t2+ramp5+0.5u} {high} {t3-0.5u} {low}
+ {t3} {low} {t3+ramp10} {high} {t3+ramp10+0.5u} {high} {t3+2*ramp10+0.5u} {low} {t3+2*ramp10+1u} {low})
rdrive drive cap 1k

.control
set num_threads=1
save v(cap) v(vr) v(vrt) v(vmid) v(pb) v(xcore.dummy) v(xcore.xthreshold.tail)
set corner = $temp
set first = 1
let runs = 0

* The corner's temperature first, then the other two of -40, 27 and 125 C
foreach temperature $temp -40 27 125
  if $first = 0
    if $temperature = $corner
      continue
    end
  end
  option temp = $temperature
  tran 0.5n 30u 0 0.5n

  * Levels of V_r below the lower and above the upper threshold
  meas tran vrhigh find v(vr) at=6.9u
  meas tran vrlow find v(vr) at=12.9u
  let swing = vrhigh - vrlow
  let mid = (vrhigh + vrlow) / 2

  * Static thresholds from the slow triangle
  meas tran tupper when v(vr)=mid fall=1 from=7u to=13u
  meas tran upper find v(cap) at=tupper
  meas tran tlower when v(vr)=mid rise=1 from=13u to=19u
  meas tran lower find v(cap) at=tlower
  let hyst = upper - lower

  * One-way delays at 5 uA, from the static threshold to V_r crossing V_mid
  meas tran up5 when v(cap)=upper rise=1 from=26.2u to=27.22u
  meas tran vrup5 when v(vr)=v(vmid) fall=1 from=26.2u to=27.22u
  meas tran down5 when v(cap)=lower fall=1 from=27.22u to=28.24u
  meas tran vrdown5 when v(vr)=v(vmid) rise=1 from=27.22u to=28.24u
  let delayup = (vrup5 - up5) * 1e9
  let delaydown = (vrdown5 - down5) * 1e9

  if $first = 1
    echo "swing_v = $&swing"
    echo "upper_v = $&upper"
    echo "lower_v = $&lower"
    echo "hyst_v = $&hyst"
    let share = 100 * (swing - hyst) / swing
    echo "overdrive_share_pct = $&share"

    * Lowest tail voltage, reached at the lower threshold
    meas tran tailmin min v(xcore.xthreshold.tail) from=7u to=19u
    echo "fold_tail_v = $&tailmin"

    * V_DS of M2 at the upper fold, where V_r has left its top by 1% of the swing, in U_T
    let leaving = vrhigh - 0.01 * swing
    meas tran tfold when v(vr)=leaving fall=1 from=7u to=13u
    meas tran foldpb find v(pb) at=tfold
    meas tran foldtail find v(xcore.xthreshold.tail) at=tfold
    let thermal = 1.380649e-23 * ($temperature + 273.15) / 1.602176634e-19
    let headroom = (foldpb - foldtail) / thermal
    echo "decision_headroom_ut = $&headroom"

    * One-way delays at 1 and 10 uA
    meas tran up1 when v(cap)=upper rise=1 from=20u to=23.6u
    meas tran vrup1 when v(vr)=v(vmid) fall=1 from=20u to=23.6u
    meas tran down1 when v(cap)=lower fall=1 from=23.6u to=26.2u
    meas tran vrdown1 when v(vr)=v(vmid) rise=1 from=23.6u to=26.2u
    meas tran up10 when v(cap)=upper rise=1 from=28.24u to=29u
    meas tran vrup10 when v(vr)=v(vmid) fall=1 from=28.24u to=29u
    meas tran down10 when v(cap)=lower fall=1 from=29u to=29.76u
    meas tran vrdown10 when v(vr)=v(vmid) rise=1 from=29u to=29.76u
    let delay = (vrup1 - up1) * 1e9
    echo "delay_up_1u_ns = $&delay"
    let delay = (vrdown1 - down1) * 1e9
    echo "delay_down_1u_ns = $&delay"
    echo "delay_up_5u_ns = $&delayup"
    echo "delay_down_5u_ns = $&delaydown"
    echo "delay_5u_ns = $&delayup"
    echo "delay_5u_ns = $&delaydown"
    let delay = (vrup10 - up10) * 1e9
    echo "delay_up_10u_ns = $&delay"
    let delay = (vrdown10 - down10) * 1e9
    echo "delay_down_10u_ns = $&delay"

    * V_rt step over the fast ramps
    meas tran vrtmax max v(vrt) from=20u to=29.76u
    meas tran vrtmin min v(vrt) from=20u to=29.76u
    let step = (vrtmax - vrtmin) * 1e3
    echo "vrt_step_mv = $&step"
  end

  * Keep V_HYST and the 5 uA delays of each temperature
  if $temperature = -40
    set hystCold = "$&hyst"
    set upCold = "$&delayup"
    set downCold = "$&delaydown"
  end
  if $temperature = 27
    set hystRoom = "$&hyst"
    set upRoom = "$&delayup"
    set downRoom = "$&delaydown"
  end
  if $temperature = 125
    set hystHot = "$&hyst"
    set upHot = "$&delayup"
    set downHot = "$&delaydown"
  end

  * Current of each off switch at 125 C, share of the swing current
  if $temperature = 125
    meas tran vrtop find v(vrt) at=6.9u
    meas tran dummytop find v(xcore.dummy) at=6.9u
    meas tran vrtbottom find v(vrt) at=12.9u
    let leak = 100 * (vrtop - vrhigh) / (vrtop - dummytop + vrtop - vrhigh)
    echo "switch_leakage_pct = $&leak"
    meas tran dummybottom find v(xcore.dummy) at=12.9u
    let leak = 100 * (vrtbottom - dummybottom) / (vrtbottom - dummybottom + vrtbottom - vrlow)
    echo "switch_leakage_pct = $&leak"
  end
  set first = 0
  let runs = runs + 1
end

* Drift of V_HYST and of the 5 uA delays at -40 and 125 C against 27 C, once all three ran
if runs < 3
  echo "threshold: $&runs temperature run, drift not printed"
else
  let drift = 100 * ($hystCold / $hystRoom - 1)
  echo "hysteresis_drift_pct = $&drift"
  let drift = 100 * ($hystHot / $hystRoom - 1)
  echo "hysteresis_drift_pct = $&drift"
  let drift = $upCold - $upRoom
  echo "delay_drift_ns = $&drift"
  let drift = $downCold - $downRoom
  echo "delay_drift_ns = $&drift"
  let drift = $upHot - $upRoom
  echo "delay_drift_ns = $&drift"
  let drift = $downHot - $downRoom
  echo "delay_drift_ns = $&drift"
end
.endc
.end
