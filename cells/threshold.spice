* Threshold circuit

.subckt threshold vdd vss ramp vr vload dummy itail iswing fgate pa pb

* Decision tail, four times the itail feed
xmtd itail itail vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ one unit, the feed is a quarter of I_t
xmtail1 tail itail vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ four copies give I_t
xmtail2 tail itail vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtail3 tail itail vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtail4 tail itail vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Decision pair, loads R_L from vload in the resistor array
xm1 pa ramp tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ near weak inversion at I_t/2 with a small gate on vr
xm2 pb vr tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ matched to M1

* Switch pair, steers the whole swing current into R_eq or R_d
xm9 vr pb sw vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ small gate on pb, standard V_T keeps the off switch 0.3 V under threshold when hot
xm10 dummy pa sw vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ matched to M9

* Swing fold, gain A = 4 from the iswing feed, self-biased cascode on the fold resistor
xmfd1 fx fgate vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ four feed units, 32 um2 each in moderate inversion for a small spread of A
xmfd2 fx fgate vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfd3 fx fgate vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfd4 fx fgate vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfo1 fy fgate vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ sixteen output units give A = 4
xmfo2 fy fgate vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfo3 fy fgate vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfo4 fy fgate vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfo5 fy fgate vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfo6 fy fgate vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfo7 fy fgate vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfo8 fy fgate vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfo9 fy fgate vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfo10 fy fgate vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfo11 fy fgate vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfo12 fy fgate vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfo13 fy fgate vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfo14 fy fgate vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfo15 fy fgate vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfo16 fy fgate vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfc fgate iswing fx vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ feed cascode, a quarter of xmfco so fx and fy match
xmfco sw iswing fy vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58    $ output cascode, keeps fy off the switch node
.ends threshold
