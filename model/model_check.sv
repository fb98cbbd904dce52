// Model self-check

`timescale 1ns / 1ps

// Drive two instances of the model with cases whose answers are known in
// closed form, and fail on any miss or on a value that is not a number.
module model_check;
    localparam real PI = 3.141592653589793;
    localparam real BIAS = 8.0e-9;
    localparam int STEPS_PER_PERIOD = 256;

    logic step = 0;
    logic dc = 0;
    real dt = 1.0e-6;
    real iin = 0.0;
    real bare_out, pole_out;
    int checks = 0;
    int failures = 0;

    // A bare biquad, its poles far away, with a DC gain of 0.9 x 1.1 x 0.95
    gibcanal_model #(
        .FC_HZ(4000.0), .Q(0.7071), .GAIN_INPUT(0.9), .GAIN_CORE(1.1), .GAIN_OUTPUT(0.95),
        .POLE_INPUT_HZ(1.0e9), .POLE_LOAD_HZ(1.0e9), .BIAS_A(BIAS)
    ) bare (.step(step), .dc(dc), .dt(dt), .iin(iin), .iout(bare_out));

    // A biquad of 4110 Hz behind a 40 kHz input pole, which reads 3840.4 Hz by the 90 degree rule
    gibcanal_model #(
        .FC_HZ(4110.0), .Q(0.7071), .GAIN_INPUT(1.0), .GAIN_CORE(1.0), .GAIN_OUTPUT(1.0),
        .POLE_INPUT_HZ(40.0e3), .POLE_LOAD_HZ(1.0e9), .BIAS_A(BIAS)
    ) behind_pole (.step(step), .dc(dc), .dt(dt), .iin(iin), .iout(pole_out));

    task automatic advance();
        #1 step = 1;
        #1 step = 0;
    endtask

    task automatic check(input string name, input real value, input real expected, input real tolerance);
        checks++;
        if (value != value || value - expected > tolerance || expected - value > tolerance) begin
            failures++;
            $display("FAIL %s: %g, expected %g within %g", name, value, expected, tolerance);
        end else begin
            $display("ok   %s: %g", name, value);
        end
    endtask

    // Measure both models at one frequency from their DC solution
    task automatic tone(input real frequency, output real bare_magnitude, output real bare_lag,
                        output real pole_magnitude, output real pole_lag);
        real phase_step, amplitude, bare_in, bare_quadrature, pole_in, pole_quadrature;
        int count, settle;
        amplitude = 1.0e-4 * BIAS;
        dt = 1.0 / (frequency * STEPS_PER_PERIOD);
        phase_step = 2.0 * PI / STEPS_PER_PERIOD;
        settle = 8 * STEPS_PER_PERIOD;
        count = settle + 4 * STEPS_PER_PERIOD;
        iin = amplitude;
        dc = 1;
        advance();
        dc = 0;
        bare_in = 0.0;
        bare_quadrature = 0.0;
        pole_in = 0.0;
        pole_quadrature = 0.0;
        for (int n = 1; n <= count; n++) begin
            iin = amplitude * $cos(phase_step * n);
            advance();
            if (n > settle) begin
                bare_in += bare_out * $cos(phase_step * n);
                bare_quadrature += bare_out * $sin(phase_step * n);
                pole_in += pole_out * $cos(phase_step * n);
                pole_quadrature += pole_out * $sin(phase_step * n);
            end
        end
        bare_magnitude = 2.0 * $sqrt(bare_in ** 2 + bare_quadrature ** 2) / (amplitude * (count - settle));
        bare_lag = $atan2(bare_quadrature, bare_in) * 180.0 / PI;
        pole_magnitude = 2.0 * $sqrt(pole_in ** 2 + pole_quadrature ** 2) / (amplitude * (count - settle));
        pole_lag = $atan2(pole_quadrature, pole_in) * 180.0 / PI;
    endtask

    real bare_magnitude, bare_lag, pole_magnitude, pole_lag, lowest;

    initial begin
        $display("model_check: DC gain");
        iin = 1.0e-9;
        dc = 1;
        advance();
        dc = 0;
        dt = 1.0e-6;
        for (int n = 0; n < 2000; n++)
            advance();
        check("DC output of the bare biquad (A)", bare_out, 0.9 * 1.1 * 0.95 * 1.0e-9, 1.0e-15);

        $display("model_check: step response settles to the DC gain");
        iin = 0.0;
        dc = 1;
        advance();
        dc = 0;
        iin = 1.0e-9;
        for (int n = 0; n < 3000; n++)
            advance();
        check("output 3 ms after a 1 nA step (A)", bare_out, 0.9 * 1.1 * 0.95 * 1.0e-9, 1.0e-13);

        $display("model_check: response at the natural frequency");
        tone(4000.0, bare_magnitude, bare_lag, pole_magnitude, pole_lag);
        check("bare biquad lag at fc (deg)", bare_lag, 90.0, 0.05);
        check("bare biquad gain at fc over DC (Q)", bare_magnitude / (0.9 * 1.1 * 0.95), 0.7071, 0.001);

        $display("model_check: biquad behind a 40 kHz pole");
        tone(3840.4, bare_magnitude, bare_lag, pole_magnitude, pole_lag);
        check("lag at 3840.4 Hz (deg)", pole_lag, 90.0, 0.1);
        tone(4110.0, bare_magnitude, bare_lag, pole_magnitude, pole_lag);
        check("lag at 4110 Hz, 90 plus the pole's 5.87 (deg)", pole_lag, 95.87, 0.1);

        $display("model_check: an input beyond the bias clips at -I_B and recovers");
        iin = 0.0;
        dc = 1;
        advance();
        dc = 0;
        dt = 1.0e-6;
        iin = -2.0 * BIAS;
        lowest = 0.0;
        for (int n = 0; n < 500; n++) begin
            advance();
            if (bare_out < lowest)
                lowest = bare_out;
        end
        check("lowest output under overload (A)", lowest, -BIAS * 0.95, 2.0e-11);
        iin = 0.0;
        for (int n = 0; n < 3000; n++)
            advance();
        check("output 3 ms after the overload (A)", bare_out, 0.0, 1.0e-13);

        $display("model_check: %0d checks, %0d failed", checks, failures);
        if (failures > 0)
            $fatal(1, "model_check failed");
        $finish;
    end
endmodule
