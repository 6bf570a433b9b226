module pulse(CLK, RST_N, D, Q, FLAGS);
  input CLK;
  wire CLK;
  input RST_N;
  wire RST_N;
  input D;
  wire D;
  output Q;
  wire Q;
  output [1:0] FLAGS;
  wire [1:0] FLAGS;
  wire \state[0] ;
  wire _0_;
  sky130_fd_sc_hd__dfrtp_1 _1_ (
    .Q(\state[0] ),
    .RESET_B(RST_N),
    .D(_0_) ?? ,
    .CLK(CLK)
  );
  sky130_fd_sc_hd__nand2_1 _2_ (
    .Y(_0_),
    .B(D),
    .A(1'h1)
  );
  sky130_fd_sc_hd__inv_2 _3_ (
    .Y(Q),
    .A(\state[0] )
  );
  assign FLAGS = { \state[0] , 1'b0 };
endmodule
