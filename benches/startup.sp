* Start-up at 1 uA and input pin at 10 uA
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
save v(out) v(xdut.force) v(xdut.rptat) v(iin)

* Ramp the supply at 1 uA
tran 5n 20u
wrdata startup_1u.txt v(out) v(xdut.force) v(xdut.rptat)

* Sensor pin at 10 uA
alter isens dc=10u
tran 5n 5u
meas tran iin_peak_v max v(iin)
.endc
.end
