// Behavioural model of the pilwatt average-power channel.

`include "disciplines.vams"
`include "constants.vams"

module pilwatt(vdd, vss, vxp, vxn, vyp, vyn, vref, vout, trim4, trim3, trim2, trim1, trim0);
    inout vdd, vss, vxp, vxn, vyp, vyn, vref, vout, trim4, trim3, trim2, trim1, trim0;
    electrical vdd, vss, vxp, vxn, vyp, vyn, vref, vout, trim4, trim3, trim2, trim1, trim0;
    electrical level, slope;

    // TRANSFER
    parameter real v_zero = 1.5 from (0:inf);          // output at zero input, V
    parameter real gain = 3.2;                         // k, 1/V
    parameter real quad = 0.0;                         // q, 1/V^3
    parameter real trim_step = 3.0e-3 from [0:inf);    // output step of one trim code, V

    // AVERAGING FILTER
    parameter real f0 = 10e3 from (0:inf);             // Hz
    parameter real q_factor = 0.7 from (0:inf);

    // OUTPUT RANGE
    parameter real vout_low = 0.6;                     // V
    parameter real vout_high = 2.4 from (vout_low:inf); // V

    // trim pins are static; a logistic step keeps Newton smooth near the threshold
    parameter real trim_width = 10e-3 from (0:inf);    // V

    real vx, vy, threshold, magnitude, lower, shift, target, omega, settled;

    analog function real bit;
        input pin, threshold, width;
        real pin, threshold, width;
        bit = 0.5 * (1.0 + tanh((pin - threshold) / width));
    endfunction

    analog begin
        vx = V(vxp, vxn);
        vy = V(vyp, vyn);

        // SIGN-MAGNITUDE TRIM
        threshold = 0.5 * V(vdd, vss);
        magnitude = 8.0 * bit(V(trim3, vss), threshold, trim_width)
                  + 4.0 * bit(V(trim2, vss), threshold, trim_width)
                  + 2.0 * bit(V(trim1, vss), threshold, trim_width)
                  + bit(V(trim0, vss), threshold, trim_width);
        lower = bit(V(trim4, vss), threshold, trim_width);
        shift = (1.0 - 2.0 * lower) * magnitude * trim_step;

        target = v_zero + gain * vx * vy + quad * vx * vy * (vx * vx + vy * vy) + shift;

        // SECOND-ORDER LOW-PASS
        // level follows target through w0^2 / (s^2 + s w0/Q + w0^2); slope is d(level)/dt over w0
        omega = `M_TWO_PI * f0;
        I(level) <+ ddt(V(level)) / omega - V(slope);
        I(slope) <+ ddt(V(slope)) / omega + V(slope) / q_factor + V(level) - target;

        // OUTPUT BUFFER
        settled = min(max(V(level), vout_low), vout_high);
        V(vout, vss) <+ settled;
    end
endmodule
