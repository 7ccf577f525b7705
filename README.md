# kavrelaxcco

kavrelaxcco is a trimmed current-to-frequency converter for SKY130. It turns a sensor
current of 1 to 10 uA into a square wave at a nominal 625 kHz/uA (6.25 MHz at full
scale), from a 1.62 to 1.98 V supply over -40 to 125 C. It is a Piskarev multivibrator: a
2 pF MIM capacitor is charged and discharged by the sensor current through a
charge-steering pair, and a source-coupled threshold pair turns the ramp around at two
levels V_HYST apart. V_HYST is set by reference-ratio hysteresis: the threshold current is
V_REF/R_bias, a PMOS mirror of gain 4 drives it into R_eq, and the swing is a ratio of
res_high_po unit counts times the 0.2 V reference. A 6-bit trim bus selects the R_bias tap.

This is the second cut. The threshold circuit was redone after the first cut missed most
binding rows: cascoded M3/M4 at one V_SD, a bleed that keeps them on through the lower
fold, R_s in series with the timing capacitor against the switching delay, R_eq of 11
units so that code 32 sits between the slow and fast corners, no PTAT share in the tail,
and a V_r0 follower with a common-gate error amplifier. The core is drawn, passes DRC and
LVS, and every bench of the converter simulates its extracted netlist; bias, level,
tap_selector, input_mirror and output_buffer are not drawn yet and are simulated from
their schematics. A Verilog-A model (`model/kavrelaxcco.va`) takes its parameters from
block benches at each corner and agrees with the transistors on the gain at 5 uA; it
carries the long linearity and trim-code sweeps. Twelve rows of the specification and of
the project's own are still missed. Each is listed in `signoff/pending` with its best
figure, and each that had three attempts has them in the project's design failures record
(Design failures, section Open). The converter has no logic, so there is no logic bench
and no OpenROAD flow.

The datasheet (`doc/datasheet.rst`) is the user guide: pins, operating conditions, the
trim procedure with a worked example, results at each corner, the error budget, the model
and the area.

## Block diagram

```
              vref   trim5..0
               |        |
        +------+--------+------------------------------+
        | bias: Miller OTA, beta-multiplier source,     |
        | NMOS follower into the R_bias string,         |
        | cascoded tail output                          |
        +--+-------------+-------------+----------------+
           | sense/force | 11 I_T      | level bias
        +--+-------------+-------------+----------------------------------+
        | core (drawn)                                                    |
        |  resistor_array (R_bias 200 units, R_PTAT 60, R_eq 11, R_s 3)   |
        |  threshold (M1/M2, cascoded mirror gain 4 into R_eq, bleed)     |
        |     --- pa, pb ---------------------------------------------+---+--> output_buffer --> out
        |  steering (M5/M6, charge mirror M7/M8, precharge), 2 pF cap     |
        +-----------------------------+-----------------------------------+
        tap_selector (64-to-1 Kelvin tree), level (V_r0 replica, common-gate
        error amplifier and source follower, V_mid), beside the core
                                      | steer
  iin --> input_mirror (1:1, self-biased cascode)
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

Figures from `.ci/run` on a clean clone of commit 9f94dde on 2026-12-25 (the "whole run"
below; 28 min 30 s on 8 cores). The core is simulated from its extracted netlist, the other
blocks from their schematics, so `signoff` labels every figure as a schematic one. The
model rows compare the Verilog-A model, with parameters from block benches of the same
run, against those transistors.
Corners: tt (27 C, 1.8 V), ss_cold (ss, -40 C, 1.62 V, high R and C) and ff_hot (ff,
125 C, 1.98 V, low R and C).

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| function_typical, untrimmed gain error at code 32 | ±18% | -0.57% | | | met |
| function, the same at every corner | ±18% | -0.57% | +0.74% | -8.67% | met |
| trimmed_gain, code found by the trim | ±0.75% | -0.21% (code 32) | -0.12% (code 36) | -0.07% (code 28) | met |
| trimmed_gain_mismatch, 10 samples a corner | ±0.75% | 10 trimmed, -0.34 to +0.09% | 9 trimmed, -0.28 to +0.38%; sample 5 needs code 65.2 | 10 trimmed, -0.20 to +0.22% | missed |
| drift, -40 and 125 C, 1.62 and 1.98 V | ±2% | -1.09 to +0.71% | -1.34 to +2.97% | -1.93 to -0.58% | missed at ss_cold, 125 C |
| nonlinearity | ≤ 1.5% | 1.17% | 0.41% | 3.08% | missed at ff_hot |
| duty_cycle, 1 and 10 uA | 45 to 55% | 48.4, 45.8% | 49.9, 48.5% | 46.1, 43.3% | missed at ff_hot |
| phase_margin, codes 0 and 63 | ≥ 60 deg | 75.7, 83.5 | 80.2, 90.0 | 68.8, 73.4 | met |
| startup | ≤ 5 us | 3.60 us | 4.05 us | 2.95 us | met |
| bias_startup | ≤ 5 us | 1.61 us | 1.81 us | 1.08 us | met |
| supply_current at 10 uA, less I_C | ≤ 60 uA | 52.7 uA | | | met |
| trim_step | ≤ 0.6% | 0.592% | 0.593% | 0.594% | met |
| trim_span, below and above | ≥ 18% | 18.9, 18.3% | 18.9, 18.3% | 18.9, 18.4% | met |
| model_agreement, model against transistors at 5 uA, code 32 | ±1% | +0.45% | +0.57% | +0.46% | met |
| jitter (stretch, estimate from .noise) | ≤ 500 ppm | 6,236 | 6,584 | 5,992 | missed |
| model_nonlinearity (stretch), model at the five currents | ≤ 0.75% | 1.25% | 0.60% | 3.23% | missed at tt and ff_hot |

The project adds rows of its own on the threshold circuit, the V_r0 follower and the
threshold bench. The headroom rows are taken at code 0 and code 63, at the corner's supply
and at 1.62 V, and give the least.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| m2_headroom, V_DS of M2 | ≥ 0.2 V | 0.327 V | 0.164 V | 0.526 V | missed at ss_cold, code 0 |
| tail_headroom | ≥ 0.15 V | 0.455 V | 0.448 V | 0.466 V | met |
| m4_headroom, V_SD of M4 with V_r at its top | ≥ 0.2 V | 0.166 V | 0.152 V | 0.191 V | missed |
| m4_cascode_headroom | ≥ 0.1 V | 0.134 V | 0.098 V | 0.166 V | missed at ss_cold |
| steering_headroom, across the input mirror at 10 uA | ≥ 0.3 V | 0.365 V | 0.358 V | 0.377 V | met |
| swing_supply, V_r swing from 1.62 to 1.98 V | ±0.2% | 1.42% | 1.47% | 1.78% | missed |
| swing_mismatch, sigma over mean of the V_r swing, 10 samples | ≤ 0.65% | 4.19% | | | missed |
| follower_phase_margin, R_eq current on and off | ≥ 60 deg | 74.9, 65.6 | 78.4, 69.9 | 71.0, 61.4 | met |
| follower_impedance_low, at 1 kHz | ≤ 155 Ohm | 24, 48 | 36, 57 | 26, 56 | met |
| follower_impedance, 1 kHz to 100 MHz | ≤ 155 Ohm | 4,444, 7,010 | 4,153, 6,632 | 4,964, 7,755 | missed |
| switching_delay, extra time of each half period from the 2 and 8 uA periods | ≤ 4 ns | 15.8 ns | 3.2 ns | 32.0 ns | missed at tt and ff_hot |
| vr0_step, V_r0 excursion while the ramps cross the thresholds | ≤ 3.4 mV | 55.8 mV | 66.0 mV | 47.6 mV | missed |
| fold_tail_headroom, V_DS of the tail at the lower fold | ≥ 0.15 V | 0.192 V | 0.174 V | 0.219 V | met |

Code 32 now lies between the slow and fast corners (codes 32, 36 and 28), and 29 of the 30
mismatch samples trim to within 0.38%. The model agrees with the transistors to within
0.6% at every corner. What is left is the spread of the switching delay
over temperature and process (3 to 32 ns), which sets the nonlinearity and duty cycle at
ff_hot and the drift at ss_cold; the headroom at code 0 at ss_cold; and the V_r0 follower,
whose impedance above its crossover lets V_r0 step by tens of mV. The design failures
record has the causes and attempts, and the design review (Design review) gives the findings
with the run that covers each.

Three circuit faults are planted, each a patch that the run applies to a copy. Two are
caught: input_mirror_length (the input mirror's output device at half length) and
tail_units (four of the 22 repeated tail half-units left out, so V_HYST falls by 29%),
which both fail function_typical. tail_units also moves the model, whose V_HYST comes
from the threshold bench: on a patched copy at tt the model's untrimmed gain error goes
from -0.65% to +14.8% while its agreement with the transistors stays at +0.35%. The
third, missing_cap_plate, is a listed miss: with three capacitor plates instead of four
the untrimmed gain error at tt moves to +13.7%, inside the ±18% of function_typical,
because the delay and R_s terms do not scale with the capacitor.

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
(Debian's gnuplot-nox); CI does not run these targets and does not install it.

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
resistor strings, capacitor plates), and the placement is derived from them. When a cell
file is resized, you edit those tables to match, and the rows, channels and spines follow.
A transistor of several units is drawn as that many nf=1 devices, which LVS adds back
together.

| Block | Placement |
|---|---|
| Tail mirror xmtd1..4 and xmtail1..4, cascode-gate sink xmcs | one row, ABBA xmcs ABBA, a dummy at each end |
| M1/M2, M5/M6, M7/M8 | one row each, two units a device in ABBA, dummies at the ends |
| xm13, xm3 and xm4a..xm4d | one row, xm3 between two M4 units on each side, xm13 at the left end, dummies at the ends |
| Cascodes xm3c and xm4ca..xm4cd | one row, xm3c between two cascodes on each side, dummies at the ends |
| xmbleed, xmcb, xmpre | alone, each in its own row |
| Resistor array | 274 units in 5 rows of 55 inside a frame of dummies and a substrate ring, with one more dummy in the last place. R_bias, R_PTAT and R_eq are split in halves around R_s, so all four share the array's centroid |
| Timing capacitor | four plates in a 2 x 2 block, right of the transistor rows |

The rows of the threshold circuit are stacked from the tail up (tail mirror, bleed, M1/M2, loads,
cascodes, cascode-gate diode), so that pa, pb and the cascode nets stay short. The steering
pair, the charge mirror and xmpre are placed above them, below the resistor array.

Each transistor row has a channel of third-metal tracks below it for drains, sources and
body and one above it for gates. A body track is laid between a gate track of the row
below and a drain or source track where both carry signals. The tracks run left to
second-metal spines, one a net. Between every two signal spines there is a vss or vdd
spine, or else a shield tied to vss at its foot. Coupling between the threshold nets (pa
and pb above all) lengthens the switching delay far more than the same capacitance to a
supply, so the shields are worth their width. The ends of the resistor strings have
tracks of their own inside their row, except the middle nodes of R_eq and R_PTAT, whose
two halves are joined on a short track beside the pads. The ports are labelled on the
spines, or at the left edge of the blocks for a net of one track. The taps tap0 to tap62
are labelled on the first-metal jumpers inside the array, where the tap selector must
reach them from above.

![Core layout](doc/core_layout.png)

The core has one row of its own in `signoff/core.toml`, the one-way delay of the threshold
bench at a ramp of 5 uA/C. The bench simulates the extracted core with the schematics of
bias, level, tap_selector and output_buffer. Because those blocks are not drawn yet,
signoff labels the figures as schematic ones and fails the row, so it stands in
`signoff/pending`. Figures from the whole run:

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| core_delay | ≤ 15 ns | 20.48 ns | 17.59 ns | 25.22 ns | missed, open |

The core's area is 32,255 um² (whole run).

### Crossings

`make crossings` runs the shortest bench of each block once, on one thread, at the four
crossings of `signoff/crossings.toml`: ss at -40 C and 1.62 V, ff at 125 C and 1.62 V, and
passives against transistors (ss with low R and C, ff with high R and C). It is not part
of CI. Its first run took 78 minutes on one thread (2026-12-25), 43 of them in two
trim-law runs that ran long before that bench was corrected. The crossings record
(Crossings) gives what each run printed, misses too. Every row missed at a crossing is one that the whole run
misses as well, so it stands in `signoff/pending` already; the function row comes to
-15.9% at ff with high passives and +11.8% at ss with low passives, inside ±18%.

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
with 8 cores and an empty HOME it took 28 minutes 30 seconds of wall time (run of 2026-12-25, commit
9f94dde). Nearly all of it is the converter's sign-off, whose trim and drift benches
simulate the extracted core at every corner, sample and temperature. Each of their decks
steps the sensor current within one transient, which took the run from 38 to about 31
minutes, and starting the longest benches first and the core's run beside the
converter's brought it under the 30 minutes that CI aims at.

`signoff` is a tool this project needs. Only SIGNOFF PASS is signed off.
