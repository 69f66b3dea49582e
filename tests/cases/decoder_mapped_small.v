// Hand-mapped netlist for the SPICE writer tests
module small(sel, data, out, flag, copy);
  input [1:0] sel;
  wire [1:0] sel;
  input data;
  wire data;
  output [2:0] out;
  wire [2:0] out;
  output flag;
  wire flag;
  output [1:0] copy;
  wire [1:0] copy;
  wire \u_core.n[1] ;
  wire _0_;
  sg13g2_nor2b_1 _1_ (
    .B_N(sel[1]),
    .Y(_0_),
    .A(data)
  );
  sg13g2_a21oi_1 _2_ (
    .B1(_0_),
    .A2(sel[0]),
    .Y(\u_core.n[1] ),
    .A1(1'b1)
  );
  sg13g2_inv_1 \u_core.inv (
    .Y(out[2]),
    .A(\u_core.n[1] )
  );
  sg13g2_mux2_1 _3_ (.S(data), .X(out[1]), .A1(sel[1]), .A0(sel[0]));
  assign out[0] = 1'h0;
  assign flag = _0_;
  assign copy = { sel[0], data };
endmodule
