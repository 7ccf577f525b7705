kavrelaxcco datasheet
=====================

kavrelaxcco converts a sensor current of 1 to 10 uA into a square wave at a nominal
625 kHz/uA, 6.25 MHz at full scale, on SKY130 from a 1.62 to 1.98 V supply over -40 to
125 C. A 2 pF MIM capacitor is charged and discharged by the sensor current through a
charge-steering pair, and a threshold circuit turns the ramp around at two levels V_HYST
apart, so the output frequency is f = I/(2 C V_HYST) less the time the threshold circuit
takes to switch. V_HYST is set by reference-ratio hysteresis: a DC swing current
I_sw = A (m I_T + k I_PTAT), with I_T = V_REF/R_bias and A = 4, is steered whole by a switch
pair into R_eq or into a dummy, so the swing I_sw R_eq is a ratio of res_high_po unit
counts times the 0.2 V reference, plus a PTAT share. A decision pair with resistor loads
drives the switches, and V_HYST is the swing less the share that the decision needs. A
6-bit trim bus moves the tap of R_bias in steps of 0.59% of its value at code 32, so that
the gain can be trimmed to within ±0.75% at 27 C and 1.8 V.

This datasheet describes the third cut. The specification describes the mirror gain as a
PMOS ratio. Here it is an NMOS fold: the bias block's PMOS outputs feed m I_T + k I_PTAT
into a cascoded NMOS mirror of 16 output units over 4, whose output carries I_sw. A PMOS
ratio folded 1:1 would draw the swing current twice, about 32 uA in all, and the supply row
of 60 uA would not hold. Two binding rows are not met yet. The drift row fails at
ff_hot, 125 C and 1.98 V, at a converged time step (+2.27% against ±2%, step check under
Results); the drift figures of the results table were taken at a 2 ns step, which is not
converged, and put the miss at ss_cold instead. The model's agreement misses at ff_hot
(-1.02% against ±1%, run of commit 09cc0fc). The project's pending list gives the reason
for each.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V, ramped from 0 in 1 us or slower; after a power-off the converter
       starts again as from cold
   * - iin
     - input
     - sensor current, 1 to 10 uA into the pin; at 5 uA the pin sits at 0.63 to 0.75 V
       over the corners (0.70 V at tt). It is lower at 1 uA and higher at 10 uA: 0.48 V
       at 1 uA, ff_hot, to 0.86 V at 10 uA, ss_cold (pin check)
   * - vref
     - input
     - 0.2 V reference into an OTA gate; no DC current
   * - trim5 .. trim0
     - input
     - trim code, CMOS levels, static; a higher code gives a higher frequency
   * - out
     - output
     - square wave, high while the capacitor charges, rated into 0.2 pF

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Quantity
     - Min
     - Typical
     - Max
   * - Supply vdd
     - 1.62 V
     - 1.8 V
     - 1.98 V
   * - Temperature
     - -40 C
     - 27 C
     - 125 C
   * - Sensor current
     - 1 uA
     -
     - 10 uA
   * - Reference vref
     -
     - 0.2 V
     -
   * - Load on out
     -
     -
     - 0.2 pF

Any shunt across the sensor takes the pin voltage over its resistance from the signal. The
testbenches model the sensor with 100 MOhm and 2 pF in parallel, which costs 0.56% of the
current at 1 uA and 0.14% at 5 uA at tt; every figure below includes that loss.

Results
-------

Every figure below comes from one run, ``.ci/run`` on a clean clone of commit 09cc0fc
(``make test``, 2026-12-25), unless the table says otherwise. The start-up, bias settling
and restart rows come from ``.ci/run`` on a clean clone of commit 985a760
(2026-12-26), after the start-up detector was mended. The transistor figures
simulate the core from its extracted layout and bias, level, tap_selector, input_mirror
and output_buffer from their schematics, which are not drawn yet; the sign-off tool labels
them as schematic figures for that reason. The model figures come from the Verilog-A model
with the parameters that the block benches gave at the same corner in the same run. The
corners are tt (27 C, 1.8 V), ss_cold (ss, -40 C, 1.62 V, high R and C) and ff_hot (ff,
125 C, 1.98 V, low R and C). The trim rows are taken at 27 C and 1.8 V with the corner's
process and passives.

Two smaller runs of 2026-12-26 simulate the same circuit by ngspice alone, from the corner
files and netlists of the run of commit 985a760. The "step check" trims at 27 C and 1.8 V
at a 0.5 ns step and reads the drift at 5 uA from eight periods 12 us after the supply
ramp, at 0.5 and 0.25 ns, at the ss and ff points of the drift row; tt was not rerun. The
"pin check" reads the mean voltage of iin from 6 to 8 us at 1, 5 and 10 uA, code 32, at
each corner, at a 2 ns step.

.. list-table::
   :header-rows: 1
   :widths: 34 12 16 16 16 14

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Status
   * - Untrimmed gain error at code 32, tt
     - ±18%
     - -0.81%
     -
     -
     - met
   * - The same at every corner
     - ±18%
     - -0.81%
     - -7.15%
     - +9.69%
     - met
   * - Gain after trim (2 to 8 uA slope), nominal
     - ±0.75%
     - -0.45%
     - +0.36%
     - +0.18%
     - met
   * - Gain after trim (2 to 8 uA slope), 10 mismatch samples a corner
     - ±0.75%
     - -0.53 to +0.22%
     - -0.37 to +0.41%
     - -0.30 to +0.39%
     - met
   * - Drift at 5 uA, -40 and 125 C, 1.62 and 1.98 V, at a 2 ns step, which is not
       converged
     - ±2%
     - -0.3059 to +1.5823%
     - -1.7502 to +2.1080%
     - -0.1739 to +1.8593%
     - missed; at a converged step it fails at ff_hot (125 C, 1.98 V)
   * - Nonlinearity, 1 to 10 uA
     - ≤ 1.5%
     - 0.56%
     - 0.23%
     - 1.21%
     - met
   * - Duty cycle, 1 and 10 uA
     - 45 to 55%
     - 51.3 to 52.6%
     - 49.9 to 49.9%
     - 51.4 to 52.7%
     - met
   * - Bias loop phase margin, codes 0 and 63
     - ≥ 60 deg
     - 70.9 to 75.0
     - 77.4 to 78.8
     - 68.3 to 70.7
     - met
   * - Start-up at 1 uA
     - ≤ 5 us
     - 1.99 us
     - 4.53 us
     - 3.00 us
     - met
   * - Bias settling
     - ≤ 5 us
     - 1.57 us
     - 1.74 us
     - 1.45 us
     - met
   * - Start-up at 1 uA after 1 us at 0 V (project's own row)
     - ≤ 5 us
     - 2.39 us
     - 4.48 us
     - 3.10 us
     - met
   * - Start-up at 1 uA after 10 us at 0 V (project's own row)
     - ≤ 5 us
     - 3.58 us
     - 4.31 us
     - 3.11 us
     - met
   * - Supply current at 10 uA, less I_C
     - ≤ 60 uA
     - 45.4 uA
     -
     -
     - met
   * - Trim step of R_bias, largest
     - ≤ 0.6%
     - 0.592%
     - 0.593%
     - 0.594%
     - met
   * - Trim span of R_bias, below and above
     - ≥ 18%
     - 18.3 to 18.9%
     - 18.3 to 18.9%
     - 18.4 to 18.9%
     - met
   * - Model against transistors at 5 uA, code 32
     - ±1%
     - -0.66%
     - -0.35%
     - -1.02%
     - missed at ff_hot
   * - Jitter (stretch, estimate from .noise)
     - ≤ 500 ppm
     - 507 ppm
     - 463 ppm
     - 847 ppm
     - missed at tt, ff_hot
   * - Model nonlinearity (stretch)
     - ≤ 0.75%
     - 0.39%
     - 0.13%
     - 0.91%
     - missed at ff_hot

The drift row's figures above come from a 2 ns maximum time step, which is not converged:
at ss, code 47 reads a gain error of -0.09% at 2 ns (run of commit 985a760) and -1.31% at
0.5 ns (step check). At a 0.5 ns step the trim keeps code 21 at ff and 49 at ss, and the
drift at ff_hot, 125 C and 1.98 V is +2.27% at 0.25 ns (+2.29% at 0.5 ns), so the row
fails there. The frequency at ff rises both with temperature and with supply, and the two
add at that point; the other ff points lie from +0.23% to +1.54% at 0.5 ns. At ss_cold the
drift lies from -1.81% (125 C, 1.62 V) to +1.94% (-40 C, 1.98 V) at 0.25 ns, with the
other two points between at 0.5 ns, inside the limit when read after the level block has
settled; read from 6 us, as the drift bench does, the 125 C, 1.62 V point gives -2.10%.
Halving the step from 0.5 to 0.25 ns moves each of these frequencies by at most 0.06%. The
other frequency benches step by 2 to 5 ns as well, and the sweep reads 10 uA at tt 1.9%
higher at 2 ns than at 0.5 ns, so the untrimmed gain, gain after trim, nonlinearity, duty
cycle and f/I figures also rest on steps that are not converged (design failures record,
Time step of the frequency benches).

The output frequency at code 32 before trim, and the intercept of the best-fit line over
the five currents of the nonlinearity row, are given below for a user who reads the sensor
through a line. f/I falls slightly with the current, because the delay that one R_s unit
leaves takes a larger share of the shorter periods.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - f/I at 1 uA
     - 661.5 kHz/uA
     - 598.8 kHz/uA
     - 780.7 kHz/uA
   * - f/I at 5 uA
     - 636.7 kHz/uA
     - 586.0 kHz/uA
     - 727.5 kHz/uA
   * - f/I at 10 uA
     - 621.7 kHz/uA
     - 586.2 kHz/uA
     - 691.8 kHz/uA
   * - Intercept of the best-fit line over 1 to 10 uA
     - +76.4 kHz (slope 617.5 kHz/uA)
     - +22.5 kHz (slope 583.4 kHz/uA)
     - +185.0 kHz (slope 680.4 kHz/uA)

Untrimmed gain
--------------

At code 32 the gain error before trim is -0.81% at tt, -7.15% at ss_cold and +9.69% at
ff_hot (nominal devices). Over the ten fixed-seed samples of the trim bench at each
corner, every sample is trimmed: the trim span of -18.9% to +18.3% of R_bias, about ±20% of
gain, covers the spread of the process corners and of mismatch.

Trim procedure
--------------

The trim is done once, at 27 C and 1.8 V, by measuring the output frequency at two sensor
currents and writing a code to trim5 .. trim0. The procedure is ``trim/trim.tcl`` (Tcl
package ``trim``):

1. Set code 32 and measure the frequency over at least eight periods at 2 uA and at 8 uA.
2. Call ``trim::predict f2 f8``. It fits 1/f = K/I + D to the pair, scales K by the trim
   law and returns the code whose 2 to 8 uA slope is nearest 625 kHz/uA.
3. Measure the pair at that code and call ``trim::refine`` with both pairs. It fits the law
   exponent between the two codes and returns the final code.
4. Measure the pair at the final code, call ``trim::neighbour`` for the code across the
   target, measure that one too, and keep the code that ``trim::nearer`` returns.

Non-finite or non-positive frequencies, a ratio f(8)/f(2) outside 1 to 4 and a code off 0
to 63 are refused with an error, never answered with a code.

A worked example from the run above, at the ss process corner with high passives, 27 C and
1.8 V:

.. list-table::
   :header-rows: 1
   :widths: 22 16 16 18 28

   * - Step
     - f(2 uA)
     - f(8 uA)
     - Slope
     - Result
   * - Code 32
     - 1,177,844 Hz
     - 4,602,674 Hz
     - 570.8 kHz/uA
     - gain error -8.67%, code 49 predicted
   * - Code 49
     - 1,322,738 Hz
     - 5,127,745 Hz
     - 634.2 kHz/uA
     - +1.47%, law exponent 1.239, code 47 refined
   * - Code 47
     - 1,305,197 Hz
     - 5,068,745 Hz
     - 627.3 kHz/uA
     - +0.36%, neighbour 46 measured
   * - Code 46, the neighbour
     - 1,296,036 Hz
     - 5,028,411 Hz
     - 622.1 kHz/uA
     - -0.47%, farther from the target
   * - Kept
     -
     -
     -
     - code 47, gain error +0.36%

One unit of the R_bias string is 0.59% of R_bias at code 32 but 0.73% of its value at
code 0 (R(k) = 137 + k units), so the gain moves most per code at the low codes; V_HYST
moves by the swing less the decision's share, which adds a little to each step. The code
chosen therefore leaves up to about half a code of the ±0.75% window.

Error budget
------------

The period at 5 uA and code 32 is

   T = C dV (1/I_up + 1/I_down),  dV = V_sw - V_od - R_s (I_up + I_down) + (I_up t_up + I_down t_down)/C

where I_up and I_down are the charging and discharging currents, t_up and t_down the one-way
delays at the two thresholds, V_sw = I_sw R_eq and V_HYST = V_sw - V_od. The table gives
each term as a share of dV, computed from the model parameters that the block benches
measured in the run above. The shares add up to 100%.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Term
     - tt
     - ss_cold
     - ff_hot
   * - Timing capacitor C, measured at the plate
     - 2.234 pF
     - 2.496 pF
     - 1.988 pF
   * - Swing V_sw, resistor ratio times A m V_REF plus the PTAT share
     - +127.8% (0.446 V)
     - +127.8% (0.430 V)
     - +136.9% (0.468 V)
   * - Decision share V_od
     - -34.0% (0.119 V)
     - -32.1% (0.108 V)
     - -46.3% (0.158 V)
   * - Delay compensation R_s
     - -6.8%
     - -7.7%
     - -6.2%
   * - One-way delays t_up and t_down at 5 uA
     - +13.0% (12.6, 7.8 ns)
     - +12.0% (12.2, 8.3 ns)
     - +15.7% (13.8, 7.9 ns)
   * - Capacitor currents against the sensor current, effect on f
     - -1.3%
     - -1.8%
     - -2.0%

V_sw is a ratio of unit counts and V_REF, so its spread over the corners is small. The
capacitor moves the gain by about -10% (ss_cold) and +12% (ff_hot) against tt, as the
MIM corners do. The decision's share V_od is the largest error term after the capacitor:
it is 0.12 V at tt and grows when hot, because the decision pair runs into triode at the
upper fold. The delays net of R_s are the next, 13 to 16% of dV. Mismatch of the swing
(0.85%, one sigma, headroom bench) and of the threshold current is what the trim span must
cover beside the corners.

Model
-----

``model/kavrelaxcco.va`` is a continuous-time Verilog-A model for OpenVAF with the pins of
the converter. It keeps the capacitor as an internal node charged and discharged by the
input current times RATIO_UP or RATIO_DOWN, a regenerative stage x = tanh(G (x - u)) that
leaves each branch exactly at the thresholds, and two first-order lags of t_d/2 each that
turn the capacitor current over with the one-way delay of the threshold just crossed.
The trim code scales V_sw by R(32)/R(k), with R(k) = 137 + k units, and V_od follows
V_od = 2 V_k (1 + ln(V_sw/V_k)), with V_k in the card as N_UT. Delays and currents are given at 1, 5 and 10 uA and
interpolated in ln(I). Compile it with ``make model`` and load it in ngspice with
``pre_osdi build/model/kavrelaxcco.osdi``:

::

   nconverter vdd 0 iin vref trim0 trim1 trim2 trim3 trim4 trim5 out converter

The model bench writes the card ``model.spice`` of each corner into its run folder. The card
of tt from the run above::

   .model converter kavrelaxcco
   + C=2.23403e-12
   + R_S=2396.72
   + V_HYST=0.326947
   + V_SW=0.44551
   + V_CENTRE=0.894439
   + N_UT=0.013095163
   + V_IN=0.697854
   + T_D_UP_1=2.37839e-08
   + T_D_DOWN_1=1.30295e-08
   + RATIO_UP_1=1.0204197
   + RATIO_DOWN_1=0.98689341
   + T_D_UP_5=1.2633e-08
   + T_D_DOWN_5=7.84349e-09
   + RATIO_UP_5=0.99364384
   + RATIO_DOWN_5=0.97997876
   + T_D_UP_10=9.99799e-09
   + T_D_DOWN_10=6.42461e-09
   + RATIO_UP_10=0.98343539
   + RATIO_DOWN_10=0.96471223

Simulate the model with a maximum time step of 0.1 ns. The flip of the regenerative stage
is located only to one time step, and at 1 ns the frequency at 5 uA moves by up to 0.5%.
The model has no supply current, no noise, no mismatch and no temperature dependence of
its own. It is valid at the corner whose card it uses. Its trim law keeps the delays and
currents of code 32 at every code.

Long sweeps
-----------

``make linearity`` and ``make trimsweep`` run the model at the three corners with the cards
of model bench runs made by the same invocation, and write ``doc/results/linearity.csv``
and ``doc/results/trimsweep.csv``. The committed files were made from the sources of commit
2228388, the second cut. The sweeps have not been run for the third cut, so the figures of
this section describe the second cut's model.

.. image:: results/linearity.png

Over 37 currents from 1 to 10 uA the model's nonlinearity is 1.88% at tt, 0.94% at
ss_cold and 4.69% at ff_hot, against 1.25%, 0.60% and 3.23% over the five currents of the
row, so none meets the 0.75% stretch limit over 37 points. The deviation peaks at 5 uA,
where the model's interpolation of the delays in ln(I) has a knee, so part of the 37-point
figure is the model's own.

.. image:: results/trimsweep.png

At every corner one code trims the model's gain to within ±0.75% (code 33 at +0.15% at tt,
31 at +0.08% at ss_cold and 47 at -0.01% at ff_hot, each at the corner's own temperature
and supply), and codes 0 and 63 reach 22% to 31% below and above code 32. One code moves
the slope by 0.73 to 0.98% at tt, 0.76 to 1.12% at ss_cold and 0.58 to 0.92% at ff_hot.

Area
----

The drawn core (decision, switch and steering pairs, the swing fold, the charge mirror,
the timing capacitor and both resistor arrays) is 45,914 um² (core.area_um2 from the LVS
run of the core, in the run above). The blocks not drawn yet hold 10,985 um² of devices,
counted by ``tools/area_estimate.tcl`` from their schematics with each device grown by
1 um on each side, against 9,475 um² in the core; 6,780 um² of it is the level block, most
of it the 9.2 pF of MIM that holds vrt. At the core's own packing, the whole converter
comes to about 99,200 um², or 0.1 mm², an upper figure because the MIM packs far more
densely than the core's transistor rows.

.. image:: core_layout.png
