* V_r0 and V_mid level

.subckt level vdd vss vr0 vmid rep tgate fbo fbi

* Replica of M1 over the tail saturation voltage
xmrep1 rep rep vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ three units share ilevel plus the xmcr current, M1 density at 1.35 uA each
xmrep2 rep rep vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrep3 rep rep vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Common-gate bias, one xmc V_GS over the replica
xmcr cgbias cgbias rep vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ unit of xmc at the same current
xmcrp cgbias midref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ mirror unit, quarter of the tail current

* Common-gate error amplifier
* vr0 equals rep only while every xmc unit carries the xmcr current, so keep xmc and xml the same unit count.
xmc1 error cgbias vr0 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ four units: gm over the vr0 capacitance sets the second pole, short for low Cgs
xmc2 error cgbias vr0 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc3 error cgbias vr0 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc4 error cgbias vr0 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml1 error midref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ 5.4 uA load, also the slew current of the compensation
xml2 error midref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml3 error midref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml4 error midref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Compensation
* Miller capacitance alone pulls the xmc pole down into a phase dip near 20 MHz, so half of it goes to ground.
xcm error vr0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10    $ 0.2 pF Miller, makes xmf2 a diode above crossover
xcy error vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10    $ 0.2 pF to ground, dominant pole

* Level shift to the shunt gate
xmsf vdd error fbo vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58    $ wide for a low V_GS, keeps the xml loads saturated at ss and 1.62 V
xmss1 fbo tgate vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ two units, one alone costs about 8 degrees of phase margin
xmss2 fbo tgate vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Shunt, sinks the R_eq current
* fbo and fbi are joined at the top level and stay apart only in the follower's loop-gain testbench.
xmf2 vr0 fbi vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32    $ 8 to 30 uA at a low V_GS, wider loads the follower

* Steering reference, 0.3 V over vr0
xmms midref tgate vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ quarter of the tail current
xmmd midref midref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ reference unit for every PMOS copy
xmmo1 vmid midref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ two copies give half the tail current
xmmo2 vmid midref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrmid1 vmid mid1 vss sky130_fd_pr__res_high_po w=1.41 l=120    $ 111 kOhm in all, 0.3 V at 2.7 uA
xrmid2 mid1 mid2 vss sky130_fd_pr__res_high_po w=1.41 l=120
xrmid3 mid2 mid3 vss sky130_fd_pr__res_high_po w=1.41 l=120
xrmid4 mid3 vr0 vss sky130_fd_pr__res_high_po w=1.41 l=120
.ends level
