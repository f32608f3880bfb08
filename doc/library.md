# Erdal library notes

Erdal cells are row cells of one height on the site erdal_site. Every cell is built from npn13G2 transistors and rppd resistors placed as the kit's PCells by a klayout.db generator in `erdal/layout/`, and wired on Metal1 and Metal2 only, so Metal3 and above stay free for routing. The numbers below are held in `erdal/tile.py`, the one source for the generators, the LEF writer and the tests.

## Supply and levels

VCC is 3.3 V ± 5 % against VEE = 0 V, and VEE is the substrate. Signals are differential with a single-ended swing of 300 mV at two levels.

| level | high | low |
|---|---|---|
| U | VCC | VCC − 0.30 V |
| L | VCC − Vbe | VCC − Vbe − 0.30 V |

An L output never drives a U input and a U output never drives an L input.

## Tile

| item | value | reason |
|---|---|---|
| site | erdal_site, CLASS CORE, SYMMETRY X Y, 0.48 µm wide | the Metal2 pitch |
| height | 17.64 µm, 42 Metal1 tracks of 0.42 µm | a transistor row between one resistor row below and two above, with the spacings in the next table |
| VEE | Metal1, 1.68 µm wide, centred on the bottom edge (track 0) | shared with the flipped row below; current, see Power grid |
| VCC | Metal1, 1.68 µm wide, centred on the top edge (track 42) | as VEE |
| VBB | Metal1, 0.24 µm wide, track 12 (y = 5.04 µm) | runs through the transistors' substrate rings, under the base contacts |
| VCS | Metal1, 0.24 µm wide, track 13 (y = 5.46 µm) | as VBB; 0.24 µm keeps the 0.18 µm Metal1 space between the two rails on neighbouring tracks |
| substrate ties | ptap1 along the whole width, Activ from y = 0 to 0.78 µm, under VEE | the strip meets its neighbour's and its mirror's Activ exactly at the cell edges |
| signal pins | Metal2, 0.26 µm wide, on vertical tracks at x = 0.24 + k · 0.48 µm | a true pin and its complement on adjacent tracks |
| widths | whole sites | |

The rails are the cells' Metal1 pins. VCS and VBB run across the full width of every cell so that abutted cells share them; a placed row must be closed with filler cells, which come in a later step.

### Device rows

The npn13G2 PCell draws its own p+ substrate ring (Activ and pSD) 6.7 µm wide. Transistors sit side by side with their pSD edges meeting, and a transistor at a cell side has its pSD edge on the side, where it meets the neighbour's or stays clear of it. The rppd resistors lie along x in three rows, set by the bottom of the body.

| row | y (µm) | holds | spacing that sets it |
|---|---|---|---|
| lower resistors | body from 1.33 | resistors to VEE | EXTBlock 0.31 µm from the tie's pSD (EXTB.c) |
| transistors | centre at 7.17 | every npn13G2 | ring pSD 0.31 µm from the lower row's EXTBlock; base contacts 0.33 µm over VCS |
| middle resistors | body from 11.46 | resistors between inner nets | EXTBlock 0.31 µm from the ring pSD |
| upper resistors | body from 14.28 | resistors to VCC | SalBlock 0.42 µm from the middle row (Sal.b) |

Resistors may be up to 2.0 µm wide in every row. Metal1 and Metal2 cross resistor bodies where a wire needs to; the kit's deck allows it.

### Power grid

Two rows share every VCC and VEE rail. Between two straps the rail current grows towards the nearer strap, so the side of a strap carries the current of both rows over half a strap pitch.

| item | value | source |
|---|---|---|
| Metal1 DC limit | 1 mA/µm | kit tech LEF |
| Via1 DC limit | 0.4 mA per cut | kit tech LEF |
| Metal1 sheet resistance | 0.135 Ω/□ | kit tech LEF |
| current each rail is sized for | 0.10 mA per µm of row | erdal_bias_1, 2.74 mA over 27.36 µm at 3.465 V and 125 °C, schematic sizing run |
| rail limit | 1.68 mA | 1.68 µm of Metal1 |
| strap pitch | 16.32 µm (34 sites) | 1.632 mA into each side of a strap |
| Via1 cuts at each strap, per rail | 9 | 3.26 mA from both sides |
| drop midway between straps | 0.54 mV | under the 10 mV limit |

The last three figures come from the functions in `erdal/tile.py`, and `tile.grid_faults` fails a pitch at which the rail current or the drop passes its limit. At 0.10 mA per µm of row the rail current reaches the rail limit at a pitch of 16.80 µm (35 sites). The block script of a later step places the straps and their via stacks; a cell's Metal2 over its rails is listed as an obstruction in its LEF.

## Cells

| cell | sites | width (µm) | height (µm) | area (µm²) | transistors | resistors |
|---|---|---|---|---|---|---|
| erdal_bias_1 | 57 | 27.36 | 17.64 | 482.6 | 4 | 8 |
| erdal_buf_1 | 76 | 36.48 | 17.64 | 643.5 | 5 | 8 |

Widths and heights are those of the LEF files; the areas are signoff's CELL.area_um2 figures.

### erdal_buf_1

The pair Q1 (A) and Q2 (A_N) switch a 1.0 mA tail from Q3, whose base is on VCS and whose emitter resistor R_E is 2 µm wide. R_SPLIT between the pair's emitters and Q3's collector keeps Q3 inside the headroom rule. The loads R_L1 and R_L2 are 300 Ω. The followers Q4 (Y) and Q5 (Y_N) run at about 0.6 mA, each into two 1 µm wide rppd resistors in series to VEE. The pins A_N, A, Y and Y_N sit on tracks 29 to 32, between the pair, and are reached from the bottom edge.

### erdal_bias_1

R_REF and R_C1 from VCC feed the reference transistor Q1, whose base is VCS and whose emitter resistor R_E1 equals the cells' R_E. The follower Q2 drives VCS from the node between R_REF and R_C1, with R_C2 in its collector to keep its Vce under 1.6 V and R_BLEED as its standing load. The reference current follows VCC − 2 Vbe, one Vbe more than the plan states, because the follower adds its own. R_REF from VCC also starts the cell: with no current flowing, Q2's base is pulled up through R_REF and Q2 turns on. In the sizing runs a VCC ramp at −40 °C brought the tail to its DC value (design review, R7). VBB comes from a replica stage: R_HALF (half a load) over Q3, whose base is on VCC, R_SPLIT and the tail Q4 on VCS. The cell is rated for 16 VBB reference bases and 40 VCS tail bases (design review, R11).

## Operating point

`make operating-point` (run by `make test`) checks every logic cell in the Makefile's `CELLS`, on the netlists that `signoff extract` writes, with VCS and VBB from the extracted erdal_bias_1. It runs once for each corner of the limits file, at the corner's supply, temperature and model sections. One transient steps the inputs of all cells through their static states, which `erdal/cells.py` lists with each cell's pins, and every npn13G2 is sampled 0.1 ns before the end of each 50 ns step. A latch's hold states follow from the order of its states. U inputs are driven at VCC and VCC − 0.3 V. An L input, such as the latch clock, is driven by an erdal_buf_1 used as a clock buffer, whose own input is driven at the U level.

The check fails when:

- a transistor's Vce is above the cell's `headroom.*_vce_max_v` row, or below its `headroom.*_vce_min_v` row while its Vbe is 0.6 V or more;
- in a state, an output is not on the side of its complement that the cell's function gives, by a difference inside the cell's `swing_mv` window;
- the npn13G2 of an extracted netlist are not exactly those of the cell's schematic netlist, by name, or a line that names npn13G2 cannot be read;
- a listed cell has no extracted netlist, or the limits file lacks a corner or a row, or cannot be read.

It also checks erdal_buf_1's follower Q4 against a hand calculation: with A high its Vce equals its own Vbe within 20 mV, and with A low it is higher by a swing inside the window.

The steps are long because the transistors' self-heating settles with a time constant near 10 ns, and 3 ns steps left up to 4 mV unsettled. The deck uses Gear integration and a charge tolerance of 1e-18. With ngspice's defaults the transient stopped with "timestep too small" when a latch switched.

The tables below are `build/op/typ.md` and `build/op/slow.md` as written by the `.ci/run` of commit e38ddda on a clean clone. The bias cell has no inputs and is sampled at every step.

Corner typ: VCC 3.3 V, 27 °C, models hbt_typ, res_typ, cap_typ, extracted netlists

| cell | transistor | lowest Vce while on (V) | highest Vce (V) |
|---|---|---|---|
| erdal_bias_1 | Q1 | 1.107 (step 1) | 1.107 (step 1) |
| erdal_bias_1 | Q2 | 1.081 (step 1) | 1.081 (step 1) |
| erdal_bias_1 | Q3 | 0.729 (step 1) | 0.729 (step 1) |
| erdal_bias_1 | Q4 | 0.974 (step 1) | 0.974 (step 1) |
| erdal_buf_1 | Q1 | 0.582 (A=1) | 0.880 (A=0) |
| erdal_buf_1 | Q2 | 0.582 (A=0) | 0.880 (A=1) |
| erdal_buf_1 | Q3 | 0.973 (A=0) | 0.973 (A=1) |
| erdal_buf_1 | Q4 | 0.856 (A=1) | 1.147 (A=0) |
| erdal_buf_1 | Q5 | 0.856 (A=0) | 1.147 (A=1) |

| step | erdal_buf_1 |
|---|---|
| 1 | A=1 |
| 2 | A=0 |

Corner slow: VCC 3.135 V, 125 °C, models hbt_wcs, res_wcs, cap_wcs, extracted netlists

| cell | transistor | lowest Vce while on (V) | highest Vce (V) |
|---|---|---|---|
| erdal_bias_1 | Q1 | 0.965 (step 1) | 0.965 (step 1) |
| erdal_bias_1 | Q2 | 1.011 (step 1) | 1.011 (step 1) |
| erdal_bias_1 | Q3 | 0.667 (step 1) | 0.667 (step 1) |
| erdal_bias_1 | Q4 | 0.893 (step 1) | 0.893 (step 1) |
| erdal_buf_1 | Q1 | 0.520 (A=1) | 0.809 (A=0) |
| erdal_buf_1 | Q2 | 0.520 (A=0) | 0.809 (A=1) |
| erdal_buf_1 | Q3 | 0.891 (A=0) | 0.891 (A=1) |
| erdal_buf_1 | Q4 | 0.780 (A=1) | 1.062 (A=0) |
| erdal_buf_1 | Q5 | 0.780 (A=0) | 1.062 (A=1) |

| step | erdal_buf_1 |
|---|---|
| 1 | A=1 |
| 2 | A=0 |

The full headroom table, over VCC 3.135 and 3.465 V and −40, 27 and 125 °C for every stack, comes with the headroom bench of step 4 and stays on signoff/pending until then.

## CI times

`.ci/run` times each stage of `make test` and prints the times at its end. These are from the run above, with an empty HOME, on a machine with 8 cores that other jobs shared.

| stage | time |
|---|---|
| install (venv and PyPI packages) | 16 s |
| unit tests | 2 s |
| netlists, layouts, LEF and extraction, two cells | 8 s |
| operating point, two corners | 1 s |
| `signoff run`, whole | 21 s |
| whole `.ci/run` | 48 s |
