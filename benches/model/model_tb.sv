// -----------------------------------------------------------------------------
// model_tb.sv   tone, detector readings and eyes on the model
// -----------------------------------------------------------------------------

// Simulation time is not physical time here. Every clock is one sample at
// sample_hz, and the files give physical time as sample / sample_hz.
module model_tb;

    // fitted parameters at the bench's corner, written by model_run.tcl
    `include "model_params.svh"

    localparam real pi            = 3.141592653589793;
    localparam real symbol_hz     = 28.0e9;
    localparam int  samples_ui    = 32;
    localparam real sample_hz     = symbol_hz * samples_ui;
    localparam real edge_s        = 15.0e-12;
    localparam int  pattern       = 32767;
    localparam int  lead_symbols  = 64;

    // tone: 1 GHz, amplitude steps of 1 ns
    localparam real tone_hz       = 1.0e9;
    localparam int  tone_step     = 896;

    // detector: 250 MHz, 2 ns of reset and eight periods held
    localparam real reading_hz    = 250.0e6;
    localparam int  reading_reset = 1792;
    localparam int  reading_hold  = 28672;

    // Input levels. The NRZ eye has 0.5 Vppd of EMF (0.25 Vppd at the
    // matched input), as the transistor PRBS bench. The PAM-4 eye has its
    // outer levels at 1.0 Vppd of output at the small-signal gain.
    localparam real nrz_emf       = 0.25;
    localparam real pam4_emf      = 0.5 / gain;

    logic clk = 1'b0;
    logic det_rst = 1'b1;
    logic convert = 1'b0;
    real  emf = 0.0;
    real  out;
    real  swing;
    real  held;
    logic [4:0] code;

    always #1 clk = ~clk;

    dhowdriver_signal #(
        .gain(gain), .zero_hz(zero_hz), .pole_hz(pole_hz), .pole_q(pole_q),
        .vsat(vsat), .offset(offset), .sample_hz(sample_hz)
    ) signal (
        .clk(clk), .emf(emf), .out(out)
    );

    dhowdriver_detector #(
        .law_slope(law_slope), .law_offset(law_offset), .law_log(law_log),
        .ladder(ladder)
    ) detector (
        .clk(clk), .det_rst(det_rst), .convert(convert), .out(out),
        .swing(swing), .held(held), .code(code)
    );

    // -------------------------------------------------------------------------
    // Sampling
    // -------------------------------------------------------------------------

    longint sample_count = 0;

    // Applies one input sample and returns the output that it gives.
    task automatic sample(input real value, output real response);
        emf = value;
        @(posedge clk);
        @(negedge clk);
        response = out;
        sample_count++;
    endtask

    // -------------------------------------------------------------------------
    // Pattern
    // -------------------------------------------------------------------------

    // PRBS15, x^15 + x^14 + 1, from all ones
    logic [14:0] prbs = 15'h7fff;

    function automatic logic next_bit();
        logic bit_value;
        bit_value = prbs[14] ^ prbs[13];
        prbs = {prbs[13:0], bit_value};
        return bit_value;
    endfunction

    int symbols [pattern];

    // NRZ: one bit a symbol, 0 or 1. PAM-4: two bits a symbol, Gray coded to
    // levels 0 to 3, so the two pattern periods give every pair once.
    task automatic make_pattern(input int levels);
        prbs = 15'h7fff;
        for (int n = 0; n < pattern; n++) begin
            if (levels == 2) begin
                symbols[n] = int'(next_bit());
            end else begin
                logic high, low;
                high = next_bit();
                low  = next_bit();
                case ({high, low})
                    2'b00:   symbols[n] = 0;
                    2'b01:   symbols[n] = 1;
                    2'b11:   symbols[n] = 2;
                    default: symbols[n] = 3;
                endcase
            end
        end
    endtask

    // One line a symbol: its level and the output at each of its samples.
    // Edges are linear over edge_s (12 ps from 10 to 90 %).
    task automatic run_eye(input string path, input int levels, input real amplitude);
        int  file;
        real previous, level, value, response, phase_s;
        file = $fopen(path, "w");
        make_pattern(levels);
        previous = 0.0;
        for (int n = -lead_symbols; n < pattern; n++) begin
            int symbol;
            symbol = symbols[(n + pattern) % pattern];
            level  = amplitude * (2.0 * symbol / (levels - 1) - 1.0);
            if (n >= 0)
                $fwrite(file, "%0d", symbol);
            for (int j = 0; j < samples_ui; j++) begin
                phase_s = j / sample_hz;
                value = previous + (level - previous) * ((phase_s < edge_s) ? phase_s / edge_s : 1.0);
                sample(value, response);
                if (n >= 0)
                    $fwrite(file, " %.6f", response);
            end
            if (n >= 0)
                $fwrite(file, "\n");
            previous = level;
        end
        $fclose(file);
    endtask

    // -------------------------------------------------------------------------
    // Tone and readings
    // -------------------------------------------------------------------------

    task automatic run_tone(input string path);
        int  file;
        real value, response;
        file = $fopen(path, "w");
        $fwrite(file, "time emf out\n");
        for (int step = 0; step < $size(tone_emf); step++) begin
            for (int j = 0; j < tone_step; j++) begin
                int n;
                n = step * tone_step + j;
                value = tone_emf[step] * $sin(2.0 * pi * tone_hz * n / sample_hz);
                sample(value, response);
                $fwrite(file, "%.9e %.9e %.9e\n", n / sample_hz, value, response);
            end
        end
        $fclose(file);
    endtask

    // A reading at the EMF that the small-signal gain turns into the swing
    // asked for. The detector is reset, holds, then converts once.
    task automatic run_reading(input int file, input real target_vppd);
        real value, response;
        real amplitude;
        amplitude = target_vppd / 2.0 / gain;
        for (int n = 0; n < reading_reset + reading_hold; n++) begin
            value = amplitude * $sin(2.0 * pi * reading_hz * n / sample_hz);
            det_rst = (n < reading_reset);
            convert = (n == reading_reset + reading_hold - 1);
            sample(value, response);
        end
        convert = 1'b0;
        @(negedge clk);
        $fwrite(file, "%.6f %.9e %.9e %0d\n", target_vppd, swing, held, code);
    endtask

    // -------------------------------------------------------------------------
    // Run
    // -------------------------------------------------------------------------

    initial begin
        int file;
        @(negedge clk);

        run_tone("model_tone.dat");

        file = $fopen("model_readings.dat", "w");
        $fwrite(file, "target swing held code\n");
        run_reading(file, 0.5);
        run_reading(file, 1.0);
        $fclose(file);

        run_eye("model_nrz.dat", 2, nrz_emf);
        run_eye("model_pam4.dat", 4, pam4_emf);

        $display("model samples = %0d", sample_count);
        $finish;
    end
endmodule
