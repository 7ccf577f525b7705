* V_load regulator and the V_rt, V_mid and lower-threshold references

.subckt level vdd vss vrt vload vmid vlow ilevel ireg gate_out gate_in

* Replica of the lower threshold, the tail saturation voltage and M2 at its density
xrsat1 vss sat1 vss sky130_fd_pr__res_high_po w=1.41 l=9.2  $ 10 units, about 0.1 V, the least that keeps vrt under the supply at ss, 1.62 V, code 0
xrsat2 sat1 sat2 vss sky130_fd_pr__res_high_po w=1.41 l=9.2
xrsat3 sat2 sat3 vss sky130_fd_pr__res_high_po w=1.41 l=9.2
xrsat4 sat3 sat4 vss sky130_fd_pr__res_high_po w=1.41 l=9.2
xrsat5 sat4 sat5 vss sky130_fd_pr__res_high_po w=1.41 l=9.2
xrsat6 sat5 sat6 vss sky130_fd_pr__res_high_po w=1.41 l=9.2
xrsat7 sat6 sat7 vss sky130_fd_pr__res_high_po w=1.41 l=9.2
xrsat8 sat7 sat8 vss sky130_fd_pr__res_high_po w=1.41 l=9.2
xrsat9 sat8 sat9 vss sky130_fd_pr__res_high_po w=1.41 l=9.2
xrsat10 sat9 rsrc vss sky130_fd_pr__res_high_po w=1.41 l=9.2
xmrep vlow vlow rsrc vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ M2 unit at about its current at the lower fold

* Swing replica, A R_eq units fed with I_sw/A at the top, so vrt sits one swing above vlow at every code
xrrep1 vlow rep1 vss sky130_fd_pr__res_high_po w=1.41 l=9.2  $ 44 units, four times R_eq, carry a quarter of I_sw
xrrep2 rep1 rep2 vss sky130_fd_pr__res_high_po w=1.41 l=9.2
xrrep3 rep2 rep3 vss sky130_fd_pr__res_high_po w=1.41 l=9.2
xrrep4 rep3 rep4 vss sky130_fd_pr__res_high_po w=1.41 l=9.2
xrrep5 rep4 rep5 vss sky130_fd_pr__res_high_po w=1.41 l=9.2
xrrep6 rep5 rep6 vss sky130_fd_pr__res_high_po w=1.41 l=9.2
xrrep7 rep6 rep7 vss sky130_fd_pr__res_high_po w=1.41 l=9.2
xrrep8 rep7 rep8 vss sky130_fd_pr__res_high_po w=1.41 l=9.2
xrrep9 rep8 rep9 vss sky130_fd_pr__res_high_po w=1.41 l=9.2
xrrep10 rep9 rep10 vss sky130_fd_pr__res_high_po w=1.41 l=9.2
xrrep11 rep10 rep11 vss sky130_fd_pr__res_high_po w=1.41 l=9.2
xrrep12 rep11 rep12 vss sky130_fd_pr__res_high_po w=1.41 l=9.2
xrrep13 rep12 rep13 vss sky130_fd_pr__res_high_po w=1.41 l=9.2
xrrep14 rep13 rep14 vss sky130_fd_pr__res_high_po w=1.41 l=9.2
xrrep15 rep14 rep15 vss sky130_fd_pr__res_high_po w=1.41 l=9.2
xrrep16 rep15 rep16 vss sky130_fd_pr__res_high_po w=1.41 l=9.2
xrrep17 rep16 rep17 vss sky130_fd_pr__res_high_po w=1.41 l=9.2
xrrep18 rep17 rep18 vss sky130_fd_pr__res_high_po w=1.41 l=9.2
xrrep19 rep18 rep19 vss sky130_fd_pr__res_high_po w=1.41 l=9.2
xrrep20 rep19 rep20 vss sky130_fd_pr__res_high_po w=1.41 l=9.2
xrrep21 rep20 rep21 vss sky130_fd_pr__res_high_po w=1.41 l=9.2
xrrep22 rep21 rep22 vss sky130_fd_pr__res_high_po w=1.41 l=9.2
xrrep23 rep22 rep23 vss sky130_fd_pr__res_high_po w=1.41 l=9.2
xrrep24 rep23 vmid vss sky130_fd_pr__res_high_po w=1.41 l=9.2  $ vmid two units above half the swing, for the input mirror's room under M5
xrrep25 vmid rep25 vss sky130_fd_pr__res_high_po w=1.41 l=9.2
xrrep26 rep25 rep26 vss sky130_fd_pr__res_high_po w=1.41 l=9.2
xrrep27 rep26 rep27 vss sky130_fd_pr__res_high_po w=1.41 l=9.2
xrrep28 rep27 rep28 vss sky130_fd_pr__res_high_po w=1.41 l=9.2
xrrep29 rep28 rep29 vss sky130_fd_pr__res_high_po w=1.41 l=9.2
xrrep30 rep29 rep30 vss sky130_fd_pr__res_high_po w=1.41 l=9.2
xrrep31 rep30 rep31 vss sky130_fd_pr__res_high_po w=1.41 l=9.2
xrrep32 rep31 rep32 vss sky130_fd_pr__res_high_po w=1.41 l=9.2
xrrep33 rep32 rep33 vss sky130_fd_pr__res_high_po w=1.41 l=9.2
xrrep34 rep33 rep34 vss sky130_fd_pr__res_high_po w=1.41 l=9.2
xrrep35 rep34 rep35 vss sky130_fd_pr__res_high_po w=1.41 l=9.2
xrrep36 rep35 rep36 vss sky130_fd_pr__res_high_po w=1.41 l=9.2
xrrep37 rep36 rep37 vss sky130_fd_pr__res_high_po w=1.41 l=9.2
xrrep38 rep37 rep38 vss sky130_fd_pr__res_high_po w=1.41 l=9.2
xrrep39 rep38 rep39 vss sky130_fd_pr__res_high_po w=1.41 l=9.2
xrrep40 rep39 rep40 vss sky130_fd_pr__res_high_po w=1.41 l=9.2
xrrep41 rep40 rep41 vss sky130_fd_pr__res_high_po w=1.41 l=9.2
xrrep42 rep41 rep42 vss sky130_fd_pr__res_high_po w=1.41 l=9.2
xrrep43 rep42 rep43 vss sky130_fd_pr__res_high_po w=1.41 l=9.2
xrrep44 rep43 ilevel vss sky130_fd_pr__res_high_po w=1.41 l=9.2
xcmid vmid vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10    $ 0.2 pF holds vmid against the steering edges

* Error amplifier tail, one copy of the ireg feed
xmtd ireg ireg vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt1 etail ireg vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ about 0.5 uA, so the zero gm/C_c sits well under the crossover

* Error pair, vrt on the mirror side so that a rise of vrt lifts the pass gate
xmea emirror vrt etail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ weak inversion, long for gain and a small offset
xmeb gate_out ilevel etail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmla emirror emirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ wide, so the output side stays saturated at the 0.28 V pass gate drive of ff and 125 C
xmlb gate_out emirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Pass device into vload
xmpass1 vload gate_in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 24 units in weak inversion keep V_SD above V_dsat at ss, -40 C and 1.62 V
xmpass2 vload gate_in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpass3 vload gate_in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpass4 vload gate_in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpass5 vload gate_in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpass6 vload gate_in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpass7 vload gate_in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpass8 vload gate_in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpass9 vload gate_in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpass10 vload gate_in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpass11 vload gate_in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpass12 vload gate_in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpass13 vload gate_in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpass14 vload gate_in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpass15 vload gate_in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpass16 vload gate_in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpass17 vload gate_in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpass18 vload gate_in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpass19 vload gate_in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpass20 vload gate_in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpass21 vload gate_in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpass22 vload gate_in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpass23 vload gate_in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpass24 vload gate_in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Miller capacitor from vrt to the amplifier output
xcc vrt gate_out sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4    $ 1 pF, dominant pole at the gate

* Hold capacitor on vrt
* The core pulls charge out of vrt at each edge within a few ns, far faster than the loop, so the
* step is set by this capacitor. None is placed on vload, where its pole with R_top would cost phase margin.
xcrt1 vrt vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4    $ 8 pF in eight plates
xcrt2 vrt vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcrt3 vrt vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcrt4 vrt vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcrt5 vrt vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcrt6 vrt vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcrt7 vrt vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcrt8 vrt vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
.ends level
