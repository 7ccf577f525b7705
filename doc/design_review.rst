Design review
=============

The plan was reviewed before any circuit was drawn. The reviewers had only the
specification and the plan, worked concrete cases by hand from the plan's values and
the PDK model files, and reported faults they could show with a failing case. Nothing
was simulated in that review. The plan was then revised, and the circuits follow the
revised plan. A second reading of the revised plan raised four more cases (S1 to S4),
which were then checked by the shortest simulation that shows each. The plan's second
cut of the threshold circuit had its own review (C1 to C5, third group below), and so did
its third cut (T1 to T5) and the third cut as built (U1 to U6).

A later change to the second cut, a swing current steered by a switch pair, had a review
of its own with the specification and the changed plan. Its findings were that the swing
source falls into triode at ss and -40 C, and that 6% to 11% of the swing current leaks
through the off switch at 125 C. A simulation at ss_cold showed the first (+52% untrimmed
gain error), and the change was withdrawn; the design failures record has the entry
"Swing current steered by a switch pair". The written findings of that review were not
kept, so they are not repeated here.

The last column names the run that covers each finding and what it gave. "whole run" is
the CI run of 2026-12-25 (``make test``) named in the README, which simulates the extracted
core with the other blocks as schematics, at tt, ss_cold and ff_hot. For the groups of
the second cut and before, it is the run of commit 9f94dde; for T and U it is the run of
the third cut named in the README. "trial run" is the clean-clone run of commit 1bfa68e,
the first whole run of the third cut; "restart run" is the clean-clone run of commit
985a760 and "step check" the run of that name, both named in the README. "sim at tt" is
``signoff sim signoff/kavrelaxcco.toml BENCH --corner tt``. Figures of the first cut are
marked so; they come from the first cut's whole run on the schematic.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The switching delay was counted once per half period. The ramp overshoots for the
       one-way delay and must come back, so each half period grows by twice that delay.
       With 4 ns one way, the 2 to 8 uA slope fell 9.2% instead of 4.8%.
     - serious
     - t_d is the extra time of each half period, twice the one-way delay, with a
       budget of 4 ns.
     - switching_delay row of the convert bench, whole run: 15.8 ns (tt), 3.2 ns
       (ss_cold), 32.0 ns (ff_hot), open. nonlinearity, whole run: 1.17%, 0.41% and
       3.08%, open at ff_hot. Model bench delay measurement: not built yet.
   * - R2
     - Code 32 was centred without the delay. At ss_cold with high capacitance, code 63
       reached only +0.2 to +0.9%, so a sample 1% slow could not be trimmed.
     - serious
     - V_HYST near 0.38 V at code 32, set by unit counts.
     - convert, whole run: -0.57% (tt), +0.74% (ss_cold) and -8.67% (ff_hot)
       untrimmed. trim, whole run: codes 32, 36 and 28. trimmed_gain_mismatch, whole
       run: 29 of 30 samples trim; sample 5 at ss_cold needs code 65.2, open.
   * - R3
     - V_r ran into the supply at 125 C and 1.62 V, because V_r0 sat at vdd/2.
     - serious
     - V_r0 is a replica of M1's V_GS plus the tail's saturation voltage, held by a
       follower.
     - Built in the level block. headroom bench at every corner and 1.62 V, whole run:
       m4_headroom 0.152 to 0.191 V against 0.2 V, open (see C5). drift at 125 C and
       1.62 V, whole run: +0.33% (tt), +2.14% (ss_cold), -1.64% (ff_hot).
   * - R4
     - The PTAT share was sized against the temperature slope of V_od alone.
     - serious
     - The share is sized for dV_sw/dT = (dV_od/dT)/(1 - 2nU_T/V_sw).
     - Superseded: the second cut has no PTAT share in the tail (design failures record,
       "Drift at 5 uA"). drift, whole run: -1.93% to +2.97%, open at ss_cold and 125 C.
   * - R5
     - One fit at code 32 could not pick the code to 0.75%.
     - serious
     - The procedure refits the law from a second measurement and checks the neighbour
       across the target. The sensor shunt is 100 MOhm. Ratios f(8)/f(2) outside (1, 4)
       are refused.
     - tcltest suite (trim.test): passing. trimmed_gain, whole run: -0.21%, -0.12% and
       -0.07%. trimmed_gain_mismatch, whole run: the 29 trimmed samples lie within
       -0.34% to +0.38%.
   * - R6
     - Switches in the R_bias current path broke the step and span limits at ff_hot.
     - serious
     - Kelvin-sensed taps through a binary tree of NMOS pass gates that carry no DC
       current.
     - trimlaw, whole run: step at most 0.594%, span at least 18.3% each way.
   * - R7
     - The delay budget left out the parasitic capacitance of the threshold resistors.
     - serious
     - R_eq of a few units with about 20 fF, C_r counted with it.
     - Built, R_eq of 11 units. The delay is the open switching_delay row (R1, S1).
   * - R8
     - The sensor pin charged to about 12 V at power-up.
     - serious
     - The input mirror has a self-biased low-voltage cascode that conducts with no
       supply.
     - startup at ss_cold (sim at ss_cold): pin peak 0.88 V at 10 uA.
   * - R9
     - Start-up at ss_cold had 0.3 us of margin.
     - moderate
     - The capacitor is held at V_r0 while the start-up flag is up.
     - startup, whole run: 3.60 us (tt), 4.05 us (ss_cold), 2.95 us (ff_hot).
   * - R10
     - The drift budget added up to exactly 2.0% and left out terms.
     - serious
     - Budget redone with the corrected PTAT share, the 100 MOhm shunt and a 0.3%
       reserve.
     - drift, whole run: up to +2.97% at ss_cold, 125 C and 1.98 V, outside the budget
       (see C4).
   * - R11
     - Shot noise of the M3/M4 mirror puts 1.1 to 2.1 mV rms on V_r high, over 1,400 ppm
       of period at 10 uA.
     - moderate
     - None that keeps the delay. The row stays a stretch row.
     - jitter, whole run: estimates of 5,992 to 6,584 ppm.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Regeneration starts at zero growth rate at each threshold, so the one-way delay
       is several times the 2 ns budget, and no row holds t_d.
     - serious
     - Confirmed on the first cut: about 10.5 ns one way at tt, of which only 2 to 3 ns
       lie after the ramp crosses V_r. The second cut steps the sensed ramp by
       2*I_C*R_s at each turn (three R_s units), which cancels the delay at one corner.
       The spread over corners stays.
     - switching_delay, whole run: 15.8, 3.2 and 32.0 ns against 4 ns, open.
       core_delay (one-way, threshold bench at 5 uA/C, signoff/core.toml), whole run:
       20.5, 17.6 and 25.2 ns against 15 ns, open.
   * - S2
     - M3 is diode-connected, so M4's V_SD moves with the supply while M3's does not,
       and mirror gain A moves by about 1.8% with 0.5 um channels.
     - serious
     - Confirmed, and larger than the case says: 16.1% at tt in the first cut. The
       second cut cascodes M3 and M4 from a common gate, with 1 um channels, and
       cascodes the tail output of the bias block.
     - swing_supply, whole run: 1.42% (tt), 1.47% (ss_cold), 1.78% (ff_hot) against
       0.2%, open; first cut 13.5% to 16.0%.
   * - S3
     - The V_r0 follower is a feedback loop whose stability is never shown.
     - serious
     - Confirmed: the first follower had 1.0 and 2.0 kOhm at 1 kHz. The level block now
       has an NMOS common-gate error amplifier, a source follower into the shunt and
       split compensation, its loop opened at the shunt gate.
     - follower bench, whole run: phase margin at least 61.4 degrees, impedance at
       1 kHz at most 57 Ohm (met); above the crossover 4.2 to 7.8 kOhm against 155 Ohm,
       open.
   * - S4
     - M2 has no drain headroom under a standard-threshold diode M3 at 1.62 V.
     - serious
     - M3, M4 and M13 are pfet_01v8_lvt.
     - m2_headroom, whole run: 0.327 V (tt), 0.164 V (ss_cold), 0.526 V (ff_hot);
       missed at ss_cold and code 0 (see C5).

Second cut of the threshold circuit
-----------------------------------

A reviewer who had no part in the plan's section on the second cut read it with the
specification, the locked limits, the first cut's netlists and figures, and worked these
cases by hand. Nothing was simulated in that review.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The supply table was wrong. The level block draws about 13.4 uA, not 4, so a
       mirrored V_r0 route, the bleed, the cascodes and the faster buffer would reach
       59.7 uA against 60.
     - serious
     - The table starts from the measured total; no mirrored V_r0 route. Aim 54 uA.
     - supply_current, sweep at tt in the whole run: 52.7 uA against 60 uA, met.
   * - C2
     - Mirrored V_r0 copies with their drains at V_r0 run about 27% above A, so V_r0
       still steps by 30 to 33 mV against 3.4 mV.
     - serious
     - Copies only at M4's V_SD, or the capacitor route.
     - Neither route is built. vr0_step of the threshold bench, whole run: 55.8 mV
       (tt), 66.0 mV (ss_cold), 47.6 mV (ff_hot) against 3.4 mV, open. 10 pF on V_r0
       gave 42.3 mV and cost the follower all but 9.9 degrees of phase margin
       (threshold and follower, sims at tt; design failures record, "V_r0 step at each
       edge").
   * - C3
     - sigma(A) under 0.5% is out of reach by area: pfet_01v8_lvt has A_VT of
       13.9 mV um, so weak inversion needs thousands of um² per unit.
     - serious
     - A swing current from large DC mirrors steered into R_eq, or degeneration with
       its cost counted; a mismatch budget with a ceiling for A.
     - The steered swing current was built and withdrawn for headroom. swing_mismatch
       (headroom bench, 10 fixed seeds at tt), whole run: 4.19% against 0.65%, open.
       trimmed_gain_mismatch, whole run: 29 of 30 samples trim, open.
   * - C4
     - The drift table left out the tail current's supply term (about ±0.85%) and the
       bow of the PTAT share (1.15%); at -40 C and 1.62 V the drift reaches 2.4%.
     - serious
     - Cascoded tail, PTAT and level outputs; lines for the bow and R_s's temperature
       coefficient.
     - drift at every corner, whole run: -1.09 to +0.71% (tt), -1.34 to +2.97%
       (ss_cold), -1.93 to -0.58% (ff_hot) against ±2%, open at ss_cold and 125 C.
   * - C5
     - The bleed and the re-sized PTAT share take M2's V_DS at ss, -40 C, 1.62 V and
       code 0 to 0.16 to 0.19 V, under 0.2 V.
     - serious
     - V_r0 lowered by dropping rsat; the bleed stated at about 9%.
     - headroom at ss_cold, code 0, whole run: M2 0.164 V, M4 0.152 V, M4's cascode
       0.098 V, open. At the slow-and-cold crossing with nominal passives (headroom,
       ss_cold_nom, see the crossings record): M2 0.160 V, M4 0.161 V, cascode
       0.093 V.

Model and its block benches
---------------------------

The Verilog-A model, the two block benches that feed it (mirror and delay), the model
bench, the long sweeps and the second planted circuit fault changed the plan's section on
the model. A reviewer who had no part in them read that section with the specification and
the locked limits only, and worked these cases by hand and with a short script of the
model's equations. Nothing of the project was simulated in that review. The runs in the
last column came afterwards. "patched copy" is a copy of the project with the fault's patch
applied, run with ``signoff sim`` at tt.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The fault tail_units (four of the 22 tail half-units left out) lowers V_HYST by
       less than a third, so with a switching delay of 9 to 17 ns at tt the faulted gain
       error could fall back inside the ±18% of function_typical.
     - serious
     - Measured rather than estimated. Eight units left out gave +35.9% at tt, but the
       model bench could not run under it, because the R_s step then exceeds V_HYST at
       10 uA and the delay bench finds no crossing. Four units stay.
     - convert on a patched copy: +19.6% against 18%, caught. faults:tail_units in the
       whole run.
   * - M2
     - The fault moves no judged figure of the model: model_agreement is a ratio and
       tracks the fault, and model_nonlinearity is a stretch row.
     - serious
     - The model bench prints the model's untrimmed gain (model.gain_error_pct) beside
       its parameters, so the fault's effect on the model is on record. The row that
       fails is function_typical.
     - model, sim at tt, and on a patched copy: V_HYST 0.267 to 0.189 V, model
       f(5 uA) 3.42 to 4.38 MHz, model.gain_error_pct -0.65% to +14.8%, while
       model_agreement stays at +0.45% and +0.35%.
   * - M3
     - V_od's temperature slope moves V_HYST from -40 to 125 C by far more than the
       ±2% of the drift row.
     - serious, outside this change
     - None in this change. The drift and function rows judge it.
     - drift and function in the whole run (README results).
   * - M4
     - A switching delay of up to 32 ns gives a nonlinearity of 3 to 4% of full scale.
     - serious, outside this change
     - None in this change. The row stays pending with its three attempts.
     - nonlinearity in the whole run; model_nonlinearity follows it at each corner.
   * - M5
     - The delay bench turns the plate at the threshold bench's delay t_x, not at the
       fitted t_d, so before the reversal its sensed ramp differs from the converter's.
     - minor
     - Checked and kept. The converter's plate turns where its current passes zero,
       which the t_x levels follow (1.0441 and 0.7451 V against 1.0454 and 0.7424 V in
       the converter at 5 uA, tt); levels from t_d would sit at 1.0568 and 0.7355 V.
     - delay bench at tt with levels from t_d: t_d moved by at most 0.33 ns, and the
       discharging ratio at 10 uA by 1.9%.
   * - M6
     - The agreement is judged only at 5 uA, an interpolation node, so errors of the
       interpolation over the current are not seen.
     - minor
     - None in CI. The model's nonlinearity is printed beside the transistors'.
     - model_nonlinearity against nonlinearity in the whole run (README results).
   * - M7
     - The code sweep keeps the delays and currents of code 32, while the threshold
       current changes by +23% and -16% at the ends of the code range.
     - minor
     - None; the datasheet says so beside the sweep.
     - Open.
   * - M8
     - The capacitance triangle above the centre can push the sensed ramp past the upper
       threshold and flip the state, and C would then read about 12 pF.
     - minor
     - The triangle runs 0.1 V below the centre, and the bench fails when the charging
       current moves by more than 1% across it.
     - mirror bench inside model, sim at tt: state_change_pct -0.016%.
   * - M9
     - The model's input pin sits at 0 V while the mirror's input sits near 0.7 V, so a
       source impedance takes a different share of the current.
     - minor
     - The pin sits at the mirror's input voltage at 5 uA (V_IN), and the currents are
       referred to the current into the pin.
     - model, sim at tt: V_IN 0.698 V.
   * - M10
     - A measure that finds fewer edges can pass silently, and a swap of the charging
       and discharging pairs of parameters leaves the period unchanged.
     - minor
     - Every frequency needs rise 9 of its window or the bench fails. The swap is not
       caught, because the duty cycle is not compared.
     - tests/model.test (deck and card cases); the swap is open.
   * - M11
     - V_HYST(k) is negative for a reference below about 50 mV, and the hold of the
       capacitor during the supply ramp leaks at 1.62 V.
     - minor
     - V(vref)/V_REF is held within 0.5 to 1.5, V_HYST has a floor of a quarter of its
       code-32 value, and the hold switches over 0.02 V.
     - model at ss_cold (1.62 V) in the whole run.
   * - M12
     - One code moves the gain by about 0.9%, more than the 0.59% step of R_bias, which
       uses half a step of the trimmed-gain window.
     - minor
     - The error budget in the datasheet carries the quantization.
     - trimsweep record, and trimmed_gain in the whole run.

Third cut of the threshold circuit
----------------------------------

The plan's third cut steers a DC swing current whole into R_eq or a dummy and decides with
a resistor-loaded pair. A reviewer who had no part in that section read it with the
specification, the locked limits, the second cut's netlists, datasheet and design failures
record, and worked each case by hand. Nothing was simulated in that review.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - A one-way delay of 2 ns cannot be reached: with at least 18 fF on pb the passage
       through the fold takes about 4 ns at 5 uA, and it grows by 0.5 ns at 125 C.
     - serious
     - core_delay at 4 ns one way, the 2 ns kept as the aim; delay_drift ±0.5 ns.
     - core_delay and threshold_delay, whole run: up to 9.1 ns rising on the extracted
       core, open (best figure on the schematic 4.0 ns at tt). delay_drift: -1.08 to
       +1.37 ns, open.
   * - T2
     - With its loads on V_rt, M2 has 0.03 V at the upper fold at ff, 125 C.
     - serious
     - Loads on V_load above V_rt; decision_headroom of at least 5 U_T; the pass device's
       room at ss_cold, code 0 shown.
     - decision_headroom, whole run: 6.3 U_T at ff_hot, met; pass_headroom (headroom):
       0.20 V at ss_cold, met.
   * - T3
     - A PMOS ratio folded 1:1 draws the swing current twice, 63 to 67 uA in all.
     - serious
     - The gain A is an NMOS fold (16 output units over 4), so I_sw is drawn once.
     - supply_current, sweep at tt in the whole run: 45.4 uA against 60 uA, met.
   * - T4
     - V_od is 10.6% of the swing at tt and 14.6% at ff, 125 C, and a PTAT share equal to
       V_od leaves V_HYST +0.7% / -0.4% over temperature.
     - moderate
     - overdrive_share at 15%, the PTAT share sized for equal V_HYST at both ends.
     - overdrive_share, whole run: 25.1 to 33.9%, open; hysteresis_drift: -5.3% at
       ff_hot, 125 C, open (design failures record, "Overdrive share" and "Hysteresis
       drift when hot").
   * - T5
     - The swing's supply term (0.26% from 1.62 to 1.98 V) misses the 0.2% of
       swing_supply.
     - moderate
     - Regulated cascodes on the outputs that feed the fold.
     - Not built: the fold input moves 0.1 to 0.3 mV over the supply, so the plain
       cascodes hold. swing_supply, whole run: 0.054 to 0.075%, met.

Third cut as built
------------------

The third cut as built departs from the plan in the level block (a replica string that
sets vrt one swing above the lower-threshold level at every code, a Miller-compensated
regulator with 8 pF on vrt), the self-biased cascode of the fold, the output buffer and the
sizes. One reviewer who had no part in it read only the specification and a description
of the circuit as built, worked these cases by hand and with single-device operating
points on the kit. No block or loop was simulated in that review.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - Against schematic delays of 4 and 1.5 ns, two R_s units take 19.2 ns a period,
       which lifts f at 10 uA by 9.4% and gives 0.93% of nonlinearity.
     - moderate
     - On the extracted core the delays are larger, so one R_s unit is kept; two units
       drive ss_cold below zero net delay, which the trim refuses.
     - switching_delay, whole run: +3.3 to +9.4 ns, open; nonlinearity 0.21 to 1.21%,
       met.
   * - U2
     - The trim step in gain reaches 0.79% at code 0, more than 0.6%.
     - moderate
     - None. The specification's step row judges R_bias (0.59%), and the code choice
       keeps the trimmed gain inside ±0.75%.
     - trim_step 0.594%, trimmed_gain, and trimmed_gain_mismatch with all 30 samples
       from -0.53 to +0.41%, whole run, met.
   * - U3
     - The decision tail is in triode at the lower threshold (about 0.1 V), so I_t
       differs between the two thresholds.
     - moderate
     - None in this change: vlow has no room at ss_cold, code 0.
     - fold_tail_headroom, whole run: 0.125 V at ss_cold, open; tail_headroom 0.116 V,
       open.
   * - U4
     - At 125 C the PTAT I_t R_L of 0.73 V puts M2 in triode at the upper threshold, so
       the overdrive term moves with temperature.
     - moderate
     - A tail current that does not grow as T. Not built.
     - hysteresis_drift, whole run: -5.3% at ff_hot, open; drift at ff_hot, 125 C,
       1.98 V, step check: +2.27%, open.
   * - U5
     - At 125 C and 10 uA, code 63, M5 still carries 2.2% of I_C while it should be off.
     - minor
     - Wider M5/M6 would add gate capacitance on vr. Not built.
     - duty_cycle at ff_hot, whole run: 51.4 to 52.7%, met; drift at ff_hot, step check:
       +2.27% at 125 C, 1.98 V, open.
   * - U6
     - The supply budget counts the ilevel feed twice and the buffer at 3 uA instead of
       4.5 uA.
     - minor
     - The budget is replaced by the measured figure.
     - supply_current, whole run: 45.4 uA at tt.

Restart after a power-off
-------------------------

This case was found by a restart simulation of the circuit as built, not in a review.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - At ss_cold, after 1 or 10 us at 0 V, the detector node kept its charge
       and the converter did not restart.
     - serious
     - The detector is an inverter on pb with a long NMOS pull-down.
     - restart, restart run: at most 4.48 us.
