// Behavioural model of the rouse-ladder DAC: ideal R-2R weights, a three-pole buffer in feedback with a gain of one or two and a continuous slew limit.
`include "constants.vams"
`include "disciplines.vams"

module rouse_ladder(VDD, VSS, VREFH, VREFL, IBIAS, RANGE, B7, B6, B5, B4, B3, B2, B1, B0, VOUT);
    inout VDD, VSS, VREFH, VREFL, IBIAS, VOUT;
    input RANGE, B7, B6, B5, B4, B3, B2, B1, B0;
    electrical VDD, VSS, VREFH, VREFL, IBIAS, RANGE, B7, B6, B5, B4, B3, B2, B1, B0, VOUT;
    electrical ladder_rc, ladder, stage1, pair_rate, pair;

    // STATIC TRANSFER
    parameter real gain_error = 0;                      // of the full-scale span
    parameter real offset = 0;                          // V, at code 0
    parameter real threshold_width = 20m from (0:inf);  // V, of each pin's tanh threshold
    parameter real range_gain = 2 from (1:inf);         // VOUT - VREFL over VLAD - VREFL at RANGE = 1

    // DYNAMICS
    parameter real ladder_tau = 3n from (0:inf);        // s, each of the ladder's two poles
    parameter real dc_gain = 1e6 from (1:inf);          // V/V, open loop
    parameter real gbw = 25M from (0:inf);              // Hz, dc_gain times the dominant pole
    parameter real pair_frequency = 100M from (0:inf);  // Hz, natural frequency of the non-dominant pair
    parameter real pair_q = 0.7 from (0:inf);           // under 0.5 the pair is two real poles
    parameter real slew_up = 27 from (0:inf);           // V/us, rising output at RANGE = 0
    parameter real slew_down = 13 from (0:inf);         // V/us, falling output at RANGE = 0
    parameter real slew_up_wide = 54 from (0:inf);      // V/us, rising output at RANGE = 1
    parameter real slew_down_wide = 26 from (0:inf);    // V/us, falling output at RANGE = 1
    parameter real output_resistance = 1 from (0:inf);  // Ohm

    // SUPPLY AND BIAS PINS
    parameter real supply_current = 750u from [0:inf);  // A, from VDD
    parameter real bias_resistance = 70k from (0:inf);  // Ohm, IBIAS to VSS

    real half_supply, code, target, wide, gain, feedback, error, slew_rate, rate, knee;

    analog begin
        // CODE
        half_supply = 0.5 * V(VDD, VSS);
        code = 128 * (1 + tanh((V(B7, VSS) - half_supply) / threshold_width))
             + 64 * (1 + tanh((V(B6, VSS) - half_supply) / threshold_width))
             + 32 * (1 + tanh((V(B5, VSS) - half_supply) / threshold_width))
             + 16 * (1 + tanh((V(B4, VSS) - half_supply) / threshold_width))
             + 8 * (1 + tanh((V(B3, VSS) - half_supply) / threshold_width))
             + 4 * (1 + tanh((V(B2, VSS) - half_supply) / threshold_width))
             + 2 * (1 + tanh((V(B1, VSS) - half_supply) / threshold_width))
             + (1 + tanh((V(B0, VSS) - half_supply) / threshold_width));
        code = code / 2;

        // LADDER
        // ladder / target = 1 / (1 + s ladder_tau)^2. Two equal poles stand for
        // the drivers' dead time and the ladder's RC together.
        target = V(VREFL, VSS) + offset + (1 + gain_error) * V(VREFH, VREFL) * code / 256;
        I(ladder_rc, VSS) <+ V(ladder_rc, VSS) - target + ddt(ladder_tau * V(ladder_rc, VSS));
        I(ladder, VSS) <+ V(ladder, VSS) - V(ladder_rc, VSS) + ddt(ladder_tau * V(ladder, VSS));

        // FEEDBACK
        // The buffer feeds back VOUT at RANGE = 0 and the divider's tap at
        // RANGE = 1, where one Cm1 plate is switched out. Its gain-bandwidth
        // then scales with the gain, so the closed loop keeps its bandwidth.
        wide = 0.5 * (1 + tanh((V(RANGE, VSS) - half_supply) / threshold_width));
        gain = 1 + (range_gain - 1) * wide;
        feedback = V(VREFL, VSS) + V(VOUT, VREFL) / gain;

        // FIRST STAGE WITH SLEW LIMIT
        // d(stage1)/dt = 2 pi gbw gain knee tanh(error / knee) - 2 pi (gbw / dc_gain) stage1,
        // where knee = slew / (2 pi gbw gain), so the rate never exceeds the slew
        // rate of the range. The knee follows the sign of the error and both
        // knees have unit slope at zero, so the rate stays smooth through zero.
        error = V(ladder, VSS) - feedback;
        if (error >= 0)
            slew_rate = slew_up + (slew_up_wide - slew_up) * wide;
        else
            slew_rate = slew_down + (slew_down_wide - slew_down) * wide;
        knee = slew_rate * 1e6 / (`M_TWO_PI * gbw * gain);
        rate = gain * knee * tanh(error / knee);
        I(stage1, VSS) <+ ddt(V(stage1, VSS) / (`M_TWO_PI * gbw)) - rate + V(stage1, VSS) / dc_gain;

        // NON-DOMINANT POLES
        // pair / stage1 = 1 / (1 + s / (pair_q w0) + s^2 / w0^2), with w0 = 2 pi pair_frequency
        I(pair_rate, VSS) <+ ddt(V(pair_rate, VSS) / (`M_TWO_PI * pair_frequency))
            - V(stage1, VSS) + V(pair, VSS) + V(pair_rate, VSS) / pair_q;
        I(pair, VSS) <+ ddt(V(pair, VSS) / (`M_TWO_PI * pair_frequency)) - V(pair_rate, VSS);

        // OUTPUT
        I(VOUT, VSS) <+ (V(VOUT, VSS) - V(pair, VSS)) / output_resistance;

        // SUPPLY AND BIAS
        I(VDD, VSS) <+ supply_current;
        I(IBIAS, VSS) <+ V(IBIAS, VSS) / bias_resistance;
    end
endmodule
