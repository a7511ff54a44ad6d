// Fielo logic: the wake detector and the test-mode counter, the top for the OpenROAD flow.
// Three clocks meet here and never on one flop: clk_s (the slicer's bit clock), cnt (the
// gated ILRO output, about 35 MHz in test mode) and sclk (the tester's readout clock).
// The counter's gate enters the cnt and sclk domains through its own synchronisers.
module fielo_logic (
    input  logic       rst_n,
    // wake detector
    input  logic       clk_s,
    input  logic       data,
    input  logic [7:0] wake_code,
    output logic       settle,
    output logic       wake,
    // test-mode counter
    input  logic       cnt,
    input  logic       test_en,
    input  logic       gate,
    input  logic       sclk,
    output logic       sdo
);

    fielo_wake u_wake (
        .clk_s     (clk_s),
        .rst_n     (rst_n),
        .data      (data),
        .wake_code (wake_code),
        .settle    (settle),
        .wake      (wake)
    );

    fielo_count u_count (
        .cnt     (cnt),
        .rst_n   (rst_n),
        .test_en (test_en),
        .gate    (gate),
        .sclk    (sclk),
        .sdo     (sdo)
    );

endmodule
