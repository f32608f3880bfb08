// An OR of two inputs as a mapper would write it onto erdal_or2_1.
module either (a, b, y);
  input a, b;
  output y;

  erdal_or2_1 _1_ (.A(a), .B(b), .Y(y));
endmodule
