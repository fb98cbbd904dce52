// Model tone and two-tone runs

`timescale 1ns / 1ps

// Drive the model with one or two cosines of I_B-relative depth, let it
// settle, and print the output's spectrum on the multiples of a base
// frequency that divides both tones. THD counts harmonics 2 to 9 of the
// first tone. Plusargs: +base=HZ +tone=HZ +depth=X [+other=HZ
// +other_depth=X] [+bins=N] [+periods=N].
module tone_bench #(
    parameter real FC_HZ = 4000.0,
    parameter real Q = 0.7071,
    parameter real GAIN_INPUT = 1.0,
    parameter real GAIN_CORE = 1.0,
    parameter real GAIN_OUTPUT = 1.0,
    parameter real POLE_INPUT_HZ = 80.0e3,
    parameter real POLE_LOAD_HZ = 200.0e3,
    parameter real BIAS_A = 8.0e-9
);
    localparam real PI = 3.141592653589793;
    localparam int STEPS_PER_BASE = 8192;
    localparam int SETTLE_PERIODS = 2;

    logic step = 0;
    logic dc = 0;
    real dt;
    real iin = 0.0;
    real iout;

    gibcanal_model #(
        .FC_HZ(FC_HZ), .Q(Q), .GAIN_INPUT(GAIN_INPUT), .GAIN_CORE(GAIN_CORE),
        .GAIN_OUTPUT(GAIN_OUTPUT), .POLE_INPUT_HZ(POLE_INPUT_HZ),
        .POLE_LOAD_HZ(POLE_LOAD_HZ), .BIAS_A(BIAS_A)
    ) model (.step(step), .dc(dc), .dt(dt), .iin(iin), .iout(iout));

    task automatic advance();
        #1 step = 1;
        #1 step = 0;
    endtask

    real base_hz, tone_hz, tone_depth, other_hz, other_depth;
    int bin_count, periods, tone_bin, count;
    real in_phase[], quadrature[], magnitude[];
    real time_s, harmonics, fundamental;

    initial begin
        other_hz = 0.0;
        other_depth = 0.0;
        bin_count = 20;
        periods = 4;
        if (!$value$plusargs("base=%f", base_hz) || !$value$plusargs("tone=%f", tone_hz)
            || !$value$plusargs("depth=%f", tone_depth)) begin
            $display("error: give +base, +tone and +depth");
            $fatal(1);
        end
        void'($value$plusargs("other=%f", other_hz));
        void'($value$plusargs("other_depth=%f", other_depth));
        void'($value$plusargs("bins=%d", bin_count));
        void'($value$plusargs("periods=%d", periods));
        tone_bin = $rtoi(tone_hz / base_hz + 0.5);
        if (tone_bin * base_hz != tone_hz || bin_count < 9 * tone_bin || STEPS_PER_BASE < 4 * bin_count) begin
            $display("error: the first tone must be a multiple of the base, and the bins must reach its ninth harmonic below a quarter of the step rate");
            $fatal(1);
        end
        in_phase = new[bin_count + 1];
        quadrature = new[bin_count + 1];
        magnitude = new[bin_count + 1];
        foreach (in_phase[k]) begin
            in_phase[k] = 0.0;
            quadrature[k] = 0.0;
        end

        // Start from the DC solution at the tones' value at zero
        dt = 1.0 / (base_hz * STEPS_PER_BASE);
        iin = BIAS_A * (tone_depth + other_depth);
        dc = 1;
        advance();
        dc = 0;

        // Run, and correlate the settled periods with every bin
        count = (SETTLE_PERIODS + periods) * STEPS_PER_BASE;
        for (int n = 1; n <= count; n++) begin
            time_s = n * dt;
            iin = BIAS_A * (tone_depth * $cos(2.0 * PI * tone_hz * time_s) + other_depth * $cos(2.0 * PI * other_hz * time_s));
            advance();
            if (n > SETTLE_PERIODS * STEPS_PER_BASE)
                for (int k = 1; k <= bin_count; k++) begin
                    in_phase[k] += iout * $cos(2.0 * PI * k * n / STEPS_PER_BASE);
                    quadrature[k] += iout * $sin(2.0 * PI * k * n / STEPS_PER_BASE);
                end
        end

        // Print the spectrum and the THD of the first tone
        harmonics = 0.0;
        for (int k = 1; k <= bin_count; k++) begin
            magnitude[k] = 2.0 * $sqrt(in_phase[k] ** 2 + quadrature[k] ** 2) / (periods * STEPS_PER_BASE);
            $display("bin %8.1f Hz %.6e A", k * base_hz, magnitude[k]);
        end
        fundamental = magnitude[tone_bin];
        for (int h = 2; h <= 9; h++)
            harmonics += magnitude[h * tone_bin] ** 2;
        $display("fundamental_a = %.6e", fundamental);
        $display("thd_pct = %.6f", 100.0 * $sqrt(harmonics) / fundamental);
        $finish;
    end
endmodule
