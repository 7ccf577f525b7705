* Threshold circuit

.subckt threshold vdd vss ramp vr itail pa pb

* Tail mirror
xmtd1 itail itail vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ four units, the level block copies one
xmtd2 itail itail vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtd3 itail itail vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtd4 itail itail vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtail1 tail itail vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 1:1 with the diode, V_dsat about 0.15 V
xmtail2 tail itail vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtail3 tail itail vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtail4 tail itail vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Bleed, keeps M3 and M4 on through the lower fold
xmbleed pb itail vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2.8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ about 9% of the tail current

* Threshold pair, weak inversion at 5.5 uA
xm1 pa ramp tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ low V_T keeps M2's drain in saturation at 1.62 V
xm2 pb vr tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ matched to M1, about 10 fF on vr

* Loads and mirror gain A = 4
* Cascodes hold M3 and M4 at one V_SD, so the supply no longer reaches A through M4's drain.
xm13 pa pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58    $ balances M1's drain with M2's, sized like M3
xm3 d3 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58     $ weak inversion, so 0.15 V saturates it; 1 um long for little DIBL
xm3c pb vc d3 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58     $ 1 um long, so its own DIBL moves d3 against d4 by a few mV only
xm4a d4 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58    $ four copies of M3 give A = 4
xm4b d4 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm4c d4 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm4d d4 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm4ca vr vc d4 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58    $ four copies of xm3c
xm4cb vr vc d4 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm4cc vr vc d4 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm4cd vr vc d4 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Cascode gate, one diode below the supply
xmcb vc vc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42    $ narrow for a V_SG about 0.25 V above the cascodes', so M3 and M4 keep 0.2 V
xmcs vc itail vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ a quarter of the tail current
.ends threshold
