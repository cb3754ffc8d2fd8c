`timescale 1ns / 1ps

module correlator_reset_tb;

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

    int seed;
    int checks;
    int unknown;

    // a quarter of the bits are X, the rest random
    function automatic logic random_bit();
        int draw = $random(seed);
        return (draw[2:1] == 2'b00) ? 1'bx : draw[0];
    endfunction

    task automatic scramble_inputs;
        for (int i = 0; i < 40; i++)
            SIG[i] = random_bit();
        LEN40 = random_bit();
        for (int i = 0; i < 3; i++)
            TOL[i] = random_bit();
        START = random_bit();
        CLK = random_bit();
        DATA = random_bit();
    endtask

    task automatic check_outputs;
        checks++;
        if (STOP !== 1'b0 && STOP !== 1'b1)
            unknown++;
        if (WAKE !== 1'b0 && WAKE !== 1'b1)
            unknown++;
    endtask

    initial begin
        seed = 20;
        checks = 0;
        unknown = 0;
        SIG = 'x;
        LEN40 = 1'bx;
        TOL = 'x;
        START = 1'bx;
        CLK = 1'bx;
        DATA = 1'bx;
        PD = 1'bx;

        // power-down from an unknown state, every other input unknown
        #10;
        PD = 1'b1;
        #1;
        check_outputs();

        // inputs at random and X while power-down holds
        repeat (200) begin
            #7;
            scramble_inputs();
            #3;
            check_outputs();
        end

        // a clock burst with power-down held
        repeat (20) begin
            #5 CLK = 1'b1;
            #5 CLK = 1'b0;
            check_outputs();
        end

        $display("UNKNOWN %0d %0d", unknown, checks);
        $finish;
    end

endmodule
