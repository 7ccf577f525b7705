Crossings
=========

The specification's three corners put slow transistors with high passives, cold and at the
low supply, and fast ones with low passives, hot and at the high supply. The crossings
below pair them the other ways. Each block's shortest bench ran once at each crossing,
outside CI, with ``make crossings``, which calls for every bench and crossing::

    signoff sim signoff/crossings.toml BENCH --corner CROSSING -j 1 --out build/crossings/BENCH-CROSSING

The runs were made on 2026-12-25 from the same sources as the whole run named in the
README, except where a row says otherwise. As in the whole run, the core is simulated
from its extracted netlist and the other blocks from their schematics, so signoff labels
every figure as a schematic one. Limits are those of ``signoff/kavrelaxcco.toml``;
a figure outside its limit is marked "missed".

.. list-table:: Crossings
   :header-rows: 1

   * - Name
     - Process
     - Temperature
     - Supply
     - Resistors and capacitors
   * - ss_cold_nom
     - ss
     - -40 C
     - 1.62 V
     - nominal
   * - ff_hot_lowv
     - ff
     - 125 C
     - 1.62 V
     - low
   * - ss_res_low
     - ss
     - -40 C
     - 1.62 V
     - low
   * - ff_res_high
     - ff
     - 125 C
     - 1.98 V
     - high

Benches: threshold (threshold circuit), headroom (threshold circuit and steering),
follower (level block), loop (bias block), trimlaw (tap selector and R_bias string),
startup (input mirror and bias start-up) and convert (the whole converter). The headroom
rows take the least of code 0 and code 63, at the crossing's supply and at 1.62 V, and
the headroom bench also runs its 10 fixed mismatch seeds at each crossing.

Results
-------

.. list-table::
   :header-rows: 1
   :widths: 24 14 14 14 14 14

   * - Bench: row (limit)
     - ss_cold_nom
     - ff_hot_lowv
     - ss_res_low
     - ff_res_high
   * - threshold: vr0_step (≤ 3.4 mV)
     - 60.8 missed
     - 47.8 missed
     - 55.2 missed
     - 61.1 missed
   * - threshold: fold_tail_headroom (≥ 0.15 V)
     - 0.174
     - 0.213
     - 0.175
     - 0.216
   * - threshold: V_HYST at code 32, V (printed, no limit)
     - 0.283
     - 0.233
     - 0.278
     - 0.247
   * - headroom: m2_headroom (≥ 0.2 V)
     - 0.160 missed
     - 0.526
     - 0.155 missed
     - 0.545
   * - headroom: tail_headroom (≥ 0.15 V)
     - 0.447
     - 0.466
     - 0.447
     - 0.469
   * - headroom: m4_headroom (≥ 0.2 V)
     - 0.161 missed
     - 0.191 missed
     - 0.170 missed
     - 0.168 missed
   * - headroom: m4_cascode_headroom (≥ 0.1 V)
     - 0.093 missed
     - 0.166
     - 0.087 missed
     - 0.187
   * - headroom: steering_headroom (≥ 0.3 V)
     - 0.362
     - 0.377
     - 0.368
     - 0.364
   * - headroom: swing_supply (±0.2%)
     - 1.48% missed
     - 1.78% missed
     - 1.54% missed
     - 1.58% missed
   * - headroom: swing_mismatch, sigma over mean of 10 seeds (≤ 0.65%)
     - 4.67% missed
     - 3.18% missed
     - 4.29% missed
     - 3.80% missed
   * - follower: follower_phase_margin, R_eq current on and off (≥ 60 deg)
     - 68.1, 76.8
     - 61.7, 71.8
     - 66.1, 75.3
     - 65.8, 75.3
   * - follower: follower_impedance_low (≤ 155 Ohm)
     - 41, 56
     - 29, 60
     - 56, 58
     - 31, 71
   * - follower: follower_impedance (≤ 155 Ohm)
     - 3,793 to 6,138 missed
     - 5,014 to 7,879 missed
     - 3,244 to 5,597 missed
     - 5,697 to 9,172 missed
   * - loop: phase_margin, codes 0 and 63 (≥ 60 deg)
     - 77.4, 85.1
     - 68.6, 72.7
     - 77.6, 79.2
     - 78.4, 84.9
   * - trimlaw: trim_step (≤ 0.6%)
     - 0.593
     - 0.595
     - 0.592
     - 0.595
   * - trimlaw: trim_span, below and above (≥ 18%)
     - 18.9, 18.3
     - 18.9, 18.4
     - 18.9, 18.3
     - 18.9, 18.4
   * - startup: startup (≤ 5 us)
     - 3.32
     - 2.83
     - 2.68
     - 4.17
   * - startup: bias_startup (≤ 5 us)
     - 1.37
     - 1.06
     - 1.00
     - 2.05
   * - convert: function, untrimmed gain error at code 32 (±18%)
     - +5.50%
     - -9.25%
     - +11.78%
     - -15.93%
   * - convert: switching_delay (≤ 4 ns)
     - 8.0 missed
     - 32.7 missed
     - 11.7 missed
     - 26.9 missed

What the crossings add
----------------------

Every row missed at a crossing is also missed at a corner of the whole run and stands in
the pending list; no row that the whole run meets is missed at a crossing. No block
stopped working: every bench gave its figures at every crossing, once the two bench
faults below were mended.

- The function row keeps inside ±18% everywhere, but ff with high passives comes to
  -15.9%, 2.1% inside the limit, against a trim reach of 18.4% upward from code 32
  there, and ss with low passives to +11.8%. Both move the untrimmed gain: the passives
  by about 6 to 11% from one end to the other, and the transistors with temperature by
  about 21% between ss_res_low and ff_hot_lowv.
- m2_headroom and m4_cascode_headroom miss at both slow crossings as at ss_cold; the
  nominal and low passives do not help, because the swing at code 0 is set by a unit
  ratio. m4_headroom misses at every crossing.

Bench faults found here
-----------------------

- The first trimlaw run at ss_cold_nom ran past its 30 minute limit, the one at
  ss_res_low was stopped after 13 minutes, and the one at ff_res_high read a trim step
  of 0.621%: the operating points of the running converter fell back to ngspice's
  transient fallback, a snapshot taken at an arbitrary phase. The bench now holds the
  capacitor below V_r0 (design failures record, "Trim law read from a running
  converter"). The trimlaw figures above are from the corrected bench at all four
  crossings, each with every code solved without the fallback.
- The first startup run at ss_cold_nom gave no value, because the bias settling was read
  on the edge glitches of rptat (design failures record, "Bias settling read on edge
  glitches"). Its figures are from a run with the corrected post-processing; ff_hot_lowv,
  ss_res_low and ff_res_high ran with it from the start.
