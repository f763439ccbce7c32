module pair(A, CLK, RESET_B, Y);
  input A;
  wire A;
  input CLK;
  wire CLK;
  input RESET_B;
  wire RESET_B;
  output Y;
  wire Y;
  wire _0_;
  sky130_fd_sc_hd__inv_1 _1_ (
    .A(A),
    .Y(_0_)
  );
  sky130_fd_sc_hd__dfrtp_1 \state_reg[0] (
    .CLK(CLK),
    .D(_0_),
    .Q(Y),
    .RESET_B(RESET_B)
  );
endmodule
