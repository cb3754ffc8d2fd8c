`timescale 1ns / 1ps

module correlator_tb;

    localparam int BIT_NS = 5000;

    localparam logic [7:0]  WORD_8 = 8'b10010010;
    localparam logic [7:0]  WORD_GLITCH = 8'b10110100;
    localparam logic [7:0]  WORD_ASYMMETRIC = 8'b11010011;
    localparam logic [39:0] WORD_40 = 40'b1001010011010101101010011010110101010100;

    logic [39:0] SIG;
    logic        LEN40;
    logic [2:0]  TOL;
    logic        PD;
    logic        START;
    logic        CLK;
    logic        DATA;
    logic        STOP;
    logic        WAKE;

    correlator dut (
        .SIG   (SIG),
        .LEN40 (LEN40),
        .TOL   (TOL),
        .PD    (PD),
        .START (START),
        .CLK   (CLK),
        .DATA  (DATA),
        .STOP  (STOP),
        .WAKE  (WAKE)
    );

    // bit clock
    // stands in for the oscillator. a rising DATA edge while idle sends a
    // 30 ns START and starts the clock, every rising edge realigns its phase,
    // and STOP or PD halts it. CLK rises half a period after the last edge
    int     clock_period_ns;
    logic   running;
    longint last_edge_ns;

    always @(posedge DATA) begin
        if (PD !== 1'b1) begin
            if (!running) begin
                running = 1'b1;
                START = 1'b1;
                START <= #30 1'b0;
            end
            last_edge_ns = $time;
        end
    end

    always @(posedge STOP or posedge PD)
        running = 1'b0;

    always #10 begin
        if (running && PD === 1'b0)
            CLK <= (($time - last_edge_ns) % clock_period_ns) >= (clock_period_ns / 2);
        else
            CLK <= 1'b0;
    end

    // reference model
    // keeps every sample since START and recounts the errors from the whole
    // list at each clock edge
    logic [39:0] heard;
    int          heard_count;
    logic        model_stop;
    logic        model_wake;

    function automatic int errors_in(input logic [39:0] samples, input int count,
                                     input logic [39:0] signature);
        int errors = 0;
        for (int i = 0; i < count; i++)
            if (samples[i] !== signature[i])
                errors++;
        return errors;
    endfunction

    always @(posedge PD or posedge START) begin
        heard = '0;
        heard_count = 0;
        model_stop = 1'b0;
        if (PD)
            model_wake = 1'b0;
    end

    always @(posedge CLK) begin : sample
        int frame;
        int errors;
        if (PD === 1'b0 && START === 1'b0 && !model_stop) begin
            frame = LEN40 ? 40 : 8;
            heard[heard_count] = DATA;
            heard_count++;
            errors = errors_in(heard, heard_count, SIG);
            if (heard[0] == 1'b0 || errors > TOL || heard_count == frame)
                model_stop = 1'b1;
            if (heard[0] == 1'b1 && errors <= TOL && heard_count == frame)
                model_wake = 1'b1;
        end
    end

    // comparison
    // samples at 7 ns past each 10 ns step, clear of the clock ticks (0 ns)
    // and of every DATA, START and PD change (5 ns)
    string case_name;
    logic  case_active;
    int    case_checks;
    int    case_failures;
    int    total_cases;
    int    total_failures;

    initial begin
        case_active = 1'b0;
        #7;
        forever begin
            #250;
            if (case_active) begin
                case_checks++;
                if (STOP !== model_stop || WAKE !== model_wake) begin
                    case_failures++;
                    if (case_failures <= 3)
                        $display("MISMATCH %s at %0t ns: STOP %b WAKE %b, model %b %b",
                                 case_name, $time, STOP, WAKE, model_stop, model_wake);
                end
            end
        end
    end

    // stimulus
    function automatic logic [39:0] on_air(input logic [39:0] word, input int count);
        logic [39:0] signature = '0;
        for (int i = 0; i < count; i++)
            signature[i] = word[count - 1 - i];
        return signature;
    endfunction

    task automatic send(input logic [39:0] word, input int count);
        for (int i = count - 1; i >= 0; i--) begin
            DATA = word[i];
            #(BIT_NS);
        end
        DATA = 1'b0;
    endtask

    task automatic idle(input int bits);
        DATA = 1'b0;
        #(bits * BIT_NS);
    endtask

    task automatic power_down;
        PD = 1'b1;
        #1000;
        PD = 1'b0;
        #1000;
    endtask

    task automatic begin_case(input string name, input logic [39:0] signature,
                              input logic len40, input logic [2:0] tolerance);
        PD = 1'b1;
        DATA = 1'b0;
        #1000;
        SIG = signature;
        LEN40 = len40;
        TOL = tolerance;
        clock_period_ns = BIT_NS;
        #1000;
        PD = 1'b0;
        #10000;
        case_name = name;
        case_checks = 0;
        case_failures = 0;
        case_active = 1'b1;
    endtask

    task automatic expect_outputs(input logic stop, input logic wake, input string when);
        if (STOP !== stop || WAKE !== wake) begin
            case_failures++;
            $display("UNINTENDED %s %s: STOP %b WAKE %b, intended %b %b",
                     case_name, when, STOP, WAKE, stop, wake);
        end
    endtask

    task automatic end_case(input logic wake);
        idle(LEN40 ? 41 : 9);
        expect_outputs(1'b1, wake, "at the end");
        case_active = 1'b0;
        total_cases++;
        total_failures += case_failures;
        $display("CASE %s %0d %0d", case_name, case_checks, case_failures);
    endtask

    initial begin
        #20_000_000;
        $display("TIMEOUT");
        $finish;
    end

    initial begin
        SIG = '0;
        LEN40 = 1'b0;
        TOL = 3'd0;
        PD = 1'b1;
        DATA = 1'b0;
        START = 1'b0;
        CLK = 1'b0;
        running = 1'b0;
        last_edge_ns = 0;
        clock_period_ns = BIT_NS;
        total_cases = 0;
        total_failures = 0;
        #5;

        // signature as the pins carry it
        // 1,0,0,1,0,0,1,0 with the first bit in SIG[0] is 8'b01001001
        begin_case("valid_8", 40'h00_0000_0049, 1'b0, 3'd0);
        send(WORD_8, 8);
        end_case(1'b1);

        begin_case("wake_held", on_air(WORD_8, 8), 1'b0, 3'd0);
        send(WORD_8, 8);
        idle(10);
        send(WORD_8 ^ 8'b0001_0000, 8);
        idle(10);
        expect_outputs(1'b1, 1'b1, "after a wrong second frame");
        power_down();
        expect_outputs(1'b0, 1'b0, "after power-down");
        send(WORD_8 ^ 8'b0000_0100, 8);
        end_case(1'b0);

        // single bit errors
        // a wrong first bit moves the start to the next rising edge. with this
        // signature the shifted frame then differs in one bit, so it wakes at
        // TOL = 1 and not at TOL = 0
        for (int k = 0; k < 8; k++) begin
            begin_case($sformatf("error_bit%0d_tol0", k + 1), on_air(WORD_8, 8), 1'b0, 3'd0);
            send(WORD_8 ^ (8'b1000_0000 >> k), 8);
            end_case(1'b0);
        end
        for (int k = 0; k < 8; k++) begin
            begin_case($sformatf("error_bit%0d_tol1", k + 1), on_air(WORD_8, 8), 1'b0, 3'd1);
            send(WORD_8 ^ (8'b1000_0000 >> k), 8);
            end_case(1'b1);
        end

        // aborted frames
        begin_case("aborted_then_valid", on_air(WORD_GLITCH, 8), 1'b0, 3'd0);
        send(2'b11, 2);
        idle(3);
        expect_outputs(1'b1, 1'b0, "after the false start");
        send(WORD_GLITCH, 8);
        end_case(1'b1);

        begin_case("count_cleared_by_start", on_air(WORD_GLITCH, 8), 1'b0, 3'd1);
        send(WORD_GLITCH ^ 8'b0110_0000, 8);
        idle(3);
        expect_outputs(1'b1, 1'b0, "after two errors");
        send(WORD_GLITCH ^ 8'b0000_0010, 8);
        end_case(1'b1);

        // the lowest and highest tolerance
        for (int tolerance = 1; tolerance <= 7; tolerance += 6) begin
            begin_case($sformatf("glitch_tol%0d", tolerance), on_air(WORD_GLITCH, 8), 1'b0, 3'(tolerance));
            DATA = 1'b1;
            #2000;
            DATA = 1'b0;
            #(2 * BIT_NS - 2000);
            expect_outputs(1'b1, 1'b0, "after the glitch");
            send(WORD_GLITCH, 8);
            end_case(1'b1);
        end

        // power-down inside a frame
        // the clock restarts on the rising edge of bit 7 and the rest of the
        // frame holds two errors
        begin_case("pd_mid_frame", on_air(WORD_8, 8), 1'b0, 3'd0);
        send(WORD_8 >> 4, 4);
        DATA = WORD_8[3];
        #1000;
        PD = 1'b1;
        #1000;
        PD = 1'b0;
        #(BIT_NS - 2000);
        send(WORD_8, 3);
        idle(9);
        expect_outputs(1'b1, 1'b0, "after the broken frame");
        send(WORD_8, 8);
        end_case(1'b1);

        // signature order
        begin_case("reversed_8", on_air(WORD_ASYMMETRIC, 8), 1'b0, 3'd0);
        send(on_air(WORD_ASYMMETRIC, 8), 8);
        end_case(1'b0);

        begin_case("reversed_40", WORD_40, 1'b1, 3'd0);
        send(WORD_40, 40);
        end_case(1'b0);

        // 40-bit frames
        begin_case("valid_40", on_air(WORD_40, 40), 1'b1, 3'd0);
        send(WORD_40, 40);
        end_case(1'b1);

        begin_case("valid_40_slow_clock", on_air(WORD_40, 40), 1'b1, 3'd0);
        clock_period_ns = BIT_NS * 105 / 100;
        send(WORD_40, 40);
        end_case(1'b1);

        begin_case("valid_40_fast_clock", on_air(WORD_40, 40), 1'b1, 3'd0);
        clock_period_ns = BIT_NS * 95 / 100;
        send(WORD_40, 40);
        end_case(1'b1);

        begin_case("short_frame_in_40", on_air(WORD_40, 40), 1'b1, 3'd0);
        send(WORD_40 >> 32, 8);
        end_case(1'b0);

        begin_case("errors2_tol2_40", on_air(WORD_40, 40), 1'b1, 3'd2);
        send(WORD_40 ^ 40'h00_0100_0001, 40);
        end_case(1'b1);

        begin_case("errors3_tol2_40", on_air(WORD_40, 40), 1'b1, 3'd2);
        send(WORD_40 ^ 40'h00_0100_1001, 40);
        end_case(1'b0);

        begin_case("errors7_tol7_40", on_air(WORD_40, 40), 1'b1, 3'd7);
        send(WORD_40 ^ 40'h00_0111_1111, 40);
        end_case(1'b1);

        begin_case("errors8_tol7_40", on_air(WORD_40, 40), 1'b1, 3'd7);
        send(WORD_40 ^ 40'h00_1111_1111, 40);
        end_case(1'b0);

        $display("TOTAL %0d %0d", total_cases, total_failures);
        $finish;
    end

endmodule
