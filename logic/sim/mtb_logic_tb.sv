//------------------------------------------------------------------------------
// mtb_logic_tb.sv    self-checking testbench of mtb_logic
//------------------------------------------------------------------------------
`timescale 1ns / 1ps

module mtb_logic_tb;

    localparam real PERIOD      = 25.0;
    localparam real HIGH_TIME   = 12.5;
    localparam real LSB         = 0.025;
    localparam real SETTLE_TIME = 1.0;
    localparam real DONE_TIME   = 2.5;
    localparam real RELAX_TIME  = 0.3;

    logic [5:0] q1;
    logic       q2_0;
    logic       s;
    logic       r;
    logic       rst_n;
    wire  [5:0] code;
    wire        valid;

    int failures       = 0;
    int reset_unknowns = 0;
    int conversions    = 0;

    mtb_logic dut (
        .q1    (q1),
        .q2_0  (q2_0),
        .s     (s),
        .r     (r),
        .rst_n (rst_n),
        .code  (code),
        .valid (valid)
    );

    //--------------------------------------------------------------------------
    // Checks
    //--------------------------------------------------------------------------
    task automatic expect_output(input int expected, input logic expected_valid, input string what);
        if ((^{code, valid}) === 1'bx) begin
            failures++;
            $display("FAIL %s: unknown output code=%b valid=%b", what, code, valid);
        end else if ($signed(code) != expected || valid != expected_valid) begin
            failures++;
            $display("FAIL %s: code = %0d valid = %b, expected %0d and %b",
                     what, $signed(code), valid, expected, expected_valid);
        end
    endtask

    task automatic expect_known(input string what);
        if ((^{code, valid}) === 1'bx) begin
            reset_unknowns++;
            $display("FAIL %s: unknown output code=%b valid=%b", what, code, valid);
        end
    endtask

    //--------------------------------------------------------------------------
    // One conversion cycle
    //--------------------------------------------------------------------------
    // The grants settle from cell M5 to M0, and completion follows the first
    // edge by DONE_TIME. In relaxation the grants drop and are then handed to
    // the loser for the interval (at least RELAX_TIME), which raises the
    // completion again with complemented grants. A lone edge (lone = +1 for S, -1 for R) has no
    // hand-over.
    task automatic convert(input real dt_lsb, input int lone, input logic [5:0] grants,
                           input int expected, input string what);
        real start;
        real late;
        real hand_over;

        start     = $realtime;
        late      = (dt_lsb < 0.0 ? -dt_lsb : dt_lsb) * LSB;
        hand_over = (late > RELAX_TIME) ? late : RELAX_TIME;

        // Rising edges
        fork
            if (lone >= 0) begin
                #((dt_lsb < 0.0 && lone == 0) ? late : 0.0) s = 1'b1;
            end
            if (lone <= 0) begin
                #((dt_lsb >= 0.0 && lone == 0) ? late : 0.0) r = 1'b1;
            end
        join

        // Decisions and completion
        #(start + SETTLE_TIME - $realtime);
        q1[5:1] = grants[5:1];
        #(start + DONE_TIME - $realtime);
        q1[0] = grants[0];
        q2_0  = ~grants[0];

        #(start + DONE_TIME + 1.5 - $realtime);
        expect_output(expected, 1'b1, {what, " after capture"});

        // Falling edges and hand-over
        #(start + HIGH_TIME - $realtime);
        fork
            if (lone >= 0) begin
                #((dt_lsb < 0.0 && lone == 0) ? late : 0.0) s = 1'b0;
            end
            if (lone <= 0) begin
                #((dt_lsb >= 0.0 && lone == 0) ? late : 0.0) r = 1'b0;
            end
        join
        #(start + HIGH_TIME + 0.2 - $realtime);
        q1   = 6'b0;
        q2_0 = 1'b0;
        if (lone == 0) begin
            #0.1;
            q1   = ~grants;
            q2_0 = grants[0];
            #(hand_over);
        end
        q1   = 6'b0;
        q2_0 = 1'b0;

        #(start + PERIOD - 0.5 - $realtime);
        expect_output(expected, 1'b1, {what, " after relaxation"});
        #(start + PERIOD - $realtime);
        conversions++;
    endtask

    //--------------------------------------------------------------------------
    // Sequence
    //--------------------------------------------------------------------------
    initial begin
        q1    = 6'b0;
        q2_0  = 1'b0;
        s     = 1'b0;
        r     = 1'b0;
        rst_n = 1'b0;

        // Reset
        #1.0;
        expect_known("in reset");
        expect_output(-32, 1'b0, "in reset");
        #4.0;
        rst_n = 1'b1;
        #5.0;
        expect_known("after reset");
        expect_output(-32, 1'b0, "after reset");

        // A completion with no first edge must not capture
        q2_0 = 1'b1;
        #2.0;
        q2_0 = 1'b0;
        #3.0;
        expect_output(-32, 1'b0, "completion before arming");
        #(PERIOD - 15.0);

        // Known answers
        // The lone S edge leaves q1 = 100000. Its offset binary value is 111111.
        convert( 20.5,  0, 6'b101110,  20, "+20.5 LSB");
        convert( -5.5,  0, 6'b010111,  -6, "-5.5 LSB");
        convert(  8.5,  0, 6'b111100,   8, "+8.5 LSB");
        convert(-16.5,  0, 6'b001000, -17, "-16.5 LSB");
        convert(  0.0,  1, 6'b100000,  31, "lone S");
        convert(  0.0, -1, 6'b000000, -32, "lone R");

        // Both signs near zero and at the ends
        convert(  0.5,  0, 6'b110000,   0, "+0.5 LSB");
        convert( -0.5,  0, 6'b010000,  -1, "-0.5 LSB");
        convert(  1.5,  0, 6'b110001,   1, "+1.5 LSB");
        convert( 31.5,  0, 6'b100000,  31, "+31.5 LSB");
        convert(-31.5,  0, 6'b000000, -32, "-31.5 LSB");

        // Reset in the middle of a held code
        convert(  2.5,  0, 6'b110011,   2, "+2.5 LSB");
        rst_n = 1'b0;
        #1.0;
        expect_known("second reset");
        expect_output(-32, 1'b0, "second reset");
        rst_n = 1'b1;
        #(PERIOD - 1.0);
        convert( -5.5,  0, 6'b010111,  -6, "-5.5 LSB after reset");

        $display("conversions = %0d", conversions);
        $display("reset_unknowns = %0d", reset_unknowns);
        $display("failures = %0d", failures + reset_unknowns);
        $finish;
    end

endmodule
