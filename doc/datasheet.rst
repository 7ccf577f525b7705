kavrelaxcco datasheet
=====================

kavrelaxcco converts a sensor current of 1 to 10 uA into a square wave at a nominal
625 kHz/uA, 6.25 MHz at full scale, on SKY130 from a 1.62 to 1.98 V supply over -40 to
125 C. A 2 pF MIM capacitor is charged and discharged by the sensor current through a
charge-steering pair, and a source-coupled threshold pair turns the ramp around at two
levels V_HYST apart, so the output frequency is f = I/(2 C V_HYST) less the time the
threshold pair takes to switch. V_HYST is set by reference-ratio hysteresis: a threshold
current V_REF/R_bias, a PMOS mirror of gain 4 into R_eq, and a swing that is a ratio of
res_high_po unit counts times the 0.2 V reference. A 6-bit trim bus moves the tap of
R_bias in steps of 0.59%, so that the gain can be trimmed to within ±0.75% at 27 C and
1.8 V.

This datasheet describes the second cut. Several binding rows of the specification are not
met yet (switching delay, nonlinearity and duty cycle at the fast and hot corner, drift,
one mismatch sample of the trim); the results tables say which, and the project's pending
list gives the reason for each.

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
     - 1.62 to 1.98 V, ramped from 0 in 1 us or slower
   * - iin
     - input
     - sensor current, 1 to 10 uA into the pin; the pin sits at about 0.63 to 0.75 V
       (0.70 V at 5 uA, tt)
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

Every figure below comes from one run, ``.ci/run`` on a clean clone of commit 9f94dde
(``make test``, 2026-12-25), unless the table says otherwise. The transistor figures
simulate the core from its extracted layout and bias, level, tap_selector, input_mirror
and output_buffer from their schematics, which are not drawn yet; the sign-off tool labels
them as schematic figures for that reason. The model figures come from the Verilog-A model
with the parameters that the block benches gave at the same corner in the same run. The
corners are tt (27 C, 1.8 V), ss_cold (ss, -40 C, 1.62 V, high R and C) and ff_hot (ff,
125 C, 1.98 V, low R and C). The trim rows are taken at 27 C and 1.8 V with the corner's
process and passives.

.. list-table::
   :header-rows: 1
   :widths: 30 12 14 14 14 16

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - Untrimmed gain error at code 32, 2 to 8 uA slope
     - ±18%
     - -0.57%
     - +0.74%
     - -8.67%
     - extracted core
   * - Gain error after trim, nominal
     - ±0.75%
     - -0.21% (code 32)
     - -0.12% (code 36)
     - -0.07% (code 28)
     - extracted core
   * - Gain error after trim, 10 mismatch samples
     - ±0.75%
     - 10 trimmed, -0.34 to +0.09%
     - 9 trimmed, -0.28 to +0.38%; sample 5 needs code 65.2 (missed)
     - 10 trimmed, -0.20 to +0.22%
     - extracted core
   * - Gain drift at 5 uA, -40 and 125 C, 1.62 and 1.98 V
     - ±2%
     - -1.09 to +0.71%
     - -1.34 to +2.97% (missed at 125 C)
     - -1.93 to -0.58%
     - extracted core
   * - Nonlinearity, 1 to 10 uA, share of full scale
     - ≤ 1.5%
     - 1.17%
     - 0.41%
     - 3.08% (missed)
     - extracted core
   * - Duty cycle at 1 and 10 uA
     - 45 to 55%
     - 48.4, 45.8%
     - 49.9, 48.5%
     - 46.1, 43.3% (missed)
     - extracted core
   * - Switching delay, extra time of each half period
     - ≤ 4 ns
     - 15.8 ns (missed)
     - 3.2 ns
     - 32.0 ns (missed)
     - extracted core
   * - Bias loop phase margin, codes 0 and 63
     - ≥ 60 deg
     - 75.7, 83.5
     - 80.2, 90.0
     - 68.8, 73.4
     - extracted core
   * - Start-up at 1 uA, after the supply ramp
     - ≤ 5 us
     - 3.60 us
     - 4.05 us
     - 2.95 us
     - extracted core
   * - Bias settling after the supply ramp
     - ≤ 5 us
     - 1.61 us
     - 1.81 us
     - 1.08 us
     - extracted core
   * - Supply current at 10 uA, less I_C
     - ≤ 60 uA
     - 52.7 uA
     -
     -
     - extracted core
   * - Trim step of R_bias, largest
     - ≤ 0.6%
     - 0.592%
     - 0.593%
     - 0.594%
     - extracted core
   * - Trim span of R_bias, below and above code 32
     - ≥ 18%
     - 18.9, 18.3%
     - 18.9, 18.3%
     - 18.9, 18.4%
     - extracted core
   * - Period jitter at 10 uA, estimate from .noise (stretch)
     - ≤ 500 ppm
     - 6,236 ppm
     - 6,584 ppm
     - 5,992 ppm
     - extracted core
   * - Model against transistors, gain at 5 uA, code 32
     - ±1%
     - +0.45%
     - +0.57%
     - +0.46%
     - model and extracted core
   * - Model nonlinearity, 1 to 10 uA (stretch)
     - ≤ 0.75%
     - 1.25%
     - 0.60%
     - 3.23%
     - model
   * - Model untrimmed gain error at code 32
     -
     - -0.65%
     - +1.04%
     - -9.59%
     - model

The switching delay of the threshold pair is the main open figure. It is 3 ns at ss_cold
but 16 ns at tt and 32 ns at ff_hot, and it sets the nonlinearity and the duty cycle at
ff_hot and part of the drift. R_s in series with the capacitor takes a fixed 2 C R_s from
every half period, so it can centre the delay at one corner only.

Untrimmed gain
--------------

At code 32 the gain error before trim is -0.57% at tt, +0.74% at ss_cold and -8.67% at
ff_hot (nominal devices). With mismatch, at 27 C and 1.8 V, the gain error at code 32
spreads by 4.9% (one sigma) at tt, 5.7% at ss_cold and 4.2% at ff_hot over the ten
fixed-seed samples of the trim bench, from -15.1% to +7.7% in all. The trim span of -18.9% to +18.3% covers every
sample but one, sample 5 at ss_cold, which needs code 65.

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
     - 1,361,106 Hz
     - 5,026,515 Hz
     - 610.9 kHz/uA
     - gain error -2.26%, code 36 predicted
   * - Code 36
     - 1,409,565 Hz
     - 5,155,104 Hz
     - 624.3 kHz/uA
     - law exponent 1.65, code 36 final
   * - Code 37, the neighbour
     - 1,421,624 Hz
     - 5,193,827 Hz
     - 628.7 kHz/uA
     - +0.59%, farther from the target
   * - Kept
     -
     -
     -
     - code 36, gain error -0.12%

One code moves the gain by 0.6 to 1.1% (trim-code sweep below), more than the 0.59% step
of R_bias, because V_HYST moves by V_sw less the overdrive. The code chosen therefore
leaves up to about half a code, 0.3 to 0.55%, of the ±0.75% window.

Error budget
------------

The period at 5 uA and code 32 is

   T = C dV (1/I_up + 1/I_down),  dV = V_sw - V_od - R_s (I_up + I_down) + (I_up t_up + I_down t_down)/C

where I_up and I_down are the charging and discharging currents, t_up and t_down the one-way
delays at the two thresholds, and V_HYST = V_sw - V_od. The table gives each term as a share
of T, computed from the model parameters that the block benches measured in the run
above, and the measured spread from mismatch. The shares add up to 100%.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 24

   * - Term
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - Timing capacitor C, measured at the plate
     - 2.240 pF
     - 2.502 pF
     - 1.995 pF
     - mirror bench
   * - Swing V_sw, resistor ratio times A m V_REF
     - +174.4%
     - +177.4%
     - +168.9%
     - threshold bench
   * - Residual overdrive V_od
     - -91.1%
     - -84.4%
     - -99.3%
     - threshold bench
   * - Delay compensation R_s
     - -22.1%
     - -25.2%
     - -18.7%
     - mirror bench
   * - One-way delays t_up and t_down
     - +38.8%
     - +32.2%
     - +49.1%
     - delay bench
   * - Capacitor currents against the sensor current, effect on f
     - -1.2%
     - -1.8%
     - -1.7%
     - delay bench
   * - Mismatch, untrimmed gain spread at code 32 (one sigma)
     - 4.9%
     - 5.7%
     - 4.2%
     - trim bench, code 32 of 10 samples

V_sw is a ratio of unit counts and V_REF, so its spread over the corners is small
(0.546 to 0.577 V). The capacitor moves the gain by -10.5% (ss_cold) and +12.3% (ff_hot)
against tt, as the MIM corners do. The overdrive and the delay take the rest: V_od grows
from 0.260 V at ss_cold to 0.339 V at ff_hot, and the delays net of R_s from 11 ns to
43 ns a half period. Mismatch, mostly of the mirror M3/M4 (its swing spreads by 4.2%,
one sigma), is the largest term after trim is counted, because it is what the trim span
must cover.

Model
-----

``model/kavrelaxcco.va`` is a continuous-time Verilog-A model for OpenVAF with the pins of
the converter. It keeps the capacitor as an internal node charged and discharged by the
input current times RATIO_UP or RATIO_DOWN, a regenerative stage x = tanh(G (x - u)) that
leaves each branch exactly at the thresholds, and two first-order lags of t_d/2 each that
turn the capacitor current over with the one-way delay of the threshold just crossed.
The trim code scales V_sw by R(32)/R(k), with R(k) = 137 + k units, and V_od follows
V_od = 2 n U_T (1 + ln(V_sw/(n U_T))). Delays and currents are given at 1, 5 and 10 uA and
interpolated in ln(I). Compile it with ``make model`` and load it in ngspice with
``pre_osdi build/model/kavrelaxcco.osdi``:

::

   nconverter vdd 0 iin vref trim0 trim1 trim2 trim3 trim4 trim5 out converter

The model bench writes the card ``model.spice`` of each corner into its run folder. The card
of tt from the run above::

   .model converter kavrelaxcco
   + C=2.24011e-12
   + R_S=7190.14
   + V_HYST=0.267152
   + V_SW=0.559496
   + V_CENTRE=0.9007835
   + N_UT=0.040245047
   + V_IN=0.697854
   + T_D_UP_1=3.78785e-08
   + T_D_DOWN_1=3.65052e-08
   + RATIO_UP_1=1.0265742
   + RATIO_DOWN_1=0.97951799
   + T_D_UP_5=2.61165e-08
   + T_D_DOWN_5=3.06111e-08
   + RATIO_UP_5=1.0114717
   + RATIO_DOWN_5=0.95969345
   + T_D_UP_10=2.16292e-08
   + T_D_DOWN_10=2.51372e-08
   + RATIO_UP_10=1.0164131
   + RATIO_DOWN_10=0.87756866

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
2228388, whose model bench gives the same cards as the run above.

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

The drawn core (threshold and steering pairs, their mirrors, the timing capacitor and the
resistor array) is 32,255 um² (core.area_um2 from the LVS run of the core, in the run
above). The blocks not drawn yet hold 4,460 um² of devices, counted by
``tools/area_estimate.tcl`` from their schematics with each device grown by 1 um on each
side, against 8,207 um² in the core. At the core's own packing, the whole converter comes
to about 49,800 um², or 0.05 mm².

.. image:: core_layout.png
