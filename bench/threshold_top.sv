// ============================================================================
// threshold_top.sv  mode logic with the bisection controller
// ============================================================================
`timescale 1ns / 1ps

// Scalar ports only: d_cosim maps vector bits most significant first.
module threshold_top #(
    parameter bit FALL = 1'b0
) (
    input  logic clk,
    input  logic rst_n,
    input  logic cmp,
    input  logic sat_s,
    input  logic sat_i,
    output logic mode_hi,
    output logic hys,
    output logic tsel,
    output logic strobe,
    output logic done,
    output logic c8, c7, c6, c5, c4, c3, c2, c1, c0
);

    logic [2:0] test_out;
    logic [8:0] code;

    as_logic u_logic (
        .clk, .rst_n, .cmp, .sat_s, .sat_i, .q_hi(1'b0), .tm(1'b0),
        .mode_hi, .hys, .tsel, .test_out
    );

    threshold_ctl #(.FALL(FALL)) u_ctl (.clk, .rst_n, .mode_hi, .code, .strobe, .done);

    assign {c8, c7, c6, c5, c4, c3, c2, c1, c0} = code;

endmodule
