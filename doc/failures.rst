Design failures
===============

Each entry is a failure met while the converter was designed, with its cause and the fix
that went in, or the attempts made where the row is still missed. A figure names the run
that made it. "sim at tt" is ``signoff sim signoff/kavrelaxcco.toml BENCH --corner tt``;
"whole run" is the ``make test`` run named in the README, on the extracted core; "trial
run" is the clean-clone ``.ci/run`` of commit 1bfa68e, the first whole run of the third
cut. "schematic deck at 27 C" is the threshold deck run by ngspice alone on the schematic
core at the corner's process, at one temperature, with the kit's library. "restart run" and
"step check" are the runs of those names in the README.

Open
----

Drift at 5 uA at ff_hot
   At a converged time step the trimmed gain at 5 uA moves by +2.27% at ff_hot, 125 C and
   1.98 V (0.25 ns; +2.29% at 0.5 ns; step check), against ±2%. At ff the frequency rises
   both with temperature and with supply, and the two add at that point: the other three
   points give +0.23% (-40 C, 1.62 V), +1.07% (-40 C, 1.98 V) and +1.54% (125 C, 1.62 V)
   at 0.5 ns. No attempt has been made at ff_hot yet.

   The drift bench's 2 ns step (Time step of the frequency benches) put the miss at
   ss_cold instead: +2.108% at -40 C and 1.98 V in the whole run, -2.5084% at 125 C,
   1.62 V and +2.0534% at -40 C, 1.98 V in the restart run, with ff_hot inside. At a
   converged step and read after the level block has settled, ss_cold lies from -1.81%
   (125 C, 1.62 V) to +1.94% (-40 C, 1.98 V) at 0.25 ns (step check), close to both
   limits. Cause of that spread: at the slow corner the frequency falls with temperature
   by about 3% over the range, and the charge mirror M7/M8 adds about +0.7% from 1.62 to
   1.98 V, because M8 sees the supply on its V_SD while its diode M7 does not. Attempts on
   the slow corner, judged at the 2 ns step:

   1. Three PTAT half-units in the swing feed instead of two: V_HYST drift at tt went
      from +1.01% / -2.04% to +0.96% / -1.29% at -40 / 125 C (threshold, sim at tt,
      schematic); the drift bench then gave -0.58% to +1.74% at tt (sim at tt).
   2. M7/M8 at w = 12, l = 3 for a smaller supply term: -2.76% at ss_cold, 125 C, 1.62 V
      and +1.25% at ff_hot, 125 C, 1.98 V (drift, sims at those points on a copy), while
      the delay grew by 3.2 ns and the untrimmed gain at tt moved from -0.8% to -7.2%
      (convert, sim at tt on the copy). Not kept.

   A cascode on M8 does not fit above the upper threshold at 1.62 V. The row stays
   pending.

Frequencies read while the level settles
   Every bench that counts periods from 6 us after the supply ramp (convert, sweep, trim,
   drift) reads them while vrt and vload still settle from the start-up. At ss_cold, code
   47, 5 uA, 125 C and 1.62 V, with a 0.5 ns step, the eight periods from 6 us give
   3.1097 MHz with the mended start-up detector and 3.1240 MHz with the previous one,
   while the eight periods from 12 us give 3.1154 and 3.1157 MHz. At 27 C and 1.8 V the
   late window gives 3.1764 and 3.1756 MHz. These are drift decks of the restart run
   rerun by ngspice alone with a longer transient. The settled drift at that point is
   -1.92% and -1.89%, against -2.15% and -1.59% from 6 us. Not fixed: a later window
   costs run time at every corner, sample and temperature of the trim and drift benches.

Time step of the frequency benches
   The benches that count periods step by 2 to 5 ns: the trim and drift benches by at most
   2 ns, the convert deck by 5 ns at 2 uA and 2 ns at 8 uA, the sweep deck by 5 ns at 1
   and 3.25 uA and 2 ns above. The rows function, trimmed_gain, trimmed_gain_mismatch,
   nonlinearity, duty_cycle and drift are judged on these steps, and none of the steps is
   converged where it was checked:

   - At ss, 27 C, 1.8 V, code 47, the 2 to 8 uA slope reads -0.09% at 2 ns (restart run)
     and -1.31% at 0.5 ns (step check), so the trim keeps code 47 where 49 is the nearest
     at 0.5 ns; at ff it keeps 18 where 21 is the nearest.
   - At tt, code 32, 10 uA, the sweep deck reads 6.267 MHz at 2 ns (restart run) and
     6.152 MHz at 0.5 ns (the restart run's sweep deck at 10 uA, rerun by ngspice alone
     on 2026-12-26).

   Between 0.5 and 0.25 ns the frequency at 5 uA moves by at most 0.06% (step check); the
   10 uA point was not run at 0.25 ns. Not fixed: at 0.5 ns the trim and drift decks took
   1.3 to 2 times as long per simulated microsecond as at 2 ns (step check against the
   restart run), and the run is already over its CI budget.

Second operating point of the level block
   The jitter bench takes an operating point with the ramp held low. With the previous
   start-up detector, ngspice's operating point at tt had vrt at 0.39 V instead of
   1.11 V with the bias block running (nb 0.550 V in both), and the jitter estimate read
   507 ppm from that state (whole run). With the mended detector the same deck finds
   vrt at 1.11 V and 695 ppm (jitter, sims at tt of both circuits). The level block thus
   has a second DC state. No transient run has been seen to reach it: the start-up decks
   that recorded vrt at tt, ss_cold and ff_hot settle it at its running value.

Headroom window at ss_cold and 1.62 V
   At ss, -40 C and 1.62 V the stack of vlow, the swing at code 0, R_top and the pass
   device fills the supply, while vlow must also lift the decision tail and, through
   vmid, the steering node. The trial run gives tail_headroom 0.116 V (ss_cold) and
   0.126 V (tt) against 0.15 V, fold_tail_headroom 0.125 V at ss_cold against 0.15 V and
   steering_headroom 0.205 to 0.237 V against 0.3 V; pass_headroom keeps 0.204 V.
   Attempts (headroom, sims at ss_cold):

   1. 18 units of rsat under the replica diode: steering 0.228 V, tail 0.139 V, and at
      code 0 vrt could not reach its reference, so the regulator ran out of room.
   2. 25 units of rsat: steering 0.305 V, but vrt sat 0.22 V under its reference at
      code 0, the ilevel output left saturation and the tail fell to 0.088 V.
   3. 10 units of rsat, R_top of three units, vmid two units above half the swing and
      M5/M6 at w = 4: the figures above, with the pass device at 0.10 to 0.20 V.

   The window is empty at ss_cold with these devices. The rows stay pending.

Fold headroom during a crossing
   fold_headroom (0.059 to 0.086 V) and fold_cascode_headroom (0.022 to 0.052 V) miss
   0.1 V in the trial run. The least values come from the point where the plate sits at
   V_r, so that both switches conduct and the switch node sw falls. Attempt: one unit
   less of R_top and R_eq of 11 units; the steady states keep 0.12 V and more (headroom
   points of the trial run). The row stays pending.

V_rt step
   vrt moves by 3.7 to 12.3 mV while the ramps cross the thresholds on the extracted core
   (threshold, trial run), against 3.4 mV. On the schematic it was 2.7 mV at tt.
   Attempts:

   1. 0.45 pF on vrt and 3.7 pF on vload: 18.5 mV at tt (threshold, sim at tt,
      schematic).
   2. 8 pF on vrt and none on vload: 2.7 mV at tt and 3.7 mV at ff_hot on the schematic,
      then 3.7 to 12.3 mV on the extracted core, where the wiring on vr (31 fF) and
      dummy (26 fF) no longer match.

Overdrive share
   (I_sw R_eq - V_HYST)/(I_sw R_eq) is 25.1 to 33.9% (threshold, trial run) against 15%.
   Cause: the plan's 10% assumes a switch pair that steers whole at once. The switch pair
   in strong inversion and the decision pair in moderate inversion give a peak loop gain
   of only 7.7 to 13 (open-loop DC sweep of the threshold cell at tt, schematic), so the
   folds sit 34 to 45 mV inside V_r. Attempts (schematic deck at 27 C, tt; share, rising
   and falling delay at 5 uA):

   1. M9/M10 at w = 16: 22.5%, 6.9 and 4.0 ns.
   2. M1/M2 at w = 16, l = 0.5: 23.5%, 7.3 and 5.2 ns.
   3. Both wide (M1/M2 16/0.5, M9/M10 8/0.25): 18.6%, 8.5 and 5.3 ns.

   Every step that cuts the share adds capacitance to vr, pa and pb and lengthens the
   delay, which the binding rows weigh more. M1/M2 at w = 4, l = 0.25 with M9/M10 at
   w = 2 are built (26.4%, 4.0 and 1.2 ns on that deck).

Hysteresis drift when hot
   V_HYST falls by 5.3% from 27 to 125 C at the ff process and by 2.7% at tt (threshold,
   trial run), against ±0.5%; ss_cold stays within -0.62% to -0.45%, and -40 C gives up
   to +0.9%. Cause: I_t R_L is PTAT and
   reaches 0.73 V at 125 C, more than R_top's lift and M2's V_GS allow, so M2 is in
   triode at the upper fold and the pair starts to share the tail long before V_rt.
   Attempts: two and three PTAT half-units in the swing feed (see the drift entry), and
   R_top of five units (decision headroom 8.8 U_T at ff_hot, schematic deck at 125 C),
   which cost the pass device its room at ss_cold. A tail current that does not grow as T
   (I_T copies) was found by the review (U4) and is not built.

Delay drift
   Each one-way delay at 5 uA moves by -1.08 to +1.37 ns from 27 C to -40 and 125 C
   (threshold, trial run), against ±0.5 ns. The rising and falling delays move in
   opposite directions: at tt on the schematic they go from 3.69 / 1.77 ns at -40 C to
   4.66 / 0.79 ns at 125 C, so their sum, which sets the period, stays within 0.03 ns.
   The row judges each direction. No attempt beyond the sizing above.

One-way delay on the extracted core
   The rising delay at 5 uA is 8 to 9 ns on the extracted core (threshold, trial run)
   against 4 ns, and 4.0 to 4.7 ns on the schematic. Cause: wiring capacitance on vr, pa,
   pb and the tail doubles the fold's time constants. Attempts:

   1. I_t doubled with R_L of four units: 4.1 ns rising on the schematic deck at 27 C,
      against 4.7 ns, for 7.5 uA more supply current. Not kept.
   2. M1/M2 at w = 2, l = 0.15: 3.6 ns rising, but an overdrive share of 31.5%. Not kept.
   3. The vr, pa and pb spines next to the blocks and the switch row below the pair:
      vr from 39.7 to 30.8 fF, pa 18.4 to 16.0 fF, chg 34.7 to 22.9 fF (extraction);
      the untrimmed gain at tt moved from -3.1% to -0.8% (convert, sims at tt).

   switching_delay (2.4 to 9.2 ns net of one R_s unit) and core_delay follow it.

Switching delay net of R_s
   One R_s unit leaves 3.3 ns (ss_cold), 5.3 ns (tt) and 9.4 ns (ff_hot) a half period
   (convert, whole run), against ±4 ns. Attempts (convert, sims on the extracted core):

   1. Three units: -18.2 ns at tt (schematic).
   2. Two units: -3.8 ns at tt, -8.6 ns at ss_cold and +2.4 ns at ff_hot, but f(8)/f(2)
      then exceeds 4 at ss_cold (4.25), which the trim procedure refuses as a negative
      delay.
   3. One unit: the figures above, with nonlinearity 0.23 to 1.21% (sweep, whole run).

Regulator impedance above its crossover
   vrt shows 4.4 to 5.3 kOhm near 2 MHz (follower, trial run) against 155 Ohm. There only
   the pass device's gm of about 0.33 mS holds the node until the 8 pF takes over.
   Attempts: the current-mode first regulator (13.7 kOhm at tt); more amplifier current
   with a smaller capacitor (phase margin 34 degrees); source degeneration of the
   amplifier (1 kHz impedance 92 to 168 Ohm at ff_hot). The load on vrt is DC, and the
   V_rt step row carries what the edges do.

Model agreement at ff_hot
   The model runs 1.02% slow against the transistors at 5 uA at ff_hot (model, whole
   run), against ±1%; tt gives -0.66% and ss_cold -0.35%. Until the fix below, the model bench failed at
   ff_hot altogether (see "Delay bench turned on the threshold" under Fixed). No attempt
   on the model itself yet. The row stays pending.

Swing spread with mismatch
   The swing I_sw R_eq spreads by 0.85% (sigma over mean, 10 samples, headroom, trial run)
   against 0.65%. Attempts (headroom, sims at tt with 10 samples): the first bias outputs
   2.79%; mirror units of 16 um², an 18-device I_T diode and a standard-V_T OTA pair
   0.656%; three PTAT half-units and an uncascoded ilevel output 0.83%. The PTAT source
   (xmp1, 4 um²) and the OTA load mirror carry the rest. Every one of the 30 mismatch
   samples trims to within -0.53 to +0.41% in the whole run.

Second cut, replaced by the third cut
-------------------------------------

These entries record the second cut's open rows and their attempts. The third cut
replaced that threshold circuit, so their figures are history.


Switching delay spread over the corners
   The extra time of each half period (switching_delay) is 15.8 ns at tt, 3.2 ns at
   ss_cold and 32.0 ns at ff_hot in the whole run, against 4 ns. Cause: the passage
   through the fold of the threshold loop starts at a loop gain of one, so it lasts longer
   where gm/I is low and the nodes are slow, which is hot and on the extracted core. R_s
   takes a fixed 2*C*R_s from every half period, so it can centre the delay at one corner
   only, and the spread between cold and hot stays. Attempts:

   1. Two R_s units on the first-cut threshold circuit: 25.7 ns at tt before, 7.1 ns
      after (convert, sim at tt, schematic).
   2. A DC swing current steered by a PMOS switch pair (see "Swing current steered by a
      switch pair"): 22.6 ns at tt before R_s, and the circuit failed at ss_cold.
   3. Cascoded M3/M4 with three R_s units: 7.8 ns at tt, -2.7 ns at ss_cold and 21.8 ns
      at ff_hot on the schematic core (whole run before the core was drawn), then
      15.8, 3.2 and 32.0 ns on the extracted core with the bleed and R_eq of 11 units.

   The row stays pending. Shortening the passage needs less capacitance on vr and pb or
   a faster regenerative stage, which changes the threshold circuit again.

Nonlinearity and duty cycle at ff_hot
   At ff_hot the nonlinearity is 3.08% of full scale against 1.5%, and the duty cycle is
   43.3% at 10 uA (sweep, whole run). tt and ss_cold meet both rows (1.17% and 0.41%,
   duty 45.8% to 49.9%). Cause: the delay at the lower fold grows faster with temperature
   than at the upper fold, so at 125 C the two half periods differ and the delay that R_s
   leaves over depends on the current. Attempts:

   1. Three R_s units without the bleed: 0.67% at tt (sweep, sim at tt, schematic), 1.86%
      at ss_cold in the whole run on the schematic, where R_s over-corrected.
   2. The bleed of about 9% of the tail into pb, to keep M3/M4 on at the lower fold:
      1.31% at ss_cold with R_eq of 12 units (extracted core, sim at ss_cold).
   3. R_eq of 11 units: 1.17% at tt, 0.41% at ss_cold and 3.08% at ff_hot, duty 43.3% at
      ff_hot and 10 uA (whole run).

V_r swing against the supply
   swing_supply (change of V_r - V_r0 from 1.62 to 1.98 V at code 32) is 1.42% to 1.78%
   against 0.2% (whole run). The first cut moved 13.5% to 16.0%, because M4 saw the supply on its
   V_SD while the diode M3 did not. Attempts:

   1. Wide-swing cascodes on M3 and M4 with a common gate from a diode below vdd, all
      0.5 um long: 4.6% at tt (headroom, sim at tt). The cascode of M4 sat near triode at
      1.62 V, and DIBL of the 0.5 um lvt devices turned a 16 mV difference between the
      drains of M3 and M4 into 2.8% of A.
   2. Cascodes 1 um long: 2.6% at tt. Their own DIBL still moves the drain of M4 against
      that of M3 by about 5 mV at 1.62 V.
   3. M3/M4 of 8 um by 1 um and a cascode on the bias block's itail output: 1.35% at tt.
      The tail current now changes by 0.26% from 1.62 to 1.98 V instead of 0.58%.

   The rest comes from the cascode of M4, which has 0.1 to 0.2 V at 1.62 V, and from the
   V_r0 replica. It feeds the drift row.

Drift at 5 uA
   The trimmed gain at 5 uA moves by more than 2% over temperature and supply (drift,
   whole run). Cause: the supply part follows swing_supply, and the temperature part is
   the delay's rise with temperature, which R_s does not track. The whole run gives
   -1.09 to +0.71% at tt, -1.34 to +2.97% at ss_cold and -1.93 to -0.58% at ff_hot.
   Attempts, each with the gain error of the convert bench at tt at -40, 27 and 125 C
   (schematic):

   1. The first cut's PTAT share (I_PTAT of 1.9 uA in the tail): -2.0%, -10.9% and
      -22.5%, since V_PTAT and V_od together raise V_HYST by about 10% and the delay
      takes another 7.5% at 125 C.
   2. A quarter of that share (one PTAT unit): -9.1%, -12.2% and -17.2%.
   3. No PTAT share, 11 I_T in the tail: -11.4%, -12.4% and -15.2%.

   The third is built. The curvature left is the delay's, and it needs a delay that
   tracks temperature or an R_s with a higher temperature coefficient.

Mirror gain spread with mismatch
   The V_r swing spreads by 4.19% (sigma over mean, 10 samples, headroom, whole run)
   against the 0.65% ceiling that the untrimmed gain budget gives the mirror gain A.
   Cause: A is the current ratio of weak-inversion pfet_01v8_lvt devices, whose A_VT of
   13.9 mV um gives several percent per device at any area that the fold can drive.
   Attempts:

   1. The first cut's 2 um by 0.5 um M3/M4: the trim targets at tt spread from code 68 to
      105 in 10 samples (trim, first-cut whole run).
   2. A DC swing current from large bias-block mirrors, steered into R_eq by a switch
      pair, so that A leaves the swing: withdrawn for headroom before its mismatch was
      measured (see below).
   3. M3/M4 of 8 um by 1 um: 4.19%. In the whole run the trim finds a code for 29 of
      the 30 samples; sample 5 at ss_cold needs code 65.2.

Headroom at code 0, ss_cold, 1.62 V
   At code 0 the swing is 23% above that of code 32, and at -40 C and 1.62 V the stack
   of V_r0, V_sw, M4 and its cascode does not fit. M2 keeps 0.164 V against 0.2 V, M4
   0.152 V against 0.2 V and its cascode 0.098 V against 0.1 V (headroom at ss_cold,
   whole run). Code 63 and every other corner keep more. Attempts:

   1. Cascodes 0.5 um long, R_eq of 12 units: M4 0.168 V at tt.
   2. R_eq of 12 units and half of rsat: M2 0.149 V, M4 0.155 V and the cascode 0.081 V
      at ss_cold (whole run before the core was drawn).
   3. R_eq of 11 units, rsat removed and the bleed added: the figures above.

   The cascode gate diode sets the split between M4 and its cascode, so one of the two is
   always short at code 0. A lower V_r0 would take the margin from the tail at the lower
   fold, which has 0.158 V at tt.

V_r0 step at each edge
   V_r0 moves by 47.6 to 66.0 mV while the ramps cross the thresholds (threshold bench,
   whole run) against 3.4 mV, and the follower's impedance reaches 4.2 to 7.8 kOhm above
   its crossover (follower bench, whole run) against 155 Ohm. The first version of
   this entry gave about 20 mV, from an estimate before the threshold bench existed; the
   bench measures the whole excursion. Cause: the R_eq current of about 22 uA switches
   into a follower whose impedance above its crossover is several kOhm. Attempt:

   1. 10 pF of MIM on V_r0 in the level block, as the plan's quiet V_r0 asks: vr0_step
      42.3 mV at tt (threshold, sim at tt), while the follower's phase margin fell to
      9.9 degrees and its impedance above the crossover stayed at 5.3 to 7.2 kOhm
      (follower, sim at tt). The capacitor puts a pole near gm/C, a few MHz, under the
      loop's crossover of 70 to 140 MHz. Not kept.

   Worked by hand from estimated transconductances: to make that capacitor the dominant
   pole, the error node would need under about 40 kOhm, which leaves a loop gain near
   11 and about 550 Ohm at 1 kHz against 155 Ohm. A quiet V_r0 by capacitance needs a
   follower with more loop gain at a low error-node impedance, a change of the level
   block that waits for its own review.

Swing current steered by a switch pair (withdrawn)
   A revision of the threshold circuit set V_sw = I_sw*R_eq with a DC current from the
   bias block, steered by a pfet_01v8_lvt pair (gates driven by 1:1 copies of M1 and M2
   into 70 kOhm) into R_eq or into V_r0, so that neither A nor the V_r0 step entered the
   swing. At tt it converted (+17.9% untrimmed), but at ss_cold the gain error was +52%
   (convert, sim at ss_cold): with V_r0 at 0.68 V and a V_SG of 0.78 V for the switch at
   -40 C, the swing source had 0.11 V and fell into triode. Its design review (group D
   of the design review) showed the same, and a leak of 6% to 11% of I_sw through the off
   switch at 125 C. The mirror circuit was kept.

missing_cap_plate was a listed miss
   With the second cut, the planted fault draws and netlists three timing-capacitor plates in place of four.
   The untrimmed gain error at tt moves from -0.6% to +13.7% (convert, sim at tt on the
   patched copy), inside the +-18% of function_typical, so no row fails. The capacitor
   is a quarter smaller, but the delay and R_s terms do not scale with it, so the slope
   rises by less than a third. With the third cut the same patch gives +24.1% (convert,
   sim at tt on a patched copy), and function_typical catches it.

Fixed
-----

Restart after a short power-off
   At ss_cold the converter did not restart after the supply fell to 0 V for 1 us or
   10 us: no steady oscillation within 13 us of either ramp's end (restart, sim at ss_cold
   on commit 73dba6f), against 4.37 and 4.29 us at tt and 1.56 and 2.65 us at ff_hot.
   Cause: the start-up detector node sd had no discharge path. It held 0.59 V and
   0.52 V when the supply returned, so the injectors got too little V_SG to lift the
   beta multiplier out of its zero-current state. With the supply up, nb at 0 V, pb at
   vdd and sd at vdd, the bias block alone stayed off at all three corners (a deck of the
   bias block with ideal loads, not kept in the project). Fix: sd is now an inverter on
   pb. A pull-down stack of eight 0.42/8 NMOS with its gates on pb discharges sd whenever
   the core carries no current, and xmsd, the Ic copy, holds sd at vdd once it runs. In
   that deck the pull-down sinks 0.36 uA or more with pb at vdd and at most 1/12 of Ic
   with the core running (55 nA against 0.66 uA at ss, 125 C, 1.98 V), and the forced-off
   state starts at every corner. restart then gives 4.48 and 4.31 us at ss_cold, 2.39
   and 3.58 us at tt and 3.10 and 3.11 us at ff_hot (sims at each corner).

   The start-up figure at ss_cold moved from 2.71 us to 4.53 us (startup, sim at
   ss_cold). The oscillation starts at about the same time, but its first period is now
   3.1% longer than the final one, because vrt is 2.4% above its final value at the first
   edge, so the figure takes the second edge. It was 1.7% short before, inside the 2% that
   the start time allows. The level's settling at the flag's release thus decides the
   start-up figure to within one period. These variants were tried at ss_cold: a pull-down
   of four units (4.27 us), of two 0.42/16 units or of eight units without the 32 fF
   capacitor or with it to vdd (first period 3.4 to 4.1% long), and injectors of
   0.42/4 (2.85 us, but 3.51 us at tt with a first period 3.3% short) or of 0.42/8
   (3.68 us). The injectors stay at 0.42/2.

Delay bench turned on the threshold
   The model bench failed at ff_hot in the trial run: the delay bench gave -206 ns for
   the falling delay at 1 uA and +579 ns for the rising one. The threshold deck read
   -3.2 ns for the falling delay at 1 uA at ff_hot, because the slow triangle's own delay
   biases the static threshold, and the delay bench placed its turning level from that
   figure, so the sensed ramp turned about 1 mV past the threshold. Starting the first
   segment 4 us later, or turning at no less than zero or 3 ns of delay, changed nothing
   (-206.4 ns each, model, sims at ff_hot). Fix: the plate turns at least 5 mV of sensed
   ramp past each static threshold; the bench then gives 3.7 ns falling and 28.9 ns rising
   at 1 uA (delay deck rerun at ff_hot).

Bias loop phase margin at ff_hot
   58.7 degrees at code 0 (loop, trial run) against 60, after the I_T diode grew to 18
   devices and the outputs to 28 units on pt. Fix: the Miller capacitor from 0.58 to
   0.72 pF, 68.3 degrees (loop, sim at ff_hot).

vrt too slow for the threshold bench
   With 8 pF on vrt the regulator slews about 0.3 V/us at ss_cold, and the threshold bench
   sampled the swing at 3.9 us while vrt settled at 5.3 us (swing 0.109 V). Fix: the bench
   settles for 7 us.

Rise placed before its window
   The first whole run after the trim and drift decks were changed to step the sensor
   current within one transient (commit 2228388) lost six trim and drift runs. ngspice
   placed the first counted rise of a window up to 5 ns before its td (1.7005e-5 s for a
   td of 1.701e-5 s), and the bench's check that every counted rise lies inside its window
   refused it. Cause: a rise that straddles td is interpolated back to where it crosses.
   Fix: the check opens each window 0.1 us early, still 0.9 us after the current step, and
   the measures keep their td (tests/bench.test, case crossings-1.7).

Model delay read where V_r crosses V_mid
   The first model took its one-way delays from the threshold bench, where the steering
   pair carries no current and the delay is counted to V_r crossing V_mid, and its
   capacitor currents from the plate held at the centre of the thresholds. It ran 8.8%
   fast at 5 uA and tt. Cause: in the converter the steering current completes its
   reversal several ns after V_r crosses V_mid, and the R_s step slows the passage once
   the steering pair carries current. A fit to the plate of the running converter at
   5 uA and tt put the equivalent sharp switch 25.7 and 31.2 ns after the sensed
   crossings, where the threshold bench gives 20.5 and 26.2 ns. Attempts, each at 5 uA
   and code 32 at tt on the extracted netlists of the whole run of commit c7411e9:

   1. Delays from the threshold bench and currents from the held plate: +8.8%.
   2. A delay bench with the steering pair loaded and the plate ramped on past each
      threshold, fitted by charge: +1.6% with the held currents and +0.99% with the
      currents of the ramp. The ramp carried the plate 0.3 V beyond the range where the
      converter runs, which raised the charging current by 1.5%.
   3. The plate driven along the triangle that the converter follows, turning at the
      threshold bench's delay, with the currents fitted over the second half of each
      half period: +1.55% with one lag stage. The model's lag had not finished within
      the half period (y at 0.98 at the next threshold), and its state sat 2% beyond
      its branch (see "Model state off its branch").

   Fix: the delay bench of attempt 3, a lag of two stages of t_d/2 each, and the model
   run with a 0.1 ns step. model_agreement is +0.45% at tt, +0.57% at ss_cold and +0.46%
   at ff_hot (model, whole run).

Model state off its branch
   With a regenerative stage of 1 ps and ngspice's default tolerances, the model's state
   settled up to 3% away from ±1 after each flip, and its frequency at 5 uA moved by 0.5%
   between runs that differed only in the time step (0.5 to 1 ns) or in reltol. Cause:
   the stage is stiff against the time step, so Newton stopped on a point off the tanh
   curve, and the flip is located only to one time step. Fix: the lag and the output
   follow tanh(G (x - u)), which is bounded by one, and the model decks run with a
   0.1 ns maximum step. At tt the frequency is then within 0.02% of a run with reltol
   1e-6 and a 0.2 ns step (model deck at 5 uA).

Trim target beyond code 63
   The first cut needed code 76 at tt and 105 at ss_cold. Cause: the switching delay
   took about 15% of the gain at code 32. Fix: R_s and R_eq of 11 units centre code 32.
   The trim finds codes 32, 36 and 28 at tt, ss_cold and ff_hot (trim, whole run).

Trim law read from a running converter
   At the crossing of ss, -40 C and 1.62 V with nominal passives the trimlaw bench ran
   past its 30 minute limit, and at ff with high passives it read a trim step of 0.621%
   (crossings record). Cause: the bench simulated the whole converter, which has no
   stable operating point while it runs, so operating points failed gmin and source
   stepping and ngspice fell back to a transient operating point, a snapshot taken at an
   arbitrary phase. At ss_cold_nom such snapshots caught the bias loop off regulation
   (sense 0.11 to 0.14 V instead of 0.2 V); at ff_res_high they were off by up to
   0.05 mV, and every step above 0.6% had such a code at one end. Turning the sensor off
   was tried first and still left 8 fallbacks at ff_res_high and 3 at ff_hot. Fix: the
   bench builds the top level from its blocks and holds the capacitor 0.1 V below V_r0,
   as the follower bench does, so the circuit has one operating point. Every code then
   converges without the fallback, in under 3 minutes a corner; trim_step is 0.592% at
   tt and 0.594% at ff_hot as before, and 0.595% at ff_res_high (trimlaw, sims at tt
   and ff_hot, crossing ff_res_high).

Bias settling read on edge glitches
   The startup bench gave no value at any corner in a ``make test`` run of 2026-12-25
   before the whole run: the PTAT source never settled within 1% of its final sample. Cause: on the extracted core each converter
   edge couples a glitch of about 1.5% and 30 ns into rptat, and the settling time took
   the last sample, which may sit on a glitch, as the final value and every glitch in the
   last tenth as unsettled. Fix: the loop current and rptat are read through a mean over
   a 100 ns window centred on each sample before the settling time is taken.
   bias_startup then reads 1.61 us at tt, 1.81 us at ss_cold and 1.08 us at ff_hot (whole
   run).

Edges counted during start-up
   The convert and sweep benches took their third and eleventh rising edges as the first
   and last of eight periods, and with the new threshold circuit the output toggled
   during the supply ramp, so the window fell into the precharge. Fix: every bench counts
   edges from 6 us on, after the start-up allowance.

Runs too short at ss_cold
   On the extracted core at ss_cold the ninth edge at 2 uA came after the end of the
   14 us run, so the convert bench failed to measure. Fix: every run is long enough for
   nine periods of a part 30% slow after the start-up allowance.

Cascode bias starved the tail
   The first cascode on the bias block's itail output had its gate from a pfet_01v8 diode
   of W/L 1/20 and a pfet_01v8 cascode. At 1.62 V the output units kept 0.07 V and the
   tail fell by half. Fix: an lvt cascode and a W/L of about 1/10 for the gate diode, which
   leave the output units 0.3 V at 1.62 V.

Bleed skewed the duty cycle
   With M7/M8 1 um long, a bleed into pb moved the duty cycle at tt and 1 uA to 43.0%
   (sweep, sim at tt). Cause: M8 sees the supply on its V_SD while M7 does not. Fix: M7/M8
   2 um long; with the bleed the duty cycle is 46% to 50% at tt and ss_cold.

V_r0 follower with little loop gain
   The first V_r0 level was a PMOS flipped voltage follower. Its output impedance at tt was
   1.0 kOhm at 1 kHz with the R_eq current on and 2.0 kOhm with it off, where 155 Ohm
   (0.5% of R_eq) is wanted, and it peaked at 26 kOhm near 112 MHz. Cause: the follower
   transistor had only about 0.12 V of V_SD, and a 0.5 um lvt PMOS has an intrinsic gain
   near 15, while a longer one has no gate headroom at ss and -40 C. Fix: an NMOS
   common-gate error amplifier with its source at V_r0 and its gate one V_GS above the
   replica, an NMOS source follower driving the shunt, and 0.2 pF of compensation split
   between Miller and ground. Miller compensation alone left a phase dip to about 20
   degrees near 20 MHz.

Floating V_mid
   The steering pair did not switch. Cause: V_mid was a port of the level block that
   was not wired to the steering block, so the gate of M5 floated. Fix: V_mid is wired
   from the level block to the steering pair.

NMOS follower out of headroom
   The first V_r0 follower was an NMOS flipped voltage follower. With V_r0 near 0.5 V it
   had no drain-source voltage left for its current source at 1.8 V. Fix: a PMOS
   follower, whose sink sits below V_r0. That follower was later replaced too (see V_r0
   follower with little loop gain).

V_mid above the top of V_r
   V_mid came out above V_r high, so M5 could never take the current from M6. Fix: V_mid
   is half the tail current through 111 kOhm of res_high_po above V_r0, which puts it
   about 0.3 V over V_r0 and inside the swing of V_r.

Level offset of 90 mV
   V_r0 sat about 90 mV off its replica. Cause: the PMOS replica diode had its well on vdd
   and its drain and source in the wrong order, so body effect shifted its gate-source
   voltage away from that of the follower. Fix: each PMOS of the level block had its well
   at its own source, and the terminal order was corrected. The present level block has
   no PMOS replica.

R_PTAT too small
   The first bias cell had 15 units of R_PTAT. The beta-multiplier current goes as
   1/R_PTAT, so its PTAT share of the tail current came out about four times the 1.9 uA
   of the plan's operating point. Fix: R_PTAT is 60 units.

Vectors lost between transient runs
   The convert bench printed a gain from stale or missing values. Cause: ngspice keeps
   each transient in its own plot, so a vector made after the first run is not seen after
   the second. Fix: the bench redefines its threshold vector after each run and carries
   the 2 uA result in a shell variable.

Noise printed too small
   The jitter estimate first came out about the square root of the right value. Cause:
   ngspice's integrated output noise is already in volts rms, and the bench took its
   square root again. Fix: the bench uses the integrated noise as it is.

Frequency sweep printed one current
   ``make run`` printed a frequency for the first current alone. Cause: the sweep set the
   source with a unit suffix built from a loop variable, which ngspice did not take. Fix:
   the bench computes the current in amperes with ``let`` and sets the source from that
   vector.
