// ============================================================================
// logic_channel.sv  real-valued channel model for the logic testbench
// ============================================================================
`timescale 1ns / 1ps

// Levels are peak amplitudes per side at the detector inputs, in mV. The figures are round
// values at the typical corner, schematic with the extracted core:
//   GAIN_S        250 mV for a 20 mV carrier (alarmsense architecture, section 4, Gain plan)
//   K_CARRIER     carrier share of the I-path peak for zero-phase tones (same section)
//   THRESHOLD_DB  rising threshold, -9.09 dB (alarmsense overview, section 2, Results, threshold)
//   HYS_STEP_DB   Amp_I gain step while HYS is high, 1.39 dB (same table, hys_step)
//   WINDOW_MV     Schmitt window of 0.53 to 0.58 mV at the detector outputs (same section)
//   VSAT_MV       3.9 dB over the 250 mV level of the 20 mV carrier (same table, vsat_margin)
//   SAT_HYS_MV    saturation comparator hysteresis, 23 mV (same table, sat_hysteresis)
//   FLOOR_MV      the idle flag's carrier floor of 3.3 mV, times GAIN_S (note on MODE_HI
//                 oscillating with no input)
//   BLEED_MV_US   puts a -15 to -3 dB release near 3 us, as the settling row's 2.75 us
//   GAIN_STEP_DB  both amplifiers' step while GAIN is high, the middle of the gain_step
//                 row's 12 to 14 dB (alarmsense architecture, section 10, Gain switch)
// Neither amplifier limits in this model; saturation is judged on the held levels alone.
// GAIN scales both targets at once, and the held levels follow as they do any step, so
// the floor and VSAT fall by GAIN_STEP_DB in carrier terms.
module logic_channel #(
    parameter real GAIN_S       = 12.5,
    parameter real K_CARRIER    = 0.93,
    parameter real THRESHOLD_DB = -9.1,
    parameter real HYS_STEP_DB  = 1.4,
    parameter real WINDOW_MV    = 0.5,
    parameter real VSAT_MV      = 390.0,
    parameter real SAT_HYS_MV   = 23.0,
    parameter real FLOOR_MV     = 41.0,
    parameter real IDLE_HYS_MV  = 1.0,
    parameter real RISE_NS      = 100.0,
    parameter real BLEED_MV_US  = 100.0,
    parameter real STEP_NS      = 10.0,
    parameter real GAIN_STEP_DB = 13.0
) (
    input  real  carrier_mv,
    input  real  ci_db,
    input  logic hys,
    input  logic gain,
    output logic cmp,
    output logic sat_s,
    output logic sat_i,
    output logic idle,
    output real  hold_s,
    output real  hold_i
);

    // I-path gain that puts the rising threshold at THRESHOLD_DB
    localparam real GAIN_I = GAIN_S / (10.0 ** (-THRESHOLD_DB / 20.0) + K_CARRIER);

    real interferer_mv, target_s, target_i, step, rise;

    function automatic real follow(input real level, input real target);
        if (target > level)
            return level + (target - level) * rise;
        else if (level - target > BLEED_MV_US * STEP_NS / 1000.0)
            return level - BLEED_MV_US * STEP_NS / 1000.0;
        else
            return target;
    endfunction

    initial begin
        rise   = 1.0 - $exp(-STEP_NS / RISE_NS);
        hold_s = 0.0;
        hold_i = 0.0;
        cmp    = 1'b0;
        sat_s  = 1'b0;
        sat_i  = 1'b0;
        idle   = 1'b1;
    end

    // Steps sit 3 ns after a multiple of STEP_NS, so no output moves on a clock edge.
    initial #3.0 forever begin
        interferer_mv = carrier_mv * 10.0 ** (-ci_db / 20.0);
        step          = gain === 1'b1 ? 10.0 ** (GAIN_STEP_DB / 20.0) : 1.0;
        target_s      = step * GAIN_S * carrier_mv;
        target_i      = step * GAIN_I * (hys === 1'b1 ? 10.0 ** (HYS_STEP_DB / 20.0) : 1.0)
                        * (interferer_mv + K_CARRIER * carrier_mv);
        hold_s        = follow(hold_s, target_s);
        hold_i        = follow(hold_i, target_i);

        // comparators with hysteresis
        if (hold_i > hold_s + WINDOW_MV / 2.0)      cmp = 1'b1;
        else if (hold_i < hold_s - WINDOW_MV / 2.0) cmp = 1'b0;
        if (hold_s > VSAT_MV)                       sat_s = 1'b1;
        else if (hold_s < VSAT_MV - SAT_HYS_MV)     sat_s = 1'b0;
        if (hold_i > VSAT_MV)                       sat_i = 1'b1;
        else if (hold_i < VSAT_MV - SAT_HYS_MV)     sat_i = 1'b0;
        if (hold_s < FLOOR_MV)                      idle = 1'b1;
        else if (hold_s > FLOOR_MV + IDLE_HYS_MV)   idle = 1'b0;

        #(STEP_NS);
    end

endmodule
