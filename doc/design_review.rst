Design review
=============

The plan was reviewed before any circuit was drawn. The reviewers had only the
specification and the plan, worked concrete cases by hand from the plan's values and
the PDK model files, and reported faults they could show with a failing case. Nothing
was simulated in that review. The plan was then revised, and the circuits follow the
revised plan. A second reading of the revised plan raised four more cases (S1 to S4),
which were then checked by the shortest simulation that shows each. The plan's second
cut of the threshold circuit had its own review (C1 to C5), and a later change to it,
a swing current steered by a switch pair, had another (D1 to D6); that change was
withdrawn.

The last column names the run that covers each finding and whether that run has been
made. A run named "sweep at tt" is ``signoff sim signoff/kavrelaxcco.toml sweep
--corner tt`` on the schematic, and "at every corner" names the whole ``signoff run`` of
the configuration, also on the schematic.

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
     - sweep (nonlinearity) at every corner: made, 2.23% to 2.70% against 1.5%, because
       the one-way delay is about 10 ns (see S1). Model bench delay measurement: not
       built yet.
   * - R2
     - Code 32 was centred without the delay. At ss_cold with high capacitance, code 63
       reached only +0.2 to +0.9%, so a sample 1% slow could not be trimmed.
     - serious
     - V_HYST near 0.38 V at code 32, set by unit counts.
     - convert at every corner: made, -14.6% (tt), -6.8% (ss_cold) and -17.4% (ff_hot)
       untrimmed. trim at every corner: made, the target needs a code above 63 at tt and
       ss_cold, so the row is open (see S1).
   * - R3
     - V_r ran into the supply at 125 C and 1.62 V, because V_r0 sat at vdd/2.
     - serious
     - V_r0 is a replica of M1's V_GS plus the tail's saturation voltage, buffered by a
       flipped voltage follower.
     - Built in the level block. headroom bench (m4_headroom) at every corner, including
       1.62 V: made, at least 0.305 V. drift at 125 C and 1.62 V: made at ff_hot alone
       (-33.6%), since the trim it starts from is refused at tt and ss_cold.
   * - R4
     - The PTAT share was sized against the temperature slope of V_od alone.
     - serious
     - The share is sized for dV_sw/dT = (dV_od/dT)/(1 - 2nU_T/V_sw).
     - drift: made at ff_hot alone, -33.6% and -44.8% at 125 C, so the temperature
       compensation does not hold yet. Not analysed yet.
   * - R5
     - One fit at code 32 could not pick the code to 0.75%.
     - serious
     - The procedure refits the law from a second measurement and checks the neighbour
       across the target. The sensor shunt is 100 MOhm. Ratios f(8)/f(2) outside (1, 4)
       are refused.
     - tcltest suite (trim.test): passing. trimmed_gain_mismatch: made, 4 of 30 runs
       trim (-0.10% to +0.18%) and the rest need codes above 63 or refuse the fit.
   * - R6
     - Switches in the R_bias current path broke the step and span limits at ff_hot.
     - serious
     - Kelvin-sensed taps through a binary tree of NMOS pass gates that carry no DC
       current.
     - trimlaw at every corner: made, step at most 0.594%, span at least 18.3% each way.
   * - R7
     - The delay budget left out the parasitic capacitance of the threshold resistors.
     - serious
     - R_eq is 13 units with about 20 fF, m = 7, C_r under 60 fF.
     - Built. The delay is still about 10 ns one way (see S1).
   * - R8
     - The sensor pin charged to about 12 V at power-up.
     - serious
     - The input mirror has a self-biased low-voltage cascode that conducts with no
       supply.
     - startup at tt: made, pin peak 0.83 V at 10 uA.
   * - R9
     - Start-up at ss_cold had 0.3 us of margin.
     - moderate
     - The capacitor is held at V_r0 while the start-up flag is up.
     - startup at every corner: made, 2.73 us (ss_cold) to 3.25 us (tt).
   * - R10
     - The drift budget added up to exactly 2.0% and left out terms.
     - serious
     - Budget redone with the corrected PTAT share, the 100 MOhm shunt and a 0.3%
       reserve.
     - drift: made at ff_hot alone, up to -44.8%, far outside the budget (see R4).
   * - R11
     - Shot noise of the M3/M4 mirror puts 1.1 to 2.1 mV rms on V_r high, over 1,400 ppm
       of period at 10 uA.
     - moderate
     - None that keeps the delay. The row stays a stretch row.
     - jitter at every corner: made, estimates of 5,832 to 7,659 ppm.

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
     - Confirmed. Measured from the static threshold, the delay is about 10.5 ns one way:
       in a transient at tt with the first level block the ramp turns at 0.845 V and 1.206 V at 2 uA but at 0.800 V
       and 1.225 V at 8 uA. Only 2 to 3 ns of it lies after the ramp crosses V_r. The core
       alone (ideal bias currents) shows the same delay, and the wire loads and the sizes
       of M3/M4, M5/M6 and M7/M8 each moved it by under 1 ns. Still open: the remaining
       levers (more threshold current with a smaller R_eq, or a threshold shift that
       cancels the delay) change the plan, so they wait for their own review.
     - Row switching_delay of the convert bench, the extra time of each half period from
       the 2 and 8 uA periods: made at every corner, 23.3 to 27.5 ns against 4 ns,
       listed as pending.
   * - S2
     - M3 is diode-connected, so M4's V_SD moves with the supply while M3's does not,
       and mirror gain A moves by about 1.8% with 0.5 um channels.
     - serious
     - Confirmed, and larger than the case says. From 1.62 to 1.98 V at tt and code 32
       the V_r swing grew 16.1% with the first level block. A block run of the threshold circuit (capacitor held
       low) splits it into 14.8% from the M4 to M3 current ratio and 1.1% from the tail
       current. M4 has only 0.33 V of V_SD at 1.62 V. Wider M3/M4 (8 um) left the ratio
       change at 16%, and a cascode that drags M3's drain down to V_r cut it to 8.9%
       while it added a second stable state and cost M2 50 mV of headroom, so it was not
       taken. Still open: the fix needs M3's drain held at V_r by feedback or lower V_r
       levels, which goes with S1.
     - Row swing_supply of the headroom bench: made at every corner, 13.5% to 16.0%
       with the present level block, listed as pending. drift: made at ff_hot alone,
       +15.9% at -40 C and 1.62 V against -0.1% at 1.98 V.
   * - S3
     - The V_r0 follower is a feedback loop whose stability is never shown.
     - serious
     - Confirmed. The first follower's output impedance at tt was 1.0 kOhm at 1 kHz with
       the R_eq current on and 2.0 kOhm with it off, against the 155 Ohm (0.5% of R_eq)
       the plan asks, and peaked at 26 kOhm near 112 MHz. Fixed: the level block now has
       an NMOS common-gate error amplifier, a source follower into the shunt and split
       compensation. Its loop is opened at the shunt gate, which the core brings out as
       two ports. At tt the loop has 67 and 71 degrees of phase margin and the output
       impedance is 26 and 60 Ohm at 1 kHz. Above the loop's crossover the impedance
       rises to 5.4 and 8.4 kOhm, so the plan's bound up to 100 MHz is still missed;
       it would take about 10 pF on V_r0.
     - follower bench (rows follower_phase_margin, follower_impedance_low and
       follower_impedance): made at every corner, at least 64.8 degrees and at most
       69 Ohm at 1 kHz. follower_impedance is listed as pending.
   * - S4
     - M2 has no drain headroom under a standard-threshold diode M3 at 1.62 V.
     - serious
     - M3, M4 and M13 are pfet_01v8_lvt. At ss_cold and 1.62 V M2 keeps 0.196 V of
       V_DS at code 0 and 0.309 V at code 63, with the whole tail (headroom bench). The
       row asks for 0.2 V, so with the first level block code 0 at ss_cold was 4 mV
       short. The present level block sets V_r0 exactly at its replica.
     - Rows m2_headroom, tail_headroom, m4_headroom and steering_headroom of the
       headroom bench: made at every corner. With the present level block M2 keeps at
       least 0.278 V (ss_cold), so the row is met.
