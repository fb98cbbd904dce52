// Model frequency response

`timescale 1ns / 1ps

// Drive the model with one small cosine at a time, starting from the DC
// solution, and correlate the settled output over whole periods. The table
// has the frequency, real and imaginary columns of an ngspice wrdata table,
// so the transistors' pole-pair fit reads it unchanged.
module response_bench #(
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
    localparam int STEPS_PER_PERIOD = 256;
    localparam int MEASURED_PERIODS = 4;
    localparam real SETTLE_S = 1.0e-3;

    logic step = 0;
    logic dc = 0;
    real dt = 1.0e-6;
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

    // Measure the response at one frequency
    task automatic tone(input real frequency, input real amplitude, output real real_part, output real imaginary_part);
        int settle_periods, count;
        real phase_step, in_phase, quadrature;
        dt = 1.0 / (frequency * STEPS_PER_PERIOD);
        phase_step = 2.0 * PI / STEPS_PER_PERIOD;
        settle_periods = $rtoi($ceil(SETTLE_S * frequency));
        if (settle_periods < 2)
            settle_periods = 2;

        iin = amplitude;
        dc = 1;
        advance();
        dc = 0;

        in_phase = 0.0;
        quadrature = 0.0;
        count = (settle_periods + MEASURED_PERIODS) * STEPS_PER_PERIOD;
        for (int n = 1; n <= count; n++) begin
            iin = amplitude * $cos(phase_step * n);
            advance();
            if (n > settle_periods * STEPS_PER_PERIOD) begin
                in_phase += iout * $cos(phase_step * n);
                quadrature += iout * $sin(phase_step * n);
            end
        end
        real_part = 2.0 * in_phase / (amplitude * MEASURED_PERIODS * STEPS_PER_PERIOD);
        imaginary_part = -2.0 * quadrature / (amplitude * MEASURED_PERIODS * STEPS_PER_PERIOD);
    endtask

    real frequencies[$];
    string table_path;
    int handle;
    real amplitude, real_part, imaginary_part;

    initial begin
        if (!$value$plusargs("table=%s", table_path)) begin
            $display("error: give +table=PATH");
            $fatal(1);
        end

        // Frequencies, dense around the corner
        frequencies.push_back(1.0);
        frequencies.push_back(3.0);
        frequencies.push_back(10.0);
        frequencies.push_back(30.0);
        frequencies.push_back(100.0);
        frequencies.push_back(300.0);
        for (int k = 0; k < 100; k++)
            frequencies.push_back(1.0e3 * 10.0 ** (k / 100.0));
        for (int k = 0; k <= 20; k++)
            frequencies.push_back(1.0e4 * 10.0 ** (k / 20.0));

        // Keep the tone small against the bias, so the diode nodes stay linear
        amplitude = 1.0e-4 * BIAS_A;

        handle = $fopen(table_path, "w");
        $fdisplay(handle, "frequency real imaginary");
        foreach (frequencies[i]) begin
            tone(frequencies[i], amplitude, real_part, imaginary_part);
            $fdisplay(handle, "%.9e %.9e %.9e", frequencies[i], real_part, imaginary_part);
        end
        $fclose(handle);
        $display("response_bench: %0d frequencies written to %s", frequencies.size(), table_path);
        $finish;
    end
endmodule
