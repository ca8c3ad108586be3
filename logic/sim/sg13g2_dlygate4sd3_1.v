//------------------------------------------------------------------------------
// sg13g2_dlygate4sd3_1.v    delay cell with its delay from a plusarg
//------------------------------------------------------------------------------
`timescale 1ns / 1ps

// The kit's own model has no delay. Every instance takes the delay (ns) of
// the completion delay cell in the corner's Liberty through
// +completion_delay_ns, and a run without it stops.
module sg13g2_dlygate4sd3_1 (
    output reg X,
    input      A
);

    real delay;

    initial begin
        if (!$value$plusargs("completion_delay_ns=%f", delay) || delay <= 0.0)
            $fatal(1, "sg13g2_dlygate4sd3_1: no +completion_delay_ns");
        $display("%m: delay %0.4f ns", delay);
    end

    always @(A)
        X <= #(delay) A;

endmodule
