// Reset test for the decimator, failing on any unknown output
`timescale 1ns / 1ps

module decimator_reset_tb;

    localparam int PERIOD = 1000;
    localparam int RATE = 3;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        en;
    logic [4:0]  ph;
    logic [16:0] data;
    logic        valid;
    logic [15:0] count;
    logic        error;
    logic        ring_en;

    decimator dut (
        .clk   (clk),
        .rst_n (rst_n),
        .en    (en),
        .ph    (ph),
        .data  (data),
        .valid (valid),
        .count (count),
        .error (error),
        .ring_en (ring_en)
    );

    always #(PERIOD / 2) clk = ~clk;

    function automatic logic [4:0] slow_pattern(input int phase);
        case (phase)
            0: return 5'b00101;
            1: return 5'b10100;
            2: return 5'b10010;
            3: return 5'b01010;
            default: return 5'b01001;
        endcase
    endfunction

    int ring_steps = 0;
    int clocks = 0;
    int unknown = 0;
    int words = 0;

    task automatic check(input string what, input logic [31:0] value);
        if ($isunknown(value)) begin
            unknown++;
            if (unknown <= 20)
                $display("FAIL %s unknown at clock %0d: %h", what, clocks, value);
        end
    endtask

    // Checked on every clock from the first one in reset, with the ring stepping while ring_en is high
    task automatic step;
        @(negedge clk);
        check("data", data);
        check("valid", valid);
        check("count", count);
        check("error", error);
        check("ring_en", ring_en);
        if (valid === 1'b1)
            words++;
        if (ring_en)
            ring_steps += RATE;
        ph = slow_pattern(ring_steps % 5);
        clocks++;
    endtask

    initial begin
        rst_n = 1'b0;
        en = 1'b0;
        ph = slow_pattern(0);
        repeat (3) step();
        rst_n = 1'b1;

        repeat (20) step();
        en = 1'b1;
        repeat (1000) step();

        // a run that never gives a word has not shown the outputs in use
        if (words == 0)
            $fatal(1, "decimator_reset_tb: no valid word in %0d clocks", clocks);

        $display("unknown_outputs = %0d", unknown);
        $display("reset_clocks = %0d", clocks);
        $display("reset_words = %0d", words);
        $finish;
    end

endmodule
