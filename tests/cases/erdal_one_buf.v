// One buffer and its bias cell, for the power report.
module erdal_one_buf (a, a_n, y, y_n);
  input a, a_n;
  output y, y_n;
  wire vcs, vbb;

  erdal_bias_1 bias (.VCS(vcs), .VBB(vbb));
  erdal_buf_1 buffer (.A(a), .A_N(a_n), .Y(y), .Y_N(y_n), .VCS(vcs), .VBB(vbb));
endmodule
