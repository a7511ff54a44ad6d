module fielo_logic (
    input  logic       rst_n,
    input  logic [7:0] wake_code,
    output logic       wake,
    output logic       mystery
);
endmodule
