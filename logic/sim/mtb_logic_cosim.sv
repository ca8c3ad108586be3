//------------------------------------------------------------------------------
// mtb_logic_cosim.sv    mtb_logic behind one vector each way
//------------------------------------------------------------------------------
`timescale 1ns / 1ps

// din  = {rst_n, r, s, q2_0, q1[5:0]}
// dout = {done, valid, code[5:0]}
module mtb_logic_cosim (
    input  wire [9:0] din,
    output wire [7:0] dout
);

    mtb_logic logic_core (
        .q1    (din[5:0]),
        .q2_0  (din[6]),
        .s     (din[7]),
        .r     (din[8]),
        .rst_n (din[9]),
        .code  (dout[5:0]),
        .valid (dout[6]),
        .done  (dout[7])
    );

endmodule
