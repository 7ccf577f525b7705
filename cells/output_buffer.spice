* Output buffer

.subckt output_buffer vdd vss pa pb ibuf out

* Comparator tail from the buffer feed
xmbd ibuf ibuf vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ one unit of the feed
xmbt btail ibuf vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1:1 copy

* Input pair on pa and pb, light gates
xm14 da pa btail vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ a few fF on pa
xm15 db pb btail vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as xm14
xm16 da da vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ diode loads
xm17 db db vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Push-pull output, rail to rail
xm18 compare db vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ copy of the pb branch
xm19 dc da vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ copy of the pa branch
xm20 dc dc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ turns it down to vss
xm21 compare dc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1:1 with xm20 balances rise and fall delays

* Every PMOS below is 0.18 um long because minimum-length PMOS leaks about 0.2 uA/um at ff and 125 C.

* Square up the comparison node
xn1 stage1 compare vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, light load on compare
xp1 stage1 compare vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trip point near mid-supply

* Taper up by e per stage
xn2 stage2 stage1 vss vss sky130_fd_pr__nfet_01v8 w=1.14 l=0.15 nf=1 ad=0.331 as=0.331 pd=2.86 ps=2.86 $ e times stage 1
xp2 stage2 stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.74 l=0.18 nf=1 ad=0.795 as=0.795 pd=6.06 ps=6.06 $ e times stage 1
xn3 stage3 stage2 vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.15 nf=1 ad=0.899 as=0.899 pd=6.78 ps=6.78 $ e times stage 2
xp3 stage3 stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=7.44 l=0.18 nf=1 ad=2.158 as=2.158 pd=15.46 ps=15.46 $ e times stage 2
xn4 out stage3 vss vss sky130_fd_pr__nfet_01v8 w=8.42 l=0.15 nf=1 ad=2.442 as=2.442 pd=17.42 ps=17.42 $ fanout about 5 into the 0.2 pF load
xp4 out stage3 vdd vdd sky130_fd_pr__pfet_01v8 w=20.2 l=0.18 nf=1 ad=5.858 as=5.858 pd=40.98 ps=40.98 $ fanout about 5 into the 0.2 pF load

.ends output_buffer
