// ============================================================================
// sensitivity_ctl.sv  in-run bisection of the smallest carrier
// ============================================================================
`timescale 1ns / 1ps

// The carrier is coded as 20 log10(carrier / 1 mV) = -16 + code / 16. A level passes
// when MODE_HI is high after a spell at C-I = -15 dB and low after one at -3 dB.
// The bracket starts at 0.32 mV (taken as failing) and 5 mV (taken as passing).
//
// START ends about 4 us after MODE_HI's first release, which follows the hold-off by the
// logic's 64-sample release dwell, so the first high spell starts from MODE_LO.
module sensitivity_ctl #(
    parameter int START   = 240,
    parameter int HIGH_ON = 80,
    parameter int LOW_ON  = 120
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       mode_hi,
    output logic [8:0] code,
    output logic       high_ci,
    output logic       strobe,
    output logic       done
);

    localparam logic [8:0] CODE_FAIL = 9'd96;   // -10 dB re 1 mV
    localparam logic [8:0] CODE_PASS = 9'd480;  // +14 dB re 1 mV

    typedef enum logic [1:0] {WAIT_START, AT_HIGH, AT_LOW, FINISHED} state_t;
    state_t     state;
    logic [8:0] low, high;
    logic [9:0] count;
    logic       seen_high;

    wire [8:0] middle = 9'((10'(low) + 10'(high)) >> 1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= WAIT_START;
            code      <= CODE_PASS;
            high_ci   <= 1'b0;
            low       <= CODE_FAIL;
            high      <= CODE_PASS;
            count     <= '0;
            strobe    <= 1'b0;
            done      <= 1'b0;
            seen_high <= 1'b0;
        end else begin
            strobe <= 1'b0;
            count  <= count + 1'b1;
            case (state)

                // ---- settle at the top level and -3 dB ----
                WAIT_START: if (count == 10'(START - 1)) begin
                    count   <= '0;
                    code    <= middle;
                    high_ci <= 1'b1;
                    state   <= AT_HIGH;
                end

                // ---- C-I = -15 dB: MODE_HI must rise ----
                AT_HIGH: if (count == 10'(HIGH_ON - 1)) begin
                    strobe    <= 1'b1;
                    seen_high <= mode_hi;
                    count     <= '0;
                    high_ci   <= 1'b0;
                    state     <= AT_LOW;
                end

                // ---- C-I = -3 dB: MODE_HI must fall again ----
                AT_LOW: if (count == 10'(LOW_ON - 1)) begin
                    strobe <= 1'b1;
                    count  <= '0;
                    if (seen_high && !mode_hi) begin
                        high <= code;
                        if (code - low <= 9'd4) state <= FINISHED;
                        else begin
                            code    <= 9'((10'(low) + 10'(code)) >> 1);
                            high_ci <= 1'b1;
                            state   <= AT_HIGH;
                        end
                    end else begin
                        low <= code;
                        if (high - code <= 9'd4) state <= FINISHED;
                        else begin
                            code    <= 9'((10'(code) + 10'(high)) >> 1);
                            high_ci <= 1'b1;
                            state   <= AT_HIGH;
                        end
                    end
                end

                default: done <= 1'b1;
            endcase
        end
    end

endmodule
