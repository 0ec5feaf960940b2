// Self-checking testbench of the test-mode control.
`timescale 1ns / 1ps
`default_nettype none

module test_ctrl_tb;

    // Outputs are compared 1 ns after each input change, and an output that is X or Z
    // is counted at every sample from 1 ns after the tester first drives TEST_EN.
    localparam realtime SETTLE = 1.0;
    localparam realtime SAMPLE = 0.5;

    logic test_en;          // powers up in normal mode, then runs every sequence
    logic test_en_high;     // powers up in test mode
    wire  park, mon_en;
    wire  park_high, mon_en_high;

    int checks;
    int failures;
    int samples;
    int unknown_outputs;
    bit armed;
    bit armed_high;

    test_ctrl dut (
        .TEST_EN (test_en),
        .PARK    (park),
        .MON_EN  (mon_en)
    );

    test_ctrl dut_high (
        .TEST_EN (test_en_high),
        .PARK    (park_high),
        .MON_EN  (mon_en_high)
    );

    // COMPARISON
    task automatic compare(input logic level, input logic park_seen, input logic mon_en_seen,
                           input string step);
        logic park_expected;
        logic mon_en_expected;

        park_expected   = level ? 1'b0 : 1'b1;
        mon_en_expected = level ? 1'b1 : 1'b0;
        checks += 2;
        if (park_seen !== park_expected) begin
            failures++;
            $display("mismatch at %0t (%s): TEST_EN %b, PARK %b, expected %b",
                     $realtime, step, level, park_seen, park_expected);
        end
        if (mon_en_seen !== mon_en_expected) begin
            failures++;
            $display("mismatch at %0t (%s): TEST_EN %b, MON_EN %b, expected %b",
                     $realtime, step, level, mon_en_seen, mon_en_expected);
        end
    endtask

    task automatic apply(input logic level, input realtime hold, input string step);
        test_en = level;
        #(SETTLE);
        compare(level, park, mon_en, step);
        if (hold > SETTLE)
            #(hold - SETTLE);
    endtask

    task automatic hold_level(input logic level, input int count, input string step);
        test_en = level;
        repeat (count) begin
            #(50.0);
            compare(level, park, mon_en, step);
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

    // UNKNOWN-OUTPUT MONITOR
    initial begin
        forever begin
            #(SAMPLE);
            if (armed) begin
                samples++;
                unknown_outputs += $isunknown(park) + $isunknown(mon_en);
            end
            if (armed_high) begin
                samples++;
                unknown_outputs += $isunknown(park_high) + $isunknown(mon_en_high);
            end
        end
    end

    // STIMULUS
    initial begin
        $timeformat(-9, 1, " ns", 1);
        checks = 0;
        failures = 0;
        samples = 0;
        unknown_outputs = 0;
        armed = 0;
        armed_high = 0;

        // power-up: the tester pin floats until the tester drives it
        test_en = 1'bz;
        test_en_high = 1'bz;
        #(20.0);
        test_en = 1'b0;
        test_en_high = 1'b1;
        #(SETTLE);
        armed = 1;
        armed_high = 1;
        compare(1'b0, park, mon_en, "power-up, normal mode");
        compare(1'b1, park_high, mon_en_high, "power-up, test mode");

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

        // leaving test mode on the instance that powered up in it
        test_en_high = 1'b0;
        #(SETTLE);
        compare(1'b0, park_high, mon_en_high, "test mode left");
        #(50.0);
        test_en_high = 1'b1;
        #(SETTLE);
        compare(1'b1, park_high, mon_en_high, "test mode entered");
        #(50.0);

        $display("checks = %0d", checks);
        $display("samples = %0d", samples);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule

`default_nettype wire
