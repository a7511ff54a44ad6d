module fielo_count (input logic cnt, output logic sdo);
    localparam int WIDTH = 12;
endmodule
