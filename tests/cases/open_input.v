/* An inverter whose input pin is left out. */
module open_input(y);
  output y;
  wire y;
  sky130_fd_sc_hd__inv_1 _0_ (
    .Y(y)
  );
endmodule
