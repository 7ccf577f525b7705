* Restart at 1 uA after a short power-off
.include "../cells/kavrelaxcco.spice"

* Supply: up at 1 us, off at 8 us for 1 us, up again at 10.2 us, off at 23.2 us for 10 us, up again at 34.4 us
.param tfall1=8u toff1=1u trun=13u toff2=10u
vsup vdd 0 pwl(0 0 1u {vdd} {tfall1} {vdd} {tfall1+0.2u} 0 {tfall1+0.2u+toff1} 0 {tfall1+1.2u+toff1} {vdd}
+ {tfall1+1.2u+toff1+trun} {vdd} {tfall1+1.4u+toff1+trun} 0 {tfall1+1.4u+toff1+trun+toff2} 0
+ {tfall1+2.4u+toff1+trun+toff2} {vdd})

* Reference and trim pins follow the supply
vrefs vrefs 0 pwl(0 0 1u 0.2 {tfall1} 0.2 {tfall1+0.2u} 0 {tfall1+0.2u+toff1} 0 {tfall1+1.2u+toff1} 0.2
+ {tfall1+1.2u+toff1+trun} 0.2 {tfall1+1.4u+toff1+trun} 0 {tfall1+1.4u+toff1+trun+toff2} 0
+ {tfall1+2.4u+toff1+trun+toff2} 0.2)
rref vrefs vref 1k
cref vref 0 10p

* Sensor, 100 MOhm and 2 pF at the pin
isens 0 iin dc 1u
rsens iin 0 100meg
csens iin 0 2p

* Code 32
rtrim0 0 trim0 1k
rtrim1 0 trim1 1k
rtrim2 0 trim2 1k
rtrim3 0 trim3 1k
rtrim4 0 trim4 1k
rtrim5 vdd trim5 1k

xdut vdd 0 iin vref trim0 trim1 trim2 trim3 trim4 trim5 out kavrelaxcco
cload out 0 0.2p

.control
save v(out) v(xdut.xbias.sd)

* Run both power-offs in one transient
tran 5n 47.4u
wrdata restart_1u.txt v(out) v(xdut.xbias.sd)
.endc
.end
