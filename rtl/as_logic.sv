// ============================================================================
// as_logic.sv  alarmsense mode selection
// ============================================================================
`timescale 1ns / 1ps

module as_logic #(
    parameter int DEBOUNCE    = 4,
    parameter int HOLDOFF     = 128,
    parameter int IDLE_DWELL  = 16,
    parameter int RELEASE     = 64,
    parameter int SAT_WINDOW  = 16,
    parameter int SAT_COUNT   = 1,
    parameter int GAIN_UP     = 32,
    parameter int GAIN_SETTLE = 64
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
    output logic       gain,
    output logic [3:0] test_out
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
    // Inside a settle window DEC keeps its value, and the samples taken there do not
    // count towards the debounce.
    localparam int CW = $clog2(DEBOUNCE);
    logic          dec;
    logic [CW-1:0] dec_count;
    logic          idle_flag;
    logic          settling;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            dec       <= 1'b0;
            dec_count <= '0;
        end else if (settling) begin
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

    // ---- saturation flags --------------------------------------------------
    // A flag sets on a high sample once SAT_COUNT of the last SAT_WINDOW samples were
    // high, and clears after DEBOUNCE low ones, so a detector level near VSAT cannot
    // toggle MODE_HI at the clock rate.
    localparam int SW = $clog2(SAT_WINDOW + 1);
    logic [1:0]            sat_raw, sat_flag;
    logic [SAT_WINDOW-1:0] sat_history [2];
    logic [CW-1:0]         sat_low [2];

    assign sat_raw = {sat_i_s, sat_s_s};

    function automatic logic [SW-1:0] ones(input logic [SAT_WINDOW-1:0] bits);
        ones = '0;
        for (int k = 0; k < SAT_WINDOW; k++) ones += SW'(bits[k]);
    endfunction

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            sat_flag       <= '0;
            sat_history[0] <= '0;
            sat_history[1] <= '0;
            sat_low[0]     <= '0;
            sat_low[1]     <= '0;
        end else begin
            for (int path = 0; path < 2; path++) begin
                sat_history[path] <= {sat_history[path][SAT_WINDOW-2:0], sat_raw[path]};
                if (sat_raw[path]) begin
                    sat_low[path] <= '0;
                    if (ones({sat_history[path][SAT_WINDOW-2:0], 1'b1}) >= SW'(SAT_COUNT))
                        sat_flag[path] <= 1'b1;
                end else if (sat_flag[path]) begin
                    if (sat_low[path] == CW'(DEBOUNCE - 1)) begin
                        sat_flag[path] <= 1'b0;
                        sat_low[path]  <= '0;
                    end else begin
                        sat_low[path] <= sat_low[path] + 1'b1;
                    end
                end
            end
        end
    end

    // ---- idle flag ---------------------------------------------------------
    // The flag sets only after IDLE_DWELL high samples in a row, so the envelope nulls
    // of a small carrier pass, and clears after DEBOUNCE low ones.
    localparam int IW = $clog2(IDLE_DWELL);
    logic [IW-1:0] idle_high;
    logic [CW-1:0] idle_low;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            idle_flag <= 1'b0;
            idle_high <= '0;
            idle_low  <= '0;
        end else if (idle_s) begin
            idle_low <= '0;
            if (idle_high == IW'(IDLE_DWELL - 1))
                idle_flag <= 1'b1;
            else
                idle_high <= idle_high + 1'b1;
        end else begin
            idle_high <= '0;
            if (!idle_flag)
                idle_low <= '0;
            else if (idle_low == CW'(DEBOUNCE - 1)) begin
                idle_flag <= 1'b0;
                idle_low  <= '0;
            end else begin
                idle_low <= idle_low + 1'b1;
            end
        end
    end

    // ---- release dwell -----------------------------------------------------
    // MODE_HI rises on any cause at once but falls only after every cause has stayed
    // clear for RELEASE samples, which bounds its edge rate on signals with an envelope.
    // A gain change is a cause on its own edge, so MODE_HI rises with GAIN rather than
    // one clock after it.
    localparam int RW = $clog2(RELEASE);
    logic          cause;
    logic [RW-1:0] clear;
    logic          released;
    logic          change;

    assign cause = !decided | change | settling | dec | (|sat_flag) | idle_flag | q_hi_s;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            clear    <= '0;
            released <= 1'b0;
        end else if (cause) begin
            clear    <= '0;
            released <= 1'b0;
        end else if (clear == RW'(RELEASE - 1)) begin
            released <= 1'b1;
        end else begin
            clear <= clear + 1'b1;
        end
    end

    // ---- gain state --------------------------------------------------------
    // The up count runs only after the hold-off, so that the held levels' rise from
    // rest at power-up is not taken for a small carrier. It also runs only in low gain
    // and outside a settle window, so its last value with the flag still set is the up
    // switch. Neither flag is looked at inside the window.
    localparam int UW = $clog2(GAIN_UP);
    localparam int GW = $clog2(GAIN_SETTLE);
    logic [UW-1:0] up_count;
    logic [GW-1:0] settle_count;
    logic          gain_up, gain_down;

    assign gain_up   = idle_flag && up_count == UW'(GAIN_UP - 1);
    assign gain_down = gain && !settling && sat_s_s;
    assign change    = gain_up | gain_down;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            gain         <= 1'b0;
            settling     <= 1'b0;
            up_count     <= '0;
            settle_count <= '0;
        end else if (change) begin
            gain     <= !gain;
            settling <= 1'b1;
            up_count <= '0;
        end else if (settling) begin
            if (settle_count == GW'(GAIN_SETTLE - 1)) begin
                settling     <= 1'b0;
                settle_count <= '0;
            end else begin
                settle_count <= settle_count + 1'b1;
            end
        end else if (!gain && ready && idle_flag) begin
            up_count <= up_count + 1'b1;
        end else begin
            up_count <= '0;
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
            mode_hi  <= cause | !released;
            hys      <= dec | idle_flag;
            tsel     <= tm_s;
            test_out <= tm_s ? {gain, sat_i_s, sat_s_s, cmp_s} : 4'b0000;
        end
    end

endmodule
