// Fielo logic: the wake detector and the test-mode counter, the top for the OpenROAD flow.
// Three clocks meet here: clk_s (the slicer's bit clock), cnt (the gated ILRO output, about
// 35 MHz in test mode) and sclk (the tester's readout clock). The counter's gate enters the
// cnt and sclk domains through its own synchronisers, and the detector's false-wake count
// enters the sclk domain Gray-coded through two flops.
module fielo_logic (
    input  logic        rst_n,
    // wake detector
    input  logic        clk_s,
    input  logic        data,
    input  logic        carrier,
    input  logic        clear,
    input  logic [31:0] word,
    input  logic [1:0]  length,
    input  logic [1:0]  errors,
    input  logic [2:0]  alternating,
    input  logic        doubled,
    output logic        settle,
    output logic        hold,
    output logic        wake,
    // test-mode counter
    input  logic        cnt,
    input  logic        test_en,
    input  logic        gate,
    input  logic        sclk,
    output logic        sdo
);

    logic [7:0] false_wakes_gray;

    fielo_wake u_wake (
        .clk_s            (clk_s),
        .rst_n            (rst_n),
        .data             (data),
        .carrier          (carrier),
        .clear            (clear),
        .word             (word),
        .length           (length),
        .errors           (errors),
        .alternating      (alternating),
        .doubled          (doubled),
        .settle           (settle),
        .hold             (hold),
        .wake             (wake),
        .false_wakes_gray (false_wakes_gray)
    );

    fielo_count u_count (
        .cnt              (cnt),
        .rst_n            (rst_n),
        .test_en          (test_en),
        .gate             (gate),
        .sclk             (sclk),
        .false_wakes_gray (false_wakes_gray),
        .sdo              (sdo)
    );

endmodule
