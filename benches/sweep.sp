* Linearity, duty cycle and supply current
.include "../cells/kavrelaxcco.spice"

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
save v(out) v(vdd) i(vsup)

* Run 1 uA with its duty cycle, each run long enough for nine periods of a part 30% slow after the start-up allowance
tran 5n 27u
let half = 0.5 * vecmax(v(vdd))
meas tran start1 when v(out)=half rise=1 td=6u
meas tran stop1 when v(out)=half rise=9 td=6u
let freq = 8 / (stop1 - start1)
echo "freq_1u = $&freq"
meas tran fall1 when v(out)=half fall=1 td=$&start1
meas tran next1 when v(out)=half rise=2 td=6u
let duty = (fall1 - start1) / (next1 - start1) * 100
echo "duty_pct = $&duty"

* Run the middle currents
alter isens dc=3.25u
tran 5n 12.5u
let half = 0.5 * vecmax(v(vdd))
meas tran start3 when v(out)=half rise=1 td=6u
meas tran stop3 when v(out)=half rise=9 td=6u
let freq = 8 / (stop3 - start3)
echo "freq_3u25 = $&freq"

alter isens dc=5.5u
tran 2n 10u
let half = 0.5 * vecmax(v(vdd))
meas tran start5 when v(out)=half rise=1 td=6u
meas tran stop5 when v(out)=half rise=9 td=6u
let freq = 8 / (stop5 - start5)
echo "freq_5u5 = $&freq"

alter isens dc=7.75u
tran 2n 9u
let half = 0.5 * vecmax(v(vdd))
meas tran start7 when v(out)=half rise=1 td=6u
meas tran stop7 when v(out)=half rise=9 td=6u
let freq = 8 / (stop7 - start7)
echo "freq_7u75 = $&freq"

* Run 10 uA with its duty cycle and supply current
alter isens dc=10u
tran 2n 8.5u
let half = 0.5 * vecmax(v(vdd))
meas tran start10 when v(out)=half rise=1 td=6u
meas tran fall10 when v(out)=half fall=1 td=$&start10
meas tran next10 when v(out)=half rise=2 td=6u
meas tran stop10 when v(out)=half rise=9 td=6u
let freq = 8 / (stop10 - start10)
echo "freq_10u = $&freq"
let duty = (fall10 - start10) / (next10 - start10) * 100
echo "duty_pct = $&duty"
meas tran supply avg i(vsup) from=start10 to=stop10
let supply_ua = (-supply - 10e-6) * 1e6
echo "supply_ua = $&supply_ua"
.endc
.end
