/* Bus ports declared [0:1] and [4:3], and constant zeros on a pin and on a
   port. */
module buses(a, y, zero);
  input [0:1] a;
  wire [0:1] a;
  output [4:3] y;
  wire [4:3] y;
  output zero;
  wire zero;
  sky130_fd_sc_hd__inv_1 _1_ (
    .A(a[0]),
    .Y(y[4])
  );
  sky130_fd_sc_hd__dfrtp_1 _2_ (
    .CLK(a[1]),
    .D(1'b0),
    .Q(y[3]),
    .RESET_B(1'b1)
  );
  assign zero = 1'b0;
endmodule
