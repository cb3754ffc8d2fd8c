module correlator (
    input  logic [39:0] SIG,
    input  logic        LEN40,
    input  logic [2:0]  TOL,
    input  logic        PD,
    input  logic        START,
    input  logic        CLK,
    input  logic        DATA,
    output logic        STOP,
    output logic        WAKE
);

    logic [5:0] index;
    logic [3:0] errors;

    // next-state terms
    logic       clear;
    logic [5:0] length;
    logic       miss;
    logic [3:0] errors_next;
    logic       last;
    logic       abort;

    // START clears asynchronously like PD, because the clock is stopped after
    // an aborted frame and only a new frame's START can re-arm the correlator
    assign clear = PD | START;
    assign length = LEN40 ? 6'd40 : 6'd8;

    // SIG[0] is the first bit on air in both modes. the index never passes
    // 39 while the frame runs, and the guard keeps a stopped frame from
    // reading past the signature
    assign miss = (index < 6'd40) ? (DATA ^ SIG[index]) : 1'b0;
    assign errors_next = errors + {3'b000, miss};
    assign last = (index >= length - 6'd1);

    // a first sample of 0 aborts whatever TOL is, because a valid frame starts
    // with '1' and a glitch that started the clock must not hold the receiver deaf
    assign abort = ((index == 6'd0) && !DATA) || (errors_next > {1'b0, TOL});

    // bit index, count and STOP
    // STOP freezes the count, so it never passes TOL + 1 and needs no wrap guard
    always_ff @(posedge CLK or posedge clear) begin
        if (clear) begin
            index <= 6'd0;
            errors <= 4'd0;
            STOP <= 1'b0;
        end else if (!STOP) begin
            index <= index + 6'd1;
            errors <= errors_next;
            if (abort || last)
                STOP <= 1'b1;
        end
    end

    // wake, held until power-down
    // START gates the set as well, so a clock edge that meets START in the
    // same instant cannot wake on the old frame's count
    always_ff @(posedge CLK or posedge PD) begin
        if (PD)
            WAKE <= 1'b0;
        else if (!START && !STOP && last && !abort)
            WAKE <= 1'b1;
    end

endmodule
