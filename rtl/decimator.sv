// The decimator turns the sampled ring phases into a phase count and a sinc2-filtered word at fs/125.
// Each clock we decode the registered phases to a ring phase and add the advance since the last clock,
// read in 1 to 5 steps, to count and to two integrators. Every 125 clocks two combs difference the
// second integrator, so a ring that advances a steps a clock gives data = 15625 a. en passes two flops
// and then starts the ring (ring_en) and the count together. Nothing is counted until the sampled
// pattern first leaves the ring's preset pattern, valid rises with the third word after that, and an
// illegal pattern repeats the last advance and sets error.
`timescale 1ns / 1ps

module decimator (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic [4:0]  ph,
    output logic [16:0] data,
    output logic        valid,
    output logic [15:0] count,
    output logic        error,
    output logic        ring_en
);

    localparam int unsigned RATIO = 125;
    localparam logic [4:0] PRESET = 5'b00101;

    // Advance from one phase to the next, 0 read as 5
    function automatic logic [2:0] advance_between(input logic [2:0] from, input logic [2:0] to);
        logic [3:0] steps;
        steps = {1'b0, to} + 4'd5 - {1'b0, from};
        if (steps > 4'd5)
            steps = steps - 4'd5;
        return steps[2:0];
    endfunction

    function automatic logic [2:0] phase_after(input logic [2:0] phase, input logic [2:0] steps);
        logic [3:0] sum;
        sum = {1'b0, phase} + {1'b0, steps};
        if (sum >= 4'd5)
            sum = sum - 4'd5;
        return sum[2:0];
    endfunction

    // Enable synchroniser
    // en comes from a register in another clock domain. ring_en starts the trim mirror and the ring,
    // and en_sample follows it by one clock, so that it lines up with the first pattern sampled after
    // the ring was released.
    logic en_meta;
    logic en_sample;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_meta <= 1'b0;
            ring_en <= 1'b0;
        end else begin
            en_meta <= en;
            ring_en <= en_meta;
        end
    end

    // Input register
    logic [4:0] ph_sample;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ph_sample <= '0;
            en_sample <= 1'b0;
        end else begin
            ph_sample <= ph;
            en_sample <= ring_en;
        end
    end

    // Pattern decode
    logic [2:0] phase;
    logic       legal;

    always_comb begin
        legal = 1'b1;
        case (ph_sample)
            5'b00101, 5'b01101: phase = 3'd0;
            5'b10100, 5'b10101: phase = 3'd1;
            5'b10010, 5'b10110: phase = 3'd2;
            5'b01010, 5'b11010: phase = 3'd3;
            5'b01001, 5'b01011: phase = 3'd4;
            default: begin
                phase = 3'd0;
                legal = 1'b0;
            end
        endcase
    end

    // Advance per clock
    // A ring that has not started yet shows its preset pattern, which would read as 5 steps a clock,
    // so counting starts with the first legal pattern that differs from it. Before that the reference
    // follows every legal pattern, so the first advance is measured from the preset.
    logic [2:0] reference;
    logic       started;
    logic       counting;
    logic [2:0] last_advance;
    logic [2:0] measured;
    logic [2:0] advance;

    assign measured = legal ? advance_between(reference, phase) : last_advance;
    assign counting = en_sample && (started || (legal && ph_sample != PRESET));
    assign advance = counting ? measured : 3'd0;

    // An illegal sample moves the reference on by the repeated advance, so the next legal sample
    // is measured from where the ring should have been and the count keeps the ring's phase.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reference <= '0;
            started <= 1'b0;
            last_advance <= '0;
            error <= 1'b0;
        end else begin
            started <= counting;

            if (legal)
                reference <= phase;
            else if (counting)
                reference <= phase_after(reference, last_advance);

            if (counting && legal)
                last_advance <= measured;

            // A stopped or starting ring can show any pattern, so error is only set while counting
            if (counting && !legal)
                error <= 1'b1;
        end
    end

    // Phase count
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            count <= '0;
        else
            count <= count + {13'd0, advance};
    end

    // Sinc2 by 125
    // The filter restarts when counting starts, and the first two words after that are dropped
    // because their windows reach back before the ring was counted.
    logic [16:0] integral;
    logic [16:0] double_integral;
    logic [16:0] last_sample;
    logic [16:0] last_difference;
    logic [16:0] difference;
    logic [6:0]  decimation;
    logic [1:0]  words;

    assign difference = double_integral - last_sample;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integral <= '0;
            double_integral <= '0;
            last_sample <= '0;
            last_difference <= '0;
            decimation <= '0;
            words <= '0;
            data <= '0;
            valid <= 1'b0;
        end else if (!counting) begin
            integral <= '0;
            double_integral <= '0;
            last_sample <= '0;
            last_difference <= '0;
            decimation <= '0;
            words <= '0;
            data <= '0;
            valid <= 1'b0;
        end else begin
            integral <= integral + {14'd0, advance};
            double_integral <= double_integral + integral;

            if (decimation == RATIO[6:0] - 7'd1) begin
                decimation <= '0;
                last_sample <= double_integral;
                last_difference <= difference;
                data <= difference - last_difference;
                valid <= words == 2'd2;
                if (words != 2'd2)
                    words <= words + 2'd1;
            end else begin
                decimation <= decimation + 7'd1;
                valid <= 1'b0;
            end
        end
    end

endmodule
