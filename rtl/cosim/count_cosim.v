// d_cosim wrapper for fielo_count: one input vector, one output vector
`timescale 1ns/1ps
module count_cosim (
    input  [4:0] in_vec,    // {rst_n, test_en, gate, sclk, cnt}
    output [0:0] out_vec    // {sdo}
);
    fielo_count counter (
        .cnt              (in_vec[0]),
        .rst_n            (in_vec[4]),
        .test_en          (in_vec[3]),
        .gate             (in_vec[2]),
        .sclk             (in_vec[1]),
        // the ILRO benches have no detector, so the false-wake count reads zero
        .false_wakes_gray (8'b0),
        .sdo              (out_vec[0])
    );
endmodule
