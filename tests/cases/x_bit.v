/* An inverter input tied to an undefined constant. */
module x_bit(y);
  output y;
  wire y;
  sky130_fd_sc_hd__inv_1 _0_ (
    .A(1'bx),
    .Y(y)
  );
endmodule
