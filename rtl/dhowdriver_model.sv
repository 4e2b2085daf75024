// -----------------------------------------------------------------------------
// dhowdriver_model.sv   real-number model of the driver and its detector
// -----------------------------------------------------------------------------

// -----------------------------------------------------------------------------
// Linear part: H(s) = gain (1 + s/wz) / (1 + s/(q w0) + s^2/w0^2)
// -----------------------------------------------------------------------------

// Bilinear transform at sample_hz, prewarped at the pole frequency, so the
// sampled filter has the continuous one's w0 and q exactly.
module dhowdriver_filter #(
    parameter real gain      = 3.0,
    parameter real zero_hz   = 1.0e12,
    parameter real pole_hz   = 30.0e9,
    parameter real pole_q    = 0.6,
    parameter real sample_hz = 896.0e9
) (
    input  logic clk,
    input  real  in,
    output real  out
);
    localparam real pi = 3.141592653589793;
    localparam real wz = 2.0 * pi * zero_hz;
    localparam real w0 = 2.0 * pi * pole_hz;
    localparam real k  = w0 / $tan(w0 / (2.0 * sample_hz));

    // s-domain coefficients
    localparam real b0s = gain;
    localparam real b1s = gain / wz;
    localparam real a0s = 1.0;
    localparam real a1s = 1.0 / (pole_q * w0);
    localparam real a2s = 1.0 / (w0 * w0);

    // z-domain coefficients
    localparam real b0 = b0s + b1s * k;
    localparam real b1 = 2.0 * b0s;
    localparam real b2 = b0s - b1s * k;
    localparam real a0 = a0s + a1s * k + a2s * k * k;
    localparam real a1 = 2.0 * a0s - 2.0 * a2s * k * k;
    localparam real a2 = a0s - a1s * k + a2s * k * k;

    real x1 = 0.0, x2 = 0.0, y1 = 0.0, y2 = 0.0;

    always @(posedge clk) begin
        real y;
        y = (b0 * in + b1 * x1 + b2 * x2 - a1 * y1 - a2 * y2) / a0;
        x1  <= in;
        x2  <= x1;
        y1  <= y;
        y2  <= y1;
        out <= y;
    end
endmodule

// -----------------------------------------------------------------------------
// Compression: out = offset + vsat tanh(in / vsat)
// -----------------------------------------------------------------------------

module dhowdriver_compression #(
    parameter real vsat   = 1.3,
    parameter real offset = 0.0
) (
    input  real in,
    output real out
);
    always_comb out = offset + vsat * $tanh(in / vsat);
endmodule

// -----------------------------------------------------------------------------
// Signal path: EMF to modulator voltage (Wiener model)
// -----------------------------------------------------------------------------

module dhowdriver_signal #(
    parameter real gain      = 3.0,
    parameter real zero_hz   = 1.0e12,
    parameter real pole_hz   = 30.0e9,
    parameter real pole_q    = 0.6,
    parameter real vsat      = 1.3,
    parameter real offset    = 0.0,
    parameter real sample_hz = 896.0e9
) (
    input  logic clk,
    input  real  emf,
    output real  out
);
    real linear;

    dhowdriver_filter #(
        .gain(gain), .zero_hz(zero_hz), .pole_hz(pole_hz), .pole_q(pole_q),
        .sample_hz(sample_hz)
    ) filter (
        .clk(clk), .in(emf), .out(linear)
    );

    dhowdriver_compression #(
        .vsat(vsat), .offset(offset)
    ) compression (
        .in(linear), .out(out)
    );
endmodule

// -----------------------------------------------------------------------------
// Detector: law, ladder and successive approximation
// -----------------------------------------------------------------------------

// The peak detector holds the output's peak-to-peak swing since det_rst, and
// its output det_pk - det_ref follows the law
//   held = law_slope swing + law_offset + law_log ln(swing).
// Each trial code c is kept when the held level exceeds the ladder's drop at
// tap c, as the comparator decides it.
module dhowdriver_detector #(
    parameter real law_slope   = 0.25,
    parameter real law_offset  = 0.0,
    parameter real law_log     = 0.0,
    parameter real ladder [32] = '{32{0.0}}
) (
    input  logic       clk,
    input  logic       det_rst,
    input  logic       convert,
    input  real        out,
    output real        swing,
    output real        held,
    output logic [4:0] code
);
    real highest = -1.0e9;
    real lowest  = 1.0e9;

    // law below 1 mV of swing is held at its 1 mV value
    function automatic real law(input real value);
        real bounded;
        bounded = (value > 1.0e-3) ? value : 1.0e-3;
        return law_slope * bounded + law_offset + law_log * $ln(bounded);
    endfunction

    always @(posedge clk) begin
        if (det_rst) begin
            highest <= -1.0e9;
            lowest  <= 1.0e9;
        end else begin
            if (out > highest) highest <= out;
            if (out < lowest)  lowest  <= out;
        end
    end

    assign swing = (highest > lowest) ? highest - lowest : 0.0;
    assign held  = law(swing);

    always @(posedge clk) begin
        if (convert) begin
            logic [4:0] trial;
            logic [4:0] result;
            result = 5'd0;
            for (int bit_index = 4; bit_index >= 0; bit_index--) begin
                trial = result | (5'd1 << bit_index);
                if (held > ladder[trial])
                    result = trial;
            end
            code <= result;
        end
    end
endmodule
