* Bias loop gain at trim codes 0 and 63
.include "../cells/kavrelaxcco.spice"

* Supply and references
vsup vdd 0 {vdd}
vrefs vrefs 0 0.2
rref vrefs vref 1k
cref vref 0 10p

* Sensor
isens 0 iin dc 5u
rsens iin 0 100meg
csens iin 0 2p

* Trim bits, code 0 first
vbits bits 0 0
rtrim0 bits trim0 1k
rtrim1 bits trim1 1k
rtrim2 bits trim2 1k
rtrim3 bits trim3 1k
rtrim4 bits trim4 1k
rtrim5 bits trim5 1k

* Top level with the sense line opened for Tian's two injections
xbias vdd 0 vref senseamp force rptat itail iswing ilevel ireg ibuf flag bias
xcore vdd 0 ramp cap vr vrt vload vmid vlow force rptat itail iswing flag steer pa pb tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 core
xlevel vdd 0 vrt vload vmid vlow ilevel ireg gate gate level
xselect vdd 0 sensetap trim0 trim1 trim2 trim3 trim4 trim5 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 force tap_selector
xinput iin steer 0 input_mirror
xbuffer vdd 0 pa pb ibuf out output_buffer
cload out 0 0.2p

* Hold the capacitor plate 0.3 V above vr with the switch on, so the converter has one operating point
bhold cap 0 v = v(vr) + 0.3
vinject sensetap senseamp dc 0 ac 1
iinject 0 sensetap dc 0 ac 0

.control
save v(sensetap) v(vdd) i(vinject)

* Code 0
op
let supplyNow = v(vdd)
set supply = "$&supplyNow"
ac dec 20 10 1g
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac dec 20 10 1g
let vx1 = ac1.v(sensetap)
let ix1 = ac1.i(vinject)
let vx2 = ac2.v(sensetap)
let ix2 = ac2.i(vinject)
let loopgain = -1 / (1 - 1 / (2 * (ix1 * vx2 - vx1 * ix2) + vx1 + ix2))
let gaindb = db(loopgain)
let phasedeg = cph(loopgain) * 180 / pi
meas ac unity0 when gaindb=0
meas ac phase0 find phasedeg at=unity0
let margin = 180 + phase0
echo "unity_hz = $&unity0"
echo "phase_margin_deg = $&margin"

* Code 63
alter vbits dc = $supply
alter @vinject[acmag] = 1
alter @iinject[acmag] = 0
op
ac dec 20 10 1g
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac dec 20 10 1g
let vx1 = ac3.v(sensetap)
let ix1 = ac3.i(vinject)
let vx2 = ac4.v(sensetap)
let ix2 = ac4.i(vinject)
let loopgain = -1 / (1 - 1 / (2 * (ix1 * vx2 - vx1 * ix2) + vx1 + ix2))
let gaindb = db(loopgain)
let phasedeg = cph(loopgain) * 180 / pi
meas ac unity63 when gaindb=0
meas ac phase63 find phasedeg at=unity63
let margin = 180 + phase63
echo "unity_hz = $&unity63"
echo "phase_margin_deg = $&margin"
.endc
.end
