// Reset test of fielo_logic: outputs that stay unknown after reset
`timescale 1ns/1ps

module logic_reset;

    localparam realtime BIT = 2000.0;
    localparam realtime CLOCK_DELAY = 1000.5;
    localparam realtime DECISION_DELAY = 3.0;
    localparam realtime RELEASE = 50.0;
    localparam realtime ILRO_PERIOD = 1000.0 / 35.0;
    localparam realtime SCLK_PERIOD = 1000.0;
    localparam logic [31:0] WORD = 32'h0000_000F;

    // everything floats or is unknown at power-up
    logic        rst_n = 1'bx;
    logic        clk_s = 1'bx;
    logic        data = 1'bx;
    logic        carrier = 1'bx;
    logic        clear = 1'bx;
    logic [31:0] word = 32'bx;
    logic [1:0]  length = 2'bx;
    logic [1:0]  errors = 2'bx;
    logic [2:0]  alternating = 3'bx;
    logic        doubled = 1'bx;
    logic        cnt = 1'bx;
    logic        test_en = 1'bz;
    logic        gate = 1'bz;
    logic        sclk = 1'bz;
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

    // settle, hold, wake, sdo and the detector's and readout's state: seen unknown at any
    // sample since reset
    localparam int WATCHED = 8;
    logic [WATCHED-1:0] unknown = '0;
    int samples = 0;

    // Icarus 13 reports a concatenation of known nets as unknown, so each one is tested alone
    task automatic sample(input string where);
        logic [WATCHED-1:0] now;
        now = {$isunknown(settle), $isunknown(hold), $isunknown(wake), $isunknown(sdo),
               $isunknown(dut.u_wake.state), $isunknown(dut.u_wake.run),
               $isunknown(dut.u_wake.false_wakes_gray), $isunknown(dut.u_count.false_wakes_sync)};
        samples++;
        if (now != '0) begin
            $display("unknown %s: settle %b hold %b wake %b sdo %b state %b run %b false wakes %b, %b", where,
                     settle, hold, wake, sdo, dut.u_wake.state, dut.u_wake.run, dut.u_wake.false_wakes_gray,
                     dut.u_count.false_wakes_sync);
        end
        unknown |= now;
    endtask

    task automatic run_bits(input int bits, input int known_from);
        #(CLOCK_DELAY);
        for (int k = 0; k < bits; k++) begin
            clk_s = 1'b1;
            #(DECISION_DELAY);
            // the squelch's sample for the next edge, then the decision on this one
            if (k + 1 >= known_from) begin
                carrier = 1'b1;
            end
            if (k >= known_from) begin
                data = k[0];
            end
            #(BIT / 2 - DECISION_DELAY);
            clk_s = 1'b0;
            #1;
            sample($sformatf("after bit %0d", k));
            #(BIT / 2 - 1);
        end
    endtask

    initial begin
        // reset with every input unknown, the clocks included
        #20;
        rst_n = 1'b0;
        #5 clk_s = 1'b1;
        #5 clk_s = 1'bx;
        #5 cnt = 1'b1;
        #5 cnt = 1'bx;
        #1;
        sample("in reset");

        // receive mode: clocks known, data and carrier unknown until the first decision that
        // counts (the fifth edge after release), the settings tied, the test pins left floating
        #(BIT - 41);
        clk_s = 1'b0;
        cnt = 1'b0;
        clear = 1'b0;
        word = WORD;
        length = 2'd0;
        errors = 2'd0;
        alternating = 3'd2;
        doubled = 1'b0;
        sample("in reset with the clocks known");
        #(RELEASE);
        rst_n = 1'b1;
        #1;
        sample("at release");
        #(BIT - RELEASE - 1);
        run_bits(24, 5);

        // test mode: a second reset with the gate and the ILRO unknown
        rst_n = 1'b0;
        test_en = 1'b1;
        gate = 1'bx;
        cnt = 1'bx;
        sclk = 1'bx;
        #10;
        sample("in the second reset");
        gate = 1'b0;
        cnt = 1'b0;
        sclk = 1'b0;
        #(RELEASE);
        rst_n = 1'b1;
        #1;
        sample("at the second release");
        fork
            repeat (2000) begin
                #(ILRO_PERIOD / 2) cnt = 1'b1;
                #(ILRO_PERIOD / 2) cnt = 1'b0;
            end
            repeat (40) begin
                #(SCLK_PERIOD / 2 - 1) sclk = 1'b1;
                #(SCLK_PERIOD / 2) sclk = 1'b0;
                #1;
                sample("after an sclk edge");
            end
            begin
                #5000 gate = 1'b1;
                #20000 gate = 1'b0;
            end
        join

        $display("samples = %0d", samples);
        // outputs and state registers seen unknown
        $display("x_outputs = %0d", $countones(unknown));
        $finish;
    end

    initial begin
        #1.0e6;
        $display("logic_reset: stopped at the time limit");
        $finish;
    end

endmodule
