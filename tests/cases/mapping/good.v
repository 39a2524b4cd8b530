/* y = !(a & b & c) in the tiny library, as write_verilog -noattr -noexpr writes it */

module tiny_top(a, b, c, y, z);
  input a;
  wire a;
  input b;
  wire b;
  input c;
  wire c;
  output y;
  wire y;
  output z;
  wire z;
  wire _0_;
  wire _1_;
  wire _2_;
  tiny_nand2 _3_ (
    .A(a),
    .B(b),
    .Y(_0_)
  );
  tiny_inv _4_ (
    .A(_0_),
    .Y(_1_)
  );
  tiny_nand2 _5_ (
    .A(_1_),
    .B(c),
    .Y(_2_)
  );
  assign y = _2_;
  assign z = 1'h0;
endmodule
