// ============================================================================
// as_logic.sv  alarmsense mode selection
// ============================================================================
`timescale 1ns / 1ps

module as_logic #(
    parameter int DEBOUNCE = 4,
    parameter int HOLDOFF  = 128
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    input  logic       sat_s,
    input  logic       sat_i,
    input  logic       idle,
    input  logic       q_hi,
    input  logic       tm,
    output logic       mode_hi,
    output logic       hys,
    output logic       tsel,
    output logic [2:0] test_out
);

    // ---- reset synchroniser ------------------------------------------------
    // RST_N clears every flop at once but is released through two flops, so the
    // release reaches the rest of the logic just after a clock edge. The first stage
    // takes RST_N as its data in place of a constant, so the kit netlist needs no tie cell.
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= '0;
        else
            reset_sync <= {reset_sync[0], rst_n};
    end

    assign reset_n = reset_sync[1];

    // ---- synchronisers -----------------------------------------------------
    logic [5:0] meta, sync;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            meta <= '0;
            sync <= '0;
        end else begin
            meta <= {idle, tm, q_hi, sat_i, sat_s, cmp};
            sync <= meta;
        end
    end

    logic cmp_s, sat_s_s, sat_i_s, q_hi_s, tm_s, idle_s;
    assign {idle_s, tm_s, q_hi_s, sat_i_s, sat_s_s, cmp_s} = sync;

    // ---- hold-off after reset ----------------------------------------------
    // The analog needs time to settle, so the decision is held low and MODE_HI high.
    // MODE_HI is held for one debounce more, so that a CMP already high at the end
    // of the hold-off raises DEC before MODE_HI is released.
    localparam int SETTLE = HOLDOFF + DEBOUNCE;

    logic [$clog2(SETTLE+1)-1:0] holdoff;
    logic                        ready, decided;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            holdoff <= '0;
        else if (!decided)
            holdoff <= holdoff + 1'b1;
    end

    assign ready   = (holdoff >= HOLDOFF[$bits(holdoff)-1:0]);
    assign decided = (holdoff == SETTLE[$bits(holdoff)-1:0]);

    // ---- comparator debounce -----------------------------------------------
    // With no carrier the comparator sees offset alone, and each HYS edge it causes
    // would flip it again. DEC is therefore held high while the idle flag is set.
    localparam int CW = $clog2(DEBOUNCE);
    logic          dec;
    logic [CW-1:0] dec_count;
    logic          idle_flag;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            dec       <= 1'b0;
            dec_count <= '0;
        end else if (idle_flag) begin
            dec       <= 1'b1;
            dec_count <= '0;
        end else if (!ready || cmp_s == dec) begin
            dec_count <= '0;
        end else if (dec_count == CW'(DEBOUNCE - 1)) begin
            dec       <= cmp_s;
            dec_count <= '0;
        end else begin
            dec_count <= dec_count + 1'b1;
        end
    end

    // ---- saturation and idle flags -----------------------------------------
    // A flag sets on the first high sample and clears after DEBOUNCE low ones, so a
    // detector level near VSAT or VMIN cannot toggle MODE_HI at the clock rate.
    logic [2:0]    flag_raw, flag;
    logic [CW-1:0] flag_count [3];

    assign flag_raw  = {idle_s, sat_i_s, sat_s_s};
    assign idle_flag = flag[2];

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            flag          <= '0;
            flag_count[0] <= '0;
            flag_count[1] <= '0;
            flag_count[2] <= '0;
        end else begin
            for (int path = 0; path < 3; path++) begin
                if (flag_raw[path]) begin
                    flag[path]       <= 1'b1;
                    flag_count[path] <= '0;
                end else if (flag[path]) begin
                    if (flag_count[path] == CW'(DEBOUNCE - 1)) begin
                        flag[path]       <= 1'b0;
                        flag_count[path] <= '0;
                    end else begin
                        flag_count[path] <= flag_count[path] + 1'b1;
                    end
                end
            end
        end
    end

    // ---- outputs -----------------------------------------------------------
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            mode_hi  <= 1'b1;
            hys      <= 1'b0;
            tsel     <= 1'b0;
            test_out <= '0;
        end else begin
            mode_hi  <= !decided | dec | (|flag) | q_hi_s;
            hys      <= dec | idle_flag;
            tsel     <= tm_s;
            test_out <= tm_s ? {sat_i_s, sat_s_s, cmp_s} : 3'b000;
        end
    end

endmodule
