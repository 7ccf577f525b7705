Design review
=============

The plan was reviewed before any circuit was drawn. The reviewers had only the
specification and the plan, worked concrete cases by hand from the plan's values and
the PDK model files, and reported faults they could show with a failing case. Nothing
was simulated in that review. The plan was then revised, and the circuits follow the
revised plan. A second reading of the revised plan raised four more cases (S1 to S4),
which were then checked by the shortest simulation that shows each. The plan's second
cut of the threshold circuit had its own review (C1 to C5, third group below).

A later change to the second cut, a swing current steered by a switch pair, had a review
of its own with the specification and the changed plan. Its findings were that the swing
source falls into triode at ss and -40 C, and that 6% to 11% of the swing current leaks
through the off switch at 125 C. A simulation at ss_cold showed the first (+52% untrimmed
gain error), and the change was withdrawn; the design failures record has the entry
"Swing current steered by a switch pair". The written findings of that review were not
kept, so they are not repeated here.

The last column names the run that covers each finding and what it gave. "whole run" is
the CI run of 2026-12-25 (``make test``) named in the README, which simulates the extracted
core with the other blocks as schematics, at tt, ss_cold and ff_hot. "sim at tt" is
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
       run: 29 of 30 samples trim; sample 5 at ss_cold needs code 64.8, open.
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
     - tcltest suite (trim.test): passing. trimmed_gain, whole run: -0.26%, -0.05% and
       -0.20%. trimmed_gain_mismatch, whole run: the 29 trimmed samples lie within
       -0.66% to +0.30%.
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
