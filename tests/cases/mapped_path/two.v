/* Two cells in the form that Yosys's write_verilog -noattr gives, one input tied high */

module two(a, b, y);
  input a;
  wire a;
  input b;
  wire b;
  output y;
  wire y;
  wire n1;
  sky130_fd_sc_hd__clkinv_8 u1 (
    .A(a),
    .Y(n1)
  );
  sky130_fd_sc_hd__nand3_1 u2 (
    .A(n1),
    .B(b),
    .C(1'h1),
    .Y(y)
  );
endmodule
