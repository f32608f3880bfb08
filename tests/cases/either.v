// An OR of two inputs, for mapping onto the library.
module either (a, b, y);
  input a, b;
  output y;

  assign y = a | b;
endmodule
