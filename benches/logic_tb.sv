// Self-checking testbench of fielo_logic around a behavioural model of the receiver
`timescale 1ns/1ps

module logic_tb;

    localparam realtime BIT = 2000.0;
    // mid-edge of the decks' clock, PULSE(0 vdd 1u 1n 1n 0.999u 2u)
    localparam realtime CLOCK_DELAY = 1000.5;
    localparam realtime DECISION_DELAY = 3.0;
    localparam realtime RELEASE = 50.0;
    localparam logic [7:0] PREAMBLE = 8'b1010_1010;
    localparam logic [7:0] WAKE_CODE = 8'b0000_1111;
    localparam int SETTLE_EDGES = 4;

    localparam realtime GATE = 20000.0;
    localparam realtime SCLK_PERIOD = 1000.0;
    localparam int WIDTH = 12;
    localparam int SYNC_EDGES = 2;
    localparam int BUDGET = 2;

    localparam realtime TIME_LIMIT = 20.0e6;

    logic       rst_n;
    logic       clk_s = 1'b0;
    logic       data = 1'b0;
    logic [7:0] wake_code = WAKE_CODE;
    logic       cnt = 1'b0;
    logic       test_en = 1'b0;
    logic       gate = 1'b0;
    logic       sclk = 1'b0;
    wire        settle;
    wire        wake;
    wire        sdo;

    fielo_logic dut (
        .rst_n     (rst_n),
        .clk_s     (clk_s),
        .data      (data),
        .wake_code (wake_code),
        .settle    (settle),
        .wake      (wake),
        .cnt       (cnt),
        .test_en   (test_en),
        .gate      (gate),
        .sclk      (sclk),
        .sdo       (sdo)
    );

    int checks = 0;
    int failures = 0;
    integer seed = 1801;

    task automatic check(input logic ok, input string what);
        checks++;
        if (ok !== 1'b1) begin
            failures++;
            $display("FAIL at %0.4f us: %s", $realtime / 1000.0, what);
        end
    endtask

    // bit clock, free-running from t = 0 as in the decks
    initial begin
        #(CLOCK_DELAY);
        forever begin
            clk_s = 1'b1;
            #(BIT / 2);
            clk_s = 1'b0;
            #(BIT / 2);
        end
    end

    // slicer: one queued decision per rising edge, idle line (0) when the queue is empty
    logic decisions[$];
    logic decision = 1'b0;
    int   edges = 0;
    logic decision_counts = 1'b0;

    always @(posedge clk_s) begin : slicer
        decision = decisions.size() > 0 ? decisions.pop_front() : 1'b0;
        if (rst_n) begin
            edges++;
        end
        decision_counts = rst_n && edges > SETTLE_EDGES;
        #(DECISION_DELAY) data = decision;
    end

    // reference: the last 16 decisions made after settle
    logic [15:0] expected_history = '0;
    int          expected_bits = 0;
    logic        expected_wake = 1'b0;

    always @(negedge rst_n) begin
        edges = 0;
        decision_counts = 1'b0;
        expected_history = '0;
        expected_bits = 0;
        expected_wake = 1'b0;
    end

    always @(negedge clk_s) begin : wake_reference
        if (rst_n && decision_counts) begin
            expected_history = {expected_history[14:0], decision};
            expected_bits++;
            if (expected_bits >= 16 && expected_history == {PREAMBLE, wake_code}) begin
                expected_wake = 1'b1;
            end
        end
        #1;
        check(wake === expected_wake, "wake differs from the reference after a falling edge of clk_s");
    end

    always @(posedge clk_s) begin : settle_monitor
        #1;
        check(settle === (rst_n && edges < SETTLE_EDGES),
              "settle differs from the reference after a rising edge of clk_s");
    end

    // outputs move only on their own clock edge or on reset
    realtime last_rise = -1.0;
    realtime last_fall = -1.0;
    realtime last_reset = 0.0;
    realtime wake_rise = -1.0;

    always @(posedge clk_s) last_rise = $realtime;
    always @(negedge clk_s) last_fall = $realtime;
    always @(rst_n) last_reset = $realtime;

    always @(wake) begin
        if ($realtime > 0 && $realtime != last_fall && $realtime != last_reset) begin
            check(1'b0, "wake moved away from a falling edge of clk_s");
        end
        if (wake === 1'b1) begin
            wake_rise = $realtime;
        end
    end

    always @(settle) begin
        if ($realtime > 0 && $realtime != last_rise && $realtime != last_reset) begin
            check(1'b0, "settle moved away from a rising edge of clk_s");
        end
    end

    // stimulus helpers
    realtime reset_time = 0.0;

    task automatic push_bits(input logic [31:0] bits, input int count);
        for (int i = count - 1; i >= 0; i--) begin
            decisions.push_back(bits[i]);
        end
    endtask

    task automatic push_random(input int count);
        for (int i = 0; i < count; i++) begin
            decisions.push_back($random(seed) & 1);
        end
    endtask

    task automatic push_frame(input logic [7:0] code);
        push_bits({PREAMBLE, code}, 16);
    endtask

    task automatic wait_bit_start;
        realtime next;
        next = BIT * $ceil($realtime / BIT);
        if (next > $realtime) begin
            #(next - $realtime);
        end
    endtask

    // rst_n asserted at a bit's start and released 50 ns later, like the decks at t = 0
    task automatic reset_receiver;
        wait_bit_start();
        rst_n = 1'b0;
        decisions.delete();
        reset_time = $realtime;
        #1;
        check(settle === 1'b0 && wake === 1'b0, "settle and wake low in reset");
        #(RELEASE - 1);
        rst_n = 1'b1;
        #1;
        check(settle === 1'b1, "settle high after reset");
    endtask

    // returns 1 ns after the shift of the last queued decision has been checked
    task automatic drain;
        do begin
            @(negedge clk_s);
        end while (decisions.size() > 0);
        #2;
    endtask

    task automatic wait_decided;
        while (decisions.size() > 0) begin
            @(posedge clk_s);
            #(DECISION_DELAY + 1);
        end
    endtask

    // decisions during settle are whatever the held loop gives
    task automatic start_frames;
        reset_receiver();
        push_random(SETTLE_EDGES);
        decisions.push_back(1'b0);
    endtask

    // ILRO in test mode and the tester
    realtime ilro_period = 0.0;
    int      gate_edges = 0;

    initial begin
        forever begin
            if (test_en && ilro_period > 0) begin
                cnt = 1'b1;
                #(ilro_period / 2);
                cnt = 1'b0;
                #(ilro_period / 2);
            end else begin
                cnt = 1'b0;
                #10;
            end
        end
    end

    always @(posedge cnt) begin
        if (gate) begin
            gate_edges++;
        end
    end

    task automatic pulse_gate();
        gate = 1'b1;
        #(GATE);
        gate = 1'b0;
    endtask

    // The tester runs sclk through the gate, so one sclk edge falls 1 ns before or after
    // the gate does (edge_offset -1 or +1). It loads on the edge SYNC_EDGES after the
    // first one that sees the gate low, as fielo.count does with the decks' waveforms.
    task automatic measure_code(input realtime period, input realtime edge_offset, input string name);
        int      sampled_high;
        int      first_low;
        int      load;
        logic [WIDTH-1:0] value;
        realtime phase;
        int      total;

        ilro_period = period;
        #(1000.0 + period * ($random(seed) & 255) / 256.0);
        gate_edges = 0;
        sampled_high = 0;
        first_low = -1;
        value = '0;
        phase = edge_offset < 0 ? SCLK_PERIOD + edge_offset : edge_offset;
        total = $rtoi(GATE / SCLK_PERIOD) + SYNC_EDGES + WIDTH + 3;
        fork
            pulse_gate();
            begin
                #(phase);
                for (int k = 0; k < total; k++) begin
                    sclk = 1'b1;
                    if (gate) begin
                        sampled_high = 1;
                    end else if (sampled_high && first_low < 0) begin
                        first_low = k;
                    end
                    #(SCLK_PERIOD / 2);
                    sclk = 1'b0;
                    load = first_low + SYNC_EDGES;
                    if (first_low >= 0 && k >= load && k < load + WIDTH) begin
                        value = {value[WIDTH-2:0], sdo};
                    end
                    if (first_low >= 0 && k == load + WIDTH) begin
                        check(sdo === 1'b0, {name, ": sdo low once the 12 bits are out"});
                    end
                    #(SCLK_PERIOD / 2);
                end
            end
        join
        $display("%s: %0d edges while the gate was high, %0d read", name, gate_edges, value);
        check(first_low >= 0, {name, ": the tester saw the gate fall"});
        check(!$isunknown(value), {name, ": count known"});
        check(value + BUDGET >= gate_edges && value <= gate_edges + BUDGET,
              $sformatf("%s: count %0d against %0d edges", name, value, gate_edges));
    endtask

    // tests
    logic [7:0] code;
    int ones;

    initial begin
        // rst_n starts unknown, so its assertion at t = 0 is an edge for every block
        #0;

        // wake code after a clean settle, then other frames, then reset
        start_frames();
        push_frame(WAKE_CODE);
        drain();
        check(wake === 1'b1, "wake after the wake code");
        check(wake_rise == reset_time + 20 * BIT + CLOCK_DELAY + BIT / 2,
              "wake rises on the falling edge that ends the wake code");
        push_frame(8'b1111_0000);
        push_random(40);
        push_frame(8'b0101_0101);
        drain();
        check(wake === 1'b1, "wake held until reset");
        reset_receiver();
        push_random(30);
        drain();
        check(wake === 1'b0, "wake low after reset");

        // every other balanced code, and near misses of the preamble and the code
        start_frames();
        for (int value = 0; value < 256; value++) begin
            code = value;
            ones = $countones(code);
            if (ones == 4 && code != WAKE_CODE) begin
                push_frame(code);
                push_bits(16'b0, 2);
                drain();
                check(wake === 1'b0, $sformatf("no wake for code %08b", code));
            end
        end
        for (int i = 0; i < 8; i++) begin
            push_frame(WAKE_CODE ^ (8'b1 << i));
            push_bits(16'b0, 2);
            push_bits({PREAMBLE ^ (8'b1 << i), WAKE_CODE}, 16);
            push_bits(16'b0, 2);
            drain();
            check(wake === 1'b0, $sformatf("no wake for bit %0d flipped", i));
        end
        push_bits({PREAMBLE[7:1], WAKE_CODE}, 15);
        push_bits(16'b0, 2);
        push_bits({PREAMBLE, 1'b0, WAKE_CODE}, 17);
        push_bits(16'b0, 2);
        drain();
        check(wake === 1'b0, "no wake for the frame with a bit dropped or added");
        push_frame(WAKE_CODE);
        drain();
        check(wake === 1'b1, "wake after the near misses");

        // the pattern starting at each bit around the end of settle
        for (int offset = 0; offset <= SETTLE_EDGES; offset++) begin
            reset_receiver();
            push_random(offset);
            push_frame(WAKE_CODE);
            push_bits(16'b0, 2);
            drain();
            check(wake === (offset >= SETTLE_EDGES),
                  $sformatf("pattern from bit %0d: decisions during settle do not count", offset));
        end

        // reset after the fifth bit of the code is decided, before it is shifted in
        start_frames();
        push_bits({PREAMBLE, WAKE_CODE[7:3]}, 13);
        wait_decided();
        #300;
        rst_n = 1'b0;
        #1;
        check(settle === 1'b0 && wake === 1'b0, "settle and wake low in a reset within a frame");
        wait_bit_start();
        #(RELEASE);
        rst_n = 1'b1;
        #1;
        check(settle === 1'b1, "settle high after a reset within a frame");
        push_random(SETTLE_EDGES);
        push_bits(WAKE_CODE[2:0], 3);
        push_bits(16'b0, 2);
        drain();
        check(wake === 1'b0, "no wake from a frame cut by reset");
        push_frame(WAKE_CODE);
        drain();
        check(wake === 1'b1, "wake from the frame after the reset");

        // another wake code on the port
        wake_code = 8'b1011_0100;
        start_frames();
        push_frame(WAKE_CODE);
        push_bits(16'b0, 2);
        drain();
        check(wake === 1'b0, "no wake for 00001111 when the code is 10110100");
        push_frame(8'b1011_0100);
        drain();
        check(wake === 1'b1, "wake for 10110100");
        wake_code = WAKE_CODE;

        // random decisions with frames among them, against the reference alone
        start_frames();
        for (int i = 0; i < 12; i++) begin
            push_random(20);
            push_frame(i % 4 == 3 ? WAKE_CODE : 8'b0011_0011);
        end
        drain();

        // two codes and two more without a reset, sclk edge on either side of the gate's fall
        reset_receiver();
        test_en = 1'b1;
        measure_code(1000.0 / 30.0, -1.0, "30 MHz, sclk edge before the gate falls");
        measure_code(1000.0 / 40.0, 1.0, "40 MHz, sclk edge after the gate falls");
        measure_code(1000.0 / 35.0, 1.0, "35 MHz, sclk edge after the gate falls");
        measure_code(1000.0 / 32.0, -1.0, "32 MHz, sclk edge before the gate falls");

        // test mode off: the gate is ignored and sdo stays low
        test_en = 1'b0;
        ones = 0;
        fork
            pulse_gate();
            begin
                repeat ($rtoi(GATE / SCLK_PERIOD) + 20) begin
                    sclk = 1'b1;
                    #(SCLK_PERIOD / 2);
                    sclk = 1'b0;
                    ones += sdo !== 1'b0;
                    #(SCLK_PERIOD / 2);
                end
            end
        join
        check(ones == 0, "sdo low with test mode off");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #(TIME_LIMIT);
        $display("logic_tb: stopped at the time limit of %0.0f us", TIME_LIMIT / 1000.0);
        $finish;
    end

endmodule
