# Darlington buffer study

erdal_dbuf_1 is the Darlington ECL circuit of the paper High-Speed Low-Power Darlington ECL Circuit (section II), sized again for npn13G2. We compare it with the conventional gate, erdal_buf_1 driven single-ended with A_N on VBB, at the same switch current and the same load.

## Circuit

Both gates have the same pair (Q1 on A, Q2 on VBB), the same 300 Ω rppd loads R_L1 and R_L2, and the same follower Q4 with its resistor sink R_F1 + R_F2 on Y. They differ in three places:

- The conventional switch takes its current from a transistor source (Q3 on VCS with R_E, and R_SPLIT for headroom). The Darlington switch takes it from R_S1 + R_S2 in series, from node A to VEE, so it draws nothing from VCS.
- Q_S has its base on node A and its emitter on node B, the junction of R_S1 and R_S2. R_S1 holds it near cut-in while the gate rests. When A rises, node A follows at once while C_B holds node B, and Q_S pulls node C down with a burst of current through the cascode Q_C (base on VBB).
- The Y_N follower Q5 on node C has the active pull-down Q_D in place of the resistor sink R_F3 + R_F4. Q_D's base is on node A, and R_D with the speed-up capacitor C_D sets its standing current. Q_D conducts harder while A rises, which is when Y_N falls.

Only Y_N gains from Q_S and Q_D. Y has a plain follower in both gates.

| device | erdal_buf_1 | erdal_dbuf_1 | Nx |
|---|---|---|---|
| Q1, Q2 (pair) | yes | yes | 1 |
| Q3 (tail source) | yes | no | 1 |
| Q_S (dynamic source) | no | yes | 1 |
| Q_C (cascode of Q_S) | no | yes | 1 |
| Q4 (Y follower) | yes | yes | 1 |
| Q5 (Y_N follower) | yes | yes | 1 |
| Q_D (Y_N pull-down) | no | yes | 1 |
| rppd resistors | R_L1, R_L2, R_SPLIT, R_E, R_F1 to R_F4 | R_L1, R_L2, R_S1, R_S2, R_F1, R_F2, R_D | |
| MOS capacitors (sg13_hv_nmos) | none | C_B, C_D | |

Every transistor of both gates is an npn13G2 at Nx = 1.

## Testbench

The bench is `python -m erdal.benches.darlington`, run by signoff as the command bench `darlington` of signoff/erdal.toml with cell erdal_dbuf_1. Each ngspice run holds both gates, fed by one erdal_bias_1 at the run's corner, each gate on a VCC source of its own. The conventional gate, the bias cell and the load latches are signoff's extractions in build/extracted, and erdal_dbuf_1 is the netlist that signoff hands the bench.

- Load: on each output, the clock inputs of three erdal_latch_1 (Y on CLK, Y_N on CLK_N, D and D_N held) and C_L to VEE. This is the loaded case of the paper (section III).
- Input: A moves between VCC − 0.3 V and VCC with 12 ps from 20 % to 80 %.
- Delay: 50 % of A to 50 % of the output, for every edge of Y and Y_N, at C_L = 0.3 pF.
- Slope: the delay at 0.5 pF less the delay at 0.1 pF, over 0.4 pF.
- Switch current: in each static state, the drop across each load resistor over the resistance of a replica of that resistor in the same run, summed over both loads. Both are summed because the single-ended pair leaves part of its current on the off side (16 mV of drop at slow with A low). Each load has its own replica because an extraction marks a resistor postsim=1 where it extracts the wiring of its heads, which lowers the model's head resistance. tail_ratio is the Darlington mean over both states divided by the conventional mean.
- Supply current: the current of each gate's own VCC source in each static state.
- Gains: (conventional − Darlington) / conventional on Y_N, taken on the mean of its rise and fall delays (delay_gain_pct) and on the mean of its rise and fall slopes (drive_gain_pct).
- Q_S burst: the peak emitter current of Q_S while A rises, at −40, 27 and 125 °C with the run's process and supply. It is read from the labelled nets alone: copies of R_S1, R_S2 and C_B beside the cell are driven from NODE_A and NODE_B, and Q_S's emitter current is I(R_S2) + I(C_B) − I(R_S1). On an extraction the wiring between each label and the heads of R_S1 and R_S2 lies outside the replicas. On signoff's extraction of the draft layout at commit 41e3590, not merged yet, this put the resting current about 5 µA low (−3.6 µA at typ and −40 °C), so the resting figure means little there, and the peak carries the same few µA.

## Results on the schematic of erdal_dbuf_1

erdal_dbuf_1 has no layout yet, so these figures are from its schematic netlist. The other cells are rc extractions. The runs were `signoff sim signoff/erdal.toml darlington --schematic --corner typ` and `--corner slow` at commit a8cd18c. They took 55 s at typ and 49 s at slow, one ngspice run at a time. The tables are to be replaced by a rerun on the extracted erdal_dbuf_1.

Delay at C_L = 0.3 pF, in ps:

| edge | typ, conventional | typ, Darlington | slow, conventional | slow, Darlington |
|---|---|---|---|---|
| Y rise | 16.3 | 15.9 | 22.8 | 23.1 |
| Y fall | 74.0 | 69.8 | 80.1 | 72.1 |
| Y_N rise | 18.6 | 14.5 | 23.7 | 17.4 |
| Y_N fall | 72.6 | 36.7 | 80.1 | 39.4 |

Delay at 0.1 pF and at 0.5 pF, in ps:

| edge | typ, conventional | typ, Darlington | slow, conventional | slow, Darlington |
|---|---|---|---|---|
| Y rise | 9.4 / 22.6 | 9.2 / 22.2 | 13.5 / 31.6 | 13.9 / 32.0 |
| Y fall | 29.2 / 119.0 | 28.2 / 111.6 | 32.4 / 127.9 | 30.8 / 113.6 |
| Y_N rise | 11.7 / 24.9 | 7.8 / 20.2 | 14.4 / 32.4 | 9.1 / 24.5 |
| Y_N fall | 27.3 / 117.8 | 12.1 / 76.1 | 31.7 / 128.2 | 13.9 / 78.2 |

Slope of delay against C_L from 0.1 to 0.5 pF, in ps/pF:

| edge | typ, conventional | typ, Darlington | slow, conventional | slow, Darlington |
|---|---|---|---|---|
| Y rise | 33 | 33 | 45 | 45 |
| Y fall | 225 | 208 | 239 | 207 |
| Y_N rise | 33 | 31 | 45 | 38 |
| Y_N fall | 226 | 160 | 241 | 161 |

Currents and swing in the static states:

| figure | typ, conventional | typ, Darlington | slow, conventional | slow, Darlington |
|---|---|---|---|---|
| switch current, A low (mA) | 0.992 | 0.973 | 0.881 | 0.864 |
| switch current, A high (mA) | 0.994 | 1.066 | 0.883 | 0.946 |
| switch current, mean (mA) | 0.993 | 1.019 | 0.882 | 0.905 |
| supply current, A low (mA) | 2.203 | 2.144 | 1.934 | 1.903 |
| supply current, A high (mA) | 2.205 | 2.375 | 1.935 | 2.096 |
| supply current, mean (mA) | 2.204 | 2.260 | 1.935 | 1.999 |
| Y swing (mV) | 282.5 | 265.2 | 258.7 | 226.8 |
| Y_N swing (mV) | 282.2 | 302.1 | 258.4 | 264.4 |
| Y_N sink, A low / A high (mA) | 0.646 / 0.571 | 0.594 / 0.663 (Q_D) | 0.556 / 0.495 | 0.531 / 0.589 (Q_D) |

The Darlington switch current includes Q_S's standing current, 34 µA with A low and 92 µA with A high at typ (89 and 148 µA at slow).

Study rows:

| row | typ | slow | limit |
|---|---|---|---|
| tail_ratio | 1.027 | 1.026 | 0.95 to 1.05 |
| delay_gain_pct | 43.8 % | 45.3 % | at least 20 % (stretch) |
| drive_gain_pct | 26.3 % | 30.5 % | at least 20 % (stretch) |

On Y_N the mean delay goes from 45.6 to 25.6 ps at typ and from 51.9 to 28.4 ps at slow. The mean slope goes from 130 to 96 ps/pF at typ and from 143 to 100 ps/pF at slow. The fall carries nearly all of the gain.

Q_S burst while A rises, with its resting current just before the edge:

| temperature | typ process and supply, peak (mA) | typ, rest (µA) | slow process and supply, peak (mA) | slow, rest (µA) |
|---|---|---|---|---|
| −40 °C | 0.222 | 1.3 | 0.044 | 0.08 |
| 27 °C | 0.552 | 33.5 | 0.195 | 6.1 |
| 125 °C | 0.814 | 168 | 0.520 | 88.1 |

## Cost

The Darlington gate draws 0.055 mA (2.5 %) more supply current than the conventional gate at typ and 0.065 mA (3.3 %) more at slow, on the mean of both states. With A high it draws 0.17 mA more at typ and 0.16 mA more at slow, because Q_S and Q_D then carry their largest standing currents. It has two more npn13G2, two MOS capacitors and no tail source, and it places no load on VCS. Its area is taken from signoff's erdal_dbuf_1.area_um2 once the cell is drawn.

## Cross-checks

tests/test_darlington.py compares each kind of study figure once with a hand estimate or a second simulation, at typ on the same netlists, with the schematic of erdal_dbuf_1 until the cell has a layout generator. The figures below are from these tests' computations at commit a8cd18c.

- The conventional Y_N fall slope is (swing / 2) / I_sink, because Q5 is cut off while Y_N falls and R_F3 + R_F4 alone discharge C_L. With the bench's own swing (282.2 mV) and the mean sink current over both states (0.609 mA, from a replica of R_F3 + R_F4 driven at the level of Y_N), the estimate is 231.8 ps/pF against 226.4 ps/pF. The test allows 15 %, and the rise slope (33 ps/pF) fails it.
- The Darlington Y_N fall slope must stay under (swing / 2) / I_QD, the slope that Q_D's standing current alone would give, because its burst only speeds the fall. The bound is 240.3 ps/pF (302.1 mV and 0.628 mA) against 160.0 ps/pF.
- The Y_N delays of both gates at 0.1 and 0.5 pF are measured again in a second run with ngspice's own meas statements, against the mean of the static levels. The slopes agree within 3 % (226.4 against 222.5, 160.0 against 155.3, 33.0 against 33.6 and 31.0 against 31.4 ps/pF), and the test allows 10 %.
- The Darlington switch current in each state matches the current of R_S1 plus that of Q_S from the replicas within 0.2 %, and the conventional supply current matches the switch current and both follower sinks within 0.3 %.
- Q_S's burst and Q_D's standing current from the replicas are compared with the emitter currents of the devices themselves, read through 0 V sources in a copy of the schematic. They agree to the printed digits on the schematic (0.549 mA peak), where node B carries nothing else. On an extraction the wiring capacitance of node B is not in the replicas.

The slope, edge, gain and switch-current arithmetic have unit tests of their own, with unequal values in both orders and missing or garbled inputs.

## The paper's figures

The paper reports, at 0.8 µm and 1 mW per gate with FI/FO = 3 and C_L = 0.3 pF, 150 ps for the Darlington circuit against 208 ps for the conventional one, and 203 ps/pF against 352 ps/pF (section III). They are context only. Its transistors, supply and swing are far from ours, and its figures are one delay per gate where we report every edge.

## Findings

- The gain is on Y_N's fall. Y_N's fall delay at 0.3 pF is about halved, while Y's edges move by 6 % at most at typ and 10 % at slow.
- Y of erdal_dbuf_1 swings only 226.8 mV at slow, under the 250 mV floor of dbuf_swing. With A low, Q2 carries 0.74 mA at slow, against 0.83 mA in the conventional gate, because the resistor tail is lower there (0.77 mA through R_S1) and part of it stays on the off side. The static levels do not depend on C_L, so the standard load of the dbuf bench should show the same shortfall.
- Q_S's burst fades in the cold, as its bias does not follow Vbe. At the slow process and 3.135 V it is 0.044 mA at −40 °C and 0.195 mA at 27 °C. The dbuf_qs_peak row (at least 0.2 mA) is judged only at the corners' own temperatures, where it reads 0.552 mA at typ and 0.520 mA at slow in this bench.
