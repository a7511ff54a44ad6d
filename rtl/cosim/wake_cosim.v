// d_cosim wrapper for fielo_wake: the inputs in two vectors, one output vector
`timescale 1ns/1ps
// The shim that ngspice's vlnggen builds sets and reads a port's bits as 1 << bit, which
// fails above bit 31, so the 45 inputs are split in two. Verilator lists the narrower
// vector first, so an instance still lists the 45 nodes in one order, MSB first:
// {rst_n, clk_s, data, carrier, clear, word[31:0], length[1:0], errors[1:0], alternating[2:0], doubled}.
module wake_cosim (
    input  [12:0] in_head,  // {rst_n, clk_s, data, carrier, clear, word[31:24]}
    input  [31:0] in_tail,  // {word[23:0], length[1:0], errors[1:0], alternating[2:0], doubled}
    output [2:0]  out_vec   // {settle, hold, wake}
);
    wire [7:0] false_wakes_gray;

    fielo_wake wake_logic (
        .clk_s            (in_head[11]),
        .rst_n            (in_head[12]),
        .data             (in_head[10]),
        .carrier          (in_head[9]),
        .clear            (in_head[8]),
        .word             ({in_head[7:0], in_tail[31:8]}),
        .length           (in_tail[7:6]),
        .errors           (in_tail[5:4]),
        .alternating      (in_tail[3:1]),
        .doubled          (in_tail[0]),
        .settle           (out_vec[2]),
        .hold             (out_vec[1]),
        .wake             (out_vec[0]),
        .false_wakes_gray (false_wakes_gray)
    );
endmodule
