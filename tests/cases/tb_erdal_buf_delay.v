// Prints the delay of erdal_buf_1 from a rising A (with A_N falling) to the rising Y, in ns.
`timescale 1ns/1fs
module tb_erdal_buf_delay;
  reg a, a_n;
  wire y, y_n;
  realtime edge_time;

  erdal_buf_1 buffer (.A(a), .A_N(a_n), .Y(y), .Y_N(y_n));

  initial begin
    a = 0; a_n = 1;
    #1 edge_time = $realtime;
    a = 1; a_n = 0;
    @(posedge y) $display("rise %.6f", $realtime - edge_time);
    $finish;
  end
endmodule
