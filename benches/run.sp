* Frequency against current at tt
.include "header.spice"
.include "../../cells/kavrelaxcco.spice"

* Supply and references
vsup vdd 0 pwl(0 0 1u {vdd})
vrefs vrefs 0 0.2
rref vrefs vref 1k
cref vref 0 10p

* Sensor, 100 MOhm and 2 pF at the pin
isens 0 iin dc 1u
rsens iin 0 100meg
csens iin 0 2p

* Code 32
vhigh high 0 pwl(0 0 1u {vdd})
rtrim0 0 trim0 1k
rtrim1 0 trim1 1k
rtrim2 0 trim2 1k
rtrim3 0 trim3 1k
rtrim4 0 trim4 1k
rtrim5 high trim5 1k

xdut vdd 0 iin vref trim0 trim1 trim2 trim3 trim4 trim5 out kavrelaxcco
cload out 0 0.2p

.control
set num_threads=1
save v(out) v(vdd)

* Step the sensor current, eight periods each after start-up
foreach current 1 2 4 6 8 10
  let ival = $current * 1e-6
  alter isens dc = $&ival
  let stop = 5e-6 + 12 / (625e9 * $current * 1e-6)
  tran 5n $&stop
  let half = 0.5 * vecmax(v(vdd))
  meas tran edgea when v(out)=half rise=1 td=5u
  meas tran edgeb when v(out)=half rise=9 td=5u
  let freq = 8 / (edgeb - edgea)
  let ideal = 625e9 * ival
  let error = (freq / ideal - 1) * 100
  echo "current_ua = $current freq_hz = $&freq ideal_hz = $&ideal error_pct = $&error"
end
.endc
.end
