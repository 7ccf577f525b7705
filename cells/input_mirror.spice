* Input current mirror

.subckt input_mirror iin out vss

* The cascode gates hang on iin, so the mirror conducts before any supply is up.
* The lower threshold of xm3 plus the drop across the string keeps xm1 and xm2 saturated from 1 to 10 uA.

* Bias the mirror gate below iin
xr1 iin chain1 vss sky130_fd_pr__res_high_po w=1.41 l=9.2 $ project unit, five in series give 12 kOhm
xr2 chain1 chain2 vss sky130_fd_pr__res_high_po w=1.41 l=9.2 $ project unit
xr3 chain2 chain3 vss sky130_fd_pr__res_high_po w=1.41 l=9.2 $ project unit
xr4 chain3 chain4 vss sky130_fd_pr__res_high_po w=1.41 l=9.2 $ project unit
xr5 chain4 gate vss sky130_fd_pr__res_high_po w=1.41 l=9.2 $ project unit

* Mirror the input current
xm1 drain_in gate vss vss sky130_fd_pr__nfet_01v8 w=24 l=8 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ long for matching, moderate inversion at 10 uA
xm2 drain_out gate vss vss sky130_fd_pr__nfet_01v8 w=24 l=8 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ same as xm1

* Cascode both branches
xm3 gate iin drain_in vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.75 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide for a low vgs, short for a small drain on out
xm4 out iin drain_out vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.75 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ same as xm3

.ends input_mirror
