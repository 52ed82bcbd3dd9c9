// ============================================================================
// search_top.sv  mode logic with an in-run search controller
// ============================================================================
`timescale 1ns / 1ps

// SEARCH picks the controller: 0 threshold from MODE_LO, 1 threshold from MODE_HI,
// 2 smallest carrier. LOW_END, HIGH_END and WIDTH pass to the threshold controller.
// Scalar ports only: d_cosim maps vector bits most significant first.
module search_top #(
    parameter int SEARCH   = 0,
    parameter int LOW_END  = 32,
    parameter int HIGH_END = 416,
    parameter int WIDTH    = 8
) (
    input  logic clk,
    input  logic rst_n,
    input  logic cmp,
    input  logic sat_s,
    input  logic sat_i,
    input  logic idle,
    output logic mode_hi,
    output logic hys,
    output logic tsel,
    output logic gain,
    output logic high_ci,
    output logic strobe,
    output logic done,
    output logic c8, c7, c6, c5, c4, c3, c2, c1, c0
);

    logic [3:0] test_out;
    logic [8:0] code;

    as_logic u_logic (
        .clk, .rst_n, .cmp, .sat_s, .sat_i, .idle, .q_hi(1'b0), .tm(1'b0),
        .mode_hi, .hys, .tsel, .gain, .test_out
    );

    generate
        if (SEARCH == 2) begin : g_carrier
            sensitivity_ctl u_ctl (.clk, .rst_n, .mode_hi, .code, .high_ci, .strobe, .done);
        end else begin : g_threshold
            assign high_ci = 1'b0;
            threshold_ctl #(.FALL(SEARCH == 1), .LOW_END(LOW_END), .HIGH_END(HIGH_END), .WIDTH(WIDTH)) u_ctl (.clk, .rst_n, .mode_hi, .code, .strobe, .done);
        end
    endgenerate

    assign {c8, c7, c6, c5, c4, c3, c2, c1, c0} = code;

endmodule
