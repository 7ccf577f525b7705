# kavrelaxcco

kavrelaxcco is a trimmed current-to-frequency converter for SKY130. It turns a sensor
current of 1 to 10 uA into a square wave at a nominal 625 kHz/uA (6.25 MHz at full
scale), from a 1.62 to 1.98 V supply over -40 to 125 C. It is a Piskarev multivibrator: a
2 pF MIM capacitor is charged and discharged by the sensor current through a
charge-steering pair, and a source-coupled threshold pair turns the ramp around at two
levels V_HYST apart. V_HYST is set by reference-ratio hysteresis: the threshold current is
V_REF/R_bias, a PMOS mirror of gain 4 drives it into R_eq, and the swing is a ratio of
res_high_po unit counts times the 0.2 V reference. A 6-bit trim bus selects the R_bias tap.

This is a first cut. Every block is transistors and simulated at the three corners, but the
converter misses several rows of the specification (see the results below and
`signoff/pending`). The core is drawn and matches its schematic, and the converter's benches
simulate its extracted netlist. The results below are still from the schematic.

## Block diagram

```
              vref   trim5..0
               |        |
        +------+--------+------------------------------+
        | bias: Miller OTA, beta-multiplier source,     |
        | NMOS follower into the R_bias string          |
        +--+-------------+-------------+----------------+
           | sense/force | m*I_T+I_PTAT| level bias
        +--+-------------+-------------+----------------------------------+
        | core                                                            |
        |  resistor_array (R_bias 200 units, R_eq 12, R_PTAT 60)          |
        |  tap_selector (64-to-1 Kelvin tree)                             |
        |  level (V_r0 replica and common-gate follower, V_mid)            |
        |  threshold (M1/M2, mirror gain 4 into R_eq) --- pa, pb ---------+--> output_buffer --> out
        |  steering (M5/M6, charge mirror M7/M8, precharge), 2 pF cap     |
        +-----------------------------+-----------------------------------+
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

Figures from one whole `signoff run signoff/kavrelaxcco.toml` of 2026-12-25, on the
schematic (no layout is extracted yet) with estimated wire loads. Corners: tt (27 C, 1.8 V), ss_cold (ss, -40 C,
1.62 V, high R and C) and ff_hot (ff, 125 C, 1.98 V, low R and C).

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| function_typical, untrimmed gain error at code 32 | ±18% | -14.6% | | | met |
| function, the same at every corner | ±18% | -14.6% | -6.8% | -17.4% | met |
| trimmed_gain | ±0.75% | refused | refused | -0.10% | missed, the trim target lies above code 63 |
| trimmed_gain_mismatch, 10 samples | ±0.75% | none trimmed | none trimmed | 4 trimmed, -0.10 to +0.18% | missed |
| drift, -40 and 125 C, 1.62 and 1.98 V | ±2% | not measured | not measured | -44.8 to +15.9% | missed |
| nonlinearity | ≤ 1.5% | 2.32% | 2.23% | 2.70% | missed |
| duty_cycle, 1 and 10 uA | 45 to 55% | 47.0, 47.0% | 49.7, 49.8% | 42.3, 44.7% | missed at ff_hot |
| phase_margin, codes 0 and 63 | ≥ 60 deg | 69.3, 76.2 | 74.3, 83.3 | 61.8, 65.2 | met |
| startup | ≤ 5 us | 3.25 us | 2.73 us | 3.02 us | met |
| bias_startup | ≤ 5 us | 1.11 us | 1.27 us | 1.01 us | met |
| supply_current at 10 uA, less I_C | ≤ 60 uA | 46.4 uA | | | met |
| trim_step | ≤ 0.6% | 0.592% | 0.593% | 0.594% | met |
| trim_span, below and above | ≥ 18% | 18.9, 18.3% | 18.9, 18.3% | 18.9, 18.4% | met |
| model_agreement | ±1% | | | | not built |
| jitter (stretch, estimate from .noise) | ≤ 500 ppm | 6,845 | 5,832 | 7,659 | missed |
| model_nonlinearity (stretch) | ≤ 0.75% | | | | not built |

The project adds rows of its own on the threshold circuit and the V_r0 follower:

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| m2_headroom, V_DS of M2, codes 0 and 63, corner supply and 1.62 V | ≥ 0.2 V | 0.377 V | 0.278 V | 0.489 V | met |
| tail_headroom | ≥ 0.15 V | 0.535 V | 0.463 V | 0.636 V | met |
| m4_headroom, V_SD of M4 with V_r at its top | ≥ 0.2 V | 0.328 V | 0.349 V | 0.305 V | met |
| steering_headroom, across the input mirror at 10 uA | ≥ 0.3 V | 0.451 V | 0.380 V | 0.553 V | met |
| swing_supply, V_r swing from 1.62 to 1.98 V | ±0.2% | 13.5% | 15.0% | 16.0% | missed |
| follower_phase_margin, R_eq current on and off | ≥ 60 deg | 70.7, 67.2 | 72.8, 70.0 | 69.2, 64.8 | met |
| follower_impedance_low, at 1 kHz | ≤ 155 Ohm | 26, 60 | 37, 69 | 26, 65 | met |
| follower_impedance, 1 kHz to 100 MHz | ≤ 155 Ohm | 5,373, 8,408 | 5,466, 8,322 | 5,144, 8,479 | missed |
| switching_delay, extra time of each half period from the 2 and 8 uA periods | ≤ 4 ns | 25.7 ns | 23.3 ns | 27.5 ns | missed |

The main open problem is that the hysteresis window widens with the ramp rate (the
switching_delay row), so the gain
falls with current and the trim target lies outside the bus at tt and ss_cold. The drift
at 125 C and the V_r swing's dependence on the supply are the next largest. `doc/failures.rst` and
`doc/design_review.rst` give the cases and what covers each.

## Using it

You need ngspice 45, tclsh 8.6 with tcltest, the sky130A PDK under `PDK_ROOT` (default
`/opt/pdk`), GNU make and the `signoff` command, which judges every row of the
specification. Set up and check the converter with two commands:

```
make run     # simulates the converter at tt and prints frequency against current
make test    # runs the tcltest suite and the whole signoff run, then prints signoff/pending
```

`make test` is the command that CI calls (`.ci/run`). To work on one bench at one corner,
run for example `signoff sim signoff/kavrelaxcco.toml sweep --corner tt`.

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
| xmcb, xmpre | alone, each in its own row |
| Resistor array | 274 units in 5 rows of 55 inside a frame of dummies and a substrate ring, with one more dummy in the last place. R_bias, R_PTAT and R_eq are split in halves around R_s, so all four share the array's centroid |
| Timing capacitor | four plates in a 2 x 2 block, right of the transistor rows |

The rows of the threshold circuit are stacked from the tail up (tail mirror, M1/M2, loads,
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
`signoff/pending`.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| core_delay | ≤ 15 ns | 13.29 | 12.02 | 15.98 | missed at ff_hot, open |

The schematic core gives 7.49 ns at tt, so the wiring adds about 6 ns. Note that
Magic extracts about 23 fF of fringe capacitance between the plates of each MIM plate, so
the cap node carries about 140 fF of parasitics besides the 2 pF. The wiring of vr, pb
and pa extracts at about 45, 26 and 22 fF.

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
| tests | tcltest suite, its cases, and the planted faults |
| signoff | the configuration, the locked limits and the pending list |
| layout | the Magic script that draws the core |
| doc | design review, design failures and the layout picture |

## CI

`.ci/run` installs Tcl, ngspice, make and patch where they are missing, checks for signoff,
Magic and the PDK, and runs `make test`, which draws the core first. Its last line is 'N passed, N failed'. On a clean clone
with 8 cores it took 9 minutes of wall time (run of 2026-12-25), nearly all of it the
signoff run; the tcltest suite takes under a second.

`signoff` is a tool this project needs. Only SIGNOFF PASS is signed off.
