// Decimator testbench around the channel model, with a reference of its own
`timescale 1ns / 1ps

module decimator_tb;

    localparam int RATIO = 125;
    localparam int TAPS = 2 * RATIO - 1;
    localparam int DEPTH = 1 << 17;
    localparam int REPORTED = 20;
    localparam logic [4:0] PRESET = 5'b00101;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        en = 1'b0;
    logic [4:0]  trim = 5'd15;
    real         iin = 0.0;
    logic [4:0]  ring_ph;
    logic [4:0]  ph;
    logic [16:0] data;
    logic        valid;
    logic [15:0] count;
    logic        error;
    logic        ring_en;

    gorcdc_model model (.clk(clk), .en(ring_en), .trim(trim), .iin(iin), .ph(ring_ph));
    decimator dut (.clk(clk), .rst_n(rst_n), .en(en), .ph(ph), .data(data), .valid(valid),
                   .count(count), .error(error), .ring_en(ring_en));

    always #500 clk = ~clk;

    // A sampler upset stands in for the ring on the clocks that the sequence picks
    logic       inject = 1'b0;
    logic [4:0] injected = '0;
    assign ph = inject ? injected : ring_ph;

    // Reference
    // Built from the decimator's description, not from its RTL: a pattern table, the advance
    // rules, and the sinc2 as a direct 249-tap convolution of the advances.
    function automatic int pattern_phase(input logic [4:0] pattern);
        case (pattern)
            5'b00101, 5'b01101: return 0;
            5'b10100, 5'b10101: return 1;
            5'b10010, 5'b10110: return 2;
            5'b01010, 5'b11010: return 3;
            5'b01001, 5'b01011: return 4;
            default: return -1;
        endcase
    endfunction

    function automatic logic [4:0] illegal_pattern(input int index);
        case (index % 8)
            0: return 5'b00000;
            1: return 5'b11111;
            2: return 5'b00011;
            3: return 5'b11000;
            4: return 5'b10001;
            5: return 5'b01110;
            6: return 5'b00111;
            default: return 5'b11100;
        endcase
    endfunction

    // One entry a sample, the pattern that the decimator registers at the next rising edge
    int  sample = 0;
    bit  reset_at [DEPTH];
    int  advance [DEPTH];
    bit  counted [DEPTH];
    int  run_start [DEPTH];
    int  expected_count [DEPTH];
    bit  expected_error [DEPTH];
    bit  expected_ring_en [DEPTH];
    int  model_count [DEPTH];     // -1 where the model's steps are not compared
    int  segment [DEPTH];
    real steady_word [DEPTH];

    // reference state
    bit en_meta = 1'b0, en_ring = 1'b0, en_counting = 1'b0;
    bit started = 1'b0;
    int reference = 0;
    int last_advance = 0;
    bit flagged = 1'b0;
    int total = 0;
    int start = 0;
    int run_base = 0;
    int injected_at = -10;
    int illegal_index = 0;

    // what the sequence and the model did
    int segment_id = 0;
    bit ring_running = 1'b0;
    real last_iin = 0.0;

    int failures = 0;
    int checked = 0;
    int words_checked = 0;
    int model_checks = 0;
    int three_high_samples = 0;
    int illegal_samples = 0;
    int wraps = 0;
    int last_count_seen = 0;

    task automatic compare(input string what, input logic [31:0] got, input logic [31:0] expected);
        checked++;
        if (got !== expected) begin
            failures++;
            if (failures <= REPORTED)
                $display("FAIL %s at sample %0d: got %0d, expected %0d", what, sample, got, expected);
        end
    endtask

    task automatic compare_near(input string what, input int got, input real expected, input real limit);
        checked++;
        words_checked++;
        if (!(got - expected < limit && expected - got < limit)) begin
            failures++;
            if (failures <= REPORTED)
                $display("FAIL %s at sample %0d: got %0d, expected %.1f within %.0f", what, sample,
                         got, expected, limit);
        end
    endtask

    // Outputs seen before sample k is taken cover the samples up to k - 2
    task automatic check_outputs;
        int last, since, word, oldest;
        bit expect_valid;

        last = sample - 2;
        if (last < 0 || reset_at[last] || reset_at[last + 1]) begin
            compare("count in reset", count, 0);
            compare("valid in reset", valid, 0);
            compare("error in reset", error, 0);
            return;
        end

        compare("count", count, expected_count[last]);
        compare("error", error, expected_error[last]);
        compare("ring_en", ring_en, expected_ring_en[last + 1]);
        if (model_count[last] >= 0) begin
            compare("count against the model's steps", count, model_count[last]);
            model_checks++;
        end

        expect_valid = 1'b0;
        if (counted[last]) begin
            since = last + 1 - run_start[last];
            expect_valid = since % RATIO == 0 && since >= 3 * RATIO;
        end
        compare("valid", valid, expect_valid);

        if (expect_valid && valid === 1'b1) begin
            word = 0;
            for (int j = 0; j < TAPS; j++)
                if (last - 2 - j >= 0)
                    word += (j < RATIO ? j + 1 : TAPS - j) * advance[last - 2 - j];
            compare("data", data, word % 131072);

            // every valid word of a steady ring lies within quantisation of the steady word
            oldest = last - TAPS - 3;
            if (oldest >= 0 && segment[oldest] == segment[last] && steady_word[last] > 0.0)
                compare_near("data against the steady word", data, steady_word[last], RATIO);
        end

        if (count < last_count_seen)
            wraps++;
        last_count_seen = count;
    endtask

    // The reference takes the sample registered at the next rising edge
    task automatic reference_sample(input logic [4:0] pattern, input bit in_reset);
        int phase, steps, dead_steps;
        bit legal, counting;

        reset_at[sample] = in_reset;
        if (in_reset) begin
            en_meta = 1'b0;
            en_ring = 1'b0;
            en_counting = 1'b0;
            started = 1'b0;
            reference = 0;
            last_advance = 0;
            flagged = 1'b0;
            total = 0;
            advance[sample] = 0;
            counted[sample] = 1'b0;
            expected_ring_en[sample] = 1'b0;
            model_count[sample] = -1;
            return;
        end

        // two-flop synchroniser, then one more flop beside the pattern register
        en_counting = en_ring;
        en_ring = en_meta;
        en_meta = en;
        expected_ring_en[sample] = en_ring;

        phase = pattern_phase(pattern);
        legal = phase >= 0;
        counting = en_counting && (started || (legal && pattern != PRESET));

        steps = 0;
        if (counting)
            steps = legal ? (phase - reference + 5) % 5 : last_advance;
        if (counting && steps == 0)
            steps = 5;

        if (counting && !started) begin
            start = sample;
            run_base = total;
        end
        started = counting;
        if (legal)
            reference = phase;
        else if (counting)
            reference = (reference + last_advance) % 5;
        if (counting && legal)
            last_advance = steps;
        if (counting && !legal)
            flagged = 1'b1;

        total = (total + steps) % 65536;
        advance[sample] = steps;
        counted[sample] = counting;
        run_start[sample] = start;
        expected_count[sample] = total;
        expected_error[sample] = flagged;

        // The model's phase counts a dead time as the step being entered, as its patterns do.
        // A repeated advance is only put right by the next legal sample.
        model_count[sample] = -1;
        if (counting && ring_running && injected_at < sample) begin
            dead_steps = $rtoi(model.phase + model.dead_time / model.step_time);
            model_count[sample] = (run_base + dead_steps) % 65536;
        end
    endtask

    // One clock: check, apply the sequence's changes, then take the next sample from the model or
    // from an upset. Changes land 499 ns before the rising edge, as a register of another clock
    // would make them.
    bit en_next = 1'b0;
    bit rst_n_next = 1'b0;

    task automatic step(input bit upset = 1'b0);
        @(negedge clk);
        #1;
        check_outputs();

        if (en_next != en && !en_next)
            segment_id++;
        en = en_next;
        rst_n = rst_n_next;
        if (model.phase > 0.0 && ring_en && !ring_running)
            segment_id++;
        ring_running = ring_en && model.phase > 0.0;
        if (iin != last_iin)
            segment_id++;
        last_iin = iin;

        inject = upset;
        if (upset) begin
            injected = illegal_pattern(illegal_index);
            illegal_index++;
            illegal_samples++;
            injected_at = sample;
            segment_id++;
        end
        #1;
        if (pattern_phase(ph) >= 0 && (ph[0] + ph[1] + ph[2] + ph[3] + ph[4]) == 3)
            three_high_samples++;

        segment[sample] = segment_id;
        steady_word[sample] = ring_running ? 15625.0 * 1.0e-6 / model.step_time : 0.0;
        reference_sample(ph, !rst_n);
        sample++;
    endtask

    task automatic clocks(input int n);
        repeat (n) step();
    endtask

    task automatic set_en(input bit value);
        en_next = value;
        step();
    endtask

    task automatic set_rst_n(input bit value);
        rst_n_next = value;
        step();
    endtask

    task automatic set_iin(input real value);
        iin = value;
    endtask

    initial begin
        // reset with a frozen ring
        set_iin(100e-9);
        clocks(4);
        set_rst_n(1'b1);
        clocks(20);

        // ring starts 0, 12 and 20 us after en
        model.start_delay = 0.0;
        set_en(1'b1);
        clocks(900);
        set_en(1'b0);
        clocks(20);
        model.start_delay = 12.0e-6;
        set_en(1'b1);
        clocks(900);
        set_en(1'b0);
        clocks(20);
        model.start_delay = 20.0e-6;
        set_en(1'b1);
        clocks(900);

        // an illegal pattern before any legal sample after en, with the ring still frozen;
        // error must stay low
        set_en(1'b0);
        clocks(20);
        model.start_delay = 12.0e-6;
        set_en(1'b1);
        clocks(1);
        repeat (3) step(1'b1);
        clocks(900);

        // en dropped inside the hold-off, before the ring leaves its preset
        set_en(1'b0);
        clocks(20);
        model.start_delay = 20.0e-6;
        set_en(1'b1);
        clocks(8);
        set_en(1'b0);
        clocks(5);
        model.start_delay = 0.0;
        set_en(1'b1);
        clocks(900);

        // a frozen ring that never starts
        set_en(1'b0);
        clocks(20);
        model.start_delay = 1.0;
        set_en(1'b1);
        clocks(400);
        set_en(1'b0);
        clocks(20);
        model.start_delay = 0.0;
        set_en(1'b1);
        clocks(300);

        // steady rings from about 1 to about 4.7 steps a clock
        set_iin(-95.0e-9);
        clocks(700);
        set_iin(0.0);
        clocks(700);
        set_iin(200.0e-9);
        clocks(700);
        set_iin(300.0e-9);
        clocks(700);
        set_iin(100.0e-9);
        clocks(300);

        // en low for one clock in the middle of a window
        clocks(60);
        set_en(1'b0);
        set_en(1'b1);
        clocks(900);

        // illegal samples in a steady ring, one and two in a row
        step(1'b1);
        clocks(300);
        step(1'b1);
        step(1'b1);
        clocks(400);

        // reset inside a run, then an illegal sample on the second clock that counts
        set_rst_n(1'b0);
        clocks(3);
        set_rst_n(1'b1);
        clocks(2);
        step(1'b1);
        clocks(900);

        // count wraps past 65,535 at full scale
        set_iin(300.0e-9);
        clocks(15000);

        $display("checked_outputs = %0d", checked);
        $display("failures = %0d", failures);
        $display("model_checks = %0d", model_checks);
        $display("words_checked = %0d", words_checked);
        $display("three_high_samples = %0d", three_high_samples);
        $display("illegal_samples = %0d", illegal_samples);
        $display("count_wraps = %0d", wraps);
        $display("samples = %0d", sample);
        $finish;
    end

endmodule
