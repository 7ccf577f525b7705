Design failures
===============

Each entry is a failure met while the first circuit was designed at tt, with its cause
and the fix that went in. Figures are from ``signoff sim`` at tt on the schematic unless
another run is named.

Open
----

Switching delay far above its budget
   The hysteresis window widens with the ramp rate. In a transient at tt with the first
   level block the ramp turns around at 0.845 V and 1.206 V at 2 uA but at 0.800 V and
   1.225 V at 8 uA, a window of 0.362 V against 0.425 V. That is the effect of a delay of
   about 10.5 ns one way measured from the static threshold, where the plan allows 2 ns.
   With the present level block the untrimmed gain error at code 32 is -14.6% (convert at
   tt), the nonlinearity is 2.3% of full scale against 1.5% (sweep at tt), and the trim
   needs code 76 where the bus ends at 63 (trim at tt). Cause: regeneration in the threshold loop starts from zero growth rate at the
   fold of its transfer curve, so V_r drifts slowly for several nanoseconds before it
   falls fast. Only 2.0 ns (low) and 2.8 ns (high) pass between the crossing of the ramp
   with V_r and the turn of the ramp. A core bench with ideal bias currents shows the same
   delay, and changing the wire loads or the sizes of M3/M4, M5/M6 and M7/M8 moved it by
   less than 1 ns each. Fix: not made. Both candidate fixes (more threshold current with
   a smaller R_eq, or a threshold shift proportional to I_C that cancels the delay) change
   the architecture and need their own design review first.

Mirror gain spread with mismatch
   In the trim bench's ten mismatch samples at tt the trim target ranges from code 68 to
   code 105, and two samples refuse the fit, a spread of more than 20% of gain. Cause: M3 and M4 are 2 um by 0.5 um devices in
   weak inversion, where a threshold mismatch of a few millivolts moves their current
   ratio by several percent, and V_HYST follows the mirror gain about 1.5 times. Fix: not
   made. The mirror needs far more area, a higher overdrive or resistor degeneration,
   each of which costs speed or headroom, so it is taken up with the switching delay.

Mirror gain spread with mismatch
   In the trim bench's ten mismatch samples at tt the trim target ranges from code 68 to
   code 105, and two samples refuse the fit, a spread of more than 20% of gain. Cause: M3 and M4 are 2 um by 0.5 um devices in
   weak inversion, where a threshold mismatch of a few millivolts moves their current
   ratio by several percent, and V_HYST follows the mirror gain about 1.5 times. Fix: not
   made. The mirror needs far more area, a higher overdrive or resistor degeneration,
   each of which costs speed or headroom, so it is taken up with the switching delay.

V_r0 steps when the R_eq current switches
   V_r0 moves by about 20 mV at each threshold edge, about 2.6% of the voltage across
   R_eq, where the level should hold it within 0.5%. Cause: the flipped voltage follower
   has too little loop gain at the edge rate. Fix: not made. The follower's loop is not
   benched yet.

Gain falls at 125 C
   At ff_hot the gain at 5 uA, trimmed at 27 C and 1.8 V, falls by 33.6% at 125 C and
   1.62 V and by 44.8% at 125 C and 1.98 V, and rises by 15.9% at -40 C and 1.62 V (drift
   bench, the only corner where the trim is in range). The supply part matches the V_r
   swing's dependence on the supply (about 16% from 1.62 to 1.98 V, headroom bench). The
   temperature part is not analysed yet. Fix: not made.

Duty cycle at 1 uA, hot
   At ff_hot and 1 uA the duty cycle is 42.9% (sweep at ff_hot). Cause: M8 has about
   1 V of V_SD while the diode M7 has a few hundred millivolts, and in weak inversion at
   125 C the 1 um channels let the drain voltage move the current, so the capacitor
   charges faster than it discharges. In a run at ff_hot and 1 uA, M7/M8 of 8 um by 2 um
   gave 47.4% (16 um by 4 um: 48.2%) against 44.1% for the present devices, but the
   larger gates slow the charge mirror, and the untrimmed gain error at tt fell to -18.9%
   (-29.5%). Fix: not made, since it trades against the switching delay.

Fixed
-----

V_r0 follower with little loop gain
   The first V_r0 level was a PMOS flipped voltage follower. Its output impedance at tt was
   1.0 kOhm at 1 kHz with the R_eq current on and 2.0 kOhm with it off, where 155 Ohm
   (0.5% of R_eq) is wanted, and it peaked at 26 kOhm near 112 MHz. V_r0 moved by 26 mV
   between the two states and rang at each edge. Cause: the follower transistor had only
   about 0.12 V of V_SD, and a 0.5 um lvt PMOS has an intrinsic gain near 15, while a
   longer one has no gate headroom at ss and -40 C. Fix: an NMOS common-gate error
   amplifier with its source at V_r0 and its gate one V_GS above the replica, an NMOS
   source follower driving the shunt, and 0.2 pF of compensation split between Miller and
   ground. Miller compensation alone left a phase dip to about 20 degrees near 20 MHz.
   The follower bench gives 26 and 60 Ohm at 1 kHz and 67 and 71 degrees of phase margin
   at tt.

Floating V_mid
   The steering pair did not switch. Cause: V_mid was a port of the level block that
   was not wired to the steering block, so the gate of M5 floated. Fix: the core wires
   V_mid from the level block to the steering pair.

NMOS follower out of headroom
   The first V_r0 follower was an NMOS flipped voltage follower. With V_r0 near 0.5 V it
   had no drain-source voltage left for its current source at 1.8 V. Fix: a PMOS
   follower, whose sink sits below V_r0. That follower was later replaced too (see V_r0
   follower with little loop gain).

V_mid above the top of V_r
   V_mid came out above V_r high, so M5 could never take the current from M6. Fix: V_mid
   is half the tail current (2.7 uA) through 111 kOhm of res_high_po above V_r0, which
   puts it about 0.3 V over V_r0 and inside the swing of V_r.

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
