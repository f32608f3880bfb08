* Static divide-by-2 of two erdal_latch_1, for the latch's toggle rate
*
* The master is transparent while CLK is high and the slave while CLK is low, so Q moves on each
* falling edge of CLK. The slave's Q_N feeds the master's D. Each output drives one like input.

.subckt erdal_divide_by_2 CLK CLK_N Q Q_N VCC VEE VCS VBB
xmaster Q_N Q CLK CLK_N master_q master_q_n VCC VEE VCS VBB erdal_latch_1
xslave master_q master_q_n CLK_N CLK Q Q_N VCC VEE VCS VBB erdal_latch_1
.ends
