// Test-mode control and shaper trim decode of the readout channel.
`default_nettype none

module test_ctrl (
    input  wire TEST_EN,
    input  wire TRIM0, TRIM1, TRIM2, TRIM3,   // shaper trim code, two's complement
    input  wire TRIM4,                        // sign of the trim code
    output wire PARK,      // gate of the TEST_IN pull-down
    output wire MON_EN,    // gates of the bias monitor's steering switches
    output wire TR0, TR1, TR2, TR3, TR4, TR5, TR6, TR7, TR8,   // resistor segment shorts
    output wire TC0, TC1, TC2, TC3, TC4, TC5, TC6, TC7, TC8    // capacitor unit switches
);

    assign PARK   = ~TEST_EN;
    assign MON_EN = TEST_EN;

    // SHAPER TRIM
    wire [3:0] low_bits     = {TRIM3, TRIM2, TRIM1, TRIM0};
    wire       non_negative = ~TRIM4;
    wire [8:0] segment_in;      // A0..A3, U, B0..B3

    assign segment_in[3:0] = low_bits | {4{non_negative}};
    assign segment_in[4]   = non_negative;
    assign segment_in[8:5] = low_bits & {4{non_negative}};

    assign {TC8, TC7, TC6, TC5, TC4, TC3, TC2, TC1, TC0} = segment_in;
    assign {TR8, TR7, TR6, TR5, TR4, TR3, TR2, TR1, TR0} = ~segment_in;

endmodule

`default_nettype wire
