// ============================================================================
// alarmsense.va  behavioural model of the alarmsense channel
// ============================================================================
`include "disciplines.vams"
`include "constants.vams"

// V(inp, inn) is the open-circuit voltage of the 1 kOhm source, so every gain
// below includes the loading of the channel's inputs. HYS, GAIN, CMP, SAT_S,
// SAT_I, IDLE and MODE_HI are logic levels of 0 to 1 V.
module alarmsense_model(inp, inn, hys, gain, hold_s, hold_i, cmp, sat_s, sat_i, idle, mode_hi);
    inout inp, inn, hys, gain, hold_s, hold_i, cmp, sat_s, sat_i, idle, mode_hi;
    electrical inp, inn, hys, gain, hold_s, hold_i, cmp, sat_s, sat_i, idle, mode_hi;

    // ---- internal states ----
    electrical lpf_real, lpf_x, lpf_v;
    electrical amps_core, amps_out, ampi_core, ampi_out;
    electrical pd_s, pd_i, pre_1, pre_2, decision;
    electrical flag_sat_s, flag_sat_i, flag_idle;

    // ---- filter: real pole and a pole pair with a zero pair ----
    parameter real lpf_gain  = 0.72;
    parameter real lpf_pole  = 4.8e6  from (0:inf);
    parameter real lpf_f0    = 7.0e6  from (0:inf);
    parameter real lpf_q     = 1.9    from (0:inf);
    parameter real lpf_fz    = 17.6e6 from (0:inf);
    parameter real lpf_qz    = 130;

    // ---- Amp_S and Amp_I: small-signal gain, pole, limit, degeneration ----
    parameter real amps_gain        = 30     from (0:inf);
    parameter real amps_pole        = 20e6   from (0:inf);
    parameter real amps_limit       = 1.4    from (0:inf);
    parameter real amps_degen       = 5      from [0:inf);
    parameter real ampi_gain        = 7.0    from (0:inf);
    parameter real ampi_gain_hys    = 8.3    from (0:inf);
    parameter real ampi_pole        = 90e6   from (0:inf);
    parameter real ampi_limit       = 0.95   from (0:inf);
    parameter real ampi_degen       = 9      from [0:inf);

    // ---- gain switch: each amplifier's gain ratio with GAIN high ----
    parameter real amps_gain_step   = 4.5    from (0:inf);
    parameter real ampi_gain_step   = 4.5    from (0:inf);

    // ---- detectors: rest level, follower gain, slope voltage, droop (V/s) ----
    parameter real pds_rest     = 0.32;
    parameter real pds_follower = 0.8    from (0:inf);
    parameter real pds_slope    = 0.035  from (0:inf);
    parameter real pds_droop    = 1.1e5  from (0:inf);
    parameter real pdi_rest     = 0.32;
    parameter real pdi_follower = 0.8    from (0:inf);
    parameter real pdi_slope    = 0.035  from (0:inf);
    parameter real pdi_droop    = 1.1e5  from (0:inf);

    // ---- comparator, referred to the hold nodes (V) ----
    parameter real cmp_offset   = 0;
    parameter real cmp_window   = 0.5e-3 from (0:inf);
    parameter real pre_pole     = 0.5e6  from (0:inf);

    // ---- saturation and idle levels ----
    parameter real vsat         = 0.57;
    parameter real vmin         = 0.325;

    // The decision and flags settle in 20 ns; a 1 mV edge width keeps them smooth.
    parameter real flag_tau     = 20e-9  from (0:inf);
    parameter real flag_width   = 1e-3   from (0:inf);

    real vin, lpf_r, lpf_n, amps_slope, amps_feedback, ampi_slope, ampi_feedback;
    real hys_level, gain_level, amps_gain_now, ampi_gain_low, ampi_gain_now, width;

    analog begin
        vin = V(inp, inn);

        // ---- filter ----
        // tau dy/dt = gain u - y; then x'' + (w0/Q) x' + w0^2 x = w0^2 y with v = x'/w0.
        I(lpf_real) <+ ddt(V(lpf_real)) / (`M_TWO_PI * lpf_pole);
        I(lpf_real) <+ V(lpf_real) - lpf_gain * vin;
        I(lpf_x)    <+ ddt(V(lpf_x)) / (`M_TWO_PI * lpf_f0) - V(lpf_v);
        I(lpf_v)    <+ ddt(V(lpf_v)) / (`M_TWO_PI * lpf_f0) - (V(lpf_real) - V(lpf_x) - V(lpf_v) / lpf_q);
        lpf_r = lpf_f0 / lpf_fz;
        lpf_n = V(lpf_x) + lpf_r * lpf_r * (V(lpf_real) - V(lpf_x) - V(lpf_v) / lpf_q) + lpf_r / lpf_qz * V(lpf_v);

        // ---- Amp_S ----
        // y = limit tanh((x - feedback y) / slope), an implicit node. GAIN scales the
        // gain and leaves the limit, as the shorter degeneration string does.
        gain_level    = min(max(V(gain), 0.0), 1.0);
        amps_gain_now = amps_gain * (1 + (amps_gain_step - 1) * gain_level);
        amps_slope    = amps_limit / (amps_gain_now * (1 + amps_degen));
        amps_feedback = amps_degen / (amps_gain_now * (1 + amps_degen));
        I(amps_core) <+ V(amps_core) - amps_limit * tanh((lpf_n - amps_feedback * V(amps_core)) / amps_slope);
        I(amps_out)  <+ ddt(V(amps_out)) / (`M_TWO_PI * amps_pole) + V(amps_out) - V(amps_core);

        // ---- Amp_I, HYS steps its degeneration ----
        hys_level     = min(max(V(hys), 0.0), 1.0);
        ampi_gain_low = ampi_gain * (1 + (ampi_gain_step - 1) * gain_level);
        ampi_gain_now = (ampi_gain + (ampi_gain_hys - ampi_gain) * hys_level) * (1 + (ampi_gain_step - 1) * gain_level);
        ampi_slope    = ampi_limit / (ampi_gain_low * (1 + ampi_degen));
        ampi_feedback = 1 / ampi_gain_now - ampi_slope / ampi_limit;
        I(ampi_core) <+ V(ampi_core) - ampi_limit * tanh((vin - ampi_feedback * V(ampi_core)) / ampi_slope);
        I(ampi_out)  <+ ddt(V(ampi_out)) / (`M_TWO_PI * ampi_pole) + V(ampi_out) - V(ampi_core);

        // ---- detectors ----
        // Each follower's current grows as exp((k vg - vhold) / slope) and equals half the
        // bleed at rest, so dvhold/dt = droop (mean of the two exponentials - 1).
        I(pd_s) <+ ddt(V(pd_s)) / pds_droop - 0.5 * (
                   limexp((pds_follower * V(amps_out) / 2 - (V(pd_s) - pds_rest)) / pds_slope)
                 + limexp((-pds_follower * V(amps_out) / 2 - (V(pd_s) - pds_rest)) / pds_slope)) + 1;
        I(pd_i) <+ ddt(V(pd_i)) / pdi_droop - 0.5 * (
                   limexp((pdi_follower * V(ampi_out) / 2 - (V(pd_i) - pdi_rest)) / pdi_slope)
                 + limexp((-pdi_follower * V(ampi_out) / 2 - (V(pd_i) - pdi_rest)) / pdi_slope)) + 1;
        V(hold_s) <+ V(pd_s);
        V(hold_i) <+ V(pd_i);

        // ---- preamplifier, two poles, in mV ----
        I(pre_1) <+ ddt(V(pre_1)) / (`M_TWO_PI * pre_pole) + V(pre_1) - 1e3 * (V(pd_i) - V(pd_s) - cmp_offset);
        I(pre_2) <+ ddt(V(pre_2)) / (`M_TWO_PI * pre_pole) + V(pre_2) - V(pre_1);

        // ---- Schmitt trigger ----
        // The decision is its own hysteresis state: at 0 it trips half a window above the
        // offset, at 1 half a window below. The edge width is a tenth of the window.
        width = 1e3 * cmp_window;
        I(decision) <+ flag_tau * ddt(V(decision)) + V(decision)
                     - 0.5 * (1 + tanh((V(pre_2) - width / 2 + width * V(decision)) / (0.1 * width)));
        V(cmp) <+ V(decision);

        // ---- saturation and idle comparators ----
        I(flag_sat_s) <+ flag_tau * ddt(V(flag_sat_s)) + V(flag_sat_s) - 0.5 * (1 + tanh((V(pd_s) - vsat) / flag_width));
        I(flag_sat_i) <+ flag_tau * ddt(V(flag_sat_i)) + V(flag_sat_i) - 0.5 * (1 + tanh((V(pd_i) - vsat) / flag_width));
        I(flag_idle)  <+ flag_tau * ddt(V(flag_idle))  + V(flag_idle)  - 0.5 * (1 + tanh((vmin - V(pd_s)) / flag_width));
        V(sat_s) <+ V(flag_sat_s);
        V(sat_i) <+ V(flag_sat_i);
        V(idle)  <+ V(flag_idle);

        // ---- MODE_HI, the OR of the decision and the flags ----
        V(mode_hi) <+ 1 - (1 - V(decision)) * (1 - V(flag_sat_s)) * (1 - V(flag_sat_i)) * (1 - V(flag_idle));
    end
endmodule
