/* Small gate netlist */

module small(CLK, RST_N, IN, OUT, FLAG);
  input CLK;
  wire CLK;
  input RST_N;
  wire RST_N;
  input [1:0] IN;
  wire [1:0] IN;
  output [1:0] OUT;
  wire [1:0] OUT;
  output FLAG;
  wire FLAG;
  wire _0_;
  wire \state[1] ;
  wire high;
  // select and hold
  sg13g2_mux2_1 _1_ (
    .A0(IN[1]),
    .A1(IN[0]),
    .S(RST_N),
    .X(_0_)
  );
  sg13g2_dfrbpq_1 _2_ (
    .CLK(CLK),
    .D(_0_),
    .Q(\state[1] ),
    .RESET_B(high)
  );
  sg13g2_tiehi _3_ (
    .L_HI(high)
  );
  sg13g2_inv_9 _4_ (.A(\state[1] ), .Y(OUT[1]));
  assign OUT[0] = \state[1] ;
  assign FLAG = _0_;
endmodule
