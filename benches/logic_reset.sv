// Reset test of fielo_logic: outputs that stay unknown after reset
`timescale 1ns/1ps

module logic_reset;

    localparam realtime BIT = 2000.0;
    localparam realtime CLOCK_DELAY = 1000.5;
    localparam realtime DECISION_DELAY = 3.0;
    localparam realtime RELEASE = 50.0;
    localparam realtime ILRO_PERIOD = 1000.0 / 35.0;
    localparam realtime SCLK_PERIOD = 1000.0;
    localparam logic [7:0] WAKE_CODE = 8'b0000_1111;

    // everything floats or is unknown at power-up
    logic       rst_n = 1'bx;
    logic       clk_s = 1'bx;
    logic       data = 1'bx;
    logic [7:0] wake_code = 8'bx;
    logic       cnt = 1'bx;
    logic       test_en = 1'bz;
    logic       gate = 1'bz;
    logic       sclk = 1'bz;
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

    // settle, wake, sdo: seen unknown at any sample since reset
    logic [2:0] unknown = 3'b000;
    int samples = 0;

    // Icarus 13 reports a concatenation of known nets as unknown, so each output is tested alone
    task automatic sample(input string where);
        logic [2:0] now;
        now = {$isunknown(settle), $isunknown(wake), $isunknown(sdo)};
        samples++;
        if (now != 3'b000) begin
            $display("unknown %s: settle %b wake %b sdo %b", where, settle, wake, sdo);
        end
        unknown |= now;
    endtask

    task automatic run_bits(input int bits, input int known_from);
        #(CLOCK_DELAY);
        for (int k = 0; k < bits; k++) begin
            clk_s = 1'b1;
            #(DECISION_DELAY);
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

        // receive mode: clocks known, data unknown until the slicer's first decisions
        // after settle, wake_code tied, the test pins left floating
        #(BIT - 41);
        clk_s = 1'b0;
        cnt = 1'b0;
        wake_code = WAKE_CODE;
        sample("in reset with the clocks known");
        #(RELEASE);
        rst_n = 1'b1;
        #1;
        sample("at release");
        #(BIT - RELEASE - 1);
        run_bits(12, 6);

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
        $display("x_outputs = %0d", $countones(unknown));
        $finish;
    end

    initial begin
        #1.0e6;
        $display("logic_reset: stopped at the time limit");
        $finish;
    end

endmodule
