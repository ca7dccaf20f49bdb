`timescale 1ns / 1ps

module channel #(
    parameter real STEP_NS = 10.0,

    // instrumentation stage, offset referred to its input
    parameter real GAIN = 10.0,
    parameter real OFFSET = 0.0,
    parameter real CM_GAIN = 0.0,

    // biquad
    parameter real F0 = 100.0e3,
    parameter real Q = 0.707,
    parameter real FILTER_GAIN = 1.0,
    parameter real FILTER_OFFSET = 0.0,

    // buffer
    parameter real BUFFER_GAIN = 1.0,
    parameter real BUFFER_OFFSET = 0.0,

    // distortion below the knees, on OUT's swing about VREF: u + A2 u^2 + A3 u^3
    parameter real A2 = 0.0,
    parameter real A3 = 0.0,

    // swing of the Z outputs (vf, BP, LP) and of the buffer's X output (OUT): knee starts from the rails
    parameter real Z_HEADROOM_LOW = 0.1,
    parameter real Z_HEADROOM_HIGH = 0.1,
    parameter real Z_KNEE_LOW = 0.02,
    parameter real Z_KNEE_HIGH = 0.02,
    parameter real X_HEADROOM_LOW = 0.1,
    parameter real X_HEADROOM_HIGH = 0.1,
    parameter real X_KNEE_LOW = 0.02,
    parameter real X_KNEE_HIGH = 0.02
) (
    input real INP,
    input real INN,
    input real VREF,
    input real VDD,
    output real OUT,
    output real LP,
    output real BP
);

    localparam real PI = 3.14159265358979;
    localparam real W0 = 2.0 * PI * F0;

    // C1 R1 and C2 R2
    localparam real TAU1 = Q / W0;
    localparam real TAU2 = 1.0 / (Q * W0);

    // trapezoidal rule
    localparam real H = STEP_NS * 1.0e-9 / 2.0;
    localparam real P = H / TAU1;
    localparam real R = H / TAU2;

    real vf, drive, drive_last;
    real bp, lp;

    // linear between the knees, an exponential approach to the last level beyond each
    function automatic real clip(input real v, input real bottom, input real top, input real knee_low,
                                 input real knee_high);
        if (v > top)
            clip = top + knee_high * (1.0 - $exp(-(v - top) / knee_high));
        else if (v < bottom)
            clip = bottom - knee_low * (1.0 - $exp((v - bottom) / knee_low));
        else
            clip = v;
    endfunction

    function automatic real clip_z(input real v);
        clip_z = clip(v, Z_HEADROOM_LOW, VDD - Z_HEADROOM_HIGH, Z_KNEE_LOW, Z_KNEE_HIGH);
    endfunction

    // the last levels of the Z knees
    function automatic real hold_z(input real v);
        hold_z = v > VDD - Z_HEADROOM_HIGH + Z_KNEE_HIGH ? VDD - Z_HEADROOM_HIGH + Z_KNEE_HIGH :
                 v < Z_HEADROOM_LOW - Z_KNEE_LOW ? Z_HEADROOM_LOW - Z_KNEE_LOW : v;
    endfunction

    function automatic real clip_x(input real v);
        clip_x = clip(v, X_HEADROOM_LOW, VDD - X_HEADROOM_HIGH, X_KNEE_LOW, X_KNEE_HIGH);
    endfunction

    initial begin
        bp = 0.0;
        lp = 0.0;
        drive_last = 0.0;
        OUT = 0.0;
        LP = 0.0;
        BP = 0.0;
    end

    always #(STEP_NS) begin
        real sum, lp_part, bp_next, lp_next, out_level;

        // instrumentation stage
        vf = clip_z(VREF + GAIN * (INP - INN + OFFSET) + CM_GAIN * ((INP + INN) / 2.0 - VREF)) - VREF;
        drive = FILTER_GAIN * vf + FILTER_OFFSET;

        // tau1 d(bp)/dt = drive - lp - bp and tau2 d(lp)/dt = bp, solved for the new step
        sum = (1.0 - P) * bp - P * lp + P * (drive + drive_last);
        lp_part = R * bp + lp;
        bp_next = (sum - P * lp_part) / (1.0 + P + P * R);
        lp_next = lp_part + R * bp_next;

        // the knees bend the outputs, and the states are only held at the knees' last levels, because a knee
        // applied to a state at every step compounds into a hard clip well below the knee's own limit
        bp = hold_z(VREF + bp_next) - VREF;
        lp = hold_z(VREF + lp_next) - VREF;
        drive_last = drive;

        BP = clip_z(VREF + bp);
        LP = clip_z(VREF + lp);

        // buffer
        out_level = BUFFER_GAIN * (LP - VREF) + BUFFER_OFFSET;
        OUT = clip_x(VREF + out_level + A2 * out_level * out_level + A3 * out_level * out_level * out_level);
    end

endmodule
