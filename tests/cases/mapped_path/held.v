/* A netlist written for the tests in the form that Yosys's write_verilog -noattr gives */

module held(a, b, y);
  input a;
  wire a;
  input b;
  wire b;
  output y;
  wire y;
  wire n1;
  sky130_fd_sc_hd__xnor2_1 u1 (
    .A(a),
    .B(b),
    .Y(n1)
  );
  sky130_fd_sc_hd__nand2_1 u2 (
    .A(n1),
    .B(b),
    .Y(y)
  );
endmodule
