* V_r0 and V_mid level

.subckt level vdd vss vr0 vmid rep tgate

* Replica of M1 over the tail saturation voltage
xmrep rep rep sat vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ M1 current density at 1.35 uA
xrsat1 sat sat1 vss sky130_fd_pr__res_high_po w=1.41 l=50    $ 47 kOhm in all, 0.06 V at 1.35 uA over the tail's V_dsat
xrsat2 sat1 sat2 vss sky130_fd_pr__res_high_po w=1.41 l=50
xrsat3 sat2 vss vss sky130_fd_pr__res_high_po w=1.41 l=50

* Follower gate, one PMOS V_SG under the replica
xmpr vin vin rep rep sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ same device and current as xmf1, own well at its source
xmprs vin tgate vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ quarter of the tail current

* Flipped voltage follower, sinks the R_eq current
xmf1 fb vin vr0 vr0 sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ matched to xmpr, so vr0 sits at rep; own well avoids body effect
xmfs fb tgate vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ quarter of the tail current
xmf2 vr0 fb vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32    $ wider rings with the fb pole, narrower starves xmf1

* Steering reference, 0.3 V over vr0
xmms midref tgate vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ quarter of the tail current
xmmd midref midref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmmo1 vmid midref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ two copies give half the tail current
xmmo2 vmid midref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrmid1 vmid mid1 vss sky130_fd_pr__res_high_po w=1.41 l=120    $ 111 kOhm in all, 0.3 V at 2.7 uA
xrmid2 mid1 mid2 vss sky130_fd_pr__res_high_po w=1.41 l=120
xrmid3 mid2 mid3 vss sky130_fd_pr__res_high_po w=1.41 l=120
xrmid4 mid3 vr0 vss sky130_fd_pr__res_high_po w=1.41 l=120
.ends level
