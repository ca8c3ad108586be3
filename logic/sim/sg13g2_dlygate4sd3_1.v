//------------------------------------------------------------------------------
// sg13g2_dlygate4sd3_1.v    delay cell with its typical delay
//------------------------------------------------------------------------------
`timescale 1ns / 1ps

// 0.386 ns is cell_rise at 0.0966 ns input slew and 0.001 pF in sg13g2_stdcell_typ_1p20V_25C.lib.
module sg13g2_dlygate4sd3_1 (
    output reg X,
    input      A
);

    localparam real DELAY = 0.386;

    always @(A)
        X <= #(DELAY) A;

endmodule
