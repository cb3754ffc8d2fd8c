// the d_cosim input list is pins_high then pins_low, each most significant
// bit first, and together they carry {SIG[39:0], LEN40, TOL[2:0], PD, START,
// CLK, DATA}. the output list is {STOP, WAKE}
//
// the inputs are split in two because the vlnggen shim sets input bits with
// a 32-bit int shift, so bits above 31 of one vector land on lower bits. both
// halves are 24 bits wide, so Verilator keeps them in declaration order
module correlator_cosim (
    input  logic [23:0] pins_high,
    input  logic [23:0] pins_low,
    output logic [1:0]  pins_out
);

    logic [47:0] pins;

    assign pins = {pins_high, pins_low};

    correlator core (
        .SIG   (pins[47:8]),
        .LEN40 (pins[7]),
        .TOL   (pins[6:4]),
        .PD    (pins[3]),
        .START (pins[2]),
        .CLK   (pins[1]),
        .DATA  (pins[0]),
        .STOP  (pins_out[1]),
        .WAKE  (pins_out[0])
    );

endmodule
