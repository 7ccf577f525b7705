* Trim law of the bias loop
.include "../cells/kavrelaxcco.spice"

* Supply and references
vsup vdd 0 {vdd}
vrefs vrefs 0 0.2
rref vrefs vref 1k
cref vref 0 10p

* Sensor
isens 0 iin dc 5u
rsens iin 0 100meg

* Trim bits, set by the loop below
vbit0 bit0 0 0
vbit1 bit1 0 0
vbit2 bit2 0 0
vbit3 bit3 0 0
vbit4 bit4 0 0
vbit5 bit5 0 0
rtrim0 bit0 trim0 1k
rtrim1 bit1 trim1 1k
rtrim2 bit2 trim2 1k
rtrim3 bit3 trim3 1k
rtrim4 bit4 trim4 1k
rtrim5 bit5 trim5 1k

* Top level with the capacitor plate held 0.3 V above vr (switch on). The trim law is the DC
* current of the bias loop, and a running converter has no stable operating point: ngspice
* then falls back to a transient operating point, a snapshot taken at an arbitrary phase.
xbias vdd 0 vref sense force rptat itail iswing ilevel ireg ibuf flag bias
xcore vdd 0 ramp cap vr vrt vload vmid vlow force rptat itail iswing flag steer pa pb tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 core
xlevel vdd 0 vrt vload vmid vlow ilevel ireg gate gate level
xselect vdd 0 sense trim0 trim1 trim2 trim3 trim4 trim5 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 force tap_selector
xinput iin steer 0 input_mirror
xbuffer vdd 0 pa pb ibuf out output_buffer
cload out 0 0.2p
bhold cap 0 v = v(vr) + 0.3

.control
op
let supplyNow = v(vdd)
set supply = "$&supplyNow"

* Step through every code
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  let level0 = (floor($code / 1) - 2 * floor($code / 2)) * $supply
  alter vbit0 dc = $&level0
  let level1 = (floor($code / 2) - 2 * floor($code / 4)) * $supply
  alter vbit1 dc = $&level1
  let level2 = (floor($code / 4) - 2 * floor($code / 8)) * $supply
  alter vbit2 dc = $&level2
  let level3 = (floor($code / 8) - 2 * floor($code / 16)) * $supply
  alter vbit3 dc = $&level3
  let level4 = (floor($code / 16) - 2 * floor($code / 32)) * $supply
  alter vbit4 dc = $&level4
  let level5 = (floor($code / 32) - 2 * floor($code / 64)) * $supply
  alter vbit5 dc = $&level5
  op
  let force = v(force)
  let sense = v(sense)
  echo "force_$code = $&force"
  echo "sense_$code = $&sense"
end
.endc
.end
