// Test-mode frequency counter. It counts rising edges of the gated ILRO output cnt
// while the 20 us gate is high, with the gate brought into the cnt domain by two
// flops, and starts again from zero each time that synchronised gate rises, so a
// tester can count one trim code after another without a reset. On the first sclk
// edge after the gate, synchronised into sclk's domain, has fallen, a 12-bit shift
// register takes the count and shifts it out MSB first.
module fielo_count (
    input  logic cnt,
    input  logic rst_n,
    input  logic test_en,
    input  logic gate,
    input  logic sclk,
    output logic sdo
);

    localparam int WIDTH = 12;

    logic [2:0]       gate_cnt;
    logic [WIDTH-1:0] count;
    logic [2:0]       gate_sclk;
    logic [WIDTH-1:0] shift;

    // count domain
    always_ff @(posedge cnt or negedge rst_n) begin
        if (!rst_n) begin
            gate_cnt <= '0;
            count    <= '0;
        end else begin
            gate_cnt <= {gate_cnt[1:0], gate && test_en};

            // gate_cnt[1] is the synchronised gate, gate_cnt[2] its last value
            if (gate_cnt[1] && !gate_cnt[2]) begin
                count <= '0;
            end else if (gate_cnt[2] && count != {WIDTH{1'b1}}) begin
                count <= count + 1'b1;
            end
        end
    end

    // readout domain; the count is still once the gate has fallen
    always_ff @(posedge sclk or negedge rst_n) begin
        if (!rst_n) begin
            gate_sclk <= '0;
            shift     <= '0;
        end else begin
            gate_sclk <= {gate_sclk[1:0], gate && test_en};
            if (gate_sclk[2] && !gate_sclk[1]) begin
                shift <= count;
            end else begin
                shift <= {shift[WIDTH-2:0], 1'b0};
            end
        end
    end

    assign sdo = shift[WIDTH-1];

endmodule
