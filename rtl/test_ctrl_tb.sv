// Self-checking testbench of the test-mode control and the shaper trim decode.
`timescale 1ns / 1ps
`default_nettype none

module test_ctrl_tb;

    // Outputs are compared 1 ns after each input change, and an output that is X or Z
    // is counted at every sample from 1 ns after power-up.
    localparam realtime SETTLE = 1.0;
    localparam realtime SAMPLE = 0.5;

    logic       test_en;        // undriven at power-up, then runs every sequence
    logic [4:0] trim;           // undriven until the trim sweep
    logic       test_en_high;   // undriven at power-up, then enters test mode
    int         code;           // trim code that dut must decode

    // The channel holds TEST_EN and each TRIM input low through a weak pull-down
    // of its own, outside test_ctrl. These pull-downs stand for it. TRIM of
    // dut_high is never driven.
    wire       test_en_pin, test_en_high_pin;
    wire [4:0] trim_pin, trim_high_pin;

    pulldown (test_en_pin);
    pulldown (test_en_high_pin);
    pulldown trim_pull [4:0] (trim_pin);
    pulldown trim_high_pull [4:0] (trim_high_pin);

    assign test_en_pin      = test_en;
    assign test_en_high_pin = test_en_high;
    assign trim_pin         = trim;

    // OUTPUTS
    // Bit s of tr and tc is segment s: A0..A3, U, B0..B3.
    wire       park, mon_en;
    wire [8:0] tr, tc;
    wire       park_high, mon_en_high;
    wire [8:0] tr_high, tc_high;

    int checks;
    int failures;
    int samples;
    int unknown_outputs;
    bit armed;
    bit armed_high;

    int walk [12] = '{-1, 0, -16, 15, -8, 7, 1, -2, 8, -9, 0, -1};   // codes of the toggle sequences

    test_ctrl dut (
        .TEST_EN (test_en_pin),
        .TRIM0   (trim_pin[0]),
        .TRIM1   (trim_pin[1]),
        .TRIM2   (trim_pin[2]),
        .TRIM3   (trim_pin[3]),
        .TRIM4   (trim_pin[4]),
        .PARK    (park),
        .MON_EN  (mon_en),
        .TR0 (tr[0]), .TR1 (tr[1]), .TR2 (tr[2]), .TR3 (tr[3]), .TR4 (tr[4]),
        .TR5 (tr[5]), .TR6 (tr[6]), .TR7 (tr[7]), .TR8 (tr[8]),
        .TC0 (tc[0]), .TC1 (tc[1]), .TC2 (tc[2]), .TC3 (tc[3]), .TC4 (tc[4]),
        .TC5 (tc[5]), .TC6 (tc[6]), .TC7 (tc[7]), .TC8 (tc[8])
    );

    test_ctrl dut_high (
        .TEST_EN (test_en_high_pin),
        .TRIM0   (trim_high_pin[0]),
        .TRIM1   (trim_high_pin[1]),
        .TRIM2   (trim_high_pin[2]),
        .TRIM3   (trim_high_pin[3]),
        .TRIM4   (trim_high_pin[4]),
        .PARK    (park_high),
        .MON_EN  (mon_en_high),
        .TR0 (tr_high[0]), .TR1 (tr_high[1]), .TR2 (tr_high[2]), .TR3 (tr_high[3]),
        .TR4 (tr_high[4]), .TR5 (tr_high[5]), .TR6 (tr_high[6]), .TR7 (tr_high[7]),
        .TR8 (tr_high[8]),
        .TC0 (tc_high[0]), .TC1 (tc_high[1]), .TC2 (tc_high[2]), .TC3 (tc_high[3]),
        .TC4 (tc_high[4]), .TC5 (tc_high[5]), .TC6 (tc_high[6]), .TC7 (tc_high[7]),
        .TC8 (tc_high[8])
    );

    // REFERENCE MODEL
    // Weights switched in for a signed trim code: below zero the A segments
    // hold the code plus 16, and from zero up every A segment and U are in and
    // the B segments hold the code.
    task automatic reference_weights(input int c, output int a_weight, output int u_weight,
                                     output int b_weight);
        if (c < 0) begin
            a_weight = c + 16;
            u_weight = 0;
            b_weight = 0;
        end else begin
            a_weight = 15;
            u_weight = 1;
            b_weight = c;
        end
    endtask

    function automatic string segment_name(input int s);
        if (s < 4)
            return $sformatf("A%0d", s);
        if (s == 4)
            return "U";
        return $sformatf("B%0d", s - 5);
    endfunction

    // COMPARISON
    task automatic check(input string name, input logic seen, input logic expected,
                         input logic level, input int c, input string step);
        checks++;
        if (seen !== expected) begin
            failures++;
            $display("mismatch at %0t (%s): TEST_EN %b, code %0d, %s %b, expected %b",
                     $realtime, step, level, c, name, seen, expected);
        end
    endtask

    task automatic compare(input logic level, input int c, input logic park_seen,
                           input logic mon_en_seen, input logic [8:0] tr_seen,
                           input logic [8:0] tc_seen, input string step);
        int a_weight, u_weight, b_weight;
        logic segment_in;

        check("PARK", park_seen, level ? 1'b0 : 1'b1, level, c, step);
        check("MON_EN", mon_en_seen, level ? 1'b1 : 1'b0, level, c, step);

        reference_weights(c, a_weight, u_weight, b_weight);
        for (int s = 0; s < 9; s++) begin
            if (s < 4)
                segment_in = (a_weight >> s) & 1;
            else if (s == 4)
                segment_in = u_weight != 0;
            else
                segment_in = (b_weight >> (s - 5)) & 1;
            check($sformatf("TC%0d (%s)", s, segment_name(s)), tc_seen[s], segment_in,
                  level, c, step);
            check($sformatf("TR%0d (%s)", s, segment_name(s)), tr_seen[s], !segment_in,
                  level, c, step);
        end
    endtask

    // The pair (small steps, large steps) read from the capacitor switches must
    // rise with the code: neither count falls and their sum grows.
    task automatic check_rising(input logic [8:0] tc_before, input logic [8:0] tc_after,
                                input int c);
        int small_before, large_before, small_after, large_after;

        checks++;
        if ($isunknown({tc_before, tc_after})) begin
            failures++;
            $display("trim scale at %0t: code %0d unreadable", $realtime, c);
            return;
        end
        small_before = tc_before[3:0] + tc_before[4];
        large_before = tc_before[8:5];
        small_after  = tc_after[3:0] + tc_after[4];
        large_after  = tc_after[8:5];
        if (small_after < small_before || large_after < large_before
                || small_after + large_after <= small_before + large_before) begin
            failures++;
            $display("trim scale at %0t: code %0d gives (%0d, %0d) steps after (%0d, %0d)",
                     $realtime, c, small_after, large_after, small_before, large_before);
        end
    endtask

    // STIMULUS HELPERS
    task automatic apply(input logic level, input realtime hold, input string step);
        test_en = level;
        #(SETTLE);
        compare(level, code, park, mon_en, tr, tc, step);
        if (hold > SETTLE)
            #(hold - SETTLE);
    endtask

    task automatic apply_code(input logic level, input int c, input realtime hold,
                              input string step);
        trim = c[4:0];
        code = c;
        apply(level, hold, step);
    endtask

    task automatic hold_level(input logic level, input int count, input string step);
        test_en = level;
        repeat (count) begin
            #(50.0);
            compare(level, code, park, mon_en, tr, tc, step);
        end
    endtask

    function automatic realtime toggle_interval(input int i);
        case (i % 5)
            0: return 2.0;
            1: return 3.0;
            2: return 5.0;
            3: return 10.0;
            default: return 40.0;
        endcase
    endfunction

    function automatic int unknown_count(input logic [19:0] outputs);
        int count = 0;
        for (int i = 0; i < 20; i++)
            count += $isunknown(outputs[i]);
        return count;
    endfunction

    // UNKNOWN-OUTPUT MONITOR
    initial begin
        forever begin
            #(SAMPLE);
            if (armed) begin
                samples++;
                unknown_outputs += unknown_count({park, mon_en, tr, tc});
            end
            if (armed_high) begin
                samples++;
                unknown_outputs += unknown_count({park_high, mon_en_high, tr_high, tc_high});
            end
        end
    end

    // STIMULUS
    initial begin
        logic [8:0] tc_before;

        $timeformat(-9, 1, " ns", 1);
        checks = 0;
        failures = 0;
        samples = 0;
        unknown_outputs = 0;
        armed = 0;
        armed_high = 0;

        // power-up: no pin is driven, so the pull-downs must give normal mode at code 0
        test_en = 1'bz;
        trim = 5'bz;
        test_en_high = 1'bz;
        code = 0;
        #(SETTLE);
        armed = 1;
        armed_high = 1;
        compare(1'b0, 0, park, mon_en, tr, tc, "power-up, undriven");
        compare(1'b0, 0, park_high, mon_en_high, tr_high, tc_high, "power-up, undriven");
        #(20.0 - SETTLE);
        compare(1'b0, 0, park, mon_en, tr, tc, "power-up, undriven");
        compare(1'b0, 0, park_high, mon_en_high, tr_high, tc_high, "power-up, undriven");

        // tester drives TEST_EN, TRIM stays undriven
        test_en = 1'b0;
        test_en_high = 1'b1;
        #(SETTLE);
        compare(1'b0, 0, park, mon_en, tr, tc, "power-up, normal mode");
        compare(1'b1, 0, park_high, mon_en_high, tr_high, tc_high, "power-up, test mode");

        // both levels held
        hold_level(1'b0, 4, "level 0");
        hold_level(1'b1, 4, "level 1");

        // both edges
        apply(1'b0, 100.0, "falling edge");
        apply(1'b1, 100.0, "rising edge");
        apply(1'b0, 100.0, "falling edge");

        // repeated toggles at several intervals
        for (int i = 0; i < 40; i++)
            apply(~test_en, toggle_interval(i), "toggle");

        // pulses shorter than the settle window, then a settled level
        repeat (8) begin
            test_en = ~test_en;
            #(0.3);
        end
        apply(test_en, 20.0, "after short pulses");
        repeat (7) begin
            test_en = ~test_en;
            #(0.3);
        end
        apply(test_en, 20.0, "after short pulses");

        // every trim code at both levels, in rising order
        for (int level = 0; level < 2; level++) begin
            for (int c = -16; c < 16; c++) begin
                apply_code(level[0], c, 10.0, "trim sweep");
                if (c > -16)
                    check_rising(tc_before, tc, c);
                tc_before = tc;
            end
        end

        // code changes with and between TEST_EN toggles
        for (int i = 0; i < 12; i++) begin
            apply_code(~test_en, walk[i], toggle_interval(i), "code with toggle");
            apply_code(test_en, walk[(i + 5) % 12], toggle_interval(i + 2), "code between toggles");
        end

        // code and TEST_EN changes shorter than the settle window, then a settled code
        for (int i = 0; i < 8; i++) begin
            test_en = ~test_en;
            trim = walk[i][4:0];
            #(0.3);
        end
        apply_code(test_en, -1, 20.0, "after short code pulses");

        // leaving test mode on the instance that powered up in it
        test_en_high = 1'b0;
        #(SETTLE);
        compare(1'b0, 0, park_high, mon_en_high, tr_high, tc_high, "test mode left");
        #(50.0);
        test_en_high = 1'b1;
        #(SETTLE);
        compare(1'b1, 0, park_high, mon_en_high, tr_high, tc_high, "test mode entered");
        #(50.0);

        $display("checks = %0d", checks);
        $display("samples = %0d", samples);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule

`default_nettype wire
