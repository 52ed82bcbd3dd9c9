// ============================================================================
// threshold_ctl.sv  in-run bisection of the MODE_HI threshold
// ============================================================================
`timescale 1ns / 1ps

// C-I is coded as ci_db = -16 + code / 32. The bracket starts at -15 dB (MODE_HI) and
// -3 dB (MODE_LO) and halves until it is at most 0.25 dB wide. LOW_END, HIGH_END and
// WIDTH narrow the bracket and its last width in codes; the home states stay at
// -15 and -3 dB.
//
// MODE_HI falls only after the logic's release dwell of 64 clear samples, so a falling
// trial is that much longer than a rising one. START ends about 4 us after MODE_HI's
// first release, which follows the hold-off by the same dwell.
module threshold_ctl #(
    parameter bit FALL       = 1'b0,
    parameter int LOW_END    = 32,
    parameter int HIGH_END   = 416,
    parameter int WIDTH      = 8,
    parameter int START      = 240,
    parameter int TRIAL_RISE = 80,
    parameter int TRIAL_FALL = 144,
    parameter int STEADY     = 30,
    parameter int LIMIT      = 400
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       mode_hi,
    output logic [8:0] code,
    output logic       strobe,
    output logic       done
);

    localparam logic [8:0] CODE_HI = 9'd32;   // -15 dB
    localparam logic [8:0] CODE_LO = 9'd416;  // -3 dB
    localparam logic [8:0] HOME    = FALL ? CODE_HI : CODE_LO;
    localparam logic       HOME_HI = FALL;
    localparam int         TRIAL   = FALL ? TRIAL_FALL : TRIAL_RISE;

    typedef enum logic [2:0] {WAIT_START, TRY, RESTORE, FINISHED} state_t;
    state_t      state;
    logic [8:0]  low, high;
    logic [9:0]  count;
    logic        first;
    logic [5:0]  steady;

    wire [8:0] middle = 9'((10'(low) + 10'(high)) >> 1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state  <= WAIT_START;
            code   <= HOME;
            low    <= 9'(LOW_END);
            high   <= 9'(HIGH_END);
            count  <= '0;
            strobe <= 1'b0;
            done   <= 1'b0;
            first  <= 1'b1;
            steady <= '0;
        end else begin
            strobe <= 1'b0;
            count  <= count + 1'b1;
            case (state)

                // ---- home state after reset ----
                WAIT_START: if (count == 10'(START - 1)) begin
                    strobe <= 1'b1;
                    count  <= '0;
                    if (mode_hi != HOME_HI) begin
                        state <= FINISHED;
                    end else begin
                        state <= TRY;
                    end
                end

                // ---- one trial at the middle of the bracket ----
                TRY: begin
                    if (first) begin
                        code  <= middle;
                        first <= 1'b0;
                        count <= '0;
                    end else if (count == 10'(TRIAL - 1)) begin
                        strobe <= 1'b1;
                        count  <= '0;
                        first  <= 1'b1;
                        if (mode_hi) low <= code;
                        else         high <= code;
                        if (mode_hi != HOME_HI) state <= RESTORE;
                        else if ((mode_hi ? high - code : code - low) <= 9'(WIDTH)) state <= FINISHED;
                    end
                end

                // ---- back to the home state before the next trial ----
                RESTORE: begin
                    if (first) begin
                        code   <= HOME;
                        first  <= 1'b0;
                        count  <= '0;
                        steady <= '0;
                    end else if (count == 10'(LIMIT - 1)) begin
                        state <= FINISHED;
                    end else if (mode_hi != HOME_HI) begin
                        steady <= '0;
                    end else if (steady == 6'(STEADY - 1)) begin
                        first <= 1'b1;
                        if (high - low <= 9'(WIDTH)) state <= FINISHED;
                        else                     state <= TRY;
                    end else begin
                        steady <= steady + 1'b1;
                    end
                end

                default: begin
                    done <= 1'b1;
                end
            endcase
        end
    end

endmodule
