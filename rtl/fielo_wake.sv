// Wake detector. For the first four clk_s cycles after reset it holds settle high,
// which parks the PLL's control voltage and its average at vref. Each decision the
// slicer takes after that is shifted in on the falling edge of clk_s that ends its bit,
// and wake rises, until the next reset, once the last 16 bits are the 10101010
// preamble followed by wake_code.
module fielo_wake (
    input  logic       clk_s,
    input  logic       rst_n,
    input  logic       data,
    input  logic [7:0] wake_code,
    output logic       settle,
    output logic       wake
);

    localparam logic [7:0] PREAMBLE = 8'b1010_1010;
    localparam int SETTLE_CYCLES = 4;

    logic [2:0]  settle_count;
    logic        deciding;
    logic [15:0] history;

    // settle phase
    always_ff @(posedge clk_s or negedge rst_n) begin
        if (!rst_n) begin
            settle_count <= '0;
        end else if (!deciding) begin
            settle_count <= settle_count + 3'd1;
        end
    end

    assign settle = rst_n && (settle_count < SETTLE_CYCLES[2:0]);

    // The slicer decides on the same edge that ends settle, with vctrl still held at
    // vref, so that decision is dropped and the history starts one edge later.
    assign deciding = (settle_count == SETTLE_CYCLES[2:0] + 3'd1);

    // decision history
    always_ff @(negedge clk_s or negedge rst_n) begin
        if (!rst_n) begin
            history <= '0;
        end else if (deciding) begin
            history <= {history[14:0], data};
        end
    end

    // match, held until reset
    always_ff @(negedge clk_s or negedge rst_n) begin
        if (!rst_n) begin
            wake <= 1'b0;
        end else if ({history[14:0], data} == {PREAMBLE, wake_code} && deciding) begin
            wake <= 1'b1;
        end
    end

endmodule
