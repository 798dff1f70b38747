/* An assign with an operator: not an alias, so the converter must refuse. */
module garbled(a, b, y);
  input a;
  wire a;
  input b;
  wire b;
  output y;
  wire y;
  assign y = a & b;
endmodule
