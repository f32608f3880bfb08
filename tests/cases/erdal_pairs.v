// A buffer clocking a latch, fed by an OR gate, with one bias cell for every VCS and VBB.
module erdal_pairs (clk, clk_n, a, b, q, q_n);
  input clk, clk_n, a, b;
  output q, q_n;
  wire vcs, vbb, clock, clock_n, data, data_n;

  erdal_bias_1 bias (.VCS(vcs), .VBB(vbb));
  erdal_buf_1 clock_buffer (.A(clk), .A_N(clk_n), .Y(clock), .Y_N(clock_n), .VCS(vcs), .VBB(vbb));
  erdal_or2_1 gate (.A(a), .B(b), .Y(data), .Y_N(data_n), .VCS(vcs), .VBB(vbb));
  erdal_latch_1 latch (.D(data), .D_N(data_n), .CLK(clock), .CLK_N(clock_n), .Q(q), .Q_N(q_n),
                       .VCS(vcs), .VBB(vbb));
endmodule
