// Reset test of helka_cal: every output bit must be 0 or 1 after reset, with every input driven.
`timescale 1ns / 1ps

module helka_cal_reset_tb;

    // one instance per input pattern, so that each starts from unknown registers
    localparam int PATTERNS = 8;
    // {sel_ext, trim_ext, ext, osc level, toggle osc}, first pattern on the right
    localparam logic [10*PATTERNS-1:0] PATTERN = {
        10'b1_111111_1_1_1,
        10'b0_001100_1_0_1,
        10'b1_110011_1_1_0,
        10'b0_010101_1_0_0,
        10'b1_101010_0_1_1,
        10'b1_111111_0_0_1,
        10'b0_000000_0_1_0,
        10'b0_000000_0_0_0
    };

    logic clk = 1'b0;
    logic rst_n;
    logic oscillate = 1'b0;
    wire  [9*PATTERNS-1:0] outputs;

    always #7.8125 clk = ~clk;

    for (genvar index = 0; index < PATTERNS; index++) begin : instances
        localparam logic [9:0] INPUTS = PATTERN[10*index +: 10];
        wire osc = INPUTS[0] ? oscillate : INPUTS[1];

        helka_cal dut (
            .clk     (clk),
            .rst_n   (rst_n),
            .osc     (osc),
            .ext     (INPUTS[2]),
            .trim_ext(INPUTS[8:3]),
            .sel_ext (INPUTS[9]),
            .trim    (outputs[9*index +: 6]),
            .sel     (outputs[9*index + 6]),
            .done    (outputs[9*index + 7]),
            .err     (outputs[9*index + 8])
        );
    end

    always #1064.0 oscillate = ~oscillate;

    int unknown = 0;
    int samples = 0;
    int finished = 0;

    task automatic sample();
        for (int index = 0; index < 9 * PATTERNS; index++) begin
            samples++;
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) begin
                unknown++;
                $display("unknown output bit %0d of pattern %0d at %0t", index % 9, index / 9, $time);
            end
        end
    endtask

    initial begin
        rst_n = 1'b0;
        #(3.3);
        sample();

        repeat (4) @(posedge clk);
        #(1.0);
        sample();

        rst_n = 1'b1;
        repeat (40) begin
            @(posedge clk);
            #(1.0);
            sample();
        end

        // a second reset in the middle of a run
        #(20000.0);
        rst_n = 1'b0;
        #(1.0);
        sample();
        #(500.0);
        rst_n = 1'b1;
        repeat (10) begin
            @(posedge clk);
            #(1.0);
            sample();
        end

        // On through the end of the search, the time-outs of the stopped patterns and the sensor
        // monitor after them, then a third reset in the sensor phase.
        repeat (200) begin
            #(1000.0);
            sample();
        end
        for (int index = 0; index < PATTERNS; index++)
            if (outputs[9*index + 7] === 1'b1) finished++;
        rst_n = 1'b0;
        #(1.0);
        sample();
        #(500.0);
        rst_n = 1'b1;
        repeat (10) begin
            @(posedge clk);
            #(1.0);
            sample();
        end

        $display("output bits sampled: %0d, patterns with done before the third reset: %0d", samples, finished);
        $display("x_outputs = %0d", unknown);
        $finish;
    end

endmodule
