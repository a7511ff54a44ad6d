// d_cosim wrapper for fielo_wake: one input vector, one output vector
`timescale 1ns/1ps
module wake_cosim (
    input  [10:0] in_vec,   // {rst_n, clk_s, data, wake_code[7:0]}
    output [1:0]  out_vec   // {settle, wake}
);
    fielo_wake wake_logic (
        .clk_s     (in_vec[9]),
        .rst_n     (in_vec[10]),
        .data      (in_vec[8]),
        .wake_code (in_vec[7:0]),
        .settle    (out_vec[1]),
        .wake      (out_vec[0])
    );
endmodule
