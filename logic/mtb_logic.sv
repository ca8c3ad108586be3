//------------------------------------------------------------------------------
// mtb_logic.sv    capture and Gray decode of the grants
//------------------------------------------------------------------------------
`timescale 1ns / 1ps

module mtb_logic (
    input  logic [5:0] q1,
    input  logic       q2_0,
    input  logic       s,
    input  logic       r,
    input  logic       rst_n,
    output logic [5:0] code,
    output logic       valid
);

    logic       first_edge;
    logic       completion_raw;
    logic       completion;
    logic       arm_toggle;
    logic       capture_toggle;
    logic       armed;
    logic [5:0] gray;
    logic [5:0] binary;

    assign first_edge     = s | r;
    assign completion_raw = q1[0] | q2_0;

    // Completion delay
    // The kit delay cell gives q1[0] time to settle ahead of the capture
    // edge. It is marked keep so that synthesis and the flow leave it in.
    (* keep *)
    sg13g2_dlygate4sd3_1 completion_delay (
        .A (completion_raw),
        .X (completion)
    );

    // Arming
    always_ff @(posedge first_edge or negedge rst_n)
        if (!rst_n) arm_toggle <= 1'b0;
        else        arm_toggle <= ~arm_toggle;

    assign armed = arm_toggle ^ capture_toggle;

    // Capture on the first completion
    // Later completions in relaxation see armed low and leave every flop as it is.
    always_ff @(posedge completion or negedge rst_n)
        if (!rst_n) capture_toggle <= 1'b0;
        else        capture_toggle <= arm_toggle;

    always_ff @(posedge completion or negedge rst_n)
        if (!rst_n)     gray <= 6'b0;
        else if (armed) gray <= q1;

    always_ff @(posedge completion or negedge rst_n)
        if (!rst_n)     valid <= 1'b0;
        else if (armed) valid <= 1'b1;

    // Gray to offset binary
    for (genvar i = 0; i < 6; i++) begin : gray_decode
        assign binary[i] = ^gray[5:i];
    end

    // Two's complement
    assign code = {~binary[5], binary[4:0]};

endmodule
