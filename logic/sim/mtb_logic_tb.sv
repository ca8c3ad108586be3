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
    wire        done;

    int failures       = 0;
    int reset_unknowns = 0;
    int conversions    = 0;
    int missed         = 0;

    real setup;
    real delay;
    real last_q1_change = 0.0;
    bit  released       = 1'b0;

    // Expected state of the current cycle
    int   expected_code  = -32;
    logic expected_valid = 1'b0;
    int   done_rises     = 0;

    mtb_logic dut (
        .q1    (q1),
        .q2_0  (q2_0),
        .s     (s),
        .r     (r),
        .rst_n (rst_n),
        .code  (code),
        .valid (valid),
        .done  (done)
    );

    initial begin
        if (!$value$plusargs("capture_setup_ns=%f", setup) || setup <= 0.0)
            $fatal(1, "mtb_logic_tb: no +capture_setup_ns");
        if (!$value$plusargs("completion_delay_ns=%f", delay) || delay <= 0.0)
            $fatal(1, "mtb_logic_tb: no +completion_delay_ns");
    end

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

    // Done
    // The code must be the new one when done rises and must hold while done
    // is high, so that a reader may clock it on done.
    always @(posedge done)
        if (released) begin
            done_rises++;
            if ($signed(code) != expected_code || valid !== 1'b1) begin
                failures++;
                $display("FAIL done rose at %0.3f ns with code = %0d valid = %b, expected %0d and 1",
                         $realtime, $signed(code), valid, expected_code);
            end
        end

    always @(code)
        if (released && done === 1'b1) begin
            failures++;
            $display("FAIL code changed to %0d at %0.3f ns while done is high", $signed(code), $realtime);
        end

    // Unknowns after reset
    always @(code or valid or done or dut.armed or dut.arm_toggle or dut.capture_toggle or dut.match)
        if (released && ((^{code, valid, done, dut.armed, dut.arm_toggle, dut.capture_toggle, dut.match}) === 1'bx)) begin
            reset_unknowns++;
            $display("FAIL unknown at %0.3f ns: code=%b valid=%b done=%b armed=%b", $realtime, code, valid, done, dut.armed);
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

    task automatic expect_done(input logic expected, input string what);
        if (done !== expected) begin
            failures++;
            $display("FAIL %s: done = %b, expected %b", what, done, expected);
        end
    endtask

    task automatic expect_known(input string what);
        if ((^{code, valid, done, dut.armed, dut.arm_toggle, dut.capture_toggle, dut.match}) === 1'bx) begin
            reset_unknowns++;
            $display("FAIL %s: unknown code=%b valid=%b done=%b armed=%b", what, code, valid, done, dut.armed);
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
        expect_done(1'b0, {what, ", in reset"});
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
        expect_done(1'b0, {what, ", at release"});
        expected_code  = -32;
        expected_valid = 1'b0;

        // A completion with no first edge must not capture
        #2.0;
        q2_0 = 1'b1;
        #2.0;
        q2_0 = 1'b0;
        #2.0;
        expect_output(-32, 1'b0, {what, ", completion before arming"});
        expect_done(1'b0, {what, ", completion before arming"});
    endtask

    //--------------------------------------------------------------------------
    // One conversion cycle
    //--------------------------------------------------------------------------
    // The grants settle cell by cell after the later edge. In relaxation the
    // earlier event falls first and every MUTEX hands its grant to the later
    // one, which raises the completion again with complemented grants. A lone
    // edge (lone = +1 for S, -1 for R) has no hand-over. A cycle that does not
    // complete has its input edges and no grant at all, and keeps the last
    // code with done low.
    task automatic cycle(input real dt_lsb, input int lone, input logic [5:0] grants,
                         input int expected, input bit complete, input string what);
        real start;
        real late;

        start      = $realtime;
        late       = (lone != 0) ? 0.0 : ((dt_lsb < 0.0 ? -dt_lsb : dt_lsb) * LSB);
        done_rises = 0;

        // Rising edges
        fork
            if (lone >= 0) begin
                #((dt_lsb < 0.0 && lone == 0) ? late : 0.0) s = 1'b1;
            end
            if (lone <= 0) begin
                #((dt_lsb >= 0.0 && lone == 0) ? late : 0.0) r = 1'b1;
            end
        join

        // done falls at the first edge
        #(start + late + 0.2 - $realtime);
        expect_done(1'b0, {what, " after the input edges"});

        // Decisions, M5 first
        if (complete)
            for (int mutex = 5; mutex >= 1; mutex--) begin
                #(start + late + decision_time(mutex) - $realtime);
                q1[mutex] = grants[mutex];
            end
        #(start + late + decision_time(0) - 0.1 - $realtime);
        expect_done(1'b0, {what, " before the completion"});
        #(start + late + decision_time(0) - $realtime);
        if (complete) begin
            expected_code  = expected;
            expected_valid = 1'b1;
            if (grants[0]) q1[0] = 1'b1;
            else           q2_0  = 1'b1;
        end

        #(start + late + decision_time(0) + 1.5 - $realtime);
        expect_output(expected_code, expected_valid, {what, " after capture"});

        // done follows the completion through the completion delay and the
        // four done delay cells
        #(start + late + decision_time(0) + 5.0 * delay + 0.2 - $realtime);
        expect_done(complete, {what, " after capture"});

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
        if (complete && lone == 0) begin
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
        expect_output(expected_code, expected_valid, {what, " after relaxation"});
        expect_done(complete, {what, " after relaxation"});
        if (done_rises != int'(complete)) begin
            failures++;
            $display("FAIL %s: done rose %0d times in the cycle, expected %0d", what, done_rises, int'(complete));
        end
        #(start + PERIOD - $realtime);
        if (complete) conversions++;
        else          missed++;
    endtask

    task automatic convert(input real dt_lsb, input int lone, input logic [5:0] grants,
                           input int expected, input string what);
        cycle(dt_lsb, lone, grants, expected, 1'b1, what);
    endtask

    task automatic miss(input real dt_lsb, input string what);
        cycle(dt_lsb, 0, 6'b000000, 0, 1'b0, what);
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

        // A cycle without a completion loses its own code only
        convert(  3.5,  0, 6'b110010,   3, "+3.5 LSB");
        miss   ( -7.5,                     "-7.5 LSB without completion");
        convert(-12.5,  0, 6'b011010, -13, "-12.5 LSB after a missed completion");
        miss   (  4.5,                     "+4.5 LSB without completion");
        miss   (-20.5,                     "-20.5 LSB without completion");
        convert( 12.5,  0, 6'b111010,  12, "+12.5 LSB after two missed completions");
        convert(-24.5,  0, 6'b000100, -25, "-24.5 LSB");

        // Reset after an odd number of conversions, in a held code, with
        // the inputs idle. Unknown inputs would clock the arming flops.
        convert(  2.5,  0, 6'b110011,   2, "+2.5 LSB");
        apply_reset(1'b0, "second reset");
        #(PERIOD - 11.0);
        miss   (  9.5,                     "+9.5 LSB without completion after reset");
        convert( -5.5,  0, 6'b010111,  -6, "-5.5 LSB after reset");
        convert(  1.5,  0, 6'b110001,   1, "+1.5 LSB after reset");

        $display("conversions = %0d", conversions);
        $display("missed_completions = %0d", missed);
        $display("reset_unknowns = %0d", reset_unknowns);
        $display("failures = %0d", failures + reset_unknowns);
        $finish;
    end

endmodule
