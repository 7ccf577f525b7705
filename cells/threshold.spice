* Threshold circuit

.subckt threshold vdd vss ramp vr vr0 itail iswing pa pb

* Tail mirror
xmtd1 itail itail vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ four units, the level block copies one
xmtd2 itail itail vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtd3 itail itail vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtd4 itail itail vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtail1 tail itail vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 1:1 with the diode, V_dsat about 0.15 V
xmtail2 tail itail vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtail3 tail itail vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtail4 tail itail vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Bleed, keeps both load diodes on through the folds
xmbla pa itail vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ a sixteenth of the tail current
xmblb pb itail vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Threshold pair, weak inversion at 5.4 uA
xm1 pa ramp tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ low V_T keeps M2's drain in saturation at 1.62 V
xm2 pb vr tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ matched to M1

* Load diodes and their copies into the steering levels
xm13 pa pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ low V_SG leaves M1 headroom at 1.62 V
xm3 pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ matched to xm13
xm4a xa pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ 1:1, its mismatch only moves both thresholds together
xm4b xb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrxa xa vr0 vss sky130_fd_pr__res_high_po w=0.35 l=75    $ 70 kOhm, 0.37 V of drive at the full tail current, narrow for low capacitance
xrxb xb vr0 vss sky130_fd_pr__res_high_po w=0.35 l=75

* Swing switch
* The swing current comes from the bias block at DC and is steered whole into R_eq or into vr0, so V_r0 carries a constant current.
xms1 vr xa iswing iswing sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58    $ well at its source keeps V_SG low for the swing source headroom
xms2 vr0 xb iswing iswing sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ matched to xms1
.ends threshold
