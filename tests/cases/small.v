/* A small mapped netlist in the style of write_verilog -noattr, with a bus
   port, an escaped name, aliases, constant ties and an empty pin. */
module small(clk, rst_n, d, q, y, one);
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  input [1:0] d;
  wire [1:0] d;
  output [1:0] q;
  wire [1:0] q;
  output y;
  wire y;
  output one;
  wire one;
  wire _0_;
  wire \n[1] ;
  wire [1:0] bus;
  sky130_fd_sc_hd__inv_1 _1_ (
    .A(d[0]),
    .Y(_0_)
  );
  sky130_fd_sc_hd__dfrtp_1 _2_ (
    .CLK(clk),
    .D(_0_),
    .Q(\n[1] ),
    .RESET_B(rst_n)
  );
  sky130_fd_sc_hd__dfrtp_1 _3_ (
    .CLK(clk),
    .D(bus[1]),
    .Q(q[1]),
    .RESET_B(1'h1)
  );
  sky130_fd_sc_hd__conb_1 _4_ (
    .HI(bus[1]),
    .LO()
  );
  assign q[0] = \n[1] ;
  assign bus[0] = d[1];
  assign { y, one } = { q[0], 1'b1 };
endmodule
