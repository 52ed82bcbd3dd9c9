// ============================================================================
// logic_tb.sv  self-checking testbench of as_logic
// ============================================================================
`timescale 1ns / 1ps

module logic_tb;

    localparam int  HOLDOFF  = 128;
    localparam int  DEBOUNCE = 4;
    localparam real PERIOD   = 100.0;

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
    logic [2:0] test_out;

    assign cmp   = direct ? cmp_drive   : model_cmp;
    assign sat_s = direct ? sat_s_drive : model_sat_s;
    assign sat_i = direct ? sat_i_drive : model_sat_i;
    assign idle  = direct ? idle_drive  : model_idle;

    as_logic #(.DEBOUNCE(DEBOUNCE), .HOLDOFF(HOLDOFF)) dut (
        .clk, .rst_n, .cmp, .sat_s, .sat_i, .idle, .q_hi, .tm,
        .mode_hi, .hys, .tsel, .test_out
    );

    logic_channel channel (
        .carrier_mv, .ci_db, .hys,
        .cmp(model_cmp), .sat_s(model_sat_s), .sat_i(model_sat_i), .idle(model_idle),
        .hold_s, .hold_i
    );

    // ---- reference cycle model -----------------------------------------------------
    // Written from the specified behaviour: two-flop synchronisers, a reset released two
    // clocks after RST_N rises, a hold-off of HOLDOFF clocks with MODE_HI held one
    // debounce longer, DEC after DEBOUNCE equal samples, flags high while any of the last
    // DEBOUNCE samples is high, and registered outputs.
    typedef struct packed {
        logic idle, tm, q_hi, sat_i, sat_s, cmp;
    } pins_t;

    logic       in_reset = 1'b1;
    int         release_edges;
    int         edge_count;
    logic [5:0] pin_queue[$];
    logic [5:0] used_queue[$];
    logic       window_ok[$];
    logic       dec_ref, idle_ref;
    logic [1:0] sat_ref;
    logic       exp_mode_hi = 1'b1, exp_hys = 1'b0, exp_tsel = 1'b0;
    logic [2:0] exp_test_out = 3'b000;

    task automatic reference_reset();
        in_reset      = 1'b1;
        release_edges = 0;
        edge_count    = 0;
        pin_queue.delete();
        used_queue.delete();
        window_ok.delete();
        dec_ref       = 1'b0;
        idle_ref      = 1'b0;
        sat_ref       = 2'b00;
        exp_mode_hi   = 1'b1;
        exp_hys       = 1'b0;
        exp_tsel      = 1'b0;
        exp_test_out  = 3'b000;
    endtask

    initial reference_reset();

    always @(negedge rst_n) reference_reset();

    always @(posedge clk) begin
        pins_t now, used, entry;
        logic  ready_before, decided_before, all_equal, any_idle, any_sat_s, any_sat_i;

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

            ready_before   = (edge_count - 1) >= HOLDOFF;
            decided_before = (edge_count - 1) >= HOLDOFF + DEBOUNCE;

            // outputs from the state before this edge
            exp_mode_hi  = !decided_before | dec_ref | idle_ref | (|sat_ref) | used.q_hi;
            exp_hys      = dec_ref | idle_ref;
            exp_tsel     = used.tm;
            exp_test_out = used.tm ? {used.sat_i, used.sat_s, used.cmp} : 3'b000;

            // debounce window over this and the last DEBOUNCE - 1 edges
            used_queue.push_front(used);
            window_ok.push_front(ready_before && !idle_ref);
            if (used_queue.size() > DEBOUNCE) begin
                void'(used_queue.pop_back());
                void'(window_ok.pop_back());
            end

            all_equal = (used_queue.size() == DEBOUNCE);
            any_idle  = 1'b0;
            any_sat_s = 1'b0;
            any_sat_i = 1'b0;
            foreach (used_queue[k]) begin
                entry      = used_queue[k];
                all_equal &= window_ok[k] && (entry.cmp == used.cmp);
                any_idle  |= entry.idle;
                any_sat_s |= entry.sat_s;
                any_sat_i |= entry.sat_i;
            end

            if (idle_ref)
                dec_ref = 1'b1;
            else if (all_equal && used.cmp != dec_ref)
                dec_ref = used.cmp;
            idle_ref = any_idle;
            sat_ref  = {any_sat_i, any_sat_s};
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
        if ((^{mode_hi, hys, tsel, test_out}) === 1'bx) begin
            unknown_outputs++;
            if (unknown_outputs <= 10)
                $display("UNKNOWN %t: mode_hi %b hys %b tsel %b test_out %b",
                         $realtime, mode_hi, hys, tsel, test_out);
        end
        checks++;
        if ({mode_hi, hys, tsel, test_out} !== {exp_mode_hi, exp_hys, exp_tsel, exp_test_out})
            fail($sformatf("mode_hi %b hys %b tsel %b test_out %b, expected %b %b %b %b",
                           mode_hi, hys, tsel, test_out,
                           exp_mode_hi, exp_hys, exp_tsel, exp_test_out));
    end

    // ---- MODE_HI edges -------------------------------------------------------------
    int mode_edges;
    always @(mode_hi) if (armed && rst_n) mode_edges++;

    // ---- directed checks -------------------------------------------------------------
    task automatic expect_now(input logic value, input logic actual, input string what);
        checks++;
        if (actual !== value) fail($sformatf("%s is %b, expected %b", what, actual, value));
    endtask

    // Waits for MODE_HI to reach a value within a time, and checks the wait's bounds.
    task automatic expect_mode_within(input logic value, input real least_us, input real most_us,
                                      input string what);
        realtime start, taken;
        start = $realtime;
        fork
            wait (mode_hi === value);
            #(most_us * 1000.0 + 1.0);
        join_any
        disable fork;
        taken = ($realtime - start) / 1000.0;
        checks++;
        if (mode_hi !== value)
            fail($sformatf("%s: MODE_HI not %b within %.2f us", what, value, most_us));
        else if (taken < least_us)
            fail($sformatf("%s: MODE_HI %b after %.2f us, sooner than %.2f us", what, value, taken, least_us));
        else
            $display("%s: MODE_HI %b after %.2f us", what, value, taken);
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

    // Drives a SAT pin high for a count of clocks and counts MODE_HI clocks high meanwhile.
    task automatic sat_pulse(input logic path_i, input int clocks, input int expected, input string what);
        int high;
        high = 0;
        fork
            begin
                after_edge();
                if (path_i) sat_i_drive = 1'b1; else sat_s_drive = 1'b1;
                repeat (clocks) @(posedge clk);
                #(PERIOD / 4.0);
                if (path_i) sat_i_drive = 1'b0; else sat_s_drive = 1'b0;
            end
            repeat (clocks + 16) begin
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

    task automatic cmp_pulse(input logic value, input int clocks);
        after_edge();
        cmp_drive = value;
        repeat (clocks) @(posedge clk);
        #(PERIOD / 4.0);
        cmp_drive = !value;
    endtask

    task automatic reset_pulse(input real low_ns, input real release_offset_ns);
        // asserted between edges; released release_offset_ns from a rising edge
        after_edge();
        rst_n = 1'b0;
        #1.0;
        expect_now(1'b1, mode_hi, "MODE_HI 1 ns into reset");
        expect_now(1'b0, hys, "HYS 1 ns into reset");
        expect_now(1'b0, tsel, "TSEL 1 ns into reset");
        checks++;
        if (test_out !== 3'b000) fail("TEST_OUT 1 ns into reset");
        #(low_ns - 1.0);
        if (release_offset_ns != 0.0) begin
            @(posedge clk);
            #(PERIOD + release_offset_ns);
        end
        rst_n = 1'b1;
    endtask

    // ---- sequence ----------------------------------------------------------------------
    initial begin
        int edges_before;

        $timeformat(-9, 1, " ns", 0);
        // power-on reset with the carrier at -3 dB; the hold-off releases MODE_HI
        #(10 * PERIOD);
        @(posedge clk);
        #(PERIOD / 4.0);
        rst_n = 1'b1;
        expect_mode_within(1'b0, (HOLDOFF + DEBOUNCE) * PERIOD / 1000.0,
                           (HOLDOFF + DEBOUNCE + 4) * PERIOD / 1000.0, "hold-off from power-on");
        expect_static(200, 1'b0, "20 mV at -3 dB");

        // C-I steps both ways
        ci_db = -15.0;
        expect_mode_within(1'b1, 0.4, 2.0, "step -3 to -15 dB");
        #2000.0;
        expect_now(1'b1, hys, "HYS at -15 dB");
        ci_db = -3.0;
        expect_mode_within(1'b0, 1.0, 20.0, "step -15 to -3 dB");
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
        expect_mode_within(1'b0, 0.5, 20.0, "step -8 to -3 dB");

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
        if (test_out !== 3'b111) fail($sformatf("TEST_OUT %b at 40 mV, -10 dB, expected 111", test_out));
        tm = 1'b0;
        #1000.0;
        expect_now(1'b0, tsel, "TSEL with TM low");
        carrier_mv = 20.0;
        ci_db      = -3.0;
        expect_mode_within(1'b0, 0.5, 20.0, "40 mV at -10 dB to 20 mV at -3 dB");

        // no usable carrier: the idle flag holds MODE_HI and HYS high
        carrier_mv = 1.0;
        expect_mode_within(1'b1, 0.2, 4.0, "1 mV carrier");
        expect_static(500, 1'b1, "1 mV carrier held");
        expect_now(1'b1, hys, "HYS with the idle flag");
        carrier_mv = 0.0;
        expect_static(500, 1'b1, "no signal held");
        carrier_mv = 20.0;
        expect_mode_within(1'b0, 0.2, 20.0, "no signal to 20 mV at -3 dB");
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
        repeat (12) @(negedge clk);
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
        expect_mode_within(1'b0, 0.5, 1.0, "CMP held low");
        #1000.0;

        // a SAT flag sets at once and clears after DEBOUNCE low samples
        sat_pulse(1'b0, 1, DEBOUNCE, "SAT_S high for one clock");
        sat_pulse(1'b1, 1, DEBOUNCE, "SAT_I high for one clock");
        sat_pulse(1'b1, 5, 5 + DEBOUNCE - 1, "SAT_I high for five clocks");

        // SAT toggling near VSAT gives one MODE_HI pulse, not one each clock
        edges_before = mode_edges;
        for (int k = 0; k < 10; k++) begin
            after_edge();
            sat_i_drive = 1'b1;
            after_edge();
            sat_i_drive = 1'b0;
            repeat (DEBOUNCE - 2) @(posedge clk);
        end
        repeat (12) @(negedge clk);
        checks++;
        if (mode_edges - edges_before != 2)
            fail($sformatf("SAT_I toggling gave %0d MODE_HI edges, expected 2", mode_edges - edges_before));

        // Q_HI forces MODE_HI and leaves HYS alone
        after_edge();
        q_hi = 1'b1;
        expect_mode_within(1'b1, 0.2, 0.4, "Q_HI raised");
        expect_now(1'b0, hys, "HYS with Q_HI high");
        after_edge();
        q_hi = 1'b0;
        expect_mode_within(1'b0, 0.2, 0.4, "Q_HI dropped");

        // test mode: TEST_OUT follows each flag, TSEL follows TM
        after_edge();
        tm = 1'b1;
        repeat (4) @(negedge clk);
        expect_now(1'b1, tsel, "TSEL after TM raised");
        for (int code = 0; code < 8; code++) begin
            after_edge();
            {sat_i_drive, sat_s_drive, cmp_drive} = 3'(code);
            repeat (4) @(negedge clk);
            checks++;
            if (test_out !== 3'(code)) fail($sformatf("TEST_OUT %b, expected %b", test_out, 3'(code)));
        end
        after_edge();
        {sat_i_drive, sat_s_drive, cmp_drive} = 3'b000;
        tm = 1'b0;
        repeat (4) @(negedge clk);
        expect_now(1'b0, tsel, "TSEL after TM dropped");
        checks++;
        if (test_out !== 3'b000) fail("TEST_OUT not 0 after TM dropped");
        repeat (20) @(negedge clk);

        // ---- reset mid-run, released near a rising edge ----
        reset_pulse(3 * PERIOD, -0.1);
        expect_mode_within(1'b0, (HOLDOFF + DEBOUNCE) * PERIOD / 1000.0,
                           (HOLDOFF + DEBOUNCE + 4) * PERIOD / 1000.0, "hold-off, release 0.1 ns before an edge");
        cmp_drive = 1'b1;
        repeat (20) @(negedge clk);
        reset_pulse(3 * PERIOD, 0.1);
        expect_static(HOLDOFF + DEBOUNCE + 40, 1'b1, "CMP high through a hold-off, release 0.1 ns after an edge");
        expect_now(1'b1, hys, "HYS after a hold-off with CMP high");
        cmp_drive = 1'b0;
        repeat (20) @(negedge clk);
        reset_pulse(30.0, 0.0);
        expect_mode_within(1'b0, (HOLDOFF + DEBOUNCE) * PERIOD / 1000.0,
                           (HOLDOFF + DEBOUNCE + 4) * PERIOD / 1000.0, "hold-off after a 30 ns reset");

        // ---- static inputs for a long time ----
        direct = 1'b0;
        expect_static(3000, 1'b0, "20 mV at -3 dB for 300 us");
        ci_db = -15.0;
        expect_mode_within(1'b1, 0.4, 2.0, "step to -15 dB before the long hold");
        expect_static(3000, 1'b1, "20 mV at -15 dB for 300 us");
        carrier_mv = 0.0;
        ci_db      = -3.0;
        expect_static(3000, 1'b1, "no signal for 300 us");

        // ---- results ----
        if (checks == 0 || unknown_checks == 0)
            $fatal(1, "logic_tb: no check ran");
        $display("logic_tb: %0d checks, %0d unknown-output checks", checks, unknown_checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
