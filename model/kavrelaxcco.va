// kavrelaxcco behavioural model

`include "constants.vams"
`include "disciplines.vams"

module kavrelaxcco(vdd, vss, iin, vref, trim0, trim1, trim2, trim3, trim4, trim5, out);
    inout vdd, vss, iin, vref, trim0, trim1, trim2, trim3, trim4, trim5, out;
    electrical vdd, vss, iin, vref, trim0, trim1, trim2, trim3, trim4, trim5, out;

    // Timing capacitor, regenerative state and the two stages of the steering lag
    electrical vc, state, lag1, steer;

    // Timing capacitor and delay compensation
    parameter real C = 2.0e-12 from (0:inf);
    parameter real R_S = 7.2e3 from [0:inf);

    // Threshold circuit at code 32 and V_REF
    parameter real V_HYST = 0.27 from (0:inf);
    parameter real V_SW = 0.56 from (0:inf);
    parameter real V_PTAT = 0.0 from [0:inf);
    parameter real V_CENTRE = 0.9;
    parameter real V_REF = 0.2 from (0:inf);
    parameter real N_UT = 0.04 from (0:inf);

    // Trim law: R_bias(k) = R_BASE + k units
    parameter real R_BASE = 137 from (0:inf);
    parameter real CODE_MID = 32 from [0:63];

    // One-way delays at 1, 5 and 10 uA, upper and lower threshold
    parameter real T_D_UP_1 = 20e-9 from [0:inf);
    parameter real T_D_UP_5 = 20e-9 from [0:inf);
    parameter real T_D_UP_10 = 20e-9 from [0:inf);
    parameter real T_D_DOWN_1 = 20e-9 from [0:inf);
    parameter real T_D_DOWN_5 = 20e-9 from [0:inf);
    parameter real T_D_DOWN_10 = 20e-9 from [0:inf);

    // Capacitor current per input current at 1, 5 and 10 uA, charging and discharging
    parameter real RATIO_UP_1 = 1.0 from (0:inf);
    parameter real RATIO_UP_5 = 1.0 from (0:inf);
    parameter real RATIO_UP_10 = 1.0 from (0:inf);
    parameter real RATIO_DOWN_1 = 1.0 from (0:inf);
    parameter real RATIO_DOWN_5 = 1.0 from (0:inf);
    parameter real RATIO_DOWN_10 = 1.0 from (0:inf);

    // Pins: input voltage of the mirror at 5 uA
    parameter real V_IN = 0.0;
    parameter real R_IN = 1e3 from (0:inf);
    parameter real R_OUT = 1e3 from (0:inf);
    parameter real V_START = 1.2 from (0:inf);

    // Regenerative stage: loop gain and time constant
    parameter real GAIN = 20 from (1:inf);
    parameter real TAU = 1e-12 from (0:inf);

    real code, bit_level, ratio, v_sw, v_od, v_hyst, centre;
    real current, position, t_up, t_down, ratio_up, ratio_down;
    real i_cap, v_sense, fold, u, x, target, y, lag, powered;

    analog function real between;
        input a1, a5, a10, position;
        real a1, a5, a10, position;
        begin
            if (position <= 0.0)
                between = a1;
            else if (position < ln(5.0))
                between = a1 + (a5 - a1) * position / ln(5.0);
            else if (position < ln(10.0))
                between = a5 + (a10 - a5) * (position - ln(5.0)) / ln(2.0);
            else
                between = a10;
        end
    endfunction

    analog begin
        // Trim code from the pins, each bit switching at half the supply
        bit_level = 0.5 * V(vdd, vss);
        code = 0.5 * (1.0 + tanh((V(trim0, vss) - bit_level) / 0.05))
            + 1.0 * (1.0 + tanh((V(trim1, vss) - bit_level) / 0.05))
            + 2.0 * (1.0 + tanh((V(trim2, vss) - bit_level) / 0.05))
            + 4.0 * (1.0 + tanh((V(trim3, vss) - bit_level) / 0.05))
            + 8.0 * (1.0 + tanh((V(trim4, vss) - bit_level) / 0.05))
            + 16.0 * (1.0 + tanh((V(trim5, vss) - bit_level) / 0.05));

        // Swing V_sw = V_ratio + V_PTAT, where V_ratio scales with V_REF/R_bias; V_REF is kept within half and 1.5 times its value
        ratio = (R_BASE + CODE_MID) / (R_BASE + code);
        v_sw = V_PTAT + (V_SW - V_PTAT) * ratio * min(max(V(vref, vss) / V_REF, 0.5), 1.5);

        // V_HYST = V_sw - V_od, with V_od = 2 n U_T (1 + ln(V_sw / (n U_T))) and N_UT = n U_T at the corner
        v_od = V_SW - V_HYST + 2.0 * N_UT * ln(v_sw / V_SW);
        v_hyst = max(v_sw - v_od, 0.25 * V_HYST);
        centre = V_CENTRE + 0.5 * (v_sw - V_SW);

        // Input current, held above zero for the interpolation
        I(iin, vss) <+ (V(iin, vss) - V_IN) / R_IN;
        current = max((V(iin, vss) - V_IN) / R_IN, 0.0);
        position = ln(max(current, 1e-9) / 1e-6);
        ratio_up = between(RATIO_UP_1, RATIO_UP_5, RATIO_UP_10, position);
        ratio_down = between(RATIO_DOWN_1, RATIO_DOWN_5, RATIO_DOWN_10, position);
        t_up = between(T_D_UP_1, T_D_UP_5, T_D_UP_10, position);
        t_down = between(T_D_DOWN_1, T_D_DOWN_5, T_D_DOWN_10, position);

        // Steering lag y is +1 while the capacitor charges
        y = V(steer, vss);
        i_cap = current * (ratio_up * 0.5 * (1.0 + y) - ratio_down * 0.5 * (1.0 - y));

        // Hold the capacitor at vss until the supply is up
        powered = 0.5 * (1.0 + tanh((V(vdd, vss) - V_START) / 0.02));
        I(vc, vss) <+ C * ddt(V(vc, vss)) - i_cap + 1e-3 * (1.0 - powered) * V(vc, vss);

        // The threshold pair sees the ramp through R_s
        v_sense = V(vc, vss) + R_S * i_cap;

        // Scale the input so that the folds of x = tanh(GAIN (x - u)) fall on the thresholds
        fold = sqrt(1.0 - 1.0 / GAIN);
        fold = fold - atanh(fold) / GAIN;
        u = fold * (v_sense - centre) / (0.5 * v_hyst);
        x = V(state, vss);
        target = tanh(GAIN * (x - u));
        I(state, vss) <+ 1e-3 * (TAU * ddt(V(state, vss)) + x - target);

        // Two first-order lags of half the one-way delay each, so that the switch is complete within
        // the half period while the delay of the equivalent sharp switch stays t_d
        lag = max(t_up * 0.5 * (1.0 - target) + t_down * 0.5 * (1.0 + target), TAU);
        I(lag1, vss) <+ 1e-12 * (ddt(V(lag1, vss)) + (V(lag1, vss) - target) / (0.5 * lag));
        I(steer, vss) <+ 1e-12 * (ddt(V(steer, vss)) + (y - V(lag1, vss)) / (0.5 * lag));

        // Output high while the capacitor charges
        I(out, vss) <+ (V(out, vss) - 0.5 * V(vdd, vss) * (1.0 + target)) / R_OUT;
    end
endmodule
