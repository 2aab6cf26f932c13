// Real-number model of the analog channel: conveyor, trim mirror, ring and sampler.
// Once a clock, at the falling edge where the sampler's slave changes, we work out the cell current
// from the equations below, move the ring's real phase (in steps) on by the time it ran, and show the
// pattern the ring has at that phase. Parameters come from the file named by +params=FILE, SI units.
`timescale 1ns / 1ps

module gorcdc_model (
    input  logic       clk,
    input  logic       en,
    input  logic [4:0] trim,
    input  real        iin,
    output logic [4:0] ph
);

    localparam int CELLS = 5;
    localparam int CODES = 32;
    localparam real TIME_UNIT = 1.0e-9;  // s, from the timescale
    localparam int NAMES = 10;

    // Sampled patterns, bits 4..0, 5 bits for each phase 0 to 4 from the right. Inside the dead time
    // after phase n the sampler sees the three-high pattern of phase n+1, the one being entered.
    localparam logic [24:0] SLOW = {5'b01001, 5'b01010, 5'b10010, 5'b10100, 5'b00101};
    localparam logic [24:0] DEAD = {5'b01101, 5'b01011, 5'b11010, 5'b10110, 5'b10101};

    // Parameters
    real conveyor_gain;
    real conveyor_offset;
    real alpha [CODES];
    real mirror_center;
    real mirror_slope;
    real charge;
    real dead_time;
    real current_noise;
    real jitter;
    real start_delay;
    integer seed;

    // State, read by the testbenches
    real phase;           // steps since en rose
    real updated_at;      // s, time of the last update
    real cell_current;    // A
    real step_time;       // s

    real enabled_at;
    integer random_state;

    function automatic string parameter_name(input int index);
        case (index)
            0: return "conveyor_gain";
            1: return "conveyor_offset";
            2: return "mirror_center";
            3: return "mirror_slope";
            4: return "charge";
            5: return "dead_time";
            6: return "current_noise";
            7: return "jitter";
            8: return "start_delay";
            default: return "seed";
        endcase
    endfunction

    // Parameter file
    // Every name must be given exactly once with a finite value, so a stale or half-written
    // file stops the run instead of leaving a parameter at zero.
    initial begin : read_parameters
        string path, line, name, extra, suffix;
        real value;
        int file, fields, index, line_number;
        bit alpha_given [CODES];
        bit given [NAMES];

        if (!$value$plusargs("params=%s", path))
            $fatal(1, "gorcdc_model: no +params=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "gorcdc_model: cannot open %s", path);

        line_number = 0;
        while ($fgets(line, file)) begin
            line_number++;
            fields = $sscanf(line, "%s %f %s", name, value, extra);
            if (fields <= 0 || name.substr(0, 0) == "#")
                continue;
            if (fields != 2)
                $fatal(1, "gorcdc_model: %s line %0d is not 'name value': %s", path, line_number, line);
            if (value != value || value > 1.0e300 || value < -1.0e300)
                $fatal(1, "gorcdc_model: %s is not finite in %s", name, path);

            if (name.len() > 6 && name.substr(0, 5) == "alpha_") begin
                suffix = name.substr(6, name.len() - 1);
                if ($sscanf(suffix, "%d%s", index, extra) != 1 || index < 0 || index >= CODES)
                    $fatal(1, "gorcdc_model: unknown parameter %s in %s", name, path);
                if (alpha_given[index])
                    $fatal(1, "gorcdc_model: %s given twice in %s", name, path);
                alpha[index] = value;
                alpha_given[index] = 1'b1;
                continue;
            end

            index = -1;
            for (int known = 0; known < NAMES; known++)
                if (name == parameter_name(known))
                    index = known;
            if (index < 0)
                $fatal(1, "gorcdc_model: unknown parameter %s in %s", name, path);
            if (given[index])
                $fatal(1, "gorcdc_model: %s given twice in %s", name, path);
            given[index] = 1'b1;

            case (index)
                0: conveyor_gain = value;
                1: conveyor_offset = value;
                2: mirror_center = value;
                3: mirror_slope = value;
                4: charge = value;
                5: dead_time = value;
                6: current_noise = value;
                7: jitter = value;
                8: start_delay = value;
                default: begin
                    seed = $rtoi(value);
                    if (seed != value)
                        $fatal(1, "gorcdc_model: seed %g is not an integer", value);
                end
            endcase
        end
        $fclose(file);

        for (int known = 0; known < NAMES; known++)
            if (!given[known])
                $fatal(1, "gorcdc_model: %s missing from %s", parameter_name(known), path);
        for (int code = 0; code < CODES; code++)
            if (!alpha_given[code])
                $fatal(1, "gorcdc_model: alpha_%0d missing from %s", code, path);
        if (charge <= 0.0 || dead_time < 0.0 || current_noise < 0.0 || jitter < 0.0 || start_delay < 0.0)
            $fatal(1, "gorcdc_model: charge must be positive, dead_time, current_noise, jitter and start_delay not negative");

        random_state = seed;
    end

    // Ring
    initial begin
        phase = 0.0;
        updated_at = 0.0;
        enabled_at = 0.0;
        cell_current = 0.0;
        step_time = 0.0;
        ph = SLOW[4:0];
    end

    always @(posedge en)
        enabled_at = $realtime * TIME_UNIT;

    always @(negedge clk) begin : ring
        real now, interval, running, conveyed, ramp_time, radius, angle, noise_draw, jitter_draw;
        integer whole, index;
        logic [31:0] random_bits;

        now = $realtime * TIME_UNIT;
        interval = now - updated_at;

        // Two unit Gaussians a clock, one for the current and one for the jitter, by Box-Muller on
        // the two halves of one $random draw. A $random call costs more in Icarus than the rest of
        // the model, and 16 bits only cut the tails beyond 4.8 sigma.
        if (en && (current_noise > 0.0 || jitter > 0.0)) begin
            random_bits = $random(random_state);
            radius = $sqrt(-2.0 * $ln((random_bits[31:16] + 0.5) / 65536.0));
            angle = 6.283185307179586 / 65536.0 * random_bits[15:0];
            noise_draw = radius * $cos(angle);
            jitter_draw = radius * $sin(angle);
        end

        if (!en) begin
            phase = 0.0;
            ph = SLOW[4:0];
        end else if (interval > 0.0) begin
            // conveyor
            conveyed = conveyor_gain * iin + conveyor_offset;
            if (current_noise > 0.0)
                conveyed += current_noise * $sqrt(0.5 / interval) * noise_draw;

            // trim mirror
            cell_current = alpha[trim] * conveyed * (1.0 + mirror_slope * (conveyed - mirror_center));
            if (cell_current <= 0.0)
                $fatal(1, "gorcdc_model: cell current %g A at %t is not positive", cell_current, $realtime);

            // ring law
            ramp_time = charge / cell_current;
            step_time = ramp_time + dead_time;

            // The ring stays frozen for start_delay after en rises, so only the part of this clock
            // after that counts.
            running = now - (enabled_at + start_delay);
            if (running > interval)
                running = interval;
            if (running > 0.0) begin
                phase += running / step_time;
                if (jitter > 0.0)
                    phase += jitter / step_time * $sqrt(running / step_time) * jitter_draw;
            end

            // sampled pattern
            // A real assigned to an integer rounds to nearest, so we step down once for the floor;
            // this runs every clock and is far cheaper in Icarus than $floor and $rtoi.
            whole = phase;
            if (whole > phase)
                whole = whole - 1;
            index = whole % CELLS;
            if (index < 0)
                index = index + CELLS;
            if ((phase - whole) * step_time < ramp_time)
                ph = SLOW[5 * index +: 5];
            else
                ph = DEAD[5 * index +: 5];
        end

        updated_at = now;
    end

endmodule
