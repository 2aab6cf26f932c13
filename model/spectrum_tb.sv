// Spectrum testbench: the model and the decimator on a sine input, every valid word written to a file
`timescale 1ns / 1ps

module spectrum_tb;

    localparam real HALF_PERIOD = 500.0;  // ns, 1 MHz clock
    localparam real TIME_UNIT = 1.0e-9;  // s, from the timescale
    localparam int RATIO = 125;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        en = 1'b0;
    logic [4:0]  trim;
    real         iin = 0.0;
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

    real offset, amplitude, tone;

    // input, once a clock
    always @(posedge clk)
        iin = offset + amplitude * $sin(6.283185307179586 * tone * $realtime * TIME_UNIT);

    initial begin
        int code, words, written, limit, file;
        string path;

        if (!$value$plusargs("code=%d", code) || code < 0 || code > 31)
            $fatal(1, "spectrum_tb: +code=0..31 needed");
        if (!$value$plusargs("words=%d", words) || words < 1)
            $fatal(1, "spectrum_tb: +words=N (at least 1) needed");
        if (!$value$plusargs("out=%s", path))
            $fatal(1, "spectrum_tb: +out=FILE needed");
        if (!$value$plusargs("offset=%f", offset))
            offset = 100e-9;
        if (!$value$plusargs("amplitude=%f", amplitude))
            amplitude = 100e-9;
        if (!$value$plusargs("tone=%f", tone))
            tone = 490.0;
        trim = code[4:0];
        file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, "spectrum_tb: cannot write %s", path);

        // reset, then enable
        repeat (2) @(posedge clk);
        rst_n <= 1'b1;
        repeat (2) @(posedge clk);
        en <= 1'b1;

        // valid is high for one whole clock after a rising edge, so it is read at the falling edge
        written = 0;
        limit = (words + 4) * RATIO + 100;
        while (written < words) begin
            @(negedge clk);
            if (valid) begin
                $fdisplay(file, "%0d", data);
                written++;
            end
            limit--;
            if (limit == 0)
                $fatal(1, "spectrum_tb: %0d of %0d words after %0d clocks", written, words,
                       (words + 4) * RATIO + 100);
        end
        $fclose(file);

        $display("words = %0d", written);
        $display("error = %0d", error);
        $finish;
    end

endmodule
