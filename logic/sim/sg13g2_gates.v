//------------------------------------------------------------------------------
// sg13g2_gates.v    kit gates that form done, without delay
//------------------------------------------------------------------------------
`timescale 1ns / 1ps

module sg13g2_xnor2_1 (
    output Y,
    input  A,
    input  B
);
    assign Y = ~(A ^ B);
endmodule

module sg13g2_nand2_1 (
    output Y,
    input  A,
    input  B
);
    assign Y = ~(A & B);
endmodule

module sg13g2_inv_1 (
    output Y,
    input  A
);
    assign Y = ~A;
endmodule
