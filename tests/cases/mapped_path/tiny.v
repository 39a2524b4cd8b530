/* A netlist written for the tests in the form that Yosys's write_verilog -noattr gives */

module tiny(a, b, c, s, y, z, w);
  input a;
  wire a;
  input b;
  wire b;
  input c;
  wire c;
  input s;
  wire s;
  output y;
  wire y;
  output z;
  wire z;
  output w;
  wire w;
  wire n1;
  sky130_fd_sc_hd__clkinv_8 u1 (
    .A(a),
    .Y(n1)
  );
  sky130_fd_sc_hd__nand3_1 u2 (
    .A(a),
    .B(n1),
    .C(b),
    .Y(y)
  );
  sky130_fd_sc_hd__nand3_1 u3 (
    .A(a),
    .B(b),
    .C(c),
    .Y(z)
  );
  sky130_fd_sc_hd__mux2i_1 u4 (
    .A0(n1),
    .A1(c),
    .S(s),
    .Y(w)
  );
endmodule
