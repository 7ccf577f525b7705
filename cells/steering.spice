* Charge-steering pair

.subckt steering vdd vss ramp cap vr vmid vlow steer flag

* Steering pair, fully switched by 0.3 V either side of vmid
xm5 ramp vmid steer vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ discharges the capacitor with I_C, wide enough for the input mirror's room at 10 uA
xm6 chg vr steer vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ matched to M5

* Charge mirror
xm7 chg chg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32     $ low V_SG leaves M6 headroom, 2 um long so the supply moves the copy little and the duty stays near 50%
xm8 ramp chg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32    $ charges the capacitor with I_C

* Precharge to the lower threshold while the bias starts
xmpre cap flag vlow vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum size for low leakage onto cap
.ends steering
