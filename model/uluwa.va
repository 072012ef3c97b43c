// Envelope-level model of the ULUWA receiver chain, one module a block.
`include "constants.vams"
`include "disciplines.vams"

// Smooth maximum and positive part, so no equation has a corner
`define SMOOTH_MAX(a, b, w) (0.5 * ((a) + (b) + sqrt(((a) - (b)) * ((a) - (b)) + (w) * (w))))
`define SOFT_POSITIVE(x, w) (0.5 * ((x) + sqrt((x) * (x) + (w) * (w))))

// COIL AND MATCH
// Carrier peak at rf_in follows the reader's envelope through the tank's
// first-order envelope response, tau = 2 Q / w0.
module coil_envelope(reader, peak);
    inout reader, peak;
    electrical reader, peak;
    (* type="instance" *) parameter real amplitude = 0.1 from (0:inf);
    parameter real tau = 0.47e-6 from (0:inf);

    analog begin
        I(peak) <+ V(peak) - amplitude * V(reader) + ddt(tau * V(peak));
    end
endmodule

// DETECTOR
// hold charges towards its static level H(A) with the rise time constant and
// falls at the bleed rate once it is above that level.
// H(A) = hold_quiet + gain * A^2 / (A + knee), fitted at the corner.
module uluwa_detector_envelope(peak, fast, thr, hold);
    inout peak, fast, thr, hold;
    electrical peak, fast, thr, hold;
    parameter real vdd = 1.2 from (0:inf);
    parameter real hold_quiet_slow = 0.0;
    parameter real hold_quiet_fast = 0.0;
    parameter real gain_slow = 2.0 from (0:inf);
    parameter real gain_fast = 2.0 from (0:inf);
    parameter real knee_slow = 0.05 from (0:inf);
    parameter real knee_fast = 0.05 from (0:inf);
    parameter real tau_rise_slow = 0.3e-6 from (0:inf);
    parameter real tau_rise_fast = 0.3e-6 from (0:inf);
    parameter real slope_slow = 0.1e6 from [0:inf);
    parameter real slope_fast = 0.3e6 from [0:inf);
    parameter real floor_slow = 5e-3 from (0:inf);
    parameter real floor_fast = 5e-3 from (0:inf);
    parameter real tau_string_slow = 1e-3 from (0:inf);
    parameter real tau_string_fast = 1e-3 from (0:inf);

    real range, amplitude, hold_quiet, target, tau_rise, slope, knee_width, tau_string, rate_up, rate_down;

    analog begin
        range = V(fast) / vdd;
        amplitude = `SOFT_POSITIVE(V(peak), 1e-4);
        hold_quiet = hold_quiet_slow + range * (hold_quiet_fast - hold_quiet_slow);
        target = hold_quiet + (gain_slow + range * (gain_fast - gain_slow)) * amplitude * amplitude
            / (amplitude + knee_slow + range * (knee_fast - knee_slow));
        tau_rise = tau_rise_slow + range * (tau_rise_fast - tau_rise_slow);
        slope = slope_slow + range * (slope_fast - slope_slow);
        knee_width = floor_slow + range * (floor_fast - floor_slow);
        tau_string = tau_string_slow + range * (tau_string_fast - tau_string_slow);

        // The bleed mirror leaves saturation as hold nears its quiet level, and
        // the averager's strings draw (hold - thr) / R on top of it.
        rate_down = -slope * tanh(`SOFT_POSITIVE(V(hold) - hold_quiet, 1e-4) / knee_width)
            - (V(hold) - V(thr)) / tau_string;
        rate_up = (target - V(hold)) / tau_rise;

        // rates in V/us keep the node's currents near unity
        I(hold) <+ 1e-6 * ddt(V(hold)) - 1e-6 * `SMOOTH_MAX(rate_up, rate_down, 1e3);
    end
endmodule

// AVERAGER AND CARRIER FILTER
// sig is hold through the filter pole. thr is the divided mean of hold plus
// the lift, with a time constant that fast switches tenfold.
module uluwa_averager_envelope(hold, fast, sig, thr);
    inout hold, fast, sig, thr;
    electrical hold, fast, sig, thr;
    parameter real vdd = 1.2 from (0:inf);
    parameter real tau_filter_slow = 80e-9 from (0:inf);
    parameter real tau_filter_fast = 80e-9 from (0:inf);
    parameter real divide_slow = 0.73 from (0:1];
    parameter real divide_fast = 0.73 from (0:1];
    parameter real lift_slow = 8e-3;
    parameter real lift_fast = 8e-3;
    parameter real tau_slow = 400e-6 from (0:inf);
    parameter real tau_fast = 40e-6 from (0:inf);

    real range, divide, lift, tau, tau_filter;

    analog begin
        range = V(fast) / vdd;
        divide = divide_slow + range * (divide_fast - divide_slow);
        lift = lift_slow + range * (lift_fast - lift_slow);
        tau = exp(ln(tau_slow) + range * (ln(tau_fast) - ln(tau_slow)));
        tau_filter = tau_filter_slow + range * (tau_filter_fast - tau_filter_slow);

        I(sig) <+ V(sig) - V(hold) + ddt(tau_filter * V(sig));
        I(thr) <+ V(thr) - divide * V(hold) - lift + ddt(tau * V(thr));
    end
endmodule

// PREAMPLIFIER
// A transconductor into the output node's capacitance. The current saturates
// at the summer's largest currents, reaches out through one lag, and out stays
// between its measured swing limits. The decision delay is that lag plus the
// slew of out to the Schmitt's trip points.
module uluwa_preamp_envelope(inp, inn, fast, out);
    inout inp, inn, fast, out;
    electrical inp, inn, fast, out, lag;
    parameter real vdd = 1.2 from (0:inf);
    parameter real gm_slow = 200e-9 from (0:inf);
    parameter real gm_fast = 2e-6 from (0:inf);
    parameter real source_slow = 40e-9 from (0:inf);
    parameter real source_fast = 400e-9 from (0:inf);
    parameter real sink_slow = 40e-9 from (0:inf);
    parameter real sink_fast = 400e-9 from (0:inf);
    parameter real offset_slow = 0.0;
    parameter real offset_fast = 0.0;
    parameter real gain_slow = 1000 from (0:inf);
    parameter real gain_fast = 1000 from (0:inf);
    parameter real out_low_slow = 0.05;
    parameter real out_low_fast = 0.05;
    parameter real out_high_slow = 1.15;
    parameter real out_high_fast = 1.15;
    parameter real c_rise_slow = 50e-15 from (0:inf);
    parameter real c_rise_fast = 50e-15 from (0:inf);
    parameter real c_fall_slow = 50e-15 from (0:inf);
    parameter real c_fall_fast = 50e-15 from (0:inf);
    parameter real tau_delay_slow = 1e-6 from [0:inf);
    parameter real tau_delay_fast = 0.1e-6 from [0:inf);

    real range, gm, source, sink, offset, gain, c_rise, c_fall, c_out, tau_delay, out_low, out_high, drive, current, clamp;

    analog begin
        range = V(fast) / vdd;
        gm = exp(ln(gm_slow) + range * (ln(gm_fast) - ln(gm_slow)));
        source = exp(ln(source_slow) + range * (ln(source_fast) - ln(source_slow)));
        sink = exp(ln(sink_slow) + range * (ln(sink_fast) - ln(sink_slow)));
        offset = offset_slow + range * (offset_fast - offset_slow);
        gain = gain_slow + range * (gain_fast - gain_slow);
        out_low = out_low_slow + range * (out_low_fast - out_low_slow);
        out_high = out_high_slow + range * (out_high_fast - out_high_slow);
        c_rise = c_rise_slow + range * (c_rise_fast - c_rise_slow);
        c_fall = c_fall_slow + range * (c_fall_fast - c_fall_slow);
        tau_delay = exp(ln(tau_delay_slow + 1e-12) + range * (ln(tau_delay_fast + 1e-12) - ln(tau_delay_slow + 1e-12)));

        drive = gm * (V(inp) - V(inn) - offset);
        if (drive > 0)
            current = source * tanh(drive / source);
        else
            current = sink * tanh(drive / sink);

        // The summer's inner nodes hold the current back by tau_delay, and
        // they recover more slowly on one edge than on the other, which an
        // effective capacitance for each edge stands for. lag carries the
        // current in units of the source limit.
        I(lag) <+ V(lag) - current / source + ddt(tau_delay * V(lag));
        c_out = 0.5 * (c_rise + c_fall) + 0.5 * (c_rise - c_fall) * tanh(10 * V(lag));

        // Output conductance gm / gain about mid-supply, and past each swing
        // limit a conductance of c_out per ns. A steeper clamp made the node's
        // time constant tens of ps and stalled the transient at the limit.
        clamp = c_out / 1e-9 * (`SOFT_POSITIVE(V(out) - out_high, 2e-3) - `SOFT_POSITIVE(out_low - V(out), 2e-3));
        I(out) <+ -source * V(lag) + gm / gain * (V(out) - vdd / 2) + clamp + c_out * ddt(V(out));
    end
endmodule

// SCHMITT TRIGGER
// Event-free hysteresis. The state y follows tanh(k (in - centre) + 2 y),
// which is bistable between centre - h/2 and centre + h/2 for k = 1.0657 / h.
module uluwa_schmitt_envelope(in, out);
    inout in, out;
    electrical in, out, state;
    parameter real vdd = 1.2 from (0:inf);
    parameter real centre = 0.6;
    parameter real hysteresis = 0.15 from (0:inf);
    parameter real tau = 10e-9 from (0:inf);

    real k;

    analog begin
        k = 1.0657 / hysteresis;
        I(state) <+ V(state) - tanh(k * (V(in) - centre) + 2 * V(state)) + ddt(tau * V(state));
        I(out) <+ V(out) - vdd * (1 + V(state)) / 2;
    end
endmodule
