module correlator(CLK, DATA, SIG, LEN40, TOL, PD, START, STOP, WAKE);
  input CLK;
  input DATA;
  input [39:0] SIG;
  sg13g2_inv_1 _110_ (
    .A(TOL[2]),
    .Y(_084_)
  );
  sg13g2_nor2_1 _111_ (
    .A(START),
    .B(PD),
    .Y(_085_)
  );
  sg13g2_dfrbpq_1 \errors[0]$_DFFE_PP0N_  (
    .CLK(CLK),
    .D(DATA),
    .Q(\errors[0] ),
    .RESET_B(_085_)
  );
  sg13g2_dfrbpq_1 \errors[1]$_DFFE_PP0N_  (
    .CLK(CLK),
    .D(SIG[39]),
    .Q(\errors[1] ),
    .RESET_B(_085_)
  );
endmodule
