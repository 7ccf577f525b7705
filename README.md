# kavrelaxcco

kavrelaxcco is a trimmed current-to-frequency converter for SKY130. It turns a sensor
current of 1 to 10 uA into a square wave at a nominal 625 kHz/uA (6.25 MHz at full
scale), from a 1.62 to 1.98 V supply over -40 to 125 C. It is a Piskarev multivibrator: a
2 pF MIM capacitor is charged and discharged by the sensor current through a
charge-steering pair, and a threshold circuit turns the ramp around at two levels V_HYST
apart. V_HYST is set by reference-ratio hysteresis: a DC swing current
I_sw = A (m I_T + k I_PTAT), with I_T = V_REF/R_bias, is steered whole by a switch pair into
R_eq or into a dummy R_d, so the swing is a ratio of res_high_po unit counts times the
0.2 V reference, plus a PTAT share that holds V_HYST over temperature. A resistor-loaded
decision pair drives the switches. A 6-bit trim bus selects the R_bias tap.

This is the third cut. The second cut's single source-coupled pair set only half of
V_HYST by the ratio, and its delay of 11 to 43 ns a half period cancelled the rest over
temperature; the third cut separates the swing, a DC current with its gain A in a large
NMOS fold, from the decision. The core is drawn, passes DRC and LVS, and every bench of
the converter simulates its extracted netlist; bias, level, tap_selector, input_mirror and
output_buffer are not drawn yet and are simulated from their schematics. A Verilog-A model
(`model/kavrelaxcco.va`) takes its parameters from block benches at each corner. Every
binding row of the specification is met at every corner and mismatch sample except the
drift and the model's agreement at ff_hot (-1.02% against ±1%). The drift row fails at
ff_hot, 125 C and 1.98 V, at a converged time step (+2.27% against ±2%, step check); the
drift bench's 2 ns step is not converged and puts its miss at ss_cold instead. Several of
the project's own rows on the threshold circuit are still missed. Each miss is listed in
`signoff/pending` with its best figure, and the project's design failures record (Design
failures, section Open) gives the attempts.

The datasheet (`doc/datasheet.rst`) is the user guide: pins, operating conditions, the
trim procedure with a worked example, results at each corner, the error budget, the model
and the area.

## Block diagram

```
              vref   trim5..0
               |        |
        +------+--------+----------------------------------------+
        | bias: Miller OTA, beta-multiplier source, NMOS follower |
        | into the R_bias string; outputs m I_T + k I_PTAT        |
        | (iswing, ilevel), PTAT feeds (itail, ireg, ibuf)        |
        +--+-----------+-----------+-----------+------------------+
           |sense/force| iswing    | itail     | ilevel, ireg
        +--+-----------+-----------+-----------+-------------------------+
        | core (drawn)                                                  |
        |  resistor_array: R_bias 200, R_PTAT 60, R_eq 11, R_d 11,      |
        |    R_top 3, R_s 1 (1.41 um units); R_L 2 x 7, fold 5 (narrow) |
        |  threshold: decision pair M1/M2 with R_L loads from vload,    |
        |    switch pair M9/M10 into R_eq / R_d, NMOS fold of gain 4    |
        |     --- pa, pb -------------------------------------------+---+--> output_buffer --> out
        |  steering (M5/M6, charge mirror M7/M8, precharge), 2 pF cap   |
        +----------------------------+----------------------------------+
        level beside the core: vlow and swing replica (vrt reference,  |
        vmid), V_load regulator with 8 pF on vrt                       | steer
  iin --> input_mirror (1:1, self-biased cascode) ---------------------+
```

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| iin | input | sensor current, 1 to 10 uA into the pin |
| vref | input | 0.2 V reference, drives an OTA gate |
| trim5 .. trim0 | input | trim code, CMOS levels, static; a higher code gives a higher frequency |
| out | output | square wave, rated into 0.2 pF |

## Results

Figures from `.ci/run` on a clean clone of commit 09cc0fc on 2026-12-25 (the "whole run"
below; 50 min 33 s on 8 cores), except the start-up, bias settling and restart rows. Those
come from the run of the start-up detector's mend, `.ci/run` on a clean clone of commit
985a760 (the "restart run", 87 min 3 s on 8 cores), which is also the run of record
for CI time. The "step check" is a set of drift and trim decks of the restart run, rerun
by ngspice alone with longer transients at a 0.5 ns and a 0.25 ns step on 2026-12-26
(see below). The core is simulated from its extracted netlist, the other
blocks from their schematics, so `signoff` labels every figure as a schematic one. The
model rows compare the Verilog-A model, with parameters from block benches of the same
run, against those transistors. Corners: tt (27 C, 1.8 V), ss_cold (ss, -40 C, 1.62 V,
high R and C) and ff_hot (ff, 125 C, 1.98 V, low R and C).

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| untrimmed gain error at code 32, tt | ±18% | -0.81% |  |  | met |
| the same at every corner | ±18% | -0.81% | -7.15% | +9.69% | met |
| gain after trim (2 to 8 uA slope), nominal | ±0.75% | -0.45% | +0.36% | +0.18% | met |
| gain after trim (2 to 8 uA slope), 10 mismatch samples a corner | ±0.75% | -0.53 to +0.22% | -0.37 to +0.41% | -0.30 to +0.39% | met |
| drift at 5 uA, -40 and 125 C, 1.62 and 1.98 V, at a 2 ns step, which is not converged | ±2% | -0.3059 to +1.5823% | -1.7502 to +2.1080% | -0.1739 to +1.8593% | missed; at a converged step it fails at ff_hot (125 C, 1.98 V) |
| nonlinearity, 1 to 10 uA | ≤ 1.5% | 0.56% | 0.23% | 1.21% | met |
| duty cycle, 1 and 10 uA | 45 to 55% | 51.3 to 52.6% | 49.9 to 49.9% | 51.4 to 52.7% | met |
| bias loop phase margin, codes 0 and 63 | ≥ 60 deg | 70.9 to 75.0 | 77.4 to 78.8 | 68.3 to 70.7 | met |
| start-up at 1 uA | ≤ 5 us | 1.99 us | 4.53 us | 3.00 us | met |
| bias settling | ≤ 5 us | 1.57 us | 1.74 us | 1.45 us | met |
| supply current at 10 uA, less I_C | ≤ 60 uA | 45.4 uA |  |  | met |
| trim step of R_bias, largest | ≤ 0.6% | 0.592% | 0.593% | 0.594% | met |
| trim span of R_bias, below and above | ≥ 18% | 18.3 to 18.9% | 18.3 to 18.9% | 18.4 to 18.9% | met |
| model against transistors at 5 uA, code 32 | ±1% | -0.66% | -0.35% | -1.02% | missed at ff_hot |
| jitter (stretch, estimate from .noise) | ≤ 500 ppm | 507 ppm | 463 ppm | 847 ppm | missed at tt, ff_hot |
| model nonlinearity (stretch) | ≤ 0.75% | 0.39% | 0.13% | 0.91% | missed at ff_hot |

The project adds rows of its own on the threshold circuit, the V_load regulator and the
headroom of each stage. The headroom rows are taken at code 0 and code 63, at the corner's
supply and at 1.62 V, and give the least.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| tail_headroom, decision tail V_DS | ≥ 0.15 V | 0.126 V | 0.116 V | 0.155 V | missed at tt, ss_cold |
| fold_tail_headroom, tail at the lower fold | ≥ 0.15 V | 0.138 V | 0.125 V | 0.168 V | missed at tt, ss_cold |
| steering_headroom, across the input mirror at 10 uA | ≥ 0.3 V | 0.218 V | 0.205 V | 0.237 V | missed at tt, ss_cold, ff_hot |
| fold_headroom, fold output device | ≥ 0.1 V | 0.085 V | 0.086 V | 0.059 V | missed at tt, ss_cold, ff_hot |
| fold_cascode_headroom | ≥ 0.1 V | 0.040 V | 0.052 V | 0.022 V | missed at tt, ss_cold, ff_hot |
| restart_short, start-up after 1 us at 0 V | ≤ 5 us | 2.39 us | 4.48 us | 3.10 us | met |
| restart_long, start-up after 10 us at 0 V | ≤ 5 us | 3.58 us | 4.31 us | 3.11 us | met |
| pass_headroom, V_load pass device | ≥ 0.1 V | 0.239 V | 0.204 V | 0.271 V | met |
| decision_headroom, M2 at the upper fold | ≥ 5 U_T | 15.0 U_T | 25.7 U_T | 6.3 U_T | met |
| swing_supply, swing from 1.62 to 1.98 V | ±0.2% | +0.054% | +0.058% | +0.075% | met |
| swing_mismatch, sigma over mean, 10 samples, tt | ≤ 0.65% | 0.85% |  |  | missed at tt |
| overdrive_share | ≤ 15% | 26.6% | 25.1% | 33.9% | missed at tt, ss_cold, ff_hot |
| hysteresis_drift, -40 and 125 C | ±0.5% | -2.72 to -0.10% | -0.62 to -0.45% | -5.34 to +0.90% | missed at tt, ss_cold, ff_hot |
| delay_drift, rising and falling, -40 and 125 C | ±0.5 ns | -0.76 to +1.11 ns | -0.51 to +0.95 ns | -1.08 to +1.37 ns | missed at tt, ss_cold, ff_hot |
| threshold_delay, one way at 5 uA | ≤ 4 ns | 3.66 to 8.45 ns | 4.88 to 8.61 ns | 1.89 to 9.12 ns | missed at tt, ss_cold, ff_hot |
| switching_delay, net of R_s | ±4 ns | +5.32 ns | +3.26 ns | +9.42 ns | missed at tt, ff_hot |
| switch_leakage at 125 C | ≤ 0.1% | 0.0004 to 0.0011% | 0.0002 to 0.0011% | 0.0009 to 0.0013% | met |
| vrt_step, V_rt during the edges | ≤ 3.4 mV | 5.0 mV | 3.7 mV | 12.3 mV | missed at tt, ss_cold, ff_hot |
| regulator phase margin | ≥ 60 deg | 78.5 to 78.7 | 81.8 to 81.9 | 74.8 to 75.3 | met |
| regulator impedance at 1 kHz | ≤ 155 Ohm | 39 to 39 Ohm | 44 to 44 Ohm | 52 to 52 Ohm | met |
| regulator impedance, 1 kHz to 100 MHz | ≤ 155 Ohm | 4804 to 4830 Ohm | 4354 to 4377 Ohm | 5287 to 5299 Ohm | missed at tt, ss_cold, ff_hot |

Code 32 now lies between the slow and fast corners (untrimmed -7.1% at ss_cold and +9.7%
at ff_hot on the extracted core), and all 30 mismatch samples trim to within -0.53 to
+0.41%. The switching delay no longer dominates the period, so the nonlinearity and duty
cycle hold at ff_hot. What is left is the headroom window at ss_cold and 1.62 V, the
decision pair in triode at the upper fold when hot (hysteresis drift at ff_hot and tt),
and the wiring capacitance on vr, pa and pb, which doubles the fold's delay on the
extracted core. Side by side at tt the schematic core gives +18.1% untrimmed gain error
(convert, sim at tt on the schematic, net delay -1.1 ns) and the extracted core -0.8%
(whole run, net delay +5.3 ns): code 32 is centred on the extracted core, and the centring
rests on the wiring, not on the ratio alone. The rising one-way delay at 5 uA is 4.2 ns on
the schematic (threshold, sim at tt, with R_eq of 12 units) and 8.5 ns on the extracted
core (threshold, whole run). The design failures
record has the causes and attempts, and the design review (Design review) gives the
findings, T1 to T5 for the plan's third cut and U1 to U6 for the circuit as built, with
the run that covers each.

The converter starts again after the supply has fallen to 0 V. The bias block's start-up
detector is an inverter on the PTAT mirror's gate line, so its injectors act whenever the
bias core carries no current, whatever the detector node held before. The restart rows
switch the supply off for 1 us and for 10 us at 1 uA. At ss_cold the first period after
start-up is 3.1% longer than the final one while vrt settles, so the start-up figure there
counts from the second edge; the design failures record (Restart after a short power-off)
gives the runs.

The restart run gave the same verdict as the whole run on every row that both judge, but
moved some figures that are read from 6 us after the supply ramp, while the level block
still settles: the drift at 5 uA read -2.51% at ss_cold, 125 C, 1.62 V and +2.05% at
ss_cold, -40 C, 1.98 V. The jitter estimate at tt became 695 ppm, because the previous
circuit's operating point for it had vrt at 0.39 V instead of 1.11 V. The design failures
record has both.

The drift figures in the table come from a 2 ns maximum time step, which is not converged.
The step check trims at a 0.5 ns step and reads eight periods at 5 uA from 12 us, after
the level block has settled. The drift at ff_hot, 125 C and 1.98 V is then +2.27% at
0.25 ns against ±2%, so the row fails there, while ss_cold lies inside, from -1.81% to
+1.94%. The datasheet (Results) gives every point of that check, and the design failures
record (Time step of the frequency benches) shows that the trim and sweep steps are not
converged either, with the rows that are judged on them.

Three circuit faults are planted, each a patch that the run applies to a copy, and all
three are caught by function_typical: input_mirror_length (the input mirror's output
device at half length), swing_feed_units (four of the 14 I_T half-units of the swing feed
left out, so V_HYST falls by about a third; the model takes its V_HYST from the threshold
bench, so the model moves too) and missing_cap_plate (three timing-capacitor plates in both
views, +24.1% at tt on a patched copy).

## Using it

You need ngspice 45, tclsh 8.6 with tcltest, OpenVAF, Magic, the sky130A PDK under
`PDK_ROOT` (default `/opt/pdk`), GNU make and the `signoff` command, which judges every row
of the specification. Set up and check the converter with two commands:

```
make run     # simulates the converter at tt and prints frequency against current
make test    # runs the tcltest suite and the signoff runs of the converter and the core, then prints signoff/pending
```

`make test` is the command that CI calls (`.ci/run`). To work on one bench at one corner,
run for example `signoff sim signoff/kavrelaxcco.toml sweep --corner tt`.

### Model and long sweeps

`make model` compiles the Verilog-A model with OpenVAF into `build/model/kavrelaxcco.osdi`.
The model bench (`benches/model.tcl`, run by `signoff sim signoff/kavrelaxcco.toml model
--corner tt`) runs the threshold, mirror and delay benches at the corner, writes the
model card `model.spice` into its run folder, and compares the model with the transistors
at 5 uA. Two make targets outside CI run the model over the long sweeps at tt, ss_cold and
ff_hot, each with the card of a model bench run at that corner made by the same
invocation:

```
make -j 2 linearity    # code 32, 1 to 10 uA in 0.25 uA steps: doc/results/linearity.csv and .png
make -j 2 trimsweep    # all 64 codes at 2 and 8 uA: doc/results/trimsweep.csv and .png
```

Each took 7 to 11 minutes with two model bench runs at once (2026-12-25). gnuplot draws the plots
(Debian's gnuplot-nox); CI does not run these targets and does not install it. The
committed results in doc/results were made with the second cut; the sweeps have not been
run for the third cut, whose model bench fails at ff_hot (see signoff/pending).

### Drawing the core

The core is drawn by `layout/core.tcl`, a Magic script that places the kit's own device
generators and wires them with explicit paths and vias. Draw and check it with:

```
make layout                                        # writes build/layout/core.gds
signoff run signoff/core.toml --only drc,lvs       # DRC in KLayout and Magic, LVS against cells/core.spice
signoff run signoff/core.toml                      # adds the core_delay row and the planted layout fault
signoff extract signoff/core.toml core             # quick match, writes build/extracted/core.spice
make picture                                       # redraws doc/core_layout.png
```

Every size and count is held in the tables at the top of the script (transistors, rows,
resistor strings, narrow strings, capacitor plates), and the placement is derived from
them. When a cell file is resized, you edit those tables to match. A transistor of several
units is drawn as that many nf=1 devices, and a group of parallel devices of one cell file
(xmtail1..4, xmfd1..4, xmfo1..16) is one table entry, which LVS adds back together.

| Block | Placement |
|---|---|
| Swing fold xmfd (4 units) and xmfo (16 units) | four rows of `- fo fo fd fo fo -`, common centroid, dummies at the ends |
| Fold cascodes xmfco, xmfc | one row, xmfc in the middle, dummies at the ends |
| Decision tail xmtail and its diode xmtd | one row, the diode inside its tail units |
| M7/M8, M5/M6, M9/M10, M1/M2 | one row each, ABBA with dummies; the switch row sits below the pair so that pa and pb share one channel |
| xmpre | alone in its row |
| Main array (1.41 um units) | R_bias, R_PTAT, R_d and R_eq split in halves around R_top at the centre, so all five share the array's centroid; R_s takes the first place of the chain next to the frame; dummies and a substrate ring |
| Narrow array (0.35 um units) | R_L of pa and of pb interleaved with the fold resistor in one row, centroids 0.14 unit pitch apart; dummies and a substrate ring |
| Timing capacitor | four plates in a 2 x 2 block, right of the fold rows |

Each transistor row has a channel of third-metal tracks below it for drains, sources and
body and one above it for gates. The tracks run left to second-metal spines, one a net,
vr, pa and pb nearest the blocks and then the other fast nets (dummy, chg, sw, tail,
ramp). Between every two signal spines there is a vss or vdd spine, or else a shield tied
to vss, and a vss track separates a pa, pb or vr track from any other signal track.
Coupling between pa, pb and vr slows the decision far more than the same capacitance to a
supply. The extracted wiring is 30.8 fF on vr, 26.0 fF on dummy and 16.0 and 15.3 fF on
pa and pb (`signoff extract`, summed per net).

![Core layout](doc/core_layout.png)

The core has one row of its own in `signoff/core.toml`, the one-way delays of the
threshold bench at a ramp of 5 uA/C. The bench simulates the extracted core with the
schematics of bias, level, tap_selector and output_buffer. Because those blocks are not
drawn yet, signoff labels the figures as schematic ones and fails the row, so it stands
in `signoff/pending`. The planted layout fault fold_cascode_gate draws the fold's output
cascode with its gate on fgate, and LVS catches it. Figures from the whole run:

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| core_delay, rising and falling | ≤ 4 ns | 3.66 to 8.45 ns | 4.88 to 8.61 ns | 1.89 to 9.12 ns | missed, open |

The core's area is 45,914 um² (whole run).

### Crossings

`make crossings` runs the shortest bench of each block once, on one thread, at the four
crossings of `signoff/crossings.toml`: ss at -40 C and 1.62 V, ff at 125 C and 1.62 V, and
passives against transistors (ss with low R and C, ff with high R and C). It is not part
of CI. Its first run took 78 minutes on one thread (2026-12-25), 43 of them in two
trim-law runs that ran long before that bench was corrected. The crossings record
(Crossings) gives what each run printed, misses too. Every row missed at a crossing is one that the whole run
misses as well, so it stands in `signoff/pending` already; the function row comes to
-15.9% at ff with high passives and +11.8% at ss with low passives, inside ±18%. Those
runs were made on the second cut and have not been repeated for the third, so the
crossings record describes the second cut.

### Trimming

The trim procedure is `trim/trim.tcl` (package `trim`). Measure the frequency at 2 and 8 uA
at code 32 and call `trim::predict f2 f8`, which returns the code whose 2 to 8 uA slope is
nearest 625 kHz/uA. Measure again at that code and call `trim::refine`, then confirm with
`trim::neighbour` and `trim::nearer` at the code and its neighbour across the target.
Non-finite or non-positive frequencies, a ratio f(8)/f(2) outside (1, 4) and a code off 0
to 63 are refused with an error, never answered with a code. `benches/trim.tcl` runs the
whole procedure in simulation.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit a file; resistor_array and tap_selector are written by tools/gen_core_arrays.tcl |
| benches | ngspice decks, Tcl command benches and their post-processing scripts |
| meas, trim | frequency, duty, best-fit and trim-law measurements, and the trim procedure |
| model | the Verilog-A model of the converter |
| tools | generators of the regular netlists, the model sweeps and their plots, the layout picture and the area estimate |
| tests | tcltest suite, its cases, and the planted faults |
| signoff | the configuration, the locked limits and the pending list |
| layout | the Magic script that draws the core |
| doc | datasheet, design review, design failures, crossings, the layout picture, and the sweep results in doc/results |

## CI

`.ci/run` installs Tcl, ngspice, make and patch where they are missing, checks for signoff,
Magic, OpenVAF and the PDK, and runs `make test`, which draws the core and compiles the
model first. `make test` runs the tcltest suite, then the sign-off of the converter with
that of the core beside it, and its last line is 'N passed, N failed'. On a clean clone
with 8 cores and an empty HOME it took 87 min 3 s of wall time and 613 CPU-minutes (restart
run of 2026-12-26, commit 985a760); the run of commit 09cc0fc took 50 min 33 s on the
machine of that day, and clean-clone runs of commit 413f130 and of commit f9c03fa took
98 min 13 s and 693 CPU-minutes, and 91 min 1 s and 645 CPU-minutes, on this one, with the
same figures. All are over the 30 minutes and 240 CPU-minutes that CI aims at. The
threshold bench's run at each corner took 20 to 27 minutes in those runs, far over the 5
minutes that one ngspice run should take and close to the 30 minutes after which
`signoff` stops a run. A clean-clone run of commit 80af7ac, whose change from f9c03fa is
text only, took 101 min 23 s and 688 CPU-minutes and failed (142 passed, 1 failed):
`signoff` stopped the threshold bench at tt, so decision_headroom, switch_leakage,
vrt_step, overdrive_share and the core's core_delay gave no value, and the converter's
sign-off ended SIGNOFF FAIL. Nearly all of it is the
converter's sign-off: the trim and drift benches simulate the extracted core at every
corner, sample and temperature, and the threshold bench now runs three temperatures at a
0.5 ns step at each corner, in both configurations, for the drift rows of the threshold
circuit.

`signoff` is a tool this project needs. Only SIGNOFF PASS is signed off.
