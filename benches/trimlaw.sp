* Trim law of the bias loop
.include "../cells/kavrelaxcco.spice"

* Supply and references
vsup vdd 0 {vdd}
vrefs vrefs 0 0.2
rref vrefs vref 1k
cref vref 0 10p

* Sensor, off: the trim law is the DC current of the bias loop, and with a sensor current
* the converter has no stable operating point, so at ss, -40 C and nominal passives ngspice
* fell back to a transient operating point, a snapshot of the running converter
isens 0 iin dc 0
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

xdut vdd 0 iin vref trim0 trim1 trim2 trim3 trim4 trim5 out kavrelaxcco
cload out 0 0.2p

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
  let force = v(xdut.force)
  let sense = v(xdut.sense)
  echo "force_$code = $&force"
  echo "sense_$code = $&sense"
end
.endc
.end
