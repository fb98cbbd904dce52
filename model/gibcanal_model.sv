// gibcanal behavioural model

`timescale 1ns / 1ps

// The channel as the input node's pole, the two log-domain integrators in
// their linear form, and the load node's pole. Currents are signal parts in
// amperes; the bias I_B rides under each of them.
//
//   input node   di1/dt = wi (I_B + i1)/I_B (Gi iin - i1)
//   integrator 1 dx1/dt = w0 (Gc i1 - x1/Q - x2)
//   integrator 2 dx2/dt = w0 x1
//   load node    di3/dt = wl (I_B + i3)/I_B (Go max(x2, -I_B) - i3)
//
// The nodes outside the loops are diode nodes, whose pole follows their
// instantaneous current, so a deep trough slows them. The core's output is
// a class-A current, which can't fall below -I_B. Small signals see the
// biquad Gi Gc Go w0^2/(s^2 + s w0/Q + w0^2) behind the poles wi and wl.
// Each rising edge of step advances the model by dt seconds, or, with dc
// high, sets every node to its DC level for the present input.
module gibcanal_model #(
    parameter real FC_HZ = 4000.0,
    parameter real Q = 0.7071,
    parameter real GAIN_INPUT = 1.0,
    parameter real GAIN_CORE = 1.0,
    parameter real GAIN_OUTPUT = 1.0,
    parameter real POLE_INPUT_HZ = 80.0e3,
    parameter real POLE_LOAD_HZ = 200.0e3,
    parameter real BIAS_A = 8.0e-9
) (
    input  logic step,
    input  logic dc,
    input  real  dt,
    input  real  iin,
    output real  iout
);
    localparam real PI = 3.141592653589793;
    localparam real W0 = 2.0 * PI * FC_HZ;
    localparam real WI = 2.0 * PI * POLE_INPUT_HZ;
    localparam real WL = 2.0 * PI * POLE_LOAD_HZ;

    real i1 = 0.0;
    real x1 = 0.0;
    real x2 = 0.0;
    real i3 = 0.0;
    real iin_last = 0.0;
    real core_last = 0.0;

    // Advance a diode node over one step by the trapezoidal rule, with its
    // pole taken at the current that the node carries at the step's start.
    // A diode node never carries quite nothing, so its current stops at a
    // thousandth of I_B, from where it recovers in a few time constants.
    localparam real LEAST = 1.0e-3;

    function automatic real diode_node(input real level, input real drive_last,
                                       input real drive, input real pole, input real step_s);
        real rate, next;
        rate = pole * (BIAS_A + level) / BIAS_A * step_s / 2.0;
        next = (level * (1.0 - rate) + rate * (drive_last + drive)) / (1.0 + rate);
        return next < (LEAST - 1.0) * BIAS_A ? (LEAST - 1.0) * BIAS_A : next;
    endfunction

    always @(posedge step) begin : advance
        real i1_next, h, a, r1, r2, det, core;

        // Take the DC solution for the present input, as an operating point does
        if (dc) begin
            i1 = GAIN_INPUT * iin;
            x1 = 0.0;
            x2 = GAIN_CORE * i1;
            core = x2 < -BIAS_A ? -BIAS_A : x2;
            i3 = GAIN_OUTPUT * core;
            iin_last = iin;
            core_last = core;
            iout = i3;
            disable advance;
        end

        // Input node
        i1_next = diode_node(i1, GAIN_INPUT * iin_last, GAIN_INPUT * iin, WI, dt);

        // Solve the integrators at the step's end
        h = W0 * dt / 2.0;
        a = 1.0 + h / Q;
        r1 = x1 * (1.0 - h / Q) - h * x2 + h * GAIN_CORE * (i1 + i1_next);
        r2 = x2 + h * x1;
        det = a + h * h;
        x1 = (r1 - h * r2) / det;
        x2 = (a * r2 + h * r1) / det;

        // Clip the class-A core output
        core = x2 < -BIAS_A ? -BIAS_A : x2;

        // Load node
        i3 = diode_node(i3, GAIN_OUTPUT * core_last, GAIN_OUTPUT * core, WL, dt);

        i1 = i1_next;
        iin_last = iin;
        core_last = core;
        iout = i3;
    end

    initial iout = 0.0;
endmodule
