// Self-checking testbench of fielo_logic around a behavioural model of the receiver
`timescale 1ns/1ps

module logic_tb;

    localparam realtime BIT = 2000.0;
    // mid-edge of the decks' clock, PULSE(0 vdd 1u 1n 1n 0.999u 2u)
    localparam realtime CLOCK_DELAY = 1000.5;
    localparam realtime DECISION_DELAY = 3.0;
    // the squelch's output for a decision settles half a bit ahead of the slicer's edge
    localparam realtime CARRIER_LEAD = 500.0;
    localparam realtime RELEASE = 50.0;
    localparam logic [7:0] PREAMBLE = 8'b1010_1010;
    localparam logic [7:0] WAKE_CODE = 8'b0000_1111;
    localparam logic [31:0] DEFAULT_WORD = 32'h0000_000F;
    localparam int SETTLE_EDGES = 4;

    localparam realtime GATE = 20000.0;
    localparam realtime SCLK_PERIOD = 1000.0;
    localparam int WIDTH = 12;
    localparam int FALSE_WAKE_WIDTH = 8;
    localparam int SYNC_EDGES = 2;
    localparam int BUDGET = 2;

    localparam realtime FAST_BIT = 10.0;
    localparam int PRINTED_FAILURES = 200;
    localparam realtime TIME_LIMIT = 2.0e9;

    logic        rst_n;
    logic        clk_s = 1'b0;
    logic        clock = 1'b0;
    logic        data = 1'b0;
    logic        carrier = 1'b0;
    logic        clear = 1'b0;
    logic [31:0] word = DEFAULT_WORD;
    logic [1:0]  length = 2'd0;
    logic [1:0]  errors = 2'd0;
    logic [2:0]  alternating = 3'd2;
    logic        doubled = 1'b0;
    logic        cnt = 1'b0;
    logic        test_en = 1'b0;
    logic        gate = 1'b0;
    logic        sclk = 1'b0;
    wire         settle;
    wire         hold;
    wire         wake;
    wire         sdo;

    fielo_logic dut (
        .rst_n       (rst_n),
        .clk_s       (clk_s),
        .data        (data),
        .carrier     (carrier),
        .clear       (clear),
        .word        (word),
        .length      (length),
        .errors      (errors),
        .alternating (alternating),
        .doubled     (doubled),
        .settle      (settle),
        .hold        (hold),
        .wake        (wake),
        .cnt         (cnt),
        .test_en     (test_en),
        .gate        (gate),
        .sclk        (sclk),
        .sdo         (sdo)
    );

    // Copies of the detector for the traffic runs: four that need 5 to 8 alternating bits
    // while the top needs 4, and one that allows up to 3 errors at every length, to show what
    // the cap prevents. Their clock runs only in the traffic runs.
    logic       copies_on = 1'b0;
    logic       copies_clock = 1'b0;
    wire [3:0]  copy_wake;
    logic       uncapped_on = 1'b0;
    logic       uncapped_clear = 1'b0;
    logic       uncapped_clock = 1'b0;
    wire        uncapped_wake;

    for (genvar i = 0; i < 4; i++) begin : copy
        wire       unused_settle;
        wire       unused_hold;
        wire [7:0] unused_false_wakes;

        fielo_wake detector (
            .clk_s            (copies_clock),
            .rst_n            (rst_n),
            .data             (data),
            .carrier          (carrier),
            .clear            (clear),
            .word             (word),
            .length           (length),
            .errors           (errors),
            .alternating      (3'(i + 1)),
            .doubled          (doubled),
            .settle           (unused_settle),
            .hold             (unused_hold),
            .wake             (copy_wake[i]),
            .false_wakes_gray (unused_false_wakes)
        );
    end

    wire       uncapped_settle;
    wire       uncapped_hold;
    wire [7:0] uncapped_false_wakes;

    fielo_wake #(.CAPS(8'b11_11_11_11)) uncapped (
        .clk_s            (uncapped_clock),
        .rst_n            (rst_n),
        .data             (data),
        .carrier          (carrier),
        .clear            (uncapped_clear),
        .word             (word),
        .length           (length),
        .errors           (errors),
        .alternating      (alternating),
        .doubled          (doubled),
        .settle           (uncapped_settle),
        .hold             (uncapped_hold),
        .wake             (uncapped_wake),
        .false_wakes_gray (uncapped_false_wakes)
    );

    int checks = 0;
    int failures = 0;
    integer seed = 1801;

    task automatic check(input logic ok, input string what);
        checks++;
        if (ok !== 1'b1) begin
            failures++;
            if (failures <= PRINTED_FAILURES) begin
                $display("FAIL at %0.4f us: %s", $realtime / 1000.0, what);
            end
        end
    endtask

    // settings as the rules read them
    function automatic int word_bits();
        return 8 * (length + 1);
    endfunction

    function automatic int frame_bits();
        return doubled ? 2 * word_bits() : word_bits();
    endfunction

    function automatic int needed_run();
        return alternating > 4 ? 8 : 4 + alternating;
    endfunction

    // the cap table: one error at every length, single or doubled
    function automatic int cap(input int bits);
        return 1;
    endfunction

    function automatic int allowed_errors();
        return errors < cap(word_bits()) ? errors : cap(word_bits());
    endfunction

    // Bit clock, free-running from t = 0 as in the decks and parked for the traffic runs.
    // The bench's own blocks follow its copy, clock, which stays still in the traffic runs.
    logic free_running = 1'b1;

    initial begin
        #(CLOCK_DELAY);
        forever begin
            wait (free_running);
            clk_s = 1'b1;
            clock = 1'b1;
            #(BIT / 2);
            clk_s = 1'b0;
            clock = 1'b0;
            #(BIT / 2);
        end
    end

    // Slicer and squelch: one queued {carrier, decision} per rising edge. With the queue
    // empty the carrier is low and the slicer decides on noise.
    logic [1:0] decisions[$];
    logic       pending = 1'b0;
    logic       decision = 1'b0;

    initial begin : squelch
        logic [1:0] next;
        #(CLOCK_DELAY - CARRIER_LEAD);
        while (free_running) begin
            if (decisions.size() > 0) begin
                next = decisions.pop_front();
                carrier = next[1];
                pending = next[0];
            end else begin
                carrier = 1'b0;
                pending = $random(seed) & 1;
            end
            #(BIT);
        end
    end

    always @(posedge clock) begin : slicer
        if (free_running) begin
            decision = pending;
            #(DECISION_DELAY) data = decision;
        end
    end

    // reference: settle and the correlator, from the rules
    typedef enum int {ARMED, COLLECT, SKIP, WOKEN} mode_t;

    int          ref_cycles = 0;
    logic        ref_clear_seen = 1'b0;
    logic        ref_carrier_seen = 1'b0;
    logic        ref_decision = 1'b0;
    mode_t       ref_mode = ARMED;
    int          ref_run = 0;
    logic        ref_previous = 1'b0;
    int          ref_taken = 0;
    logic [63:0] ref_received = '0;
    int          ref_false_wakes = 0;
    logic        ref_hold = 1'b0;
    logic        ref_wake = 1'b0;

    function automatic logic word_passes(input logic [63:0] received);
        int          bits;
        int          copies;
        logic [31:0] difference;
        bits = word_bits();
        copies = doubled ? 2 : 1;
        for (int copy = 0; copy < copies; copy++) begin
            difference = (received >> ((copies - 1 - copy) * bits)) ^ word;
            difference &= (32'hffff_ffff >> (32 - bits));
            if (copy == 0 && difference[bits - 1]) begin
                return 1'b0;
            end
            if ($countones(difference) > allowed_errors()) begin
                return 1'b0;
            end
        end
        return 1'b1;
    endfunction

    task automatic rearm;
        ref_mode = ARMED;
        ref_run = 0;
        ref_hold = 1'b0;
    endtask

    task automatic reference_step(input logic listening, input logic counted, input logic value);
        if (!listening) begin
            rearm();
            ref_wake = 1'b0;
        end else if (ref_mode == WOKEN) begin
            // waits for clear or reset
        end else if (!counted) begin
            if (ref_mode == COLLECT && ref_false_wakes < 255) begin
                ref_false_wakes++;
            end
            rearm();
        end else if (ref_mode == ARMED) begin
            if (ref_run == 0) begin
                ref_run = 1;
            end else if (value != ref_previous) begin
                ref_run++;
                if (value && ref_run > 8) begin
                    ref_mode = SKIP;
                    ref_taken = 1;
                    ref_run = 0;
                end
                ref_hold = ref_mode == ARMED && ref_run >= needed_run();
            end else if (!value && ref_run >= needed_run()) begin
                ref_mode = COLLECT;
                ref_taken = 1;
                ref_received = {63'b0, value};
            end else begin
                ref_run = 1;
                ref_hold = 1'b0;
            end
            ref_previous = value;
        end else begin
            ref_taken++;
            ref_received = {ref_received[62:0], value};
            if (ref_taken == frame_bits()) begin
                if (ref_mode == COLLECT && word_passes(ref_received)) begin
                    ref_mode = WOKEN;
                    ref_wake = 1'b1;
                    ref_hold = 1'b0;
                end else begin
                    if (ref_mode == COLLECT && ref_false_wakes < 255) begin
                        ref_false_wakes++;
                    end
                    rearm();
                end
            end
        end
    endtask

    always @(negedge rst_n) begin
        ref_cycles = 0;
        ref_clear_seen = 1'b0;
        ref_carrier_seen = 1'b0;
        ref_false_wakes = 0;
        rearm();
        ref_wake = 1'b0;
    end

    always @(posedge clock) begin : reference_sample
        if (free_running && rst_n) begin
            if (ref_clear_seen) begin
                ref_cycles = 0;
            end else if (ref_cycles <= SETTLE_EDGES) begin
                ref_cycles++;
            end
            ref_clear_seen = clear;
            ref_carrier_seen = carrier;
            ref_decision = pending;
        end
    end

    always @(negedge clock) begin : reference_shift
        if (free_running) begin
            if (rst_n) begin
                reference_step(ref_cycles == SETTLE_EDGES + 1 && !ref_clear_seen, ref_carrier_seen, ref_decision);
            end
            #1;
            check(wake === ref_wake, "wake differs from the reference after a falling edge of clk_s");
            check(hold === ref_hold, "hold differs from the reference after a falling edge of clk_s");
            check(dut.u_wake.false_wakes === ref_false_wakes[7:0],
                  "the false-wake count differs from the reference after a falling edge of clk_s");
        end
    end

    always @(posedge clock) begin : settle_monitor
        if (free_running) begin
            #1;
            check(settle === (rst_n && ref_cycles < SETTLE_EDGES),
                  "settle differs from the reference after a rising edge of clk_s");
        end
    end

    // outputs move only on their own clock edge or on reset
    realtime last_rise = -1.0;
    realtime last_fall = -1.0;
    realtime last_reset = 0.0;
    realtime wake_rise = -1.0;
    realtime hold_rise = -1.0;
    realtime hold_fall = -1.0;

    always @(posedge clock) last_rise = $realtime;
    always @(negedge clock) last_fall = $realtime;
    always @(rst_n) last_reset = $realtime;

    always @(wake) begin
        if (free_running && $realtime > 0 && $realtime != last_fall && $realtime != last_reset) begin
            check(1'b0, "wake moved away from a falling edge of clk_s");
        end
        if (wake === 1'b1) begin
            wake_rise = $realtime;
        end
    end

    always @(hold) begin
        if (free_running && $realtime > 0 && $realtime != last_fall && $realtime != last_reset) begin
            check(1'b0, "hold moved away from a falling edge of clk_s");
        end
        if (hold === 1'b1) begin
            hold_rise = $realtime;
        end else begin
            hold_fall = $realtime;
        end
    end

    always @(settle) begin
        if (free_running && $realtime > 0 && $realtime != last_rise && $realtime != last_reset) begin
            check(1'b0, "settle moved away from a rising edge of clk_s");
        end
    end

    // stimulus helpers
    realtime reset_time = 0.0;

    task automatic push_bits(input logic [63:0] bits, input int count, input logic carrier_value = 1'b1);
        for (int i = count - 1; i >= 0; i--) begin
            decisions.push_back({carrier_value, bits[i]});
        end
    endtask

    task automatic push_random(input int count, input logic carrier_value = 1'b0);
        for (int i = 0; i < count; i++) begin
            decisions.push_back({carrier_value, 1'($random(seed))});
        end
    endtask

    task automatic push_frame(input logic [7:0] code);
        push_bits({PREAMBLE, code}, 16);
    endtask

    // carrier low for a bit, so the next frame starts on a re-armed detector
    task automatic push_gap(input int count = 1);
        push_random(count, 1'b0);
    endtask

    // the preamble and the word, twice when doubled, with the bits in flips inverted
    task automatic push_word_frame(input logic [63:0] flips = '0, input logic [7:0] preamble = PREAMBLE,
                                   input int preamble_bits = 8);
        logic [63:0] frame;
        int          bits;
        bits = word_bits();
        frame = word & (64'hffff_ffff >> (32 - bits));
        if (doubled) begin
            frame = (frame << bits) | frame;
        end
        push_bits(preamble, preamble_bits);
        push_bits(frame ^ flips, frame_bits());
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
        check(settle === 1'b0 && wake === 1'b0 && hold === 1'b0, "settle, hold and wake low in reset");
        #(RELEASE - 1);
        rst_n = 1'b1;
        #1;
        check(settle === 1'b1, "settle high after reset");
    endtask

    // returns 2 ns after the shift of the last queued decision
    task automatic drain;
        while (decisions.size() > 0) begin
            @(posedge clk_s);
        end
        @(negedge clk_s);
        #2;
    endtask

    // decisions during settle are whatever the held loop gives
    task automatic start_frames;
        reset_receiver();
        push_random(SETTLE_EDGES);
        push_bits(1'b0, 1);
    endtask

    // clear raised for one sample, then back to listening after settle
    task automatic clear_receiver;
        drain();
        #(BIT / 4);
        clear = 1'b1;
        @(posedge clk_s);
        #(BIT / 4);
        clear = 1'b0;
        repeat (SETTLE_EDGES + 2) begin
            @(posedge clk_s);
        end
        #(BIT / 4);
    endtask

    function automatic logic [63:0] random_flips(input int count, input int first, input int last);
        logic [63:0] flips;
        int          position;
        flips = '0;
        while ($countones(flips) < count) begin
            position = first + {$random(seed)} % (last - first + 1);
            flips[position] = 1'b1;
        end
        return flips;
    endfunction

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
    // first one that sees the gate low, as fielo.count does with the decks' waveforms,
    // and reads the count's 12 bits and then the false-wake count's 8.
    int false_wakes_read;

    task automatic measure_code(input realtime period, input realtime edge_offset, input string name,
                                input logic moving = 1'b0);
        int      sampled_high;
        int      first_low;
        int      load;
        logic [WIDTH+FALSE_WAKE_WIDTH-1:0] value;
        realtime phase;
        int      total;
        int      low;
        int      high;

        low = ref_false_wakes;
        ilro_period = period;
        #(1000.0 + period * ($random(seed) & 255) / 256.0);
        gate_edges = 0;
        sampled_high = 0;
        first_low = -1;
        value = '0;
        phase = edge_offset < 0 ? SCLK_PERIOD + edge_offset : edge_offset;
        total = $rtoi(GATE / SCLK_PERIOD) + SYNC_EDGES + WIDTH + FALSE_WAKE_WIDTH + 3;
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
                    if (first_low >= 0 && k >= load && k < load + WIDTH + FALSE_WAKE_WIDTH) begin
                        value = {value[WIDTH+FALSE_WAKE_WIDTH-2:0], sdo};
                    end
                    if (first_low >= 0 && k == load + WIDTH + FALSE_WAKE_WIDTH) begin
                        check(sdo === 1'b0, {name, ": sdo low once the 20 bits are out"});
                    end
                    #(SCLK_PERIOD / 2);
                end
            end
        join
        high = moving ? ref_false_wakes : low;
        if (moving) begin
            check(high > low, {name, ": the false-wake count moved during the readout"});
        end
        false_wakes_read = value[FALSE_WAKE_WIDTH-1:0];
        $display("%s: %0d edges while the gate was high, %0d read, %0d false wakes", name, gate_edges,
                 value[WIDTH+FALSE_WAKE_WIDTH-1:FALSE_WAKE_WIDTH], false_wakes_read);
        check(first_low >= 0, {name, ": the tester saw the gate fall"});
        check(!$isunknown(value), {name, ": count and false wakes known"});
        check(value[WIDTH+FALSE_WAKE_WIDTH-1:FALSE_WAKE_WIDTH] + BUDGET >= gate_edges
              && value[WIDTH+FALSE_WAKE_WIDTH-1:FALSE_WAKE_WIDTH] <= gate_edges + BUDGET,
              $sformatf("%s: count %0d against %0d edges", name, value[WIDTH+FALSE_WAKE_WIDTH-1:FALSE_WAKE_WIDTH],
                        gate_edges));
        check(false_wakes_read >= low && false_wakes_read <= high,
              $sformatf("%s: %0d false wakes read, %0d to %0d expected", name, false_wakes_read, low, high));
    endtask

    // Other traffic. The clock is parked and each bit is driven straight from a loop at
    // FAST_BIT: the logic has no analog timing, and without the queue, the reference and the
    // per-edge checks Icarus runs the 821 100 pairs in minutes. Icarus spends about as long
    // on each bit of the loop as on each detector, so the settings from 4 to 8 alternating
    // bits listen side by side. Every frame's alignment is known from the stimulus, so a
    // frame should wake exactly when its own word is within the allowed errors of the
    // programmed one.
    logic [7:0] balanced[70];
    int         traffic_bursts = 0;
    int         uncapped_wakes = 0;

    function automatic logic aligned_match(input logic [31:0] received, input int bits, input int limit);
        logic [31:0] difference;
        difference = (received ^ word) & (32'hffff_ffff >> (32 - bits));
        return !difference[bits - 1] && $countones(difference) <= limit;
    endfunction

    task automatic fast_bits(input logic [63:0] bits, input int count, input logic carrier_value);
        carrier = carrier_value;
        for (int i = count - 1; i >= 0; i--) begin
            data = bits[i];
            clk_s = 1'b1;
            copies_clock = copies_on;
            uncapped_clock = uncapped_on;
            #(FAST_BIT / 2);
            clk_s = 1'b0;
            copies_clock = 1'b0;
            uncapped_clock = 1'b0;
            #(FAST_BIT / 2);
        end
    endtask

    task automatic start_traffic;
        @(negedge clk_s);
        #1;
        free_running = 1'b0;
        #(BIT);
        decisions.delete();
        carrier = 1'b0;
        clear = 1'b0;
        alternating = 3'd0;
        copies_on = 1'b1;
        uncapped_on = 1'b1;
        rst_n = 1'b0;
        #1;
        rst_n = 1'b1;
        fast_bits('0, SETTLE_EDGES + 2, 1'b0);
    endtask

    // clear after a wake, so the next burst meets armed detectors
    task automatic fast_clear(input logic uncapped_only);
        uncapped_clear = 1'b1;
        clear = !uncapped_only;
        fast_bits('0, 1, 1'b0);
        clear = 1'b0;
        uncapped_clear = 1'b0;
        fast_bits('0, SETTLE_EDGES + 2, 1'b0);
    endtask

    // Every ordered pair of balanced codes other than the excluded one, each with its
    // preamble and, when the word is longer than 8 bits, a trailing preamble
    task automatic traffic_pairs(input logic [7:0] excluded, input int limit_uncapped, output int woken_codes);
        logic [63:0] burst;
        int          bits;
        int          burst_bits;
        logic        expected;
        logic        uncapped_expected;
        logic [69:0] woke_by;
        logic [4:0]  woke;

        bits = word_bits();
        burst_bits = bits > 8 ? 40 : 32;
        woke_by = '0;
        for (int first = 0; first < 70; first++) begin
            if (balanced[first] == excluded) continue;
            for (int second = 0; second < 70; second++) begin
                if (second == first || balanced[second] == excluded) continue;
                burst = {PREAMBLE, balanced[first], PREAMBLE, balanced[second], PREAMBLE} >> (bits > 8 ? 0 : 8);
                if (bits == 8) begin
                    expected = aligned_match(balanced[first], 8, allowed_errors())
                               || aligned_match(balanced[second], 8, allowed_errors());
                    uncapped_expected = aligned_match(balanced[first], 8, limit_uncapped)
                                        || aligned_match(balanced[second], 8, limit_uncapped);
                end else begin
                    expected = aligned_match(burst[31 -: 32] >> (32 - bits), bits, allowed_errors());
                    uncapped_expected = aligned_match(burst[31 -: 32] >> (32 - bits), bits, limit_uncapped);
                end
                fast_bits(burst, burst_bits, 1'b1);
                fast_bits('0, 1, 1'b0);
                traffic_bursts++;

                // the message is formatted only for a failure, to keep the loop fast
                woke = {copy_wake, wake};
                for (int setting = 0; setting < (copies_on ? 5 : 1); setting++) begin
                    checks++;
                    if (woke[setting] !== expected) begin
                        checks--;
                        check(1'b0, $sformatf("traffic %08b, %08b with word %0h, %0d bits, %0d alternating: wake %b",
                                              balanced[first], balanced[second], word, bits, 4 + setting,
                                              woke[setting]));
                    end
                end
                if (uncapped_on) begin
                    checks++;
                    if (uncapped_wake !== uncapped_expected) begin
                        checks--;
                        check(1'b0, $sformatf("uncapped, %0d errors: traffic %08b, %08b with word %0h: wake %b",
                                              errors, balanced[first], balanced[second], word, uncapped_wake));
                    end
                    if (uncapped_wake === 1'b1) begin
                        uncapped_wakes++;
                        if (aligned_match(balanced[first], 8, limit_uncapped)) woke_by[first] = 1'b1;
                        if (aligned_match(balanced[second], 8, limit_uncapped)) woke_by[second] = 1'b1;
                    end
                end
                if (woke !== '0 || uncapped_wake !== 1'b0) begin
                    fast_clear(woke === '0);
                end
            end
        end
        woken_codes = $countones(woke_by);
    endtask

    // tests
    logic [7:0]  code;
    int          ones;
    int          count_before;
    int          woken;
    int          most_woken;
    int          words_woken;
    logic [31:0] word_value;
    logic [63:0] flips;

    initial begin
        // rst_n starts unknown, so its assertion at t = 0 is an edge for every block
        #0;
        ones = 0;
        for (int value = 0; value < 256; value++) begin
            if ($countones(value[7:0]) == 4) begin
                balanced[ones] = value;
                ones++;
            end
        end

        // wake code after a clean settle, then other frames, then reset
        start_frames();
        push_frame(WAKE_CODE);
        drain();
        check(wake === 1'b1, "wake after the wake code");
        check(wake_rise == reset_time + 20 * BIT + CLOCK_DELAY + BIT / 2,
              "wake rises on the falling edge that ends the wake code");
        push_frame(8'b1111_0000);
        push_random(40, 1'b1);
        push_frame(8'b0101_0101);
        drain();
        check(wake === 1'b1, "wake held until reset");
        reset_receiver();
        push_random(30);
        drain();
        check(wake === 1'b0, "wake low after reset");

        // every other balanced code, and near misses of the preamble and the code
        start_frames();
        for (int index = 0; index < 70; index++) begin
            if (balanced[index] != WAKE_CODE) begin
                push_frame(balanced[index]);
                push_gap();
                drain();
                check(wake === 1'b0, $sformatf("no wake for code %08b", balanced[index]));
            end
        end
        for (int i = 0; i < 8; i++) begin
            push_frame(WAKE_CODE ^ (8'b1 << i));
            push_gap();
            drain();
            check(wake === 1'b0, $sformatf("no wake for code bit %0d flipped", i));
        end
        for (int i = 0; i < 8; i++) begin
            push_bits({PREAMBLE ^ (8'b1 << i), WAKE_CODE}, 16);
            push_gap();
            drain();
            // N = 6: the flip leaves at least six alternating bits only in the first two
            check(wake === (i >= 6), $sformatf("preamble bit %0d flipped: wake only with 6 alternating bits left", i));
            if (wake) begin
                clear_receiver();
            end
        end
        push_bits({PREAMBLE[7:1], WAKE_CODE}, 15);
        push_gap();
        push_bits({PREAMBLE, 1'b0, WAKE_CODE}, 17);
        push_gap();
        drain();
        check(wake === 1'b0, "no wake for the frame with a bit dropped or added");
        push_frame(WAKE_CODE);
        drain();
        check(wake === 1'b1, "wake after the near misses");

        // The frame starting at each bit around the end of settle, the carrier high from
        // reset. A negative offset means the frame began that many bits before reset released.
        for (int offset = -12; offset <= SETTLE_EDGES + 2; offset++) begin
            int counted_preamble;
            reset_receiver();
            push_random(offset > 0 ? offset : 0);
            push_bits({PREAMBLE, WAKE_CODE}, offset < 0 ? 16 + offset : 16);
            push_gap(2);
            drain();
            counted_preamble = SETTLE_EDGES + offset < 8 ? SETTLE_EDGES + offset : 8;
            check(wake === (counted_preamble >= 6),
                  $sformatf("frame from bit %0d: wake only with six preamble bits after settle", offset));
        end

        // hold's edges on the wake frame: up with the sixth preamble bit, down with the last word bit
        start_frames();
        push_gap();
        push_frame(WAKE_CODE);
        drain();
        check(hold_rise == reset_time + 11 * BIT + CLOCK_DELAY + BIT / 2,
              "hold rises on the falling edge of the sixth alternating bit");
        check(hold_fall == reset_time + 21 * BIT + CLOCK_DELAY + BIT / 2 && wake_rise == hold_fall,
              "hold falls with the last word bit, as wake rises");

        // hold falls when the run restarts, when a 1 makes it nine, when the carrier drops and
        // during clear
        clear_receiver();
        push_bits(8'b1010_1011, 8);
        push_gap();
        drain();
        check(hold_fall == $realtime - 2 - BIT && hold === 1'b0, "hold falls when the run restarts on 11");
        push_bits(9'b1_0101_0101, 9);
        push_gap(8);
        drain();
        check(hold_fall == $realtime - 2 - 8 * BIT && hold === 1'b0, "hold falls when a 1 makes the run nine");
        push_bits(8'b1010_1010, 8);
        push_gap();
        drain();
        check(hold_fall == $realtime - 2 && hold === 1'b0, "hold falls on a decision that does not count");
        push_bits(8'b1010_1010, 8);
        drain();
        check(hold === 1'b1, "hold high after eight alternating bits");
        #(BIT / 4);
        clear = 1'b1;
        @(posedge clk_s);
        @(negedge clk_s);
        #1;
        check(hold === 1'b0 && settle === 1'b0 && wake === 1'b0, "hold low after clear is seen, settle not yet high");
        @(posedge clk_s);
        #1;
        check(settle === 1'b1, "settle high on the next rising edge of clear");
        #(BIT / 4);
        clear = 1'b0;
        drain();

        // clear: wake drops, settle runs again and the false-wake count stays
        reset_receiver();
        push_random(SETTLE_EDGES);
        push_gap();
        push_frame(8'b0011_0011);
        push_gap();
        push_frame(WAKE_CODE);
        drain();
        check(wake === 1'b1 && ref_false_wakes == 1, "wake after one false wake");
        count_before = dut.u_wake.false_wakes;
        #(BIT / 4);
        clear = 1'b1;
        @(posedge clk_s);
        @(negedge clk_s);
        #1;
        check(wake === 1'b0, "wake drops on the falling edge after clear is seen");
        repeat (3) @(posedge clk_s);
        #(BIT / 4);
        clear = 1'b0;
        for (int edge_index = 0; edge_index < SETTLE_EDGES + 1; edge_index++) begin
            @(posedge clk_s);
            #1;
            check(settle === (edge_index < SETTLE_EDGES), $sformatf("settle after clear, edge %0d", edge_index));
        end
        check(dut.u_wake.false_wakes == count_before, "clear keeps the false-wake count");
        push_frame(WAKE_CODE);
        drain();
        check(wake === 1'b1, "wake again after clear");

        // carrier low: ignored decisions, a preamble cut short, a word cut short
        reset_receiver();
        push_random(SETTLE_EDGES);
        push_gap();
        push_bits({PREAMBLE, WAKE_CODE}, 16, 1'b0);
        push_random(20, 1'b0);
        drain();
        check(wake === 1'b0 && ref_false_wakes == 0, "no wake and no count with the carrier low");
        push_bits(PREAMBLE[7:5], 3);
        push_gap();
        push_bits({PREAMBLE[3:0], WAKE_CODE}, 12);
        push_gap();
        drain();
        check(wake === 1'b0 && ref_false_wakes == 0, "no wake after a preamble cut to four bits");
        for (int cut = 0; cut < 8; cut++) begin
            push_bits(PREAMBLE, 8);
            for (int i = 7; i >= 0; i--) begin
                push_bits(WAKE_CODE[i], 1, i != 7 - cut);
            end
            push_gap();
            drain();
            // the word starts with its first bit, so a cut there leaves no word to count
            check(wake === 1'b0 && ref_false_wakes == cut, $sformatf("word cut at bit %0d: %0d failed words", cut, cut));
        end
        push_frame(WAKE_CODE);
        drain();
        check(wake === 1'b1, "wake after the cut words");

        // every setting: the word, its allowed errors, one more, a short or damaged preamble
        for (int setting = 0; setting < 256; setting++) begin
            int bits;
            int allowed;
            int needed;
            {length, errors, alternating, doubled} = setting[7:0];
            bits = word_bits();
            allowed = allowed_errors();
            needed = needed_run();
            word = {$random(seed)};
            word[bits - 1] = 1'b0;
            reset_receiver();
            push_random(SETTLE_EDGES);
            push_gap();

            push_word_frame();
            drain();
            check(wake === 1'b1, $sformatf("setting %08b: the wake frame wakes", setting[7:0]));
            clear_receiver();

            flips = random_flips(allowed, 0, bits - 2);
            if (doubled) begin
                flips = (flips << bits) | random_flips(allowed, 0, bits - 1);
            end
            push_word_frame(flips);
            drain();
            check(wake === 1'b1, $sformatf("setting %08b: %0d errors in each copy wake", setting[7:0], allowed));
            clear_receiver();

            count_before = ref_false_wakes;
            if (doubled && ($random(seed) & 1)) begin
                flips = random_flips(allowed + 1, 0, bits - 1);
            end else begin
                flips = random_flips(allowed + 1, 0, bits - 2) << (doubled ? bits : 0);
            end
            push_word_frame(flips);
            push_gap();
            drain();
            check(wake === 1'b0 && ref_false_wakes == count_before + 1,
                  $sformatf("setting %08b: %0d errors in a copy fail and count", setting[7:0], allowed + 1));

            flips = '0;
            flips[frame_bits() - 1] = 1'b1;
            push_word_frame(flips);
            push_gap();
            drain();
            check(wake === 1'b0, $sformatf("setting %08b: no wake with the first word bit flipped", setting[7:0]));

            push_word_frame('0, PREAMBLE ^ 8'h80);
            push_gap();
            drain();
            check(wake === (needed <= 7), $sformatf("setting %08b: first preamble bit flipped", setting[7:0]));
            if (wake) begin
                clear_receiver();
            end

            push_word_frame('0, PREAMBLE, needed - 1);
            push_gap();
            drain();
            check(wake === 1'b0, $sformatf("setting %08b: no wake after %0d alternating bits", setting[7:0], needed - 1));
            push_word_frame('0, PREAMBLE, needed);
            push_gap();
            drain();
            check(wake === 1'b1, $sformatf("setting %08b: wake after %0d alternating bits", setting[7:0], needed));
        end
        {length, errors, alternating, doubled} = {2'd0, 2'd0, 3'd2, 1'b0};
        word = DEFAULT_WORD;

        // reset after the fifth bit of the code is decided, before it is shifted in
        start_frames();
        push_bits({PREAMBLE, WAKE_CODE[7:3]}, 13);
        while (decisions.size() > 0) @(posedge clk_s);
        #(DECISION_DELAY + 300);
        rst_n = 1'b0;
        #1;
        check(settle === 1'b0 && wake === 1'b0 && hold === 1'b0, "settle, hold and wake low in a reset within a frame");
        wait_bit_start();
        #(RELEASE);
        rst_n = 1'b1;
        #1;
        check(settle === 1'b1, "settle high after a reset within a frame");
        push_random(SETTLE_EDGES);
        push_bits(WAKE_CODE[2:0], 3);
        push_gap(2);
        drain();
        check(wake === 1'b0, "no wake from a frame cut by reset");
        push_frame(WAKE_CODE);
        drain();
        check(wake === 1'b1, "wake from the frame after the reset");

        // another word on the port
        word = 32'h0000_0034;
        start_frames();
        push_frame(WAKE_CODE);
        push_gap();
        drain();
        check(wake === 1'b0, "no wake for 00001111 when the word is 00110100");
        push_frame(8'b0011_0100);
        drain();
        check(wake === 1'b1, "wake for 00110100");
        word = DEFAULT_WORD;

        // random decisions with frames among them, the carrier high, against the reference alone
        start_frames();
        for (int i = 0; i < 12; i++) begin
            push_random(20, 1'b1);
            push_frame(i % 4 == 3 ? WAKE_CODE : 8'b0011_0011);
        end
        drain();

        // two codes and two more without a reset, sclk edge on either side of the gate's fall
        reset_receiver();
        test_en = 1'b1;
        measure_code(1000.0 / 30.0, -1.0, "30 MHz, sclk edge before the gate falls");
        measure_code(1000.0 / 40.0, 1.0, "40 MHz, sclk edge after the gate falls");
        push_random(SETTLE_EDGES);
        for (int i = 0; i < 5; i++) begin
            push_gap();
            push_frame(8'b0011_0011);
        end
        drain();
        check(ref_false_wakes == 5, "five false wakes counted");
        measure_code(1000.0 / 35.0, 1.0, "35 MHz, sclk edge after the gate falls");
        check(false_wakes_read == 5, "five false wakes read");

        // the count moving while the tester reads: a value it held during the readout
        for (int i = 0; i < 40; i++) begin
            push_gap();
            push_frame(8'b0011_1100);
        end
        #(10 * BIT);
        measure_code(1000.0 / 32.0, -1.0, "32 MHz, sclk edge before the gate falls, false wakes moving", 1'b1);
        drain();

        // the count saturates at 255 and clears only on reset
        for (int i = 0; i < 260; i++) begin
            push_gap();
            push_frame(8'b0101_0011);
        end
        drain();
        check(ref_false_wakes == 255, "false wakes saturate at 255");
        clear_receiver();
        measure_code(1000.0 / 35.0, 1.0, "35 MHz after clear, false wakes saturated");
        check(false_wakes_read == 255, "255 false wakes read after clear");
        reset_receiver();
        measure_code(1000.0 / 35.0, -1.0, "35 MHz after reset");
        check(false_wakes_read == 0, "no false wakes read after reset");

        // test mode off: the gate is ignored and sdo stays low
        test_en = 1'b0;
        ones = 0;
        fork
            pulse_gate();
            begin
                repeat ($rtoi(GATE / SCLK_PERIOD) + 30) begin
                    sclk = 1'b1;
                    #(SCLK_PERIOD / 2);
                    sclk = 1'b0;
                    ones += sdo !== 1'b0;
                    #(SCLK_PERIOD / 2);
                end
            end
        join
        check(ones == 0, "sdo low with test mode off");

        // Other traffic against every 8-bit word that starts with 0, at 2 errors (capped to 1),
        // with the uncapped copy on every fifth word
        start_traffic();
        errors = 2'd2;
        most_woken = 0;
        words_woken = 0;
        for (int index = 0; index < 35; index++) begin
            word = {24'b0, balanced[index]};
            uncapped_on = index % 5 == 0;
            traffic_pairs(balanced[index], 2, woken);
            if (uncapped_on) begin
                most_woken = woken > most_woken ? woken : most_woken;
                words_woken += woken > 0;
            end
        end
        $display("traffic, 8 bits: %0d bursts at 4 to 8 alternating bits; without the cap, 2 errors woke %0d bursts, %0d of 7 words, up to %0d codes a word",
                 traffic_bursts, uncapped_wakes, words_woken, most_woken);
        check(words_woken == 7, "without the cap, 2 errors wake every 8-bit word tried on other traffic");

        // longer words made of a code and the preamble, at 4 alternating bits only
        copies_on = 1'b0;
        uncapped_on = 1'b1;
        for (int bits = 16; bits <= 32; bits += 8) begin
            length = bits / 8 - 1;
            uncapped_wakes = 0;
            for (int index = 3; index < 35; index += 13) begin
                word_value = {balanced[index], PREAMBLE, WAKE_CODE, PREAMBLE};
                word = word_value >> (32 - bits);
                traffic_pairs(balanced[index], 2, woken);
            end
            $display("traffic, %0d bits: without the cap, 2 errors woke %0d bursts", bits, uncapped_wakes);
            check(uncapped_wakes > 0, $sformatf("without the cap, 2 errors wake a %0d-bit word on other traffic", bits));
        end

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
