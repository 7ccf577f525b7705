* Bias loop

.subckt bias vdd vss vref sense force rptat itail iswing ilevel ireg ibuf flag
*
* ---- beta multiplier (weak inversion, K = 8), Ic = I_PTAT/4 per branch ----
xmn1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ core NMOS diode, one unit of the K=8 pair; W/L=4 keeps 0.47 uA in weak inversion, 4 um2 keeps nb light for start-up
xmn2_0 nk nb rptat vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ core K-array unit 1/8, identical to xmn1 so K=8 is set by unit count
xmn2_1 nk nb rptat vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ core K-array unit 2/8, identical to xmn1 so K=8 is set by unit count
xmn2_2 nk nb rptat vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ core K-array unit 3/8, identical to xmn1 so K=8 is set by unit count
xmn2_3 nk nb rptat vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ core K-array unit 4/8, identical to xmn1 so K=8 is set by unit count
xmn2_4 nk nb rptat vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ core K-array unit 5/8, identical to xmn1 so K=8 is set by unit count
xmn2_5 nk nb rptat vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ core K-array unit 6/8, identical to xmn1 so K=8 is set by unit count
xmn2_6 nk nb rptat vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ core K-array unit 7/8, identical to xmn1 so K=8 is set by unit count
xmn2_7 nk nb rptat vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ core K-array unit 8/8, identical to xmn1 so K=8 is set by unit count
xmnk pb nc nk vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode: holds the K-array drains (nk) near 0.25 V so their DIBL does not move I_PTAT with vdd
xmkbp nc pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=6.72 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ Ic/4 into the cascode bias (W/L a quarter of the PTAT unit)
xmkbn1 nc nc nkb vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cascode bias diode, upper half of a W/L=0.42/20 stack: sits about 0.25 V above the core Vgs
xmkbn2 nkb nc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cascode bias diode, lower half (stack avoids the l=20 model bin)
xmp1 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ core PMOS diode = PTAT unit; l=4 for ratio accuracy, W/L=1/4 leaves pb above 0.36 V at ss/1.62 V
xmp2 nb pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ core PMOS mirror, 1:1 with xmp1
*
* ---- start-up: inject into nb/nc while sd is low; sd is an inverter on pb, so it is low whenever the core carries no current ----
xmsd sd pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.68 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ run detector pull-up, Ic copy (W/L of the PTAT unit)
xmsn_0 sd pb sn1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ run detector pull-down, 1/8 of a 0.42/64 stack: about half of Ic with pb at vdd, at most 1/12 of Ic with the core running (least margin at 125 C and 1.98 V)
xmsn_1 sn1 pb sn2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsn_2 sn2 pb sn3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsn_3 sn3 pb sn4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsn_4 sn4 pb sn5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsn_5 sn5 pb sn6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsn_6 sn6 pb sn7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsn_7 sn7 pb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcsd sd vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 32 fF: holds sd low through a fast supply ramp, before pb is high enough to turn on the pull-down
xmsi nb sd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ injector into nb while sd is low; off once running, with sd within 20 mV of vdd
xmsi2 nc sd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ injector into the cascode bias so the cascode conducts at start
*
* ---- OTA: LVT PMOS pair, NMOS mirror load, NMOS second stage, Miller C with poly nulling R ----
xmtl tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ tail current Ic (PTAT unit W/L), short l is fine for a tail
xminp o1 vref tail vdd sky130_fd_pr__pfet_01v8 w=20 l=10 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ input + (vref); standard V_T (A_VT 5.9 against 13.9 mV um for LVT) for offset, and its higher V_SG keeps the pair saturated at ff/125 C, 1.62 V; 200 um2, n-well at vdd
xminm dm sense tail vdd sky130_fd_pr__pfet_01v8 w=20 l=10 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ input - (sense); matched to xminp
xmldo o1 dm vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror load, 32 um2; W/L=0.5 keeps Vgs low so the pair stays saturated at ff/125 C
xmldd dm dm vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror load diode, matched to xmldo
xmnc og o1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ second stage: 2 Ic at the load current density (W/L 4x) for low systematic offset
xmpc og pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second-stage current source 2 Ic (W/L twice the PTAT unit)
xccc og cz sky130_fd_pr__cap_mim_m3_1 w=19 l=19 $ Miller capacitor 0.72 pF: loop crossover 0.6 to 1.1 MHz, 68 degrees at ff_hot with the 18-device I_T diode and 28 output units on pt
xrz0 cz rz1 vss sky130_fd_pr__res_high_po w=0.35 l=50 $ nulling resistor segment 1/5, 250 kOhm total; poly tracks R_PTAT (and so 1/gm of the second stage) over corners
xrz1 rz1 rz2 vss sky130_fd_pr__res_high_po w=0.35 l=50 $ nulling resistor segment 2/5, 250 kOhm total; poly tracks R_PTAT (and so 1/gm of the second stage) over corners
xrz2 rz2 rz3 vss sky130_fd_pr__res_high_po w=0.35 l=50 $ nulling resistor segment 3/5, 250 kOhm total; poly tracks R_PTAT (and so 1/gm of the second stage) over corners
xrz3 rz3 rz4 vss sky130_fd_pr__res_high_po w=0.35 l=50 $ nulling resistor segment 4/5, 250 kOhm total; poly tracks R_PTAT (and so 1/gm of the second stage) over corners
xrz4 rz4 o1 vss sky130_fd_pr__res_high_po w=0.35 l=50 $ nulling resistor segment 5/5, 250 kOhm total; poly tracks R_PTAT (and so 1/gm of the second stage) over corners
xmf pt og force vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ follower; LVT keeps og low enough for the second stage at ss/1.62 V
*
* ---- start-up tail boost: +4 Ic while the sense-side input carries less than Ic/4 (tail not yet charged, or sense far above vref) ----
xmtbs tbo pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ boost source 4 Ic (W/L 4x the PTAT unit)
xmtbw tail bsn tbo vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ boost switch, on while bsn is low
xmtdn tbn dm vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the sense-side pair current (matched to xmldd)
xmran tbn pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=6.72 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reference Ic/4: tbn goes high when the copy falls below it
xmtip bsn tbn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bsn inverter
xmtin bsn tbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bsn inverter
*
* ---- I_T mirror: follower drain current into a diode of two half-units built from 18 devices, as much gate area as the swing outputs; iswing and ilevel are m I_T + k I_PTAT ----
xmpd0_0 pd0a pt vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ I_T diode string 1/6 of six, three in series per string so the diode is two half-units with 288 um2 of gate
xmpd0_1 pd0b pt pd0a vdd sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpd0_2 pt pt pd0b vdd sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpd1_0 pd1a pt vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpd1_1 pd1b pt pd1a vdd sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpd1_2 pt pt pd1b vdd sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpd2_0 pd2a pt vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpd2_1 pd2b pt pd2a vdd sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpd2_2 pt pt pd2b vdd sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpd3_0 pd3a pt vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpd3_1 pd3b pt pd3a vdd sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpd3_2 pt pt pd3b vdd sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpd4_0 pd4a pt vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpd4_1 pd4b pt pd4a vdd sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpd4_2 pt pt pd4b vdd sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpd5_0 pd5a pt vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpd5_1 pd5b pt pd5a vdd sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpd5_2 pt pt pd5b vdd sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmswt_0 swc pt vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ iswing I_T half-unit 1/14; w=2 l=8 (16 um2, W/L 1/4), eight times the old area for the spread of m; W/L 1/4 keeps the follower out of deep triode at ss/1.62 V, code 0
xmswt_1 swc pt vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ iswing I_T half-unit 2/14
xmswt_2 swc pt vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ iswing I_T half-unit 3/14
xmswt_3 swc pt vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ iswing I_T half-unit 4/14
xmswt_4 swc pt vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ iswing I_T half-unit 5/14
xmswt_5 swc pt vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ iswing I_T half-unit 6/14
xmswt_6 swc pt vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ iswing I_T half-unit 7/14
xmswt_7 swc pt vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ iswing I_T half-unit 8/14
xmswt_8 swc pt vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ iswing I_T half-unit 9/14
xmswt_9 swc pt vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ iswing I_T half-unit 10/14
xmswt_10 swc pt vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ iswing I_T half-unit 11/14
xmswt_11 swc pt vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ iswing I_T half-unit 12/14
xmswt_12 swc pt vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ iswing I_T half-unit 13/14
xmswt_13 swc pt vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ iswing I_T half-unit 14/14
xmswp_0 swc pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ iswing PTAT half-unit 1/3; w=1 l=8, half the W/L of the PTAT unit
xmswp_1 swc pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ iswing PTAT half-unit 2/3
xmswp_2 swc pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ iswing PTAT half-unit 3/3
xmswc iswing pcas swc vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode, keeps the outputs' V_SD off the supply
xmlvt_0 ilevel pt vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ilevel I_T half-unit 1/14, no cascode: ilevel only sets the common level of vrt and needs the room at 1.62 V; w=2 l=8 (16 um2, W/L 1/4), eight times the old area for the spread of m; W/L 1/4 keeps the follower out of deep triode at ss/1.62 V, code 0
xmlvt_1 ilevel pt vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ilevel I_T half-unit 2/14
xmlvt_2 ilevel pt vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ilevel I_T half-unit 3/14
xmlvt_3 ilevel pt vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ilevel I_T half-unit 4/14
xmlvt_4 ilevel pt vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ilevel I_T half-unit 5/14
xmlvt_5 ilevel pt vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ilevel I_T half-unit 6/14
xmlvt_6 ilevel pt vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ilevel I_T half-unit 7/14
xmlvt_7 ilevel pt vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ilevel I_T half-unit 8/14
xmlvt_8 ilevel pt vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ilevel I_T half-unit 9/14
xmlvt_9 ilevel pt vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ilevel I_T half-unit 10/14
xmlvt_10 ilevel pt vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ilevel I_T half-unit 11/14
xmlvt_11 ilevel pt vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ilevel I_T half-unit 12/14
xmlvt_12 ilevel pt vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ilevel I_T half-unit 13/14
xmlvt_13 ilevel pt vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ilevel I_T half-unit 14/14
xmlvp_0 ilevel pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ilevel PTAT half-unit 1/3; w=1 l=8, half the W/L of the PTAT unit
xmlvp_1 ilevel pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ilevel PTAT half-unit 2/3
xmlvp_2 ilevel pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ilevel PTAT half-unit 3/3
xmpcd pcas pcas vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cascode gate diode, narrow and long so the output units keep 0.3 V at 1.62 V
xmpcs pcas nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ Ic into the cascode gate diode, a copy of xmn1
*
* ---- PTAT outputs: the decision tail feed (a quarter of I_t), the regulator and buffer tail feeds ----
xmtp_0 tpc pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ itail PTAT unit 1/4
xmtp_1 tpc pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ itail PTAT unit 2/4
xmtp_2 tpc pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ itail PTAT unit 3/4
xmtp_3 tpc pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ itail PTAT unit 4/4
xmtpc itail pcas tpc vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode of the itail outputs
xmrp_0 rpc pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ireg PTAT unit
xmrpc ireg pcas rpc vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode of the ireg output
xmbp_0 bpc pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ibuf PTAT unit 1/2
xmbp_1 bpc pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ibuf PTAT unit 2/2
xmbpc ibuf pcas bpc vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode of the ibuf outputs
*
* ---- flag: (I_T/2 copy > Ic/8) AND (boost off), then a current-starved delay and two inverters ----
xmcfp cmpf pt vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ I_T/2 copy (one half-unit)
xmcfn cmpf nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ threshold Ic/8 (W/L 1/8 of xmn1): trips at 15 to 40 % of the final I_T over corners and codes
xccf cmpf vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 18 fF hold: keeps cmpf low (not settled) during the supply ramp
*
* ---- I_T mirror kick: pull pt down with about 4 Ic until the I_T copy trips cmpf, because I_T alone slews the 288 um2 diode and its outputs for microseconds ----
xmkip ckn cmpf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkin ckn cmpf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmksw pt ckn kk vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkl0 kk nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ kick current, four copies of xmn1
xmkl1 kk nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmkl2 kk nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmkl3 kk nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmyp1 fy cmpf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay node pull-up while I_T is low
xmyp2 fy bsn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay node pull-up while the tail boost is on
xmyn1 fy cmpf yd1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay discharge enable (I_T in range)
xmyn2 yd1 bsn yd vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay discharge enable (boost off)
xmyd yd nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ delay discharge current about Ic/8
xcy fy vdd sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ 20 fF to vdd: sets the 0.3 to 0.8 us delay and holds fy high during the ramp
xmz1p fz fy vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ flag buffer 1
xmz1n fz fy vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ flag buffer 1
xmz2p flag fz vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ flag buffer 2, drives one NMOS switch gate
xmz2n flag fz vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ flag buffer 2
.ends bias
