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
    output logic       valid,
    output logic       done
);

    logic       first_edge;
    logic       completion_raw;
    logic       completion;
    logic       arm_toggle;
    logic       capture_toggle;
    logic       armed;
    logic [2:0] capture_stage;
    logic       capture_late;
    logic       match;
    logic       done_n;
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
    // The first edge arms against the capture toggle rather than toggling,
    // so a cycle without a completion stays armed and loses only its own code.
    always_ff @(posedge first_edge or negedge rst_n)
        if (!rst_n) arm_toggle <= 1'b0;
        else        arm_toggle <= ~capture_toggle;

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

    // Done
    // done is high from a capture to the next first edge. The capture toggle
    // reaches it through four delay cells, so that done rises only once the
    // code has settled through the decoder, and the flow checks that order at
    // each corner. The first edge lowers done without that delay.
    (* keep *)
    sg13g2_dlygate4sd3_1 done_delay_1 (
        .A (capture_toggle),
        .X (capture_stage[0])
    );

    (* keep *)
    sg13g2_dlygate4sd3_1 done_delay_2 (
        .A (capture_stage[0]),
        .X (capture_stage[1])
    );

    (* keep *)
    sg13g2_dlygate4sd3_1 done_delay_3 (
        .A (capture_stage[1]),
        .X (capture_stage[2])
    );

    (* keep *)
    sg13g2_dlygate4sd3_1 done_delay_4 (
        .A (capture_stage[2]),
        .X (capture_late)
    );

    // The gate is built from kit cells by hand so that synthesis keeps its
    // form. Its inputs change one at a time, and valid rises only while match
    // is low, so done cannot glitch.
    (* keep *)
    sg13g2_xnor2_1 done_match (
        .A (arm_toggle),
        .B (capture_late),
        .Y (match)
    );

    (* keep *)
    sg13g2_nand2_1 done_gate (
        .A (valid),
        .B (match),
        .Y (done_n)
    );

    (* keep *)
    sg13g2_inv_1 done_driver (
        .A (done_n),
        .Y (done)
    );

    // Gray to offset binary
    for (genvar i = 0; i < 6; i++) begin : gray_decode
        assign binary[i] = ^gray[5:i];
    end

    // Two's complement
    assign code = {~binary[5], binary[4:0]};

endmodule
