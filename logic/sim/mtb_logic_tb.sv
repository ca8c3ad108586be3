//------------------------------------------------------------------------------
// mtb_logic_tb.sv    self-checking testbench of mtb_logic
//------------------------------------------------------------------------------
`timescale 1ns / 1ps

module mtb_logic_tb;

    localparam real PERIOD    = 25.0;
    localparam real HIGH_TIME = 12.5;
    localparam real LSB       = 0.025;
    localparam real HAND_OVER = 0.3;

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

    real setup;
    real last_q1_change = 0.0;
    bit  released       = 1'b0;

    mtb_logic dut (
        .q1    (q1),
        .q2_0  (q2_0),
        .s     (s),
        .r     (r),
        .rst_n (rst_n),
        .code  (code),
        .valid (valid)
    );

    initial
        if (!$value$plusargs("capture_setup_ns=%f", setup) || setup <= 0.0)
            $fatal(1, "mtb_logic_tb: no +capture_setup_ns");

    //--------------------------------------------------------------------------
    // Grant timing
    //--------------------------------------------------------------------------
    // Decision of each MUTEX after the later input edge, close to a
    // conversion at tt. M0's grant is data and completion at once.
    function automatic real decision_time(input int mutex);
        case (mutex)
            5:       return 0.4;
            4:       return 1.6;
            3:       return 2.7;
            2:       return 3.7;
            1:       return 4.6;
            default: return 5.6;
        endcase
    endfunction

    // Setup check
    // The delayed completion must come at least the capture path's setup
    // after the last grant change, or the flops can keep a stale q1[0].
    always @(q1)
        last_q1_change = $realtime;

    always @(posedge dut.completion)
        if (rst_n === 1'b1 && dut.armed === 1'b1 && $realtime - last_q1_change < setup) begin
            failures++;
            $display("FAIL capture at %0.3f ns, %0.3f ns after the last grant change, setup %0.3f ns",
                     $realtime, $realtime - last_q1_change, setup);
        end

    // The grant register is held to the same setup at the moment that it
    // loads, which is its real capture edge whatever clocks it.
    always @(dut.gray)
        if (released && rst_n === 1'b1 && $realtime - last_q1_change < setup) begin
            failures++;
            $display("FAIL grant register loaded at %0.3f ns, %0.3f ns after the last grant change, setup %0.3f ns",
                     $realtime, $realtime - last_q1_change, setup);
        end

    // Unknowns after reset
    always @(code or valid or dut.armed or dut.arm_toggle or dut.capture_toggle)
        if (released && ((^{code, valid, dut.armed, dut.arm_toggle, dut.capture_toggle}) === 1'bx)) begin
            reset_unknowns++;
            $display("FAIL unknown at %0.3f ns: code=%b valid=%b armed=%b", $realtime, code, valid, dut.armed);
        end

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
        if ((^{code, valid, dut.armed, dut.arm_toggle, dut.capture_toggle}) === 1'bx) begin
            reset_unknowns++;
            $display("FAIL %s: unknown code=%b valid=%b armed=%b", what, code, valid, dut.armed);
        end
    endtask

    //--------------------------------------------------------------------------
    // Reset
    //--------------------------------------------------------------------------
    // With unknown set, every input is unknown while reset is asserted. The
    // inputs idle low before the release.
    task automatic apply_reset(input bit unknown, input string what);
        released = 1'b0;
        rst_n    = 1'b0;
        if (unknown) begin
            q1   = 'x;
            q2_0 = 1'bx;
            s    = 1'bx;
            r    = 1'bx;
        end
        #2.0;
        expect_output(-32, 1'b0, {what, ", in reset"});
        q1   = '0;
        q2_0 = 1'b0;
        s    = 1'b0;
        r    = 1'b0;
        #1.0;
        rst_n    = 1'b1;
        released = 1'b1;
        #0.01;
        expect_known({what, ", at release"});
        expect_output(-32, 1'b0, {what, ", at release"});

        // A completion with no first edge must not capture
        #2.0;
        q2_0 = 1'b1;
        #2.0;
        q2_0 = 1'b0;
        #2.0;
        expect_output(-32, 1'b0, {what, ", completion before arming"});
    endtask

    //--------------------------------------------------------------------------
    // One conversion cycle
    //--------------------------------------------------------------------------
    // The grants settle cell by cell after the later edge. In relaxation the
    // earlier event falls first and every MUTEX hands its grant to the later
    // one, which raises the completion again with complemented grants. A lone
    // edge (lone = +1 for S, -1 for R) has no hand-over.
    task automatic convert(input real dt_lsb, input int lone, input logic [5:0] grants,
                           input int expected, input string what);
        real start;
        real late;

        start = $realtime;
        late  = (lone != 0) ? 0.0 : ((dt_lsb < 0.0 ? -dt_lsb : dt_lsb) * LSB);

        // Rising edges
        fork
            if (lone >= 0) begin
                #((dt_lsb < 0.0 && lone == 0) ? late : 0.0) s = 1'b1;
            end
            if (lone <= 0) begin
                #((dt_lsb >= 0.0 && lone == 0) ? late : 0.0) r = 1'b1;
            end
        join

        // Decisions, M5 first
        for (int mutex = 5; mutex >= 1; mutex--) begin
            #(start + late + decision_time(mutex) - $realtime);
            q1[mutex] = grants[mutex];
        end
        #(start + late + decision_time(0) - $realtime);
        if (grants[0]) q1[0] = 1'b1;
        else           q2_0  = 1'b1;

        #(start + late + decision_time(0) + 1.5 - $realtime);
        expect_output(expected, 1'b1, {what, " after capture"});

        // Falling edges
        #(start + HIGH_TIME - $realtime);
        fork
            if (lone >= 0) begin
                #((dt_lsb < 0.0 && lone == 0) ? late : 0.0) s = 1'b0;
            end
            if (lone <= 0) begin
                #((dt_lsb >= 0.0 && lone == 0) ? late : 0.0) r = 1'b0;
            end
        join

        // Hand-over to the later event
        #(start + HIGH_TIME + 0.2 - $realtime);
        if (lone == 0) begin
            for (int mutex = 5; mutex >= 1; mutex--) begin
                q1[mutex] = ~grants[mutex];
                #0.1;
            end
            q1[0] = 1'b0;
            q2_0  = 1'b0;
            #0.05;
            q1[0] = ~grants[0];
            q2_0  = grants[0];
            #(HAND_OVER);
        end

        // Every grant low
        for (int mutex = 5; mutex >= 0; mutex--) begin
            q1[mutex] = 1'b0;
            #0.1;
        end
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
        #0.5;
        apply_reset(1'b1, "first reset");
        #(PERIOD - $realtime + 5.0);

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
        convert( -1.5,  0, 6'b010001,  -2, "-1.5 LSB");
        convert( 31.5,  0, 6'b100000,  31, "+31.5 LSB");
        convert(-31.5,  0, 6'b000000, -32, "-31.5 LSB");

        // Reset after an odd number of conversions, in a held code, with
        // the inputs idle. Unknown inputs would clock the arming flops.
        convert(  2.5,  0, 6'b110011,   2, "+2.5 LSB");
        apply_reset(1'b0, "second reset");
        #(PERIOD - 11.0);
        convert( -5.5,  0, 6'b010111,  -6, "-5.5 LSB after reset");
        convert(  1.5,  0, 6'b110001,   1, "+1.5 LSB after reset");

        $display("conversions = %0d", conversions);
        $display("reset_unknowns = %0d", reset_unknowns);
        $display("failures = %0d", failures + reset_unknowns);
        $finish;
    end

endmodule
