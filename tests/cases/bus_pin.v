/* A two-bit bus on the one-bit input of an inverter. */
module bus_pin(a, y);
  input [1:0] a;
  wire [1:0] a;
  output y;
  wire y;
  sky130_fd_sc_hd__inv_1 _0_ (
    .A(a),
    .Y(y)
  );
endmodule
