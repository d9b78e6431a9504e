// Real-number model of the Hubsdm modulator, one clock cycle a step, in units of the reference.

`timescale 1ns / 1ns

// GAUSSIAN SOURCE
// xorshift64 seeded through splitmix64, and Box-Muller, so a seed gives the same sequence
// in any simulator.
module gaussian_source (
    input  logic        clk,
    input  logic [63:0] seed,
    input  real         rms,
    output real         sample
);
    localparam real TWO_PI = 6.283185307179586;
    localparam real SCALE = 1.0 / 9007199254740992.0;  // 2^-53

    logic [63:0] state;
    logic seeded = 1'b0;

    function automatic logic [63:0] splitmix(input logic [63:0] value);
        logic [63:0] z;
        z = value + 64'h9e3779b97f4a7c15;
        z = (z ^ (z >> 30)) * 64'hbf58476d1ce4e5b9;
        z = (z ^ (z >> 27)) * 64'h94d049bb133111eb;
        return z ^ (z >> 31);
    endfunction

    function automatic logic [63:0] xorshift(input logic [63:0] value);
        logic [63:0] x;
        x = value ^ (value << 13);
        x = x ^ (x >> 7);
        return x ^ (x << 17);
    endfunction

    // Uniform in (0, 1], so the logarithm never sees zero
    function automatic real uniform(input logic [63:0] value);
        return (real'(value >> 11) + 1.0) * SCALE;
    endfunction

    initial sample = 0.0;

    // The seed is taken at the first edge, after the top has read it.
    always @(posedge clk) begin
        logic [63:0] start, first, second;
        start = state;
        if (!seeded) begin
            start = splitmix(seed);
            if (start == 64'd0) start = 64'd1;
            seeded <= 1'b1;
        end
        first = xorshift(start);
        second = xorshift(first);
        state <= second;
        sample <= rms * $sqrt(-2.0 * $ln(uniform(first))) * $cos(TWO_PI * uniform(second));
    end
endmodule

// OTA SUMMING-NODE ERROR
// The summing node sits at -x/A(x), where 1/A rises with the square of the output swing
// from 1/A(centre) to 1/A(edge) at 1.0 V per side (x = 1.0 / 0.6 of the reference).
function automatic real summing_error(input real x, input real inverse_centre, input real inverse_edge);
    real swing;
    swing = x / (1.0 / 0.6);
    return x * (inverse_centre + (inverse_edge - inverse_centre) * swing * swing);
endfunction

// Output after one integration step of a delaying switched-capacitor integrator, where
// step is the ideal charge in units of Ci and Cs and switched is the capacitance switched
// onto the summing node, in units of Ci. Charge is conserved at the summing node:
// next + (1 + switched) e(next) = x + e(x) + step, solved by a fixed-point iteration.
function automatic real integrate(input real x, input real step, input real switched,
                                  input real inverse_centre, input real inverse_edge);
    real next, kept;
    kept = x + summing_error(x, inverse_centre, inverse_edge) + step;
    next = x + step;
    for (int i = 0; i < 4; i++)
        next = kept - (1.0 + switched) * summing_error(next, inverse_centre, inverse_edge);
    return next;
endfunction

// INTEGRATOR 1
// Samples u on Cs in p1, integrates u - dac and the resonator's -g x2 in p2.
module integrator1 (
    input  logic clk,
    input  real  u,                       // input, reference units
    input  real  noise,                   // input-referred noise sample
    input  real  x2,                      // integrator2 output, held in p1
    input  logic decision,                // bit of this cycle
    input  real  signal_gain,             // a1
    input  real  dac_weight,              // b1
    input  real  resonator_gain,          // g
    input  real  offset,                  // input-referred, reference units
    input  real  residue_sample,
    input  real  residue_integrate,
    input  real  inverse_gain_centre,
    input  real  inverse_gain_edge,
    output real  x1
);
    real dac_last;  // Cs holds the last DAC level at the start of p1

    initial begin
        x1 = 0.0;
        dac_last = 0.0;
    end

    always @(posedge clk) begin
        real dac, target, sampled, step, settled;
        dac = decision ? 1.0 : -1.0;
        target = u + offset + noise;
        sampled = target + residue_sample * (dac_last - target);
        step = signal_gain * sampled - dac_weight * dac - resonator_gain * x2;
        settled = integrate(x1, step, dac_weight + resonator_gain, inverse_gain_centre, inverse_gain_edge);
        x1 <= x1 + (1.0 - residue_integrate) * (settled - x1);
        dac_last <= dac;
    end
endmodule

// INTEGRATOR 2
// Samples x1 in p1 and integrates x1 - dac in p2. Its fast-mode DAC capacitor raises the
// DAC weight and the capacitance switched onto its summing node.
module integrator2 (
    input  logic clk,
    input  real  x1,
    input  real  noise,
    input  logic decision,
    input  real  signal_gain,             // a2
    input  real  dac_weight,              // b2
    input  real  residue_sample,
    input  real  residue_integrate,
    input  real  inverse_gain_centre,
    input  real  inverse_gain_edge,
    output real  x2
);
    real dac_last;

    initial begin
        x2 = 0.0;
        dac_last = 0.0;
    end

    always @(posedge clk) begin
        real dac, target, sampled, step, settled;
        dac = decision ? 1.0 : -1.0;
        target = x1 + noise;
        sampled = target + residue_sample * (dac_last - target);
        step = signal_gain * sampled - dac_weight * dac;
        settled = integrate(x2, step, dac_weight, inverse_gain_centre, inverse_gain_edge);
        x2 <= x2 + (1.0 - residue_integrate) * (settled - x2);
        dac_last <= dac;
    end
endmodule

// QUANTIZER
// Decides on x2 at the start of p1 and holds the bit for the cycle. Bit 1 makes the DAC
// subtract the reference.
module quantizer (
    input  real  x2,
    input  real  offset,                  // added to x2, reference units
    output logic decision
);
    assign decision = (x2 + offset >= 0.0);
endmodule

// TOP
module hubsdm_model;
    localparam real VREF = 1.2;           // differential reference (V)
    localparam real TWO_PI = 6.283185307179586;

    logic clk = 1'b0;
    logic decision;
    real u = 0.0;
    real x1, x2, noise1, noise2;

    // parameters, read as plusargs
    real int1_signal_gain, int1_dac_weight, int2_signal_gain, int2_dac_weight, resonator_gain;
    real ota1_inverse_gain_centre, ota1_inverse_gain_edge, ota2_inverse_gain_centre, ota2_inverse_gain_edge;
    real int1_residue_sample, int1_residue_integrate, int2_residue_sample, int2_residue_integrate;
    real input_offset_uv, quantizer_offset_mv, int1_noise_uv, int2_noise_uv;
    real input_offset, quantizer_offset, noise1_rms, noise2_rms;

    // run settings
    real clock_hz, dc, sine_dbfs, sine_hz, amplitude, ratio;
    logic sine;
    longint unsigned seed;
    int cycles, out;
    string out_path;
    real x1_peak = 0.0, x2_peak = 0.0;

    integrator1 stage1 (
        .clk, .u, .noise(noise1), .x2, .decision,
        .signal_gain(int1_signal_gain), .dac_weight(int1_dac_weight), .resonator_gain,
        .offset(input_offset), .residue_sample(int1_residue_sample),
        .residue_integrate(int1_residue_integrate), .inverse_gain_centre(ota1_inverse_gain_centre),
        .inverse_gain_edge(ota1_inverse_gain_edge), .x1
    );

    integrator2 stage2 (
        .clk, .x1, .noise(noise2), .decision,
        .signal_gain(int2_signal_gain), .dac_weight(int2_dac_weight),
        .residue_sample(int2_residue_sample), .residue_integrate(int2_residue_integrate),
        .inverse_gain_centre(ota2_inverse_gain_centre), .inverse_gain_edge(ota2_inverse_gain_edge), .x2
    );

    quantizer comparator (.x2, .offset(quantizer_offset), .decision);

    gaussian_source source1 (.clk, .seed(2 * seed), .rms(noise1_rms), .sample(noise1));
    gaussian_source source2 (.clk, .seed(2 * seed + 1), .rms(noise2_rms), .sample(noise2));

    task automatic require(input string name, output real value);
        if (!$value$plusargs({name, "=%f"}, value)) $fatal(1, "hubsdm_model: no +%s", name);
    endtask

    // SETTINGS
    task automatic read_settings;
        require("int1_signal_gain", int1_signal_gain);
        require("int1_dac_weight", int1_dac_weight);
        require("int2_signal_gain", int2_signal_gain);
        require("int2_dac_weight", int2_dac_weight);
        require("resonator_gain", resonator_gain);
        require("ota1_inverse_gain_centre", ota1_inverse_gain_centre);
        require("ota1_inverse_gain_edge", ota1_inverse_gain_edge);
        require("ota2_inverse_gain_centre", ota2_inverse_gain_centre);
        require("ota2_inverse_gain_edge", ota2_inverse_gain_edge);
        require("int1_residue_sample", int1_residue_sample);
        require("int1_residue_integrate", int1_residue_integrate);
        require("int2_residue_sample", int2_residue_sample);
        require("int2_residue_integrate", int2_residue_integrate);
        require("input_offset_uv", input_offset_uv);
        require("quantizer_offset_mv", quantizer_offset_mv);
        require("int1_noise_uv", int1_noise_uv);
        require("int2_noise_uv", int2_noise_uv);
        require("clock_hz", clock_hz);
        input_offset = input_offset_uv * 1e-6 / VREF;
        quantizer_offset = quantizer_offset_mv * 1e-3 / VREF;
        noise1_rms = int1_noise_uv * 1e-6 / VREF;
        noise2_rms = int2_noise_uv * 1e-6 / VREF;

        if ($value$plusargs("dc=%f", dc)) begin
            sine = 1'b0;
        end else begin
            require("sine_dbfs", sine_dbfs);
            require("sine_hz", sine_hz);
            sine = 1'b1;
            amplitude = 10.0 ** (sine_dbfs / 20.0);
            ratio = sine_hz / clock_hz;
        end
        if (!$value$plusargs("seed=%d", seed)) $fatal(1, "hubsdm_model: no +seed");
        if (!$value$plusargs("cycles=%d", cycles) || cycles < 1) $fatal(1, "hubsdm_model: no +cycles");
        if (!$value$plusargs("out=%s", out_path)) $fatal(1, "hubsdm_model: no +out");
        if (noise1_rms > 0.0 || noise2_rms > 0.0)
            $display("note: the noise is an estimate from .noise of each integrator, added as a seeded sequence");
    endtask

    // RUN
    // The bit of each cycle is written at its rising edge, before the integrators step.
    initial begin
        read_settings();
        out = $fopen(out_path, "w");
        if (out == 0) $fatal(1, "hubsdm_model: cannot write %s", out_path);
        #1;
        for (int n = 0; n < cycles; n++) begin
            if (sine) begin
                real phase;
                phase = ratio * n;
                u = amplitude * $sin(TWO_PI * (phase - $floor(phase)));
            end else begin
                u = dc;
            end
            #1 clk = 1'b1;
            $fwrite(out, "%0d", decision);
            if (x1 > x1_peak) x1_peak = x1;
            if (-x1 > x1_peak) x1_peak = -x1;
            if (x2 > x2_peak) x2_peak = x2;
            if (-x2 > x2_peak) x2_peak = -x2;
            #1 clk = 1'b0;
        end
        $fwrite(out, "\n");
        $fclose(out);
        $display("note: largest |x1| %.3f and |x2| %.3f of the reference", x1_peak, x2_peak);
        $finish;
    end
endmodule
