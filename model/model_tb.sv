// Count testbench: the model and the decimator at a constant input, counted over a window of clocks
`timescale 1ns / 1ps

module model_tb;

    localparam real HALF_PERIOD = 500.0;  // ns, 1 MHz clock

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        en = 1'b0;
    logic [4:0]  trim;
    real         iin;
    logic [4:0]  ph;
    logic [16:0] data;
    logic        valid;
    logic [15:0] count;
    logic        error;
    logic        ring_en;

    gorcdc_model model (.clk(clk), .en(ring_en), .trim(trim), .iin(iin), .ph(ph));
    decimator decimator (.clk(clk), .rst_n(rst_n), .en(en), .ph(ph), .data(data), .valid(valid),
                         .count(count), .error(error), .ring_en(ring_en));

    always #(HALF_PERIOD) clk = ~clk;

    function automatic bit three_high(input logic [4:0] pattern);
        case (pattern)
            5'b01101, 5'b10101, 5'b10110, 5'b11010, 5'b01011: return 1'b1;
            default: return 1'b0;
        endcase
    endfunction

    initial begin
        int code, clocks, settle, enable;
        real current;
        real previous_phase, previous_time, start_phase, start_time;
        logic [15:0] start_count;
        int three_high_clocks, pattern_changes;
        logic [4:0] last_pattern;

        if (!$value$plusargs("code=%d", code) || code < 0 || code > 31)
            $fatal(1, "model_tb: +code=0..31 needed");
        if (!$value$plusargs("iin=%f", current))
            $fatal(1, "model_tb: +iin=AMPS needed");
        if (!$value$plusargs("clocks=%d", clocks) || clocks < 1)
            $fatal(1, "model_tb: +clocks=N (at least 1) needed");
        if (!$value$plusargs("settle=%d", settle))
            settle = 20;
        if (!$value$plusargs("enable=%d", enable))
            enable = 1;
        trim = code[4:0];
        iin = current;

        // reset, then enable
        repeat (2) @(posedge clk);
        rst_n <= 1'b1;
        repeat (2) @(posedge clk);
        en <= enable != 0;
        repeat (settle) @(posedge clk);

        // The decimator's count after a rising edge holds the patterns up to the falling edge
        // before the previous rising edge, so the model phase is read one clock late to match.
        #1;
        previous_phase = model.phase;
        previous_time = model.updated_at;
        @(posedge clk);
        #1;
        start_count = count;
        start_phase = previous_phase;
        start_time = previous_time;
        last_pattern = ph;
        three_high_clocks = 0;
        pattern_changes = 0;

        repeat (clocks) begin
            previous_phase = model.phase;
            previous_time = model.updated_at;
            @(posedge clk);
            #1;
            if (three_high(ph))
                three_high_clocks++;
            if (ph != last_pattern)
                pattern_changes++;
            last_pattern = ph;
        end

        $display("steps = %0d", count - start_count);
        $display("phase_steps = %.9f", previous_phase - start_phase);
        $display("frequency_hz = %.9e", (previous_phase - start_phase) / (5.0 * (previous_time - start_time)));
        $display("three_high_clocks = %0d", three_high_clocks);
        $display("pattern_changes = %0d", pattern_changes);
        $display("last_pattern = %05b", last_pattern);
        $display("error = %0d", error);
        $finish;
    end

endmodule
