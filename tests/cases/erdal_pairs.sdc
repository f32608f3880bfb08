# A differential clock is given as two clocks, one on each port of the pair, the complement half a
# period later. OpenSTA then carries a clock through A_N as well as through A, so the clock_buffer's
# complement input and the latch's CLK_N take part in every check.
create_clock -name clk -period 0.1 [get_ports clk]
create_clock -name clk_n -period 0.1 -waveform {0.05 0.1} [get_ports clk_n]
set_propagated_clock [all_clocks]

set_input_delay 0.01 -clock clk [get_ports {a b}]
set_output_delay 0.01 -clock clk [get_ports {q q_n}]
