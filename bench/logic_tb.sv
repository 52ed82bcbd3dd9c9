// ============================================================================
// logic_tb.sv  self-checking testbench of as_logic
// ============================================================================
`timescale 1ns / 1ps

module logic_tb #(
    parameter int IDLE_DWELL = 16,
    parameter int RELEASE    = 64,
    parameter int SAT_WINDOW = 16,
    parameter int SAT_COUNT  = 1
);

    localparam int  HOLDOFF     = 128;
    localparam int  DEBOUNCE    = 4;
    localparam int  GAIN_UP     = 32;
    localparam int  GAIN_SETTLE = 64;
    localparam real PERIOD      = 100.0;
    localparam real RELEASE_US  = RELEASE * PERIOD / 1000.0;
    localparam real DWELL_US    = IDLE_DWELL * PERIOD / 1000.0;
    localparam real SETTLE_US   = GAIN_SETTLE * PERIOD / 1000.0;

    // clocks a direct-drive pin is held high, enough for every flag to set
    localparam int  HOLD       = IDLE_DWELL + SAT_WINDOW + SAT_COUNT + 8;

    // ---- clock, reset and pins -------------------------------------------------
    // Rising edges fall at 50 ns + k * PERIOD. Stimuli move between edges.
    logic clk = 1'b0;
    always #(PERIOD / 2.0) clk = ~clk;

    logic       rst_n = 1'b0;
    logic       q_hi  = 1'b0;
    logic       tm    = 1'b0;
    real        carrier_mv = 20.0;
    real        ci_db      = -3.0;

    // direct drive of the analog flags, in place of the channel model
    logic       direct      = 1'b0;
    logic       cmp_drive   = 1'b0;
    logic       sat_s_drive = 1'b0;
    logic       sat_i_drive = 1'b0;
    logic       idle_drive  = 1'b0;

    logic       model_cmp, model_sat_s, model_sat_i, model_idle;
    real        hold_s, hold_i;
    logic       cmp, sat_s, sat_i, idle;
    logic       mode_hi, hys, tsel;
    logic [3:0] test_out;
    logic       gain;

    assign cmp   = direct ? cmp_drive   : model_cmp;
    assign sat_s = direct ? sat_s_drive : model_sat_s;
    assign sat_i = direct ? sat_i_drive : model_sat_i;
    assign idle  = direct ? idle_drive  : model_idle;

    as_logic #(
        .DEBOUNCE(DEBOUNCE), .HOLDOFF(HOLDOFF), .IDLE_DWELL(IDLE_DWELL),
        .RELEASE(RELEASE), .SAT_WINDOW(SAT_WINDOW), .SAT_COUNT(SAT_COUNT),
        .GAIN_UP(GAIN_UP), .GAIN_SETTLE(GAIN_SETTLE)
    ) dut (
        .clk, .rst_n, .cmp, .sat_s, .sat_i, .idle, .q_hi, .tm,
        .mode_hi, .hys, .tsel, .gain, .test_out
    );

    logic_channel channel (
        .carrier_mv, .ci_db, .hys, .gain,
        .cmp(model_cmp), .sat_s(model_sat_s), .sat_i(model_sat_i), .idle(model_idle),
        .hold_s, .hold_i
    );

    // ---- reference cycle model -----------------------------------------------------
    // Written from the specified behaviour: two-flop synchronisers, a reset released two
    // clocks after RST_N rises, a hold-off of HOLDOFF clocks with MODE_HI held one
    // debounce longer, DEC after DEBOUNCE equal samples, the idle flag after IDLE_DWELL
    // high samples in a row, a SAT flag on a high sample once SAT_COUNT of the last
    // SAT_WINDOW samples were high, both flags cleared by DEBOUNCE low samples in a row,
    // MODE_HI released once every cause has been clear for RELEASE samples, and
    // registered outputs. The gain rises once the idle flag has been set for GAIN_UP
    // samples in a row after the hold-off and falls on one SAT_S sample. Each change opens
    // a settle window of GAIN_SETTLE samples, which holds DEC, counts as a cause of
    // MODE_HI from the change on, and ignores both flags for the gain. GAIN comes
    // straight from its state, TEST_OUT[3] carries it a clock later.
    typedef struct packed {
        logic idle, tm, q_hi, sat_i, sat_s, cmp;
    } pins_t;

    logic       in_reset = 1'b1;
    int         release_edges;
    int         edge_count;
    logic [5:0] pin_queue[$];
    logic [5:0] used_queue[$];
    logic       window_ok[$];
    logic [1:0] sat_history[$];
    int         sat_low_run[2];
    int         idle_high_run, idle_low_run;
    int         clear_run;
    logic       dec_ref, idle_ref;
    logic [1:0] sat_ref;
    logic       gain_ref;
    int         up_run, settle_left;
    logic       exp_mode_hi = 1'b1, exp_hys = 1'b0, exp_tsel = 1'b0, exp_gain = 1'b0;
    logic [3:0] exp_test_out = 4'b0000;

    task automatic reference_reset();
        in_reset      = 1'b1;
        release_edges = 0;
        edge_count    = 0;
        pin_queue.delete();
        used_queue.delete();
        window_ok.delete();
        sat_history.delete();
        sat_low_run[0] = 0;
        sat_low_run[1] = 0;
        idle_high_run  = 0;
        idle_low_run   = 0;
        clear_run      = 0;
        dec_ref        = 1'b0;
        idle_ref       = 1'b0;
        sat_ref        = 2'b00;
        gain_ref       = 1'b0;
        up_run         = 0;
        settle_left    = 0;
        exp_mode_hi    = 1'b1;
        exp_hys        = 1'b0;
        exp_tsel       = 1'b0;
        exp_gain       = 1'b0;
        exp_test_out   = 4'b0000;
    endtask

    initial reference_reset();

    always @(negedge rst_n) reference_reset();

    always @(posedge clk) begin
        pins_t      now, used, entry;
        logic [1:0] sat_entry;
        logic       ready_before, decided_before, settling_before, change, cause, all_equal, high;
        int         high_count;

        now = {idle, tm, q_hi, sat_i, sat_s, cmp};
        if (!rst_n) begin
            release_edges = 0;
        end else if (in_reset) begin
            release_edges++;
            if (release_edges == 2) in_reset = 1'b0;
        end else begin
            edge_count++;
            pin_queue.push_front(now);
            used = (pin_queue.size() > 2) ? pin_queue[2] : '0;
            if (pin_queue.size() > 3) void'(pin_queue.pop_back());

            ready_before    = (edge_count - 1) >= HOLDOFF;
            decided_before  = (edge_count - 1) >= HOLDOFF + DEBOUNCE;
            settling_before = settle_left > 0;

            // gain change on this edge, from the flags before it
            if (!gain_ref && !settling_before && ready_before && idle_ref)
                up_run++;
            else
                up_run = 0;
            change = up_run == GAIN_UP || (gain_ref && !settling_before && used.sat_s);

            // outputs from the state before this edge
            cause        = !decided_before | change | settling_before | dec_ref | idle_ref
                           | (|sat_ref) | used.q_hi;
            exp_mode_hi  = cause || clear_run < RELEASE;
            exp_hys      = dec_ref | idle_ref;
            exp_tsel     = used.tm;
            exp_test_out = used.tm ? {gain_ref, used.sat_i, used.sat_s, used.cmp} : 4'b0000;
            clear_run    = cause ? 0 : clear_run + 1;

            // gain and settle window
            if (change) begin
                gain_ref    = !gain_ref;
                settle_left = GAIN_SETTLE;
                up_run      = 0;
            end else if (settling_before) begin
                settle_left--;
            end
            exp_gain = gain_ref;

            // debounce window over this and the last DEBOUNCE - 1 edges; DEC holds in a
            // settle window
            used_queue.push_front(used);
            window_ok.push_front(ready_before && !idle_ref && !settling_before);
            if (used_queue.size() > DEBOUNCE) begin
                void'(used_queue.pop_back());
                void'(window_ok.pop_back());
            end

            all_equal = (used_queue.size() == DEBOUNCE);
            foreach (used_queue[k]) begin
                entry      = used_queue[k];
                all_equal &= window_ok[k] && (entry.cmp == used.cmp);
            end

            if (idle_ref && !settling_before)
                dec_ref = 1'b1;
            else if (all_equal && used.cmp != dec_ref)
                dec_ref = used.cmp;

            // idle flag from its runs of high and low samples
            if (used.idle) begin
                idle_high_run++;
                idle_low_run = 0;
            end else begin
                idle_low_run++;
                idle_high_run = 0;
            end
            if (idle_high_run >= IDLE_DWELL)
                idle_ref = 1'b1;
            else if (idle_low_run >= DEBOUNCE)
                idle_ref = 1'b0;

            // SAT flags from the window of the last SAT_WINDOW samples
            sat_history.push_front({used.sat_i, used.sat_s});
            if (sat_history.size() > SAT_WINDOW) void'(sat_history.pop_back());
            for (int path = 0; path < 2; path++) begin
                high_count = 0;
                foreach (sat_history[k]) begin
                    sat_entry   = sat_history[k];
                    high_count += sat_entry[path];
                end
                high = path ? used.sat_i : used.sat_s;
                if (high) begin
                    sat_low_run[path] = 0;
                    if (high_count >= SAT_COUNT) sat_ref[path] = 1'b1;
                end else begin
                    sat_low_run[path]++;
                    if (sat_low_run[path] >= DEBOUNCE) sat_ref[path] = 1'b0;
                end
            end
        end
    end

    // ---- comparison at every falling clock edge ----------------------------------
    int checks, failures, unknown_checks, unknown_outputs;
    logic armed = 1'b0;

    always @(posedge clk) if (!rst_n) armed <= 1'b1;

    task automatic fail(input string what);
        failures++;
        if (failures <= 40) $display("FAIL %t: %s", $realtime, what);
    endtask

    always @(negedge clk) if (armed) begin
        unknown_checks++;
        // An x or z on any bit makes the reduction x.
        if ((^{mode_hi, hys, tsel, gain, test_out}) === 1'bx) begin
            unknown_outputs++;
            if (unknown_outputs <= 10)
                $display("UNKNOWN %t: mode_hi %b hys %b tsel %b gain %b test_out %b",
                         $realtime, mode_hi, hys, tsel, gain, test_out);
        end
        checks++;
        if ({mode_hi, hys, tsel, gain, test_out}
            !== {exp_mode_hi, exp_hys, exp_tsel, exp_gain, exp_test_out})
            fail($sformatf("mode_hi %b hys %b tsel %b gain %b test_out %b, expected %b %b %b %b %b",
                           mode_hi, hys, tsel, gain, test_out,
                           exp_mode_hi, exp_hys, exp_tsel, exp_gain, exp_test_out));
    end

    // ---- MODE_HI, HYS and GAIN edges ---------------------------------------------
    // Each edge is stamped with the count of the rising clock edge it followed.
    int clock_edges;
    int mode_edges, mode_rise_at, mode_fall_at;
    int hys_edges, hys_rise_at, hys_fall_at;
    int gain_edges, gain_rise_at, gain_fall_at;
    int model_idle_rises;

    always @(posedge clk) clock_edges++;

    always @(mode_hi) if (armed && rst_n) begin
        mode_edges++;
        if (mode_hi) mode_rise_at = clock_edges;
        else         mode_fall_at = clock_edges;
    end

    always @(hys) if (armed && rst_n) begin
        hys_edges++;
        if (hys) hys_rise_at = clock_edges;
        else     hys_fall_at = clock_edges;
    end

    always @(gain) if (armed && rst_n) begin
        if (gain) gain_rise_at = clock_edges;
        else      gain_fall_at = clock_edges;
        gain_edges++;
    end

    always @(posedge model_idle) model_idle_rises++;

    // ---- latencies of the direct-drive pins ------------------------------------------
    // Clocks from a pin moved just after a rising edge to the MODE_HI edge it gives without
    // the release dwell: two synchroniser flops, the flag or DEC where there is one, and the
    // output flop. The idle flag holds DEC high, so with CMP low DEC clears one debounce
    // after the flag does.
    localparam int PIN_CMP = 0, PIN_SAT_S = 1, PIN_SAT_I = 2, PIN_IDLE = 3, PIN_Q_HI = 4;

    function automatic int rise_latency(input int pin);
        case (pin)
            PIN_CMP:              return 3 + DEBOUNCE;
            PIN_SAT_S, PIN_SAT_I: return 3 + SAT_COUNT;
            PIN_IDLE:             return 3 + IDLE_DWELL;
            default:              return 3;
        endcase
    endfunction

    function automatic int clear_latency(input int pin);
        case (pin)
            PIN_CMP, PIN_SAT_S, PIN_SAT_I: return 3 + DEBOUNCE;
            PIN_IDLE:                      return 3 + 2 * DEBOUNCE;
            default:                       return 3;
        endcase
    endfunction

    // GAIN falls on the edge that takes the first SAT_S sample after the synchroniser, and
    // MODE_HI rises on the same edge. With no other cause MODE_HI stays high for the change's
    // own edge, the settle window and the release dwell. DEC moves again one debounce after
    // the window, and HYS a clock later.
    localparam int DOWN_LATENCY = 3;
    localparam int SETTLE_HIGH  = 1 + GAIN_SETTLE + RELEASE;
    localparam int SETTLE_HYS   = GAIN_SETTLE + DEBOUNCE + 1;

    // Samples of a high IDLE run that keep the idle flag set for a count of samples, and the
    // clock of the GAIN rise counted from the start of a run long enough.
    function automatic int idle_samples(input int flag_samples);
        return flag_samples + IDLE_DWELL - DEBOUNCE;
    endfunction

    localparam int UP_LATENCY = 2 + IDLE_DWELL + GAIN_UP;

    function automatic string pin_name(input int pin);
        case (pin)
            PIN_CMP:   return "CMP";
            PIN_SAT_S: return "SAT_S";
            PIN_SAT_I: return "SAT_I";
            PIN_IDLE:  return "IDLE";
            default:   return "Q_HI";
        endcase
    endfunction

    // ---- directed checks -------------------------------------------------------------
    task automatic expect_now(input logic value, input logic actual, input string what);
        checks++;
        if (actual !== value) fail($sformatf("%s is %b, expected %b", what, actual, value));
    endtask

    task automatic expect_equal(input int actual, input int value, input string what);
        checks++;
        if (actual != value) fail($sformatf("%s is %0d, expected %0d", what, actual, value));
    endtask

    // Waits for MODE_HI, or GAIN when on_gain is set, to reach a value within a time,
    // and checks the wait's bounds.
    task automatic expect_within(input bit on_gain, input logic value, input real least_us,
                                 input real most_us, input string what);
        realtime start, taken;
        string   pin;
        pin   = on_gain ? "GAIN" : "MODE_HI";
        start = $realtime;
        fork
            wait ((on_gain ? gain : mode_hi) === value);
            #(most_us * 1000.0 + 1.0);
        join_any
        disable fork;
        taken = ($realtime - start) / 1000.0;
        checks++;
        if ((on_gain ? gain : mode_hi) !== value)
            fail($sformatf("%s: %s not %b within %.2f us", what, pin, value, most_us));
        else if (taken < least_us)
            fail($sformatf("%s: %s %b after %.2f us, sooner than %.2f us", what, pin, value, taken, least_us));
        else
            $display("%s: %s %b after %.2f us", what, pin, value, taken);
    endtask

    task automatic expect_mode_within(input logic value, input real least_us, input real most_us,
                                      input string what);
        expect_within(1'b0, value, least_us, most_us, what);
    endtask

    task automatic expect_gain_within(input logic value, input real least_us, input real most_us,
                                      input string what);
        expect_within(1'b1, value, least_us, most_us, what);
    endtask

    // Waits at most a count of clocks for a GAIN edge after the count of edges given.
    task automatic wait_gain_edge(input int edges_before, input int clocks, input string what);
        int start;
        start = clock_edges;
        fork
            wait (gain_edges != edges_before);
            wait (clock_edges >= start + clocks);
        join_any
        disable fork;
        checks++;
        if (gain_edges == edges_before) fail($sformatf("%s: no GAIN edge within %0d clocks", what, clocks));
    endtask

    // Waits for the next MODE_HI edge and checks its value and its clock counted from mark.
    task automatic expect_mode_edge(input logic value, input int mark, input int after,
                                    input string what);
        int edges_before, at;
        edges_before = mode_edges;
        fork
            wait (mode_edges != edges_before);
            wait (clock_edges >= mark + after + 8);
        join_any
        disable fork;
        at = value ? mode_rise_at : mode_fall_at;
        checks++;
        if (mode_edges == edges_before || mode_hi !== value)
            fail($sformatf("%s: no MODE_HI edge to %b within %0d clocks", what, value, after + 8));
        else if (at - mark != after)
            fail($sformatf("%s: MODE_HI %b after %0d clocks, expected %0d", what, value, at - mark, after));
        else
            $display("%s: MODE_HI %b after %0d clocks", what, value, at - mark);
    endtask

    // Holds the inputs for a count of clocks and checks that MODE_HI never moves.
    task automatic expect_static(input int clocks, input logic value, input string what);
        int edges_before;
        edges_before = mode_edges;
        repeat (clocks) @(negedge clk);
        checks++;
        if (mode_edges != edges_before || mode_hi !== value)
            fail($sformatf("%s: %0d MODE_HI edges, MODE_HI %b, expected none and %b",
                           what, mode_edges - edges_before, mode_hi, value));
    endtask

    // The same for MODE_HI and HYS together.
    task automatic expect_quiet(input int clocks, input logic mode_value, input logic hys_value,
                                input string what);
        int mode_before, hys_before;
        mode_before = mode_edges;
        hys_before  = hys_edges;
        repeat (clocks) @(negedge clk);
        checks++;
        if (mode_edges != mode_before || hys_edges != hys_before
            || mode_hi !== mode_value || hys !== hys_value)
            fail($sformatf("%s: %0d MODE_HI and %0d HYS edges, MODE_HI %b HYS %b, expected none and %b %b",
                           what, mode_edges - mode_before, hys_edges - hys_before, mode_hi, hys,
                           mode_value, hys_value));
    endtask

    // MODE_HI clocks high after a SAT pulse of a count of clocks: the flag sets on the
    // SAT_COUNT-th high sample, clears after DEBOUNCE low ones, and MODE_HI follows it for
    // RELEASE clocks more.
    function automatic int sat_pulse_high(input int clocks);
        return clocks >= SAT_COUNT ? clocks - SAT_COUNT + DEBOUNCE + RELEASE : 0;
    endfunction

    // Drives a SAT pin high for a count of clocks and counts MODE_HI clocks high meanwhile.
    task automatic sat_pulse(input logic path_i, input int clocks, input string what);
        int high, expected;
        high     = 0;
        expected = sat_pulse_high(clocks);
        fork
            begin
                after_edge();
                if (path_i) sat_i_drive = 1'b1; else sat_s_drive = 1'b1;
                repeat (clocks) @(posedge clk);
                #(PERIOD / 4.0);
                if (path_i) sat_i_drive = 1'b0; else sat_s_drive = 1'b0;
            end
            repeat (clocks + 16 + RELEASE) begin
                @(negedge clk);
                if (mode_hi === 1'b1) high++;
            end
        join
        checks++;
        if (high != expected) fail($sformatf("%s: MODE_HI high %0d clocks, expected %0d", what, high, expected));
    endtask

    // Moves a direct-drive pin a quarter period after the next rising edge.
    task automatic after_edge();
        @(posedge clk);
        #(PERIOD / 4.0);
    endtask

    // Moves on to a quarter period after a given rising edge, which must lie ahead.
    task automatic after_edge_at(input int count, input string what);
        if (clock_edges >= count) fail($sformatf("%s: clock %0d already passed", what, count));
        do after_edge(); while (clock_edges < count);
    endtask

    task automatic set_pin(input int pin, input logic value);
        case (pin)
            PIN_CMP:   cmp_drive   = value;
            PIN_SAT_S: sat_s_drive = value;
            PIN_SAT_I: sat_i_drive = value;
            PIN_IDLE:  idle_drive  = value;
            default:   q_hi        = value;
        endcase
    endtask

    // Moves a pin after the next rising edge and gives the count of that edge.
    task automatic drive(input int pin, input logic value, output int mark);
        after_edge();
        mark = clock_edges;
        set_pin(pin, value);
    endtask

    // Drives a pin with one bit of a pattern a sample, then low.
    task automatic drive_bits(input int pin, input logic [63:0] bits, input int length,
                              output int mark);
        for (int k = 0; k < length; k++) begin
            after_edge();
            if (k == 0) mark = clock_edges;
            set_pin(pin, bits[k]);
        end
        after_edge();
        set_pin(pin, 1'b0);
    endtask

    // SAT_COUNT single high samples, the first and the last span - 1 samples apart.
    task automatic sat_spread(input int span, output logic [63:0] bits, output int last);
        bits = '0;
        last = 0;
        for (int k = 0; k < SAT_COUNT; k++) begin
            last = (SAT_COUNT == 1) ? 0 : (k * (span - 1) + (SAT_COUNT - 1) / 2) / (SAT_COUNT - 1);
            bits[last] = 1'b1;
        end
    endtask

    // Drives IDLE high for a count of samples, then low.
    task automatic idle_run(input int samples, output int mark);
        int last;
        drive(PIN_IDLE, 1'b1, mark);
        repeat (samples - 1) @(posedge clk);
        drive(PIN_IDLE, 1'b0, last);
    endtask

    task automatic cmp_pulse(input logic value, input int clocks);
        after_edge();
        cmp_drive = value;
        repeat (clocks) @(posedge clk);
        #(PERIOD / 4.0);
        cmp_drive = !value;
    endtask

    // A cause cleared and back on the last clock of the release dwell leaves MODE_HI high
    // with no edge. Back one clock later, MODE_HI drops for exactly one clock. Cleared for
    // good, MODE_HI falls exactly RELEASE clocks after its release without the dwell.
    task automatic release_case(input int pin);
        int    mark, back, gap, mode_before, hys_before;
        string name;

        // A pin low for gap samples leaves its cause clear for exactly RELEASE samples.
        name       = pin_name(pin);
        gap        = RELEASE + clear_latency(pin) - rise_latency(pin);
        hys_before = hys_edges;

        // The idle flag raises the gain here, so its case waits out the settle window and
        // runs in high gain.
        drive(pin, 1'b1, mark);
        expect_mode_edge(1'b1, mark, rise_latency(pin), {name, " raised"});
        repeat (HOLD + (pin == PIN_IDLE ? GAIN_UP + GAIN_SETTLE : 0)) @(negedge clk);
        if (pin == PIN_IDLE) expect_now(1'b1, gain, "GAIN with the idle flag held");

        // back on the last clock of the dwell
        mode_before = mode_edges;
        drive(pin, 1'b0, mark);
        repeat (gap - 1) @(posedge clk);
        drive(pin, 1'b1, back);
        repeat (rise_latency(pin) + 8) @(negedge clk);
        expect_equal(back - mark, gap, {name, " low, clocks"});
        checks++;
        if (mode_edges != mode_before || mode_hi !== 1'b1)
            fail($sformatf("%s back on the last clock of the dwell: %0d MODE_HI edges, expected none",
                           name, mode_edges - mode_before));
        repeat (HOLD) @(negedge clk);

        // back one clock after the dwell
        mode_before = mode_edges;
        drive(pin, 1'b0, mark);
        repeat (gap) @(posedge clk);
        drive(pin, 1'b1, back);
        repeat (rise_latency(pin) + 8) @(negedge clk);
        checks++;
        if (mode_edges - mode_before != 2 || mode_hi !== 1'b1)
            fail($sformatf("%s back one clock after the dwell: %0d MODE_HI edges, expected 2",
                           name, mode_edges - mode_before));
        else if (mode_fall_at - mark != clear_latency(pin) + RELEASE
                 || mode_rise_at - mode_fall_at != 1)
            fail($sformatf("%s back one clock late: MODE_HI low from clock %0d for %0d, expected %0d for 1",
                           name, mode_fall_at - mark, mode_rise_at - mode_fall_at,
                           clear_latency(pin) + RELEASE));
        repeat (HOLD) @(negedge clk);

        // cleared for good
        drive(pin, 1'b0, mark);
        expect_mode_edge(1'b0, mark, clear_latency(pin) + RELEASE, {name, " cleared"});
        if (pin == PIN_CMP || pin == PIN_IDLE)
            expect_equal(mode_fall_at - hys_fall_at, RELEASE, {name, " cleared, clocks from the HYS fall"});
        else
            expect_equal(hys_edges - hys_before, 0, {name, " HYS edges"});
        repeat (20) @(negedge clk);
    endtask

    // A set flag, DEBOUNCE - 1 low samples and one high sample: the high sample restarts the
    // count of low ones, so the flag clears DEBOUNCE samples after it.
    task automatic restart_case(input int pin, input int run);
        logic [63:0] bits;
        int          mark, mode_before, hys_before, last;
        string       what;

        what        = {pin_name(pin), " with a high sample in its low run"};
        bits        = '0;
        last        = run + DEBOUNCE - 1;
        bits[last]  = 1'b1;
        for (int k = 0; k < run; k++) bits[k] = 1'b1;
        mode_before = mode_edges;
        hys_before  = hys_edges;
        drive_bits(pin, bits, last + 1, mark);
        repeat (clear_latency(pin) + RELEASE + 8) @(negedge clk);
        expect_equal(mode_edges - mode_before, 2, {what, ", MODE_HI edges"});
        expect_equal(mode_rise_at - mark, rise_latency(pin), {what, ", clock of the MODE_HI rise"});
        expect_equal(mode_fall_at - mark, last + 1 + clear_latency(pin) + RELEASE,
                     {what, ", clock of the MODE_HI fall"});
        if (pin == PIN_IDLE)
            expect_equal(mode_fall_at - hys_fall_at, RELEASE, {what, ", clocks from the HYS fall"});
        else
            expect_equal(hys_edges - hys_before, 0, {what, ", HYS edges"});
        repeat (20) @(negedge clk);
    endtask

    task automatic reset_pulse(input real low_ns, input real release_offset_ns, output int mark);
        // asserted between edges; released release_offset_ns from a rising edge
        after_edge();
        rst_n = 1'b0;
        #1.0;
        expect_now(1'b1, mode_hi, "MODE_HI 1 ns into reset");
        expect_now(1'b0, hys, "HYS 1 ns into reset");
        expect_now(1'b0, tsel, "TSEL 1 ns into reset");
        expect_now(1'b0, gain, "GAIN 1 ns into reset");
        checks++;
        if (test_out !== 4'b0000) fail("TEST_OUT 1 ns into reset");
        #(low_ns - 1.0);
        if (release_offset_ns != 0.0) begin
            @(posedge clk);
            #(PERIOD + release_offset_ns);
        end
        rst_n = 1'b1;
        mark  = clock_edges;
    endtask

    // ---- watchdog ----------------------------------------------------------------------
    // A wait that never ends must fail the run, not hang it. The sequence takes about
    // 23000 clocks.
    initial begin
        #(40000 * PERIOD);
        $fatal(1, "logic_tb: the sequence did not end within 40000 clocks");
    end

    // ---- sequence ----------------------------------------------------------------------
    initial begin
        int          edges_before, hys_before, gain_before, idle_before, mark, last, changed;
        logic [63:0] bits;
        realtime     start;
        real         faded_mv, short_null_ns, long_null_ns;
        string       what;

        $timeformat(-9, 1, " ns", 0);
        $display("logic_tb: IDLE_DWELL %0d, RELEASE %0d, SAT_WINDOW %0d, SAT_COUNT %0d",
                 IDLE_DWELL, RELEASE, SAT_WINDOW, SAT_COUNT);

        // The directed cases assume an empty SAT window whenever a cause returns, and fit
        // each pattern in 64 samples.
        if (RELEASE + DEBOUNCE - SAT_COUNT < SAT_WINDOW || SAT_COUNT > SAT_WINDOW
            || IDLE_DWELL < 8 || IDLE_DWELL + DEBOUNCE > 64 || SAT_WINDOW >= 64
            || GAIN_SETTLE < 16 || GAIN_UP < 8)
            $fatal(1, "logic_tb: the directed cases do not cover these parameters");

        // power-on reset with the carrier at -3 dB; MODE_HI falls a release dwell after the hold-off
        #(10 * PERIOD);
        @(posedge clk);
        #(PERIOD / 4.0);
        rst_n = 1'b1;
        mark  = clock_edges;
        expect_mode_edge(1'b0, mark, 3 + HOLDOFF + DEBOUNCE + RELEASE, "hold-off from power-on");
        expect_static(200, 1'b0, "20 mV at -3 dB");

        // C-I steps both ways
        ci_db = -15.0;
        expect_mode_within(1'b1, 0.4, 2.0, "step -3 to -15 dB");
        #2000.0;
        expect_now(1'b1, hys, "HYS at -15 dB");
        ci_db = -3.0;
        expect_mode_within(1'b0, 1.0 + RELEASE_US, 20.0 + RELEASE_US, "step -15 to -3 dB");
        #2000.0;
        expect_now(1'b0, hys, "HYS at -3 dB");

        // inside the hysteresis: each side keeps its decision
        ci_db = -8.0;
        expect_static(300, 1'b0, "-8 dB after -3 dB");
        ci_db = -15.0;
        expect_mode_within(1'b1, 0.4, 2.0, "step -8 to -15 dB");
        ci_db = -8.0;
        expect_static(300, 1'b1, "-8 dB after -15 dB");
        ci_db = -3.0;
        expect_mode_within(1'b0, 0.5 + RELEASE_US, 20.0 + RELEASE_US, "step -8 to -3 dB");

        // saturation: 40 mV at -10 dB sets both flags, read on TEST_OUT in test mode
        carrier_mv = 40.0;
        ci_db      = -10.0;
        expect_mode_within(1'b1, 0.2, 2.0, "40 mV at -10 dB");
        #3000.0;
        expect_now(1'b1, sat_s, "SAT_S at 40 mV, -10 dB");
        expect_now(1'b1, sat_i, "SAT_I at 40 mV, -10 dB");
        tm = 1'b1;
        #1000.0;
        expect_now(1'b1, tsel, "TSEL with TM high");
        checks++;
        if (test_out !== 4'b0111) fail($sformatf("TEST_OUT %b at 40 mV, -10 dB, expected 0111", test_out));
        tm = 1'b0;
        #1000.0;
        expect_now(1'b0, tsel, "TSEL with TM low");
        carrier_mv = 20.0;
        ci_db      = -3.0;
        expect_mode_within(1'b0, 0.5 + RELEASE_US, 20.0 + RELEASE_US, "40 mV at -10 dB to 20 mV at -3 dB");

        // A 1 mV carrier sets the idle flag in low gain, the gain rises GAIN_UP flag samples
        // later, and in high gain the carrier is decided both ways.
        carrier_mv = 1.0;
        expect_mode_within(1'b1, 0.2 + DWELL_US, 4.0 + DWELL_US, "1 mV carrier");
        expect_gain_within(1'b1, (GAIN_UP - 1.5) * PERIOD / 1000.0, (GAIN_UP - 0.5) * PERIOD / 1000.0,
                           "1 mV carrier, gain up");
        expect_mode_within(1'b0, SETTLE_US + RELEASE_US, SETTLE_US + RELEASE_US + 2.0,
                           "1 mV at -3 dB in high gain");
        expect_now(1'b0, hys, "HYS at 1 mV, -3 dB in high gain");
        ci_db = -15.0;
        expect_mode_within(1'b1, 0.4, 2.0, "1 mV, step -3 to -15 dB in high gain");
        ci_db = -3.0;
        expect_mode_within(1'b0, 1.0 + RELEASE_US, 20.0 + RELEASE_US, "1 mV, step -15 to -3 dB in high gain");

        // under the high-gain floor the idle flag holds MODE_HI and HYS high
        carrier_mv = 0.5;
        expect_mode_within(1'b1, 0.2 + DWELL_US, 4.0 + DWELL_US, "0.5 mV carrier in high gain");
        expect_static(500, 1'b1, "0.5 mV carrier held");
        expect_now(1'b1, hys, "HYS with the idle flag");
        expect_now(1'b1, gain, "GAIN with the idle flag");
        carrier_mv = 0.0;
        expect_static(500, 1'b1, "no signal held");

        // 20 mV saturates high gain, and the gain falls
        carrier_mv = 20.0;
        expect_gain_within(1'b0, 0.1, 1.0, "no signal to 20 mV, gain down");
        expect_mode_within(1'b0, SETTLE_US + RELEASE_US, 20.0 + RELEASE_US, "no signal to 20 mV at -3 dB");
        #2000.0;

        // Envelope nulls of a 5 mV carrier at -3 dB, the case whose idle flag followed the
        // nulls, with both tones fading by 10 dB (alarmsense architecture, section 12,
        // Signals with an envelope). Nulls shorter than the idle dwell leave MODE_LO and HYS
        // alone, a longer one sets the idle flag.
        faded_mv      = 5.0 * 10.0 ** (-10.0 / 20.0);
        short_null_ns = (IDLE_DWELL - 5) * PERIOD;
        long_null_ns  = (IDLE_DWELL + 10) * PERIOD;
        carrier_mv    = 5.0;
        expect_quiet(100, 1'b0, 1'b0, "5 mV at -3 dB");
        idle_before  = model_idle_rises;
        edges_before = mode_edges;
        hys_before   = hys_edges;
        repeat (10) begin
            carrier_mv = faded_mv;
            #(short_null_ns);
            carrier_mv = 5.0;
            #(5000.0);
        end
        expect_equal(model_idle_rises - idle_before, 10, "IDLE pulses of the short nulls");
        expect_equal(mode_edges - edges_before, 0, "MODE_HI edges over the short nulls");
        expect_equal(hys_edges - hys_before, 0, "HYS edges over the short nulls");
        expect_now(1'b0, mode_hi, "MODE_HI after the short nulls");

        start      = $realtime;
        carrier_mv = faded_mv;
        expect_mode_within(1'b1, DWELL_US, long_null_ns / 1000.0, "null longer than the idle dwell");
        expect_now(1'b1, hys, "HYS in the long null");
        #(long_null_ns - ($realtime - start));
        carrier_mv = 5.0;
        expect_mode_within(1'b0, 0.5 + RELEASE_US, 3.0 + RELEASE_US, "5 mV back after the long null");
        carrier_mv = 20.0;
        #2000.0;

        // ---- direct drive of the flags ----
        cmp_drive   = cmp;
        sat_s_drive = 1'b0;
        sat_i_drive = 1'b0;
        idle_drive  = 1'b0;
        direct      = 1'b1;
        expect_static(20, 1'b0, "direct drive, all low");

        // CMP pulses shorter than the debounce are ignored, longer ones pass
        for (int clocks = 1; clocks < DEBOUNCE; clocks++) begin
            cmp_pulse(1'b1, clocks);
            expect_static(12, 1'b0, $sformatf("CMP high for %0d clocks", clocks));
        end
        edges_before = mode_edges;
        cmp_pulse(1'b1, DEBOUNCE);
        repeat (12 + RELEASE) @(negedge clk);
        checks++;
        if (mode_edges - edges_before != 2)
            fail($sformatf("CMP high for %0d clocks gave %0d MODE_HI edges, expected 2",
                           DEBOUNCE, mode_edges - edges_before));
        after_edge();
        cmp_drive = 1'b1;
        expect_mode_within(1'b1, 0.5, 1.0, "CMP held high");
        for (int clocks = 1; clocks < DEBOUNCE; clocks++) begin
            cmp_pulse(1'b0, clocks);
            expect_static(12, 1'b1, $sformatf("CMP low for %0d clocks", clocks));
        end
        after_edge();
        cmp_drive = 1'b0;
        expect_mode_within(1'b0, 0.5 + RELEASE_US, 1.0 + RELEASE_US, "CMP held low");
        #1000.0;

        // a SAT flag sets on its SAT_COUNT-th high sample and clears after DEBOUNCE low samples
        sat_pulse(1'b0, 1, "SAT_S high for one clock");
        sat_pulse(1'b1, 1, "SAT_I high for one clock");
        sat_pulse(1'b1, 5, "SAT_I high for five clocks");
        if (SAT_COUNT > 1) begin
            sat_pulse(1'b0, SAT_COUNT - 1, "SAT_S high one clock short of the count");
            sat_pulse(1'b1, SAT_COUNT - 1, "SAT_I high one clock short of the count");
        end
        sat_pulse(1'b0, SAT_COUNT, "SAT_S high for the count");
        sat_pulse(1'b1, SAT_COUNT, "SAT_I high for the count");

        // SAT_COUNT single high samples set the flag on the last of them when they span
        // exactly SAT_WINDOW samples, and nothing when they span one more
        for (int pin = PIN_SAT_S; pin <= PIN_SAT_I; pin++) begin
            for (int span = SAT_WINDOW; span <= SAT_WINDOW + 1; span++) begin
                what = $sformatf("%s, %0d high samples over %0d", pin_name(pin), SAT_COUNT, span);
                sat_spread(span, bits, last);
                edges_before = mode_edges;
                drive_bits(pin, bits, last + 1, mark);
                repeat (DEBOUNCE + RELEASE + 12) @(negedge clk);
                checks++;
                if (span <= SAT_WINDOW || SAT_COUNT == 1) begin
                    if (mode_edges - edges_before != 2)
                        fail($sformatf("%s: %0d MODE_HI edges, expected 2", what, mode_edges - edges_before));
                    else if (mode_rise_at - mark != last + 4
                             || mode_fall_at - mode_rise_at != DEBOUNCE + RELEASE)
                        fail($sformatf("%s: MODE_HI high from clock %0d for %0d, expected %0d for %0d",
                                       what, mode_rise_at - mark, mode_fall_at - mode_rise_at,
                                       last + 4, DEBOUNCE + RELEASE));
                end else if (mode_edges != edges_before) begin
                    fail($sformatf("%s: %0d MODE_HI edges, expected none", what, mode_edges - edges_before));
                end
            end
        end

        // SAT toggling near VSAT gives one MODE_HI pulse, not one each clock, once a window
        // holds SAT_COUNT of its highs
        edges_before = mode_edges;
        for (int k = 0; k < 10; k++) begin
            after_edge();
            sat_i_drive = 1'b1;
            after_edge();
            sat_i_drive = 1'b0;
            repeat (DEBOUNCE - 2) @(posedge clk);
        end
        repeat (12 + RELEASE) @(negedge clk);
        expect_equal(mode_edges - edges_before,
                     SAT_COUNT <= (SAT_WINDOW + DEBOUNCE - 1) / DEBOUNCE ? 2 : 0,
                     "MODE_HI edges from SAT_I toggling");

        // Q_HI forces MODE_HI and leaves HYS alone
        after_edge();
        q_hi = 1'b1;
        expect_mode_within(1'b1, 0.2, 0.4, "Q_HI raised");
        expect_now(1'b0, hys, "HYS with Q_HI high");
        after_edge();
        q_hi = 1'b0;
        mark = clock_edges;
        expect_mode_edge(1'b0, mark, clear_latency(PIN_Q_HI) + RELEASE, "Q_HI dropped");

        // release dwell for every cause
        for (int pin = PIN_CMP; pin <= PIN_Q_HI; pin++)
            release_case(pin);

        // ---- gain state, from high gain after the idle case ----
        // down switch on one SAT_S sample
        expect_now(1'b1, gain, "GAIN after the release cases");
        edges_before = mode_edges;
        hys_before   = hys_edges;
        gain_before  = gain_edges;
        drive_bits(PIN_SAT_S, 64'd1, 1, mark);
        repeat (DOWN_LATENCY + SETTLE_HIGH + 8) @(negedge clk);
        expect_equal(gain_edges - gain_before, 1, "GAIN edges, one SAT_S sample in high gain");
        expect_equal(gain_fall_at - mark, DOWN_LATENCY, "clock of the GAIN fall on one SAT_S sample");
        expect_equal(mode_edges - edges_before, 2, "MODE_HI edges, down switch");
        expect_equal(mode_rise_at - gain_fall_at, 0, "clocks from the GAIN fall to the MODE_HI rise");
        expect_equal(mode_fall_at - gain_fall_at, SETTLE_HIGH, "clocks from the GAIN fall to the MODE_HI fall");
        expect_equal(hys_edges - hys_before, 0, "HYS edges, down switch");

        // the idle flag set for GAIN_UP - 1 samples leaves the gain low
        edges_before = mode_edges;
        gain_before  = gain_edges;
        idle_run(idle_samples(GAIN_UP - 1), mark);
        repeat (3 + 2 * DEBOUNCE + RELEASE + 8) @(negedge clk);
        expect_equal(gain_edges - gain_before, 0, "GAIN edges, idle flag set one sample short");
        expect_equal(mode_edges - edges_before, 2, "MODE_HI edges, idle flag set one sample short");

        // set for GAIN_UP samples it raises the gain, and DEC stays high through the settle
        // window although the flag has cleared
        edges_before = mode_edges;
        hys_before   = hys_edges;
        gain_before  = gain_edges;
        idle_run(idle_samples(GAIN_UP), mark);
        repeat (GAIN_SETTLE + DEBOUNCE + RELEASE + 16) @(negedge clk);
        expect_equal(gain_edges - gain_before, 1, "GAIN edges, idle flag set for the up count");
        expect_equal(gain_rise_at - mark, UP_LATENCY, "clock of the GAIN rise after the idle run");
        expect_equal(mode_edges - edges_before, 2, "MODE_HI edges, up switch");
        expect_equal(mode_rise_at - mark, rise_latency(PIN_IDLE), "clock of the MODE_HI rise, up switch");
        expect_equal(hys_edges - hys_before, 2, "HYS edges, up switch");
        expect_equal(hys_fall_at - gain_rise_at, SETTLE_HYS, "clocks from the GAIN rise to the HYS fall");
        expect_equal(mode_fall_at - hys_fall_at, RELEASE, "clocks from the HYS fall to the MODE_HI fall, up switch");

        // SAT_I and the idle flag still force MODE_HI in high gain, and lower no gain
        gain_before = gain_edges;
        sat_pulse(1'b1, 5, "SAT_I high for five clocks in high gain");
        sat_pulse(1'b1, SAT_COUNT, "SAT_I high for the count in high gain");
        edges_before = mode_edges;
        idle_run(IDLE_DWELL, mark);
        repeat (3 + 2 * DEBOUNCE + RELEASE + 8) @(negedge clk);
        expect_equal(mode_edges - edges_before, 2, "MODE_HI edges, IDLE run of the dwell in high gain");
        expect_equal(mode_rise_at - mark, rise_latency(PIN_IDLE), "clock of the MODE_HI rise, idle flag in high gain");
        expect_equal(gain_edges - gain_before, 0, "GAIN edges from SAT_I and IDLE in high gain");

        // test mode in high gain: TEST_OUT[3] is set, and falls a clock after GAIN. SAT_S
        // stays low through the codes, because one sample lowers the gain.
        after_edge();
        tm = 1'b1;
        repeat (4) @(negedge clk);
        for (int code = 0; code < 8; code++) begin
            if (code & 2) continue;
            after_edge();
            {sat_i_drive, cmp_drive} = {code[2], code[0]};
            repeat (4) @(negedge clk);
            checks++;
            if (test_out !== 4'(8 + code))
                fail($sformatf("TEST_OUT %b in high gain, expected %b", test_out, 4'(8 + code)));
        end
        after_edge();
        {sat_i_drive, cmp_drive} = 2'b00;
        repeat (20 + RELEASE) @(negedge clk);
        gain_before = gain_edges;
        drive_bits(PIN_SAT_S, 64'd1, 1, mark);
        wait_gain_edge(gain_before, 8, "one SAT_S sample in test mode");
        @(negedge clk);
        expect_now(1'b1, test_out[3], "TEST_OUT[3] on the clock of the GAIN fall");
        @(negedge clk);
        expect_now(1'b0, test_out[3], "TEST_OUT[3] a clock after the GAIN fall");
        repeat (8) @(negedge clk);
        checks++;
        if (test_out !== 4'b0000) fail($sformatf("TEST_OUT %b in low gain, expected 0000", test_out));
        after_edge();
        tm = 1'b0;
        repeat (SETTLE_HIGH + 8) @(negedge clk);

        // reset inside the settle window of an up switch
        gain_before = gain_edges;
        idle_run(idle_samples(GAIN_UP), mark);
        wait_gain_edge(gain_before, 16, "up switch before the reset");
        repeat (10) @(negedge clk);
        reset_pulse(30.0, 0.0, mark);
        gain_before = gain_edges;
        expect_mode_edge(1'b0, mark, 3 + HOLDOFF + DEBOUNCE + RELEASE, "hold-off after a reset in high gain");
        expect_equal(gain_edges - gain_before, 0, "GAIN edges after a reset in high gain");
        expect_now(1'b0, gain, "GAIN after a reset in high gain");

        // SAT_S inside the settle window of an up switch lowers no gain, and a sample on the
        // first clock after it does
        gain_before = gain_edges;
        idle_run(idle_samples(GAIN_UP), mark);
        wait_gain_edge(gain_before, 16, "up switch before SAT_S in the window");
        changed = gain_rise_at;
        after_edge_at(changed + 10 - DOWN_LATENCY, "SAT_S inside the window");
        sat_s_drive = 1'b1;
        after_edge();
        sat_s_drive = 1'b0;
        after_edge_at(changed + GAIN_SETTLE - DOWN_LATENCY, "SAT_S on the last clock of the window");
        sat_s_drive = 1'b1;
        after_edge();
        after_edge();
        sat_s_drive = 1'b0;
        repeat (8) @(negedge clk);
        expect_equal(gain_edges - gain_before, 2, "GAIN edges, SAT_S inside and after the window");
        expect_equal(gain_fall_at - changed, GAIN_SETTLE + 1, "clocks from the GAIN rise to the fall on SAT_S");

        // the idle flag set inside the settle window of a down switch: the up count starts
        // after the window
        gain_before = gain_edges;
        changed     = gain_fall_at;
        drive(PIN_IDLE, 1'b1, mark);
        wait_gain_edge(gain_before, GAIN_SETTLE + GAIN_UP + 16, "idle flag inside the window");
        after_edge();
        idle_drive = 1'b0;
        expect_equal(gain_edges - gain_before, 1, "GAIN edges, idle flag inside the window");
        expect_equal(gain_rise_at - changed, GAIN_SETTLE + GAIN_UP,
                     "clocks from the GAIN fall to the rise, idle flag inside the window");
        repeat (SETTLE_HYS + RELEASE + 16) @(negedge clk);
        expect_now(1'b0, mode_hi, "MODE_HI after the up switch");

        // DEC stays low through the settle window of a down switch while CMP is high
        edges_before = mode_edges;
        hys_before   = hys_edges;
        drive_bits(PIN_SAT_S, 64'd1, 1, mark);
        cmp_drive = 1'b1;
        repeat (SETTLE_HIGH + 8) @(negedge clk);
        expect_equal(gain_fall_at - mark, DOWN_LATENCY, "clock of the GAIN fall, CMP high");
        expect_equal(hys_edges - hys_before, 1, "HYS edges, CMP high in the window");
        expect_equal(hys_rise_at - gain_fall_at, SETTLE_HYS, "clocks from the GAIN fall to the HYS rise");
        expect_equal(mode_edges - edges_before, 1, "MODE_HI edges, CMP high in the window");
        after_edge();
        cmp_drive = 1'b0;
        expect_mode_within(1'b0, 0.5 + RELEASE_US, 1.0 + RELEASE_US, "CMP low after the window");
        repeat (20) @(negedge clk);

        // An idle flag set and cleared inside the settle window of a down switch leaves DEC
        // low, so HYS follows the flag alone.
        gain_before = gain_edges;
        idle_run(idle_samples(GAIN_UP), mark);
        wait_gain_edge(gain_before, 16, "up switch before the idle flag in the window");
        repeat (SETTLE_HYS + RELEASE + 16) @(negedge clk);
        expect_now(1'b0, mode_hi, "MODE_HI before the down switch with DEC low");
        drive_bits(PIN_SAT_S, 64'd1, 1, mark);
        hys_before = hys_edges;
        idle_run(IDLE_DWELL, last);
        repeat (3 + 2 * DEBOUNCE + 8) @(negedge clk);
        expect_equal(gain_fall_at - mark, DOWN_LATENCY, "clock of the GAIN fall, idle flag in the window");
        expect_equal(hys_edges - hys_before, 2, "HYS edges, idle flag in the window");
        expect_equal(hys_rise_at - last, 3 + IDLE_DWELL, "clock of the HYS rise, idle flag in the window");
        expect_equal(hys_fall_at - hys_rise_at, DEBOUNCE, "HYS clocks high, idle flag in the window");
        checks++;
        if (hys_fall_at - gain_fall_at > GAIN_SETTLE)
            fail("idle flag in the window: HYS fell after the window");
        repeat (SETTLE_HIGH + 8) @(negedge clk);
        expect_now(1'b0, mode_hi, "MODE_HI after the idle flag in the window");

        // a high sample inside the low run of a set flag
        restart_case(PIN_SAT_S, SAT_COUNT);
        restart_case(PIN_SAT_I, SAT_COUNT);
        restart_case(PIN_IDLE, IDLE_DWELL);

        // idle dwell: a run one sample short sets no flag, nor do two such runs one low
        // sample apart; a run of exactly the dwell sets it
        drive(PIN_IDLE, 1'b1, mark);
        repeat (IDLE_DWELL - 2) @(posedge clk);
        drive(PIN_IDLE, 1'b0, last);
        expect_equal(last - mark, IDLE_DWELL - 1, "IDLE samples of the short run");
        expect_quiet(IDLE_DWELL + 20, 1'b0, 1'b0, "IDLE high one sample short of the dwell");

        drive(PIN_IDLE, 1'b1, mark);
        repeat (IDLE_DWELL - 2) @(posedge clk);
        drive(PIN_IDLE, 1'b0, mark);
        drive(PIN_IDLE, 1'b1, mark);
        repeat (IDLE_DWELL - 2) @(posedge clk);
        drive(PIN_IDLE, 1'b0, mark);
        expect_quiet(IDLE_DWELL + 20, 1'b0, 1'b0, "IDLE runs one sample short, one low sample apart");

        edges_before = mode_edges;
        hys_before   = hys_edges;
        drive(PIN_IDLE, 1'b1, mark);
        repeat (IDLE_DWELL - 1) @(posedge clk);
        drive(PIN_IDLE, 1'b0, last);
        repeat (3 + 2 * DEBOUNCE + RELEASE + 8) @(negedge clk);
        expect_equal(last - mark, IDLE_DWELL, "IDLE samples of the dwell run");
        expect_equal(mode_edges - edges_before, 2, "MODE_HI edges from an IDLE run of the dwell");
        expect_equal(hys_edges - hys_before, 2, "HYS edges from an IDLE run of the dwell");
        expect_equal(mode_rise_at - mark, 3 + IDLE_DWELL, "clock of the MODE_HI rise from the idle flag");
        expect_equal(hys_rise_at - mark, 3 + IDLE_DWELL, "clock of the HYS rise from the idle flag");
        expect_equal(hys_fall_at - last, 3 + 2 * DEBOUNCE, "clock of the HYS fall after IDLE");
        expect_equal(mode_fall_at - last, 3 + 2 * DEBOUNCE + RELEASE, "clock of the MODE_HI fall after IDLE");

        // test mode: TEST_OUT follows each flag, TSEL follows TM, low gain
        expect_now(1'b0, gain, "GAIN before test mode");
        after_edge();
        tm = 1'b1;
        repeat (4) @(negedge clk);
        expect_now(1'b1, tsel, "TSEL after TM raised");
        for (int code = 0; code < 8; code++) begin
            after_edge();
            {sat_i_drive, sat_s_drive, cmp_drive} = 3'(code);
            repeat (4) @(negedge clk);
            checks++;
            if (test_out !== 4'(code)) fail($sformatf("TEST_OUT %b, expected %b", test_out, 4'(code)));
        end
        after_edge();
        {sat_i_drive, sat_s_drive, cmp_drive} = 3'b000;
        tm = 1'b0;
        repeat (4) @(negedge clk);
        expect_now(1'b0, tsel, "TSEL after TM dropped");
        checks++;
        if (test_out !== 4'b0000) fail("TEST_OUT not 0 after TM dropped");
        repeat (20 + RELEASE) @(negedge clk);

        // ---- reset mid-run, released near a rising edge ----
        reset_pulse(3 * PERIOD, -0.1, mark);
        expect_mode_within(1'b0, (HOLDOFF + DEBOUNCE + RELEASE) * PERIOD / 1000.0,
                           (HOLDOFF + DEBOUNCE + RELEASE + 4) * PERIOD / 1000.0,
                           "hold-off, release 0.1 ns before an edge");
        cmp_drive = 1'b1;
        repeat (20) @(negedge clk);
        reset_pulse(3 * PERIOD, 0.1, mark);
        expect_static(HOLDOFF + DEBOUNCE + RELEASE + 40, 1'b1,
                      "CMP high through a hold-off, release 0.1 ns after an edge");
        expect_now(1'b1, hys, "HYS after a hold-off with CMP high");
        cmp_drive = 1'b0;
        repeat (20 + RELEASE) @(negedge clk);
        reset_pulse(30.0, 0.0, mark);
        expect_mode_edge(1'b0, mark, 3 + HOLDOFF + DEBOUNCE + RELEASE, "hold-off after a 30 ns reset");

        // a DEC pulse inside the release dwell after the hold-off keeps MODE_HI high
        reset_pulse(30.0, 0.0, mark);
        edges_before = mode_edges;
        repeat (HOLDOFF + DEBOUNCE + 8) @(posedge clk);
        cmp_pulse(1'b1, DEBOUNCE + 2);
        mark = clock_edges;
        repeat (3 + DEBOUNCE + RELEASE + 8) @(negedge clk);
        expect_equal(mode_edges - edges_before, 1, "MODE_HI edges, DEC pulse in the first dwell");
        expect_equal(mode_fall_at - mark, 3 + DEBOUNCE + RELEASE,
                     "clock of the MODE_HI fall, DEC pulse in the first dwell");

        // ---- static inputs for a long time ----
        direct = 1'b0;
        expect_static(3000, 1'b0, "20 mV at -3 dB for 300 us");
        ci_db = -15.0;
        expect_mode_within(1'b1, 0.4, 2.0, "step to -15 dB before the long hold");
        expect_static(3000, 1'b1, "20 mV at -15 dB for 300 us");
        carrier_mv = 0.0;
        ci_db      = -3.0;
        expect_static(3000, 1'b1, "no signal for 300 us");

        // no signal from reset on: the idle flag sets inside the hold-off, then MODE_HI and HYS
        // stay high with no edge, and the up count starts when the hold-off ends
        reset_pulse(30.0, 0.0, mark);
        edges_before = mode_edges;
        hys_before   = hys_edges;
        gain_before  = gain_edges;
        repeat (HOLDOFF + DEBOUNCE + RELEASE + 3000) @(negedge clk);
        expect_equal(mode_edges - edges_before, 0, "MODE_HI edges with no signal from reset on");
        expect_equal(hys_edges - hys_before, 1, "HYS edges with no signal from reset on");
        expect_equal(hys_rise_at - mark, 5 + IDLE_DWELL, "clock of the HYS rise, no signal from reset on");
        expect_now(1'b1, mode_hi, "MODE_HI with no signal from reset on");
        expect_now(1'b1, hys, "HYS with no signal from reset on");
        expect_equal(gain_edges - gain_before, 1, "GAIN edges with no signal from reset on");
        expect_equal(gain_rise_at - mark, 2 + HOLDOFF + GAIN_UP, "clock of the GAIN rise, no signal from reset on");

        // ---- results ----
        if (checks == 0 || unknown_checks == 0)
            $fatal(1, "logic_tb: no check ran");
        $display("logic_tb: %0d checks, %0d unknown-output checks", checks, unknown_checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
