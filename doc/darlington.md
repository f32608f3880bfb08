# Darlington buffer study

erdal_dbuf_1 is the Darlington ECL circuit of the paper High-Speed Low-Power Darlington ECL Circuit (section II), sized again for npn13G2. We compare it with the conventional gate, erdal_buf_1 driven single-ended with A_N on VBB, at about the same switch current and the same load, both extracted with wire resistance.

## Circuit

Both gates have the same pair (Q1 on A, Q2 on VBB), the same follower Q4 with its resistor sink R_F1 + R_F2 on Y, and rppd loads R_L1 and R_L2. They differ in four places:

- The conventional switch takes its current from a transistor source (Q3 on VCS with R_E, and R_SPLIT for headroom). The Darlington switch takes it from R_S1 + R_S2 in series, from node A to VEE, so it draws nothing from VCS.
- Q_S has its base on node A and its emitter on node B, the junction of R_S1 and R_S2. R_S1 holds it near cut-in while the gate rests. When A rises, node A follows at once while C_B holds node B, and Q_S pulls node C down with a burst of current through the cascode Q_C (base on VBB).
- The Y_N follower Q5 on node C has the active pull-down Q_D in place of the resistor sink R_F3 + R_F4. Q_D's base is on node A, and R_D with the speed-up capacitor C_D sets its standing current. Q_D conducts harder while A rises, which is when Y_N falls.
- R_L2 (Y's side) is 2.3 µm long against R_L1's 2.04 µm, because node C also carries Q_S's current and Y alone swung 229 mV at slow with equal loads in the sizing runs.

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
| MOS capacitors (sg13_hv_nmos) | none | C_B (95 fF), C_D (190 fF) | |

Every transistor of both gates is an npn13G2 at Nx = 1. The emitter is fixed at 0.07 × 0.9 µm and scales only by Nx, and no current in either gate reaches the current of peak fT at Nx = 1, so a larger Nx would add capacitance without speed. The library notes (section erdal_dbuf_1) give the sizes and the layout.

## Testbench

The bench is `python -m erdal.benches.darlington`, run by signoff as the command bench `darlington` of signoff/erdal.toml with cell erdal_dbuf_1. Each ngspice run holds both gates, fed by one erdal_bias_1 at the run's corner, each gate on a VCC source of its own. The conventional gate, the bias cell and the load latches are signoff's extractions in build/extracted, and erdal_dbuf_1 is the netlist that signoff hands the bench.

- Load: on each output, the clock inputs of three erdal_latch_1 (Y on CLK, Y_N on CLK_N, D and D_N held) and C_L to VEE. This is the loaded case of the paper (section III).
- Input: A moves between VCC − 0.3 V and VCC with 12 ps from 20 % to 80 %.
- Delay: 50 % of A to 50 % of the output, for every edge of Y and Y_N, at C_L = 0.3 pF.
- Slope: the delay at 0.5 pF less the delay at 0.1 pF, over 0.4 pF.
- Switch current: in each static state, the drop across each load resistor over the resistance of a replica of that resistor in the same run, summed over both loads, as the cell bench takes its tail. Both are summed because the single-ended pair leaves part of its current on the off side. tail_ratio is the Darlington mean over both states divided by the conventional mean.
- Supply current: the current of each gate's own VCC source in each static state.
- Gains: (conventional − Darlington) / conventional on Y_N, taken on the mean of its rise and fall delays (delay_gain_pct) and on the mean of its rise and fall slopes (drive_gain_pct).
- Q_S burst: the peak emitter current of Q_S while A rises, at −40, 27 and 125 °C with the run's process and supply, and its resting current just before the edge. It is read from the labelled nets alone, with the replicas of the dbuf bench (library notes, section erdal_dbuf_1 bench): copies of R_S1, R_S2, every finger of C_B and the wires of node A, node B and VEE are driven at NODE_A and NODE_B, and the current into node B's copy is Q_S's emitter current.

## Results

The figures below come from the whole `signoff run signoff/erdal.toml -j 8` at commit 8d27c12 (build/signoff/erdal/spec/darlington), on signoff's wire-resistance extraction of both gates. Each pair of columns is conventional, then Darlington.

Delay at C_L = 0.3 pF, in ps:

| edge | typ, conventional | typ, Darlington | slow, conventional | slow, Darlington |
|---|---|---|---|---|
| Y rise | 16.5 | 17.6 | 23.1 | 25.0 |
| Y fall | 74.2 | 82.9 | 80.2 | 86.2 |
| Y_N rise | 18.9 | 16.4 | 24.0 | 20.0 |
| Y_N fall | 72.7 | 41.9 | 80.2 | 44.9 |

Delay at 0.1 pF and at 0.5 pF, in ps:

| edge | typ, conventional | typ, Darlington | slow, conventional | slow, Darlington |
|---|---|---|---|---|
| Y rise | 9.6 / 22.9 | 10.7 / 23.9 | 13.7 / 31.9 | 15.7 / 33.7 |
| Y fall | 29.4 / 119.2 | 33.7 / 132.3 | 32.6 / 128.1 | 36.9 / 135.7 |
| Y_N rise | 12.0 / 25.2 | 9.1 / 22.5 | 14.6 / 32.8 | 11.0 / 27.8 |
| Y_N fall | 27.3 / 117.9 | 14.1 / 81.7 | 31.7 / 128.2 | 16.1 / 85.1 |

Slope of delay against C_L from 0.1 to 0.5 pF, in ps/pF:

| edge | typ, conventional | typ, Darlington | slow, conventional | slow, Darlington |
|---|---|---|---|---|
| Y rise | 33 | 33 | 46 | 45 |
| Y fall | 224 | 246 | 239 | 247 |
| Y_N rise | 33 | 33 | 45 | 42 |
| Y_N fall | 226 | 169 | 241 | 173 |

Currents and swing in the static states:

| figure | typ, conventional | typ, Darlington | slow, conventional | slow, Darlington |
|---|---|---|---|---|
| switch current, A low (mA) | 0.992 | 0.994 | 0.881 | 0.874 |
| switch current, A high (mA) | 0.994 | 1.078 | 0.883 | 0.952 |
| switch current, mean (mA) | 0.993 | 1.036 | 0.882 | 0.913 |
| R_S1 current, A low / A high (mA) | | 0.984 / 1.038 | | 0.823 / 0.854 |
| Q_S standing, A low / A high (µA) | | 9.2 / 39.1 | | 48.6 / 94.9 |
| supply current, A low (mA) | 2.203 | 2.148 | 1.934 | 1.898 |
| supply current, A high (mA) | 2.205 | 2.382 | 1.935 | 2.097 |
| supply current, mean (mA) | 2.204 | 2.265 | 1.935 | 1.997 |
| Y swing (mV) | 282.5 | 310.7 | 258.7 | 270.1 |
| Y_N swing (mV) | 282.2 | 313.9 | 258.4 | 279.0 |
| Y_N sink, A low / A high (mA) | 0.646 / 0.571 | 0.595 / 0.664 (Q_D) | 0.556 / 0.495 | 0.531 / 0.589 (Q_D) |

Study rows:

| row | typ | slow | limit |
|---|---|---|---|
| tail_ratio | 1.043 | 1.035 | 0.95 to 1.05, met |
| delay_gain_pct | 36.3 % | 37.7 % | at least 20 % (stretch), met |
| drive_gain_pct | 22.1 % | 25.1 % | at least 20 % (stretch), met |

On Y_N the mean delay goes from 45.8 to 29.1 ps at typ and from 52.1 to 32.5 ps at slow. The mean slope goes from 130 to 101 ps/pF at typ and from 143 to 107 ps/pF at slow. The fall carries nearly all of the gain.

Q_S burst while A rises, with its resting current just before the edge:

| temperature | typ process and supply, peak (mA) | typ, rest (µA) | slow process and supply, peak (mA) | slow, rest (µA) |
|---|---|---|---|---|
| −40 °C | 0.063 | 0.25 | 0.041 | 0.11 |
| 27 °C | 0.283 | 8.9 | 0.073 | 1.3 |
| 125 °C | 0.615 | 110 | 0.352 | 48.0 |

## Cost

The Darlington gate draws 0.061 mA (2.8 %) more supply current than the conventional gate at typ and 0.062 mA (3.2 %) more at slow, on the mean of both states. With A high it draws 0.18 mA more at typ and 0.16 mA more at slow, because its resistor tail rises with node A and Q_S and Q_D then carry their largest standing currents. Its switch current is 4.3 % (typ) and 3.5 % (slow) above the conventional one, inside the study's 5 %. It has two more npn13G2, two MOS capacitors and no tail source, and it places no load on VCS. It takes 98 sites (829.8 µm², signoff's erdal_dbuf_1.area_um2) against 76 sites (643.5 µm²), 29 % more, set by seven transistor rings in one row.

Y pays for the longer R_L2: its swing is 310.7 mV against 282.5 mV at typ, and its fall into 0.3 pF is 82.9 ps against 74.2 ps, because the same resistor sink must move it further.

## Cross-checks

tests/test_darlington.py compares each kind of study figure once with a hand estimate or a second simulation, at typ on the extracted netlists. The figures below are this run's.

- The conventional Y_N fall slope is (swing / 2) / I_sink, because Q5 is cut off while Y_N falls and R_F3 + R_F4 alone discharge C_L. With the bench's own swing (282.2 mV) and the mean sink current over both states (0.609 mA, from a replica of R_F3 + R_F4 driven at the level of Y_N), the estimate is 231.8 ps/pF against 226.4 ps/pF. The test allows 15 %, and the rise slope (33 ps/pF) fails it.
- The Darlington Y_N fall slope must stay under (swing / 2) / I_QD, the slope that Q_D's standing current alone would give, because its burst only speeds the fall. The bound is 249.4 ps/pF (313.9 mV and 0.629 mA) against 168.9 ps/pF.
- The Y_N delays of both gates at 0.1 and 0.5 pF are measured again in a second run with ngspice's own meas statements, against the mean of the static levels, and the slopes must agree within 10 %.
- The Darlington switch current in each state matches the current of R_S1 plus that of Q_S from the replicas within 2 %, and the conventional supply current matches the switch current and both follower sinks within 2 %.
- Q_S's burst and resting current from the replicas are compared with Q_S's own emitter current, read through a 0 V source in a copy of the netlist, in the study's burst run at typ and 27 °C. At commit 1204f3b the peak was 0.3287 against 0.3287 mA on the schematic and 0.2832 against 0.2819 mA on the extraction; the test allows 2 % on the peak and 1 µA on the rest. While A falls, Q_S's emitter peaks at about 0.037 mA, so a figure taken on the wrong edge or off by a factor of 2 fails. Q_D's standing current is held to its emitter current within 3 %.

The slope, edge, gain and switch-current arithmetic have unit tests of their own, with unequal values in both orders and missing or garbled inputs. The Q_S replicas of an earlier version of the bench, without the wires of node A, node B and VEE, read the burst 0.422 mA against 0.282 mA through the emitter on the extraction, which only the test on the schematic had seen; that version is gone.

## The paper's figures

The paper reports, at 0.8 µm and 1 mW per gate with FI/FO = 3 and C_L = 0.3 pF, 150 ps for the Darlington circuit against 208 ps for the conventional one, and 203 ps/pF against 352 ps/pF (section III). They are context only. Its transistors, supply and swing are far from ours, and its figures are one delay per gate where we report every edge.

## Findings

- The gain is on Y_N's fall, whose delay at 0.3 pF drops by 42 % at typ and 44 % at slow. Y_N's rise gains 13 % and 17 %. Y loses on both edges (7 % to 12 %), because R_L2 is longer.
- Q_S's burst fades in the cold, as its bias does not follow Vbe: at the slow process and 3.135 V it is 0.041 mA at −40 °C and 0.073 mA at 27 °C. The dbuf_qs_peak row (at least 0.2 mA) is judged only at the corners' own temperatures, where the dbuf bench reads 0.279 mA at typ and 0.345 mA at slow.
- The resistor tail tracks corners less well than the bias cell's tail. From typ to slow the Darlington's R_S1 current falls by 16 % with A low, against 11 % for the conventional tail, partly because Q_S's standing current rises with heat and lifts node B. R_S1 and R_S2 are sized so that the A-low tail still meets dbuf_tail at slow while tail_ratio stays under 1.05 at typ, with 0.7 % to spare.
- The dbuf bench's toggle rate is 36.9 GHz at typ and 26.3 GHz at slow, under the 30 GHz of dbuf_toggle at slow (signoff/pending). Y is the output that falls short.
