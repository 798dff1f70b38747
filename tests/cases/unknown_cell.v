/* A cell the kit does not have. */
module unknown(a, y);
  input a;
  wire a;
  output y;
  wire y;
  sky130_fd_sc_hd__nosuchcell_1 _0_ (
    .A(a),
    .Y(y)
  );
endmodule
