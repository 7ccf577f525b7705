* Converter gain at the mid trim code
.include "../cells/kavrelaxcco.spice"

* Supply and references
vsup vdd 0 pwl(0 0 1u {vdd})
vrefs vrefs 0 0.2
rref vrefs vref 1k
cref vref 0 10p

* Sensor, 100 MOhm and 2 pF at the pin
isens 0 iin dc 2u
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
save v(out) v(vdd)

* Measure eight periods at 2 uA after the start-up allowance, in a run long enough for a part 30% slow
tran 5n 16.5u
let half = 0.5 * vecmax(v(vdd))
meas tran rise2a when v(out)=half rise=1 td=6u
meas tran rise2b when v(out)=half rise=9 td=6u
let freq2 = 8 / (rise2b - rise2a)
echo "freq_2u = $&freq2"
set freq2 = "$&freq2"

* Measure eight periods at 8 uA
alter isens dc=8u
tran 2n 9u
let half = 0.5 * vecmax(v(vdd))
meas tran rise8a when v(out)=half rise=1 td=6u
meas tran rise8b when v(out)=half rise=9 td=6u
let freq8 = 8 / (rise8b - rise8a)
echo "freq_8u = $&freq8"

* Compare the 2 to 8 uA slope with 625 kHz/uA
let gain = (freq8 - $freq2) / 6e-6 / 625e9
let gain_error = (gain - 1) * 100
echo "gain_error_pct = $&gain_error"

* Take the switching delay as the extra time of each half period, from T = 2*C*V_HYST/I + 2*t_d
let delay = (8 / freq8 - 2 / $freq2) / 12 * 1e9
echo "delay_ns = $&delay"
.endc
.end
