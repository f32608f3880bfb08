// Checks the function of every logic model, and X on a pair that is not complementary.
`timescale 1ns/1fs
module tb_erdal_logic;
  reg a, a_n, b, d, d_n, clk, clk_n;
  wire buf_y, buf_y_n, or_y, or_y_n, q, q_n;
  integer checks = 0;
  integer failures = 0;

  erdal_buf_1 buffer (.A(a), .A_N(a_n), .Y(buf_y), .Y_N(buf_y_n));
  erdal_or2_1 gate (.A(a), .B(b), .Y(or_y), .Y_N(or_y_n));
  erdal_latch_1 latch (.D(d), .D_N(d_n), .CLK(clk), .CLK_N(clk_n), .Q(q), .Q_N(q_n));

  task expect(input [8*16-1:0] name, input got, input got_n, input want, input want_n);
    begin
      checks = checks + 1;
      if (got !== want || got_n !== want_n) begin
        failures = failures + 1;
        $display("FAIL %0s at %0t: got %b %b, want %b %b", name, $time, got, got_n, want, want_n);
      end
    end
  endtask

  initial begin
    // BUFFER
    a = 1; a_n = 0; #1 expect("buf", buf_y, buf_y_n, 1, 0);
    a = 0; a_n = 1; #1 expect("buf", buf_y, buf_y_n, 0, 1);
    a = 1; a_n = 1; #1 expect("buf both high", buf_y, buf_y_n, 1'bx, 1'bx);
    a = 0; a_n = 0; #1 expect("buf both low", buf_y, buf_y_n, 1'bx, 1'bx);
    a = 1'bz; a_n = 0; #1 expect("buf open", buf_y, buf_y_n, 1'bx, 1'bx);

    // OR GATE
    a = 0; b = 0; #1 expect("or", or_y, or_y_n, 0, 1);
    a = 0; b = 1; #1 expect("or", or_y, or_y_n, 1, 0);
    a = 1; b = 0; #1 expect("or", or_y, or_y_n, 1, 0);
    a = 1; b = 1; #1 expect("or", or_y, or_y_n, 1, 0);

    // LATCH
    clk = 1; clk_n = 0; d = 1; d_n = 0; #1 expect("latch open", q, q_n, 1, 0);
    d = 0; d_n = 1; #1 expect("latch open", q, q_n, 0, 1);
    clk = 0; clk_n = 1; #1 expect("latch closed", q, q_n, 0, 1);
    d = 1; d_n = 0; #1 expect("latch holds", q, q_n, 0, 1);
    clk = 1; clk_n = 0; #1 expect("latch open", q, q_n, 1, 0);
    d = 1; d_n = 1; #1 expect("latch data both high", q, q_n, 1'bx, 1'bx);
    d = 0; d_n = 1; #1 expect("latch open", q, q_n, 0, 1);
    clk = 1; clk_n = 1; #1 expect("latch clock both high, data equal to Q", q, q_n, 0, 1);
    d = 1; d_n = 0; #1 expect("latch clock both high, data not Q", q, q_n, 1'bx, 1'bx);

    $display("checks %0d failures %0d", checks, failures);
    $finish;
  end
endmodule
