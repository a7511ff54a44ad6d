// d_cosim wrapper for fielo_wake. ngspice's Verilator shim sets input bits with a 32-bit
// shift, so no port is wider than 16 bits; the deck lists the ports in the order below.
`timescale 1ns/1ps
module wake_cosim (
    input  [12:0] in_vec,      // {rst_n, clk_s, data, carrier, clear, length[1:0], errors[1:0], alternating[2:0], doubled}
    input  [15:0] word_high,   // word[31:16]
    input  [15:0] word_low,    // word[15:0]
    output [2:0]  out_vec      // {settle, hold, wake}
);
    wire [7:0] false_wakes_gray;

    fielo_wake wake_logic (
        .clk_s            (in_vec[11]),
        .rst_n            (in_vec[12]),
        .data             (in_vec[10]),
        .carrier          (in_vec[9]),
        .clear            (in_vec[8]),
        .word             ({word_high, word_low}),
        .length           (in_vec[7:6]),
        .errors           (in_vec[5:4]),
        .alternating      (in_vec[3:1]),
        .doubled          (in_vec[0]),
        .settle           (out_vec[2]),
        .hold             (out_vec[1]),
        .wake             (out_vec[0]),
        .false_wakes_gray (false_wakes_gray)
    );
endmodule
