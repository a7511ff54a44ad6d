// d_cosim wrapper for fielo_wake: one input vector, one output vector
`timescale 1ns/1ps
module wake_cosim (
    // {rst_n, clk_s, data, carrier, clear, word[31:0], length[1:0], errors[1:0], alternating[2:0], doubled}
    input  [44:0] in_vec,
    output [2:0]  out_vec   // {settle, hold, wake}
);
    wire [7:0] false_wakes_gray;

    fielo_wake wake_logic (
        .clk_s            (in_vec[43]),
        .rst_n            (in_vec[44]),
        .data             (in_vec[42]),
        .carrier          (in_vec[41]),
        .clear            (in_vec[40]),
        .word             (in_vec[39:8]),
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
