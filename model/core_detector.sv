// Tristate phase-frequency detector of the core model
`timescale 1ps/1fs

module core_detector (
    input  logic ref_clk,
    input  logic fb,
    input  logic hold_up,
    input  logic hold_dn,
    input  real  offset,
    input  real  overlap,
    output logic up,
    output logic dn
);

    logic ref_seen = 1'b0;
    logic fb_seen = 1'b0;

    initial begin
        up = 1'b0;
        dn = 1'b0;
    end

    // A positive offset delays the feedback input, a negative one the reference
    always @(ref_clk) ref_seen <= #((offset < 0.0 ? -offset : 0.0) * 1e12) ref_clk;
    always @(fb) fb_seen <= #((offset > 0.0 ? offset : 0.0) * 1e12) fb;

    // Input gates: hold_up stops the feedback input and hold_dn the reference, and both together force both
    // inputs high, which sets both flops once
    wire both_held = hold_up === 1'b1 && hold_dn === 1'b1;
    wire ref_gated = (ref_seen === 1'b1 && hold_dn !== 1'b1) || both_held;
    wire fb_gated = (fb_seen === 1'b1 && hold_up !== 1'b1) || both_held;

    // An edge that arrives while both outputs are high is lost, as in the flop-based detector
    always @(posedge ref_gated) if (!(up && dn)) up = 1'b1;
    always @(posedge fb_gated) if (!(up && dn)) dn = 1'b1;

    // Reset after the overlap
    always begin
        wait (up && dn);
        #(overlap * 1e12);
        up = 1'b0;
        dn = 1'b0;
    end

endmodule
