// Test-mode frequency counter. It counts rising edges of the gated ILRO output cnt
// while the 20 us gate is high, with the gate brought into the cnt domain by two
// flops, and starts again from zero each time that synchronised gate rises, so a
// tester can count one trim code after another without a reset. On the first sclk
// edge after the gate, synchronised into sclk's domain, has fallen, a shift register
// takes the 12-bit count and the detector's 8-bit false-wake count and shifts them out
// in that order, MSB first.
module fielo_count (
    input  logic       cnt,
    input  logic       rst_n,
    input  logic       test_en,
    input  logic       gate,
    input  logic       sclk,
    input  logic [7:0] false_wakes_gray,
    output logic       sdo
);

    localparam int WIDTH = 12;
    localparam int FALSE_WAKE_WIDTH = 8;
    localparam int READOUT_WIDTH = WIDTH + FALSE_WAKE_WIDTH;

    logic [2:0]                  gate_cnt;
    logic [WIDTH-1:0]            count;
    logic [2:0]                  gate_sclk;
    logic [FALSE_WAKE_WIDTH-1:0] false_wakes_meta;
    logic [FALSE_WAKE_WIDTH-1:0] false_wakes_sync;
    logic [FALSE_WAKE_WIDTH-1:0] false_wakes;
    logic [READOUT_WIDTH-1:0]    shift;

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

    // The false-wake count moves on clk_s at any time. It arrives Gray-coded, so at most one
    // bit changes at a time and two flops give either the old or the new value.
    always_comb begin
        for (int i = 0; i < FALSE_WAKE_WIDTH; i++) begin
            false_wakes[i] = ^(false_wakes_sync >> i);
        end
    end

    // readout domain; the count is still once the gate has fallen
    always_ff @(posedge sclk or negedge rst_n) begin
        if (!rst_n) begin
            gate_sclk        <= '0;
            false_wakes_meta <= '0;
            false_wakes_sync <= '0;
            shift            <= '0;
        end else begin
            gate_sclk        <= {gate_sclk[1:0], gate && test_en};
            false_wakes_meta <= false_wakes_gray;
            false_wakes_sync <= false_wakes_meta;
            if (gate_sclk[2] && !gate_sclk[1]) begin
                shift <= {count, false_wakes};
            end else begin
                shift <= {shift[READOUT_WIDTH-2:0], 1'b0};
            end
        end
    end

    assign sdo = shift[READOUT_WIDTH-1];

endmodule
