// Test-mode control of the readout channel.
`default_nettype none

module test_ctrl (
    input  wire TEST_EN,
    output wire PARK,      // gate of the TEST_IN pull-down
    output wire MON_EN     // gates of the bias monitor's steering switches
);

    assign PARK   = ~TEST_EN;
    assign MON_EN = TEST_EN;

endmodule

`default_nettype wire
