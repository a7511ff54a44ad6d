// Wake detector, a frame-aligned correlator. After settle it waits for at least N alternating
// decisions (the preamble), starts the word at the first repeated 0 and compares exactly those
// L bits (2L when doubled) once with the programmed word, allowing a capped number of errors in
// each copy. A match latches wake until clear or reset and a mismatch counts one false wake,
// while a 1 that lengthens the run past eight bits opens another station's word, which is let
// pass before the detector re-arms.
module fielo_wake #(
    // allowed errors per copy at most, two bits for each length, 32 bits in the top pair
    parameter logic [7:0] CAPS = 8'b01_01_01_01
) (
    input  logic        clk_s,
    input  logic        rst_n,
    input  logic        data,
    input  logic        carrier,
    input  logic        clear,
    input  logic [31:0] word,
    input  logic [1:0]  length,
    input  logic [1:0]  errors,
    input  logic [2:0]  alternating,
    input  logic        doubled,
    output logic        settle,
    output logic        hold,
    output logic        wake,
    output logic [7:0]  false_wakes_gray
);

    localparam int SETTLE_CYCLES = 4;
    localparam logic [3:0] PREAMBLE_BITS = 4'd8;

    typedef enum logic [1:0] {
        ARMED,
        COLLECT,
        SKIP,
        WOKEN
    } state_t;

    // settle, carrier and clear, on the slicer's edge
    logic [2:0] settle_count;
    logic       carrier_seen;
    logic       clear_seen;
    logic       deciding;

    always_ff @(posedge clk_s or negedge rst_n) begin
        if (!rst_n) begin
            settle_count <= '0;
            carrier_seen <= 1'b0;
            clear_seen   <= 1'b0;
        end else begin
            carrier_seen <= carrier;
            clear_seen   <= clear;
            if (clear_seen) begin
                settle_count <= '0;
            end else if (!deciding) begin
                settle_count <= settle_count + 3'd1;
            end
        end
    end

    assign settle = rst_n && (settle_count < SETTLE_CYCLES[2:0]);

    // The slicer decides on the same edge that ends settle, with vctrl still held at
    // vref, so that decision is dropped and the detector starts one edge later.
    assign deciding = (settle_count == SETTLE_CYCLES[2:0] + 3'd1);

    // settings
    logic [3:0] needed;
    logic [1:0] cap;
    logic [1:0] allowed;
    logic [4:0] last_position;

    assign needed        = alternating > 3'd4 ? PREAMBLE_BITS : 4'd4 + {1'b0, alternating};
    assign cap           = CAPS[2 * length +: 2];
    assign allowed       = errors < cap ? errors : cap;
    assign last_position = {length, 3'b111};

    // detector state
    state_t     state;
    logic       previous;
    logic [3:0] run;
    logic [4:0] position;
    logic       second_copy;
    logic [2:0] mismatches;
    logic       failed;
    logic [7:0] false_wakes;

    logic       listening;
    logic [3:0] run_next;
    logic       expected;
    logic [2:0] mismatches_next;
    logic       copy_fails;
    logic       last_copy;

    assign listening       = deciding && !clear_seen;
    assign run_next        = run == 4'd9 ? run : run + 4'd1;
    assign expected        = word[last_position - position];
    assign mismatches_next = mismatches + {2'b0, data != expected && mismatches != 3'd7};
    assign copy_fails      = mismatches_next > {1'b0, allowed};
    assign last_copy       = !doubled || second_copy;

    // false wakes, Gray-coded for the readout in the sclk domain
    always_comb begin
        for (int i = 0; i < 8; i++) begin
            false_wakes[i] = ^(false_wakes_gray >> i);
        end
    end

    logic [7:0] false_wakes_next;
    logic [7:0] false_wakes_counted;

    assign false_wakes_next    = false_wakes == 8'hff ? false_wakes : false_wakes + 8'd1;
    assign false_wakes_counted = false_wakes_next ^ (false_wakes_next >> 1);

    // correlator
    always_ff @(negedge clk_s or negedge rst_n) begin
        if (!rst_n) begin
            state            <= ARMED;
            previous         <= 1'b0;
            run              <= '0;
            position         <= '0;
            second_copy      <= 1'b0;
            mismatches       <= '0;
            failed           <= 1'b0;
            hold             <= 1'b0;
            wake             <= 1'b0;
            false_wakes_gray <= '0;
        end else if (!listening) begin
            state <= ARMED;
            run   <= '0;
            hold  <= 1'b0;
            wake  <= 1'b0;
        end else if (!carrier_seen) begin
            // a decision that does not count re-arms, and a word cut short fails
            if (state == COLLECT) begin
                false_wakes_gray <= false_wakes_counted;
            end
            if (state != WOKEN) begin
                state <= ARMED;
                run   <= '0;
                hold  <= 1'b0;
            end
        end else begin
            case (state)
                ARMED: begin
                    if (run == 4'd0) begin
                        previous <= data;
                        run      <= 4'd1;
                    end else if (data != previous) begin
                        previous <= data;
                        if (data && run_next > PREAMBLE_BITS) begin
                            // our words begin with 0, so this 1 opens another station's word
                            state       <= SKIP;
                            position    <= 5'd1;
                            second_copy <= 1'b0;
                            run         <= '0;
                            hold        <= 1'b0;
                        end else begin
                            run  <= run_next;
                            hold <= run_next >= needed;
                        end
                    end else if (!data && run >= needed) begin
                        state       <= COLLECT;
                        position    <= 5'd1;
                        second_copy <= 1'b0;
                        mismatches  <= '0;
                        failed      <= word[last_position];
                    end else begin
                        run  <= 4'd1;
                        hold <= 1'b0;
                    end
                end

                COLLECT, SKIP: begin
                    if (state == COLLECT) begin
                        mismatches <= mismatches_next;
                    end
                    if (position != last_position) begin
                        position <= position + 5'd1;
                    end else if (!last_copy) begin
                        position    <= '0;
                        second_copy <= 1'b1;
                        mismatches  <= '0;
                        failed      <= failed || copy_fails;
                    end else begin
                        hold <= 1'b0;
                        run  <= '0;
                        if (state == SKIP) begin
                            state <= ARMED;
                        end else if (!failed && !copy_fails) begin
                            state <= WOKEN;
                            wake  <= 1'b1;
                        end else begin
                            state <= ARMED;
                            false_wakes_gray <= false_wakes_counted;
                        end
                    end
                end

                default: begin
                end
            endcase
        end
    end

endmodule
