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

The rails are the cells' Metal1 pins. VCS and VBB run across the full width of every cell so that abutted cells share them, and a placed row is closed with the fillers of the next section, so that no rail breaks (design review, R11).

### Device rows

The npn13G2 PCell draws its own p+ substrate ring (Activ and pSD) 6.7 µm wide. Transistors sit side by side with their pSD edges meeting, and a transistor at a cell side has its pSD edge on the side, where it meets the neighbour's or stays clear of it. The rppd resistors lie along x in three rows, set by the bottom of the body.

| row | y (µm) | holds | spacing that sets it |
|---|---|---|---|
| lower resistors | body from 1.33 | resistors to VEE | EXTBlock 0.31 µm from the tie's pSD (EXTB.c) |
| transistors | centre at 7.17 | every npn13G2 | ring pSD 0.31 µm from the lower row's EXTBlock; base contacts 0.33 µm over VCS |
| middle resistors | body from 11.46 | resistors between inner nets | EXTBlock 0.31 µm from the ring pSD |
| upper resistors | body from 14.28 | resistors to VCC | SalBlock 0.42 µm from the middle row (Sal.b) |

Resistors may be up to 2.0 µm wide in every row. Metal1 and Metal2 cross resistor bodies where a wire needs to; the kit's deck allows it.

### Fillers

The fillers erdal_fill_1, erdal_fill_2, erdal_fill_4 and erdal_fill_8 hold the four rails, the ptap1 tie strip under VEE across their whole width and their boundary, and nothing else. Each is drawn by `erdal/layout/erdal_fill_N.py` through one shared routine, which refuses a netlist with a device. The LEF is CLASS CORE SPACER with the four rails as its only pins. The Liberty gives each filler its area, `is_filler_cell`, `dont_use`, a leakage of zero and its VCS and VBB pins, as the kit's Liberty does for its own fillers, and its Verilog model is a module of its four rails. The characteriser writes the zero only for an extraction that holds wiring capacitance alone.

| cell | sites | width (µm) | area (µm²) |
|---|---|---|---|
| erdal_fill_1 | 1 | 0.48 | 8.47 |
| erdal_fill_2 | 2 | 0.96 | 16.93 |
| erdal_fill_4 | 4 | 1.92 | 33.87 |
| erdal_fill_8 | 8 | 3.84 | 67.74 |

A one-site tie is 0.48 × 0.78 µm of Activ with two contacts. In the whole `signoff run signoff/erdal.toml` of `make signoff` at commit 61936a5 every filler passed drc, lvs, pex and lef, and the abutment check placed every pair of the nine row cells in every flip, 171 junctions, with no violation. signoff's logic and arcs checks note that a filler has no output and no arc.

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

The last three figures come from the functions in `erdal/tile.py`, and `tile.grid_faults` fails a pitch at which the rail current or the drop passes its limit. At 0.10 mA per µm of row the rail current reaches the rail limit at a pitch of 16.80 µm (35 sites). The block flow places the straps and their via stacks (section The routed block), and a cell's Metal2 over its rails is an obstruction in its LEF, which the flow keeps the stacks clear of.

## Cells

| cell | sites | width (µm) | height (µm) | area (µm²) | transistors | resistors |
|---|---|---|---|---|---|---|
| erdal_bias_1 | 57 | 27.36 | 17.64 | 482.6 | 4 | 8 |
| erdal_buf_1 | 76 | 36.48 | 17.64 | 643.5 | 5 | 8 |
| erdal_or2_1 | 57 | 27.36 | 17.64 | 482.6 | 4 | 4 |
| erdal_latch_1 | 98 | 47.04 | 17.64 | 829.8 | 7 | 3 |
| erdal_dbuf_1 | 98 | 47.04 | 17.64 | 829.8 | 7 | 7, and 2 MOS capacitors |

Widths and heights are those of the LEF files; the areas are signoff's CELL.area_um2 figures.

### erdal_buf_1

The pair Q1 (A) and Q2 (A_N) switch a 1.0 mA tail from Q3, whose base is on VCS and whose emitter resistor R_E is 2 µm wide. R_SPLIT between the pair's emitters and Q3's collector keeps Q3 inside the headroom rule. The loads R_L1 and R_L2 are 300 Ω. The followers Q4 (Y) and Q5 (Y_N) run at about 0.6 mA, each into two 1 µm wide rppd resistors in series to VEE. The pins A_N, A, Y and Y_N sit on tracks 29 to 32, between the pair, and are reached from the bottom edge.

### erdal_or2_1

| pin | direction | level | track |
|---|---|---|---|
| A | input | U | 27 |
| B | input | U | 28 |
| Y | output, A \| B | U | 13 |
| Y_N | output, !(A \| B) | U | 14 |

Q1 (A) and Q2 (B) share their collector, the load R_L1 and the output Y_N, and switch against Q3, whose base is on VBB and whose collector carries R_L2 and Y. The tail is that of erdal_buf_1: Q4 on VCS over a 2 µm wide R_E, with R_SPLIT between the switch's emitters and Q4's collector. The outputs come straight from the 300 Ω loads, so they are at the U level and the cell has no followers.

Each input sees only the 150 mV between its own level and VBB. At slow, in the sizing runs, Q1 and Q2 still carried 25 µA each with both inputs low, and the swing was 261 to 270 mV against 288 to 291 mV at typ (schematic level, fed by erdal_bias_1, scratch decks not kept). After extraction and at the standard load the or2 bench gives 255.8 to 265.1 mV at slow, 5.8 mV over the floor (section Cell benches).

Q3 sits at the left side, then Q1, Q2 and Q4. Four rings need 26.8 µm, and the 0.56 µm left over in 57 sites lies between Q2 and Q4, so that the riser from R_SPLIT keeps its Metal1 space to Q2's collector. Q3's base reaches VBB on Metal2 left of its core, because VCS lies between the base and VBB. The pins are reached from the bottom edge.

### erdal_latch_1

| pin | direction | level | track |
|---|---|---|---|
| D | input | U | 41 |
| D_N | input | U | 42 |
| CLK | input, transparent while high | L | 69 |
| CLK_N | input | L | 70 |
| Q | output | U | 28 |
| Q_N | output | U | 27 |

The data pair Q1 (D) and Q2 (D_N) and the hold pair Q3 and Q4 load R_L1 (Q_N) and R_L2 (Q). The hold pair is cross-coupled: Q3's base is on Q and its collector on Q_N, and Q4 the other way round. The clock pair Q5 (CLK) and Q6 (CLK_N) steers the 1.0 mA tail of Q7 to the data pair or to the hold pair. Q7 sits on VCS over a 2 µm wide R_E. The stack has two levels, so there is no split resistor, and Q7's Vce is VCC − 2 Vbe − V_RE.

The row is Q4, Q3, Q1, Q2, Q5, Q6, Q7, which puts the hold pair beside the data pair. A first placement with the two pairs at opposite ends passed every check but ran Q and Q_N side by side for about 35 µm, with 5.6 fF between them; this row brings it to 0.74 fF in the extracted netlist. Metal1 and Metal2 that carry the tail current are 0.4 to 0.9 µm wide, with three or four Via1 cuts at each change of layer (see Current in inner wires below). The 0.14 µm left over in 98 sites is on the right, where pSD fills Q7's ring out to the cell side. Q and Q_N are reached from the top edge, D, D_N, CLK and CLK_N from the bottom edge.

### erdal_dbuf_1

| pin | direction | level | track |
|---|---|---|---|
| A | input, against VBB | U | 39 |
| Y | output, A | L | 69 |
| Y_N | output, !A | L | 70 |

The Darlington buffer follows the Darlington ECL paper (section II) with the changes of the design review (R1 to R5). Q1 (A) and Q2 (VBB) meet at node A, and R_S1 (735 Ω) and R_S2 (1538 Ω) in series tie node A to VEE, so the switch's current is set by the resistors and not by a tail transistor. Q_S has its base on node A and its emitter on node B, between R_S1 and R_S2, and its collector reaches node C (Q1's collector) through the cascode Q_C, whose base is on VBB. R_S1 holds Q_S near cut-in while the gate rests. When A rises past VBB, node A follows by about 150 mV, and C_B (95 fF at 1.5 V) holds node B still long enough for Q_S to pull node C down with a burst of current. The Y_N follower Q5 on node C has the pull-down Q_D, whose base is also on node A and whose emitter goes to VEE through R_D (2.37 kΩ) with C_D (190 fF) across it. The Y follower Q4 has the plain sink R_F1 + R_F2 of erdal_buf_1. R_L1 (node C) is the 300 Ω load of erdal_buf_1, and R_L2 (Y_U) is 2.3 µm long (333 Ω), because node C also carries Q_S's current. VCS only passes through the cell.

The resistors were sized at schematic level on the mean of both input states (design review, R9), in scratch ngspice decks on the xschem netlists with erdal_bias_1 feeding both gates and three erdal_latch_1 clock pairs and 0.3 pF on each output. The decks are not kept. A first sizing put V_RS1 near 0.75 V, with R_S1 6.0 µm long and equal loads: Q_S stood at 41 µA with A low at typ and its burst reached 0.46 mA, but with A low at slow the resistor tail was only 0.78 mA and Y swung 229 mV, under the tail and swing rows, and the extracted cell's Y low missed the L level's vil in signoff's logic check at slow (2.120 V against at most 2.095 V). R_S1 was shortened to 5.4 µm, which raises the resistor tail by 5 % at typ and 7 % at slow and leaves Q_S at 9 µA with A low at typ, and R_L2 was lengthened to 2.3 µm. The study's tail_ratio (at most 1.05) bounds the current from above: the final sizing gives 1.043 at typ on the extraction (Darlington study notes). C_B and C_D are sg13_hv_nmos devices with their gate on the node and their source, drain and bulk on VEE (w = 20 µm and 40 µm, l = 1 µm, 5 µm fingers), because the kit's cmim lies above the layers a cell may use (design review, R5). In the same scratch runs they gave 4.7 fF/µm² at 1.5 V, and a C_D of half this size saved only 6 % of Y_N's delay slope against load, where this one saved 22 %.

Every transistor is an npn13G2 with Nx = 1. The emitter is fixed at 0.07 × 0.9 µm and scales only by Nx, and no current in the cell reaches the current of peak fT at Nx = 1 (370 GHz at 1 mA, 410 GHz at 2 mA), so a larger Nx would add capacitance without speed.

| transistor | role | current |
|---|---|---|
| Q1, Q2 | switch pair | about 1 mA |
| Q_S | dynamic current source | near cut-in at rest, bursts of about 0.5 mA |
| Q_C | Q_S's cascode | Q_S's current |
| Q4, Q5 | output followers | about 0.6 mA |
| Q_D | Y_N's active pull-down | about 0.6 mA |

The row is Q_S, Q_C, Q1, Q2, Q4, Q_D, Q5, seven rings in 46.9 µm, which 98 sites hold. C_D lies above Q_S and Q_C and C_B above Q_D, between the transistors and VCC, so the capacitors add no width. The PCell draws no gate contact, so the generator adds a poly bar, contacts and a Metal1 gate strap under each capacitor, and each source and drain strip goes to VEE on Metal2. Node A, node B, node C and Y_U are labelled as text on their metal in the top cell, with no pin shape, so that the dbuf bench can probe them under a layout fault. Node C runs about 25 µm on 0.3 µm Metal1 to Q5's base, and node B and Q_D's emitter each about 22 µm to their capacitors. All three pins are reached from the bottom edge. The link from Q_D's collector to Q5's emitter covers the whole collector plate, where a first link from the plate's end carried 0.74 mA along 0.7 µm of plate (106 % of the Metal1 limit in `make wires`).

### Current in inner wires

ECL cells draw their tail currents all the time, so every wire on a stage's current path is sized for its DC current against the kit's tech LEF (1 mA per µm of Metal1, 2 mA/µm of Metal2, 0.4 mA per Via1 cut). The largest DC current of any inner wire is 1.24 mA, erdal_dbuf_1's at typ, 3.465 V and 125 °C, which is also where every cell draws the most from VCC; in the four older cells it is 1.19 mA, a tail. Straps, risers and collector links are 1.4 µm of Metal1 and channels 0.7 µm of Metal2, each 85 % of its limit. Via1 cuts come in 2 × 2 arrays, or in a column along a resistor head (five on a 2 µm head). The npn13G2 PCell's collector bar is 0.24 µm wide, so each bar carries a Metal1 plate over its whole length and 0.5 µm above it, and the current leaves the bar across its length. erdal_bias_1's bleed current runs on its own Metal2 under the rails instead of along the VCS rail. No cell grew: the areas in the table above are unchanged.

`make wires` runs `python -m erdal.wires` on every cell. It takes each device terminal's current from a transient of the cell's schematic through its static states, fed by erdal_bias_1, at every supply and temperature point of the headroom rows at typ and slow, with a zero-volt source in series with each terminal. At every point it draws these currents evenly from the Metal1 under each terminal's pin shape, on a mesh of 0.05 µm squares of the drawn Metal1 and Metal2 with a resistor for each Via1 cut, in which the rails and the signal pins are ideal. ngspice solves each cell's mesh once, with its KLU solver, in a DC sweep through every state at every point. Every cross-section of every wire (a run of squares across a line between two columns or rows, its current the sum of the magnitudes through it) and every cut is then held to the limit of its layer, with the sheet and cut resistances and the limits read from the kit's sg13g2_tech.lef. A cross-section's width is that of the drawn polygons across it, the narrowest between its two lines of square centres, so a wire whose width is no multiple of 0.05 µm, or that lies off the mesh, is held to its drawn width. The meshes, transients and sweeps are spread over one worker process for each core that the check may run on, with one ngspice thread and one folder for each run, and two and three workers give the same report. A cell over a limit fails `make wires` unless signoff/pending lists it as wires:CELL, and a listed cell that passes fails it too.

We mesh every point rather than check that the point of highest VCC current loads every terminal most. Such a check would refuse every cell, because base currents at slow, 3.465 V and 125 °C are up to 65 % above those at typ, 3.465 V and 125 °C, and erdal_dbuf_1's off-side Q2 current is 2.2 times as large at slow, 3.135 V and 125 °C. erdal_dbuf_1's worst Via1 cut is at typ, 3.465 V and −40 °C, with 0.263 mA (66 %), against 0.226 mA (56 %) at the point of highest VCC current. Before commit 97d6cc5 the check meshed that one point, and counted squares for a width: a Metal1 wire of 0.16 µm at 106 % of its limit, 0.02 µm off the mesh, read 0.20 µm and passed.

signoff's rc extraction is not the check's network. Magic reduces each net to resistors between its terminal nodes, and erdal_buf_1's VEE net there has 35 resistors from 0.32 Ω to 2.04 MΩ among 15 nodes, whose branch currents are no current in any drawn wire and which carry no layer or width. The check therefore meshes the drawn metal itself and reads the widths from it.

| cell | worst wire before | worst wire after | worst Via1 cut after |
|---|---|---|---|
| erdal_bias_1 | Metal1, 0.20 µm, 1.184 mA, 592 % | Metal1, 1.40 µm, 1.188 mA, 85 % | 0.242 mA, 60 % |
| erdal_buf_1 | Metal1, 0.20 µm, 1.184 mA, 592 % | Metal1, 1.40 µm, 1.188 mA, 85 % | 0.242 mA, 60 % |
| erdal_or2_1 | Metal1, 0.20 µm, 1.185 mA, 592 % | Metal1, 1.40 µm, 1.188 mA, 85 % | 0.242 mA, 60 % |
| erdal_latch_1 | Metal1, 0.20 µm, 1.188 mA, 594 % | Metal2, 0.70 µm, 1.191 mA, 85 % | 0.298 mA, 75 % |
| erdal_dbuf_1 | | Metal1, 1.40 µm, 1.240 mA, 89 % | 0.263 mA, 66 % (typ, 3.465 V, −40 °C) |

The "before" column is `python -m erdal.wires` on the layouts of commit 92b3e0e, where the worst Via1 cut of each cell carried about 1.19 mA (297 %). The "after" columns were first `make wires` at commit 949b21c, and `make wires` at commit 9f993ba, with drawn widths and every point meshed, gives the same figures for the four older cells; erdal_bias_1, erdal_buf_1 and erdal_or2_1 there name a 0.70 µm Metal2 channel that ties with the 1.40 µm strap at 85 %. tests/test_wires.py also holds Metal1 wires of 0.16 and 0.26 µm, on the mesh and 0.02 µm off it, 1 % past and 1 % inside their limits, two points that load the wires differently in both orders, and the same results from one and three workers. tests/test_wires.py holds erdal_buf_1's strap from R_L1 to VCC to the current given by the drop over R_L1 in the check's own run and the resistance of one rppd of its size at the same corner, temperature and drop, within 1 %, and the strap's width to the generator's STRAP_WIDTH.

Not covered: the rails themselves, which the check takes as ideal and section Power grid sizes; contacts, which the tech LEF gives no limit; and erdal_bias_1 at its rated load, since the check runs it with one buffer on VCS and VBB (its VCS driver path is at 27 % of its limit).

### erdal_bias_1

R_REF and R_C1 from VCC feed the reference transistor Q1, whose base is VCS and whose emitter resistor R_E1 equals the cells' R_E. The follower Q2 drives VCS from the node between R_REF and R_C1, with R_C2 in its collector to keep its Vce under 1.6 V and R_BLEED as its standing load. The reference current follows VCC − 2 Vbe, one Vbe more than the plan states, because the follower adds its own. R_REF from VCC also starts the cell: with no current flowing, Q2's base is pulled up through R_REF and Q2 turns on. In the sizing runs a VCC ramp at −40 °C brought the tail to its DC value (design review, R7), and the bias bench now shows the same on the extracted cell (section Bias bench). VBB comes from a replica stage: R_HALF (half a load) over Q3, whose base is on VCC, R_SPLIT and the tail Q4 on VCS. The cell is rated for 16 VBB reference bases and 40 VCS tail bases (design review, R11).

The rating was checked only with the rated load lumped at the cell's pins (section Bias bench). In a block the bases sit along the 0.24 µm Metal1 VCS and VBB rails, 0.56 Ω per µm at 0.135 Ω/□, and their base currents drop VCS and VBB along the way, so the rating holds only with the bases near the bias cell. The rated load abutted in one row (16 erdal_or2_1, 23 erdal_latch_1 and one erdal_buf_1) is 1556 µm long, 875 Ω of rail from end to end. Such a row with the bias cell at one end fails the tail rows at slow in a run made outside the project's benches, which the project has not repeated. No run of the project gives the rail length or the placement at which the rating holds, and `make levels` counts bases wherever they sit.

### erdal_bias_bg, the compensated bias in the schematic

erdal_bias_bg is the bias circuit that is to replace erdal_bias_1 once it is drawn. It sets every tail from a PTAT current plus a Vbe current, both in rppd, so the voltage across R_E no longer follows VCC − 2 Vbe. It exists as a schematic (cells/erdal_bias_bg.sch), its netlist and its bench (`python -m erdal.benches.bias_bg`), and it is in no list of the library yet.

- Core. Q_UNIT (Nx = 1, diode-connected) and Q_WIDE (Nx = 8, with R_PTAT in its emitter) share a base. The mirror M_MIRROR and M_CORE (sg13_hv_pmos, 10/1 µm) forces equal collector currents, so the core carries Vt ln 8 / R_PTAT. Q_DROP, a diode in Q_WIDE's collector, keeps Q_WIDE under 1.6 V.
- Feed. M_FEED (six units) copies the core current into DRIVE, which feeds the reference loop of erdal_bias_1: Q1 with R_C1 and R_E1 (the cells' R_E), and the VCS follower Q2 with R_C2. R_VBE, from VCS to Q1's emitter, adds Vbe1 / R_VBE to the current in R_E1, so the voltage across R_E1 is a PTAT part plus a Vbe part, both over rppd.
- Start-up. M_SHUNT, a long nmos with its gate on VCC, drains Q_UNIT's base, so the core has a stable off state. M_SENSE, a mirror copy of the core current, works against M_PULL at node KICK. While the core carries less than M_PULL, the inverter M_INVERT_P and M_INVERT_N turns M_KICK on, which pulls MIRROR down. M_HOLD keeps DRIVE low while the core is off, because Q2 avalanches with an open base.
- VBB. R_HALF1 and R_HALF2, two of erdal_buf_1's R_L1 in parallel, over Q3 (base on VCC), R_SPLIT and Q4 on VCS, so that the resistor heads scale as in a load.

The core current is Vt ln 8 / R_PTAT and Q1 carries six times it, so V_RE1 = R_E1 (I_C1 + Vbe1 / R_VBE), and a 1 mA tail copies V_RE1 less Vt ln(I_tail / I_C1). With Vbe from the plan's sizing table this gives 1.016, 1.021 and 1.004 mA at −40, 27 and 125 °C, with no VCC term to first order. The bench's probe tail at typ and 3.135 V is 0.987, 0.987 and 0.980 mA: 3.4 % under the hand figure at 27 °C, and −0.7 % from −40 to 125 °C against −1.1 % by hand. From 3.135 to 3.465 V at 27 °C it rises by 0.55 %. The collector drops that keep the headroom rule are R_C1's 0.34 to 0.60 V under Q1 (Vce = Vbe1 + Vbe2 − I_C1 R_C1), R_C2's 0.6 to 0.8 V under Q2, Q_DROP's Vbe under Q_WIDE, and VCC − VBB under Q3. Over the twelve points the cell's Vce runs from 0.650 to 1.486 V.

The replica of erdal_bias_1 put VCC − VBB 17 to 20 % over half of erdal_buf_1's swing (section Headroom bench). In its schematic, R_HALF is 150.0 Ω against R_L / 2 = 149.3 Ω at 27 °C, and its heads are 23 % of its value and fall with temperature, which moves the ratio by ±1.3 %. The headroom deck at typ, 3.465 V and 125 °C with the schematic erdal_bias_1 in place of the extracted one gives VCC − VBB of 176.5 mV against half the buffer's swing of 172.6 mV, an excess of 2.2 %, and with the extracted erdal_bias_1 206.1 mV. About 30 mV of the difference is some 26 Ω of extracted wire between R_HALF and the VBB pin, which carries the whole replica current of 1.18 mA. The layout of the new cell must keep wire resistance out of that path.

The figures below come from `python -m erdal.benches.bias_bg --jobs 3` at commit 4a6ef2b, on erdal_bias_bg's schematic netlist with the extracted logic cells, at all twelve headroom points. The swing is the differential output |V(true) − V(complement)| over every state, in mV.

| cell | with erdal_bias_1 (extracted, headroom run of commit 8d78c7d) | with erdal_bias_bg (schematic) |
|---|---|---|
| erdal_buf_1 | 240.8 to 346.3 | 283.0 to 290.0 |
| erdal_dbuf_1 | 188.6 to 373.6 | 235.5 to 357.0 |
| erdal_or2_1 | 204.1 to 365.3 | 263.6 to 304.1 |
| erdal_latch_1 | 246.7 to 367.2 | 290.6 to 305.5 |
| VCC − VBB | 141.9 to 206.1 | 145.8 to 148.7 |

| corner | VCC (V) | temp (°C) | VCC − VBB (mV) | over half the buffer's swing (mV) | tail (mA) | supply (mA) | off its 200 ns value at 21 ns (%) | VBB shift at the rated load (mV) | tail change (%) |
|---|---|---|---|---|---|---|---|---|---|
| typ | 3.135 | −40 | 147.2 | +3.09 | 0.987 | 2.175 | 0.040 | 1.95 | 0.006 |
| typ | 3.135 | 27 | 147.3 | +3.63 | 0.987 | 2.192 | 0.039 | 3.66 | 0.020 |
| typ | 3.135 | 125 | 147.4 | +4.60 | 0.980 | 2.205 | 0.039 | 6.25 | 0.057 |
| typ | 3.465 | −40 | 147.8 | +3.02 | 0.991 | 2.186 | 0.035 | 1.96 | 0.006 |
| typ | 3.465 | 27 | 148.2 | +3.53 | 0.992 | 2.204 | 0.061 | 3.69 | 0.020 |
| typ | 3.465 | 125 | 148.7 | +4.50 | 0.988 | 2.221 | 0.080 | 6.30 | 0.064 |
| slow | 3.135 | −40 | 145.8 | +3.29 | 0.899 | 1.991 | 0.088 | 3.32 | 0.016 |
| slow | 3.135 | 27 | 146.1 | +3.88 | 0.899 | 2.011 | 0.079 | 6.26 | 0.053 |
| slow | 3.135 | 125 | 146.4 | +4.96 | 0.894 | 2.029 | 0.044 | 10.69 | 0.153 |
| slow | 3.465 | −40 | 146.3 | +3.21 | 0.902 | 2.000 | 0.059 | 3.34 | 0.016 |
| slow | 3.465 | 27 | 146.9 | +3.79 | 0.904 | 2.022 | 0.041 | 6.30 | 0.054 |
| slow | 3.465 | 125 | 147.5 | +4.88 | 0.900 | 2.042 | 0.054 | 10.77 | 0.160 |

A DC sweep of VCC from 0 V in 1 mV steps, each point starting from the last, reaches the tail of the 1 µs ramp (ratio 1.0000) at every point. In a copy without M_KICK the same sweep stays off, with a probe tail of 0.018 to 0.110 nA, and the bench reports the stuck state against a floor of half the hand tail. The sweep converges only with `rshunt=1e12`, 1 pS to ground on every node, about the size of gmin, and its first point at 0 V needs a gmin stepping after a temperature-limit NaN. The bench excuses that NaN only where a stepping follows it and completes, and runs the 0 V point alone to show that no later point was rescued. The settling is measured with the bias cell and one probe stage, without the logic cells on the rails. Today's erdal_bias_1 in the same deck reads 0.083 to 0.128 % at 21 ns, because the probe transistor's own self-heating takes about 10 ns to settle. M_KICK is 0.8 µm wide: at 1 µm the loaded ramp failed to converge at typ, 3.135 V and −40 °C, and at 0.5 µm the tail was 0.14 to 0.20 % off at 125 °C.

With the new circuit on its schematic, buf_swing_pvt, or2_swing_pvt, latch_swing_pvt, bias_vbb_pvt, bias_vbb_load (at most 10.8 mV), bias_tail_load (at most 0.16 %), bias_icc (at most 2.22 mA) and the tail rows hold, and so does the headroom rule on every transistor of the bias cell. dbuf_swing_pvt still misses at 125 °C: 235.5 and 357.0 mV at typ and 3.465 V, 240.4 and 348.0 mV at slow. VBB then sits 148.7 mV under VCC, so the remaining offset between Y and Y_N comes from inside erdal_dbuf_1; Q_S's standing current on node C (0.261 mA with A high in the headroom run of commit 8d78c7d) is the likely cause, and it was not measured in this run. The margins are small in two places: VCC − VBB reaches +4.96 mV of the 5 mV allowed at slow, 3.135 V and 125 °C, and node KICK sits 0.88 V under VCC at typ, 3.465 V and −40 °C, where the sense current is only about 1.4 times the pull-down. tests/test_bias_bg.py runs all of these at the twelve points, compares the tail at typ, 3.135 V and 27 °C with the hand figure within 5 % and its slope from −40 to 125 °C within 2 %, and holds the cut copy, the NaN excuse and the settling pick to their cases.

## ngspice runs

Every run of the benches and the characteriser uses one set of simulator options, held in `erdal/ngspice.py`: Gear integration, reltol 1e-3, chgtol 1e-16, trtol 0.15 and abstol 1e-9. The benches also switch gmin and source stepping off. A run is void when ngspice exits with an error or prints nothing, and when it prints any of these lines:

- a rescue (gmin or source stepping, transient op)
- a NaN
- "timestep too small", "singular matrix", "aborted" or "failed"
- an error, or "could not"

The characteriser asks for one named exception. A gmin stepping that runs "Starting dynamic gmin stepping", "Dynamic gmin stepping failed", "Starting true gmin stepping" and "True gmin stepping completed" in that order is accepted, and the temperature-limit NaN is allowed only inside it. The stepping ends at the nominal gmin, so its operating point stands. A stepping that stops early, a NaN outside a stepping or any other line of the list still voids the run. Since erdal_dbuf_1 came in, some of its starts at slow print a singular-matrix warning on an inner substrate node of npn13G2 inside the dynamic stepping, which then fails while the true stepping completes. The true stepping starts again from the full gmin, so that warning is excused there and nowhere else: inside a dynamic stepping that completes, inside the true stepping or outside a stepping it still voids the run (tests/test_ngspice.py, on a trimmed log of such a run). The start at slow still depends on gmin stepping, and a small change of the extracted erdal_bias_1 can bring the warning into a dynamic stepping that completes, which voids the run. R_HALF's riser moved 0.02 µm left, in a trial layout that was not committed, did so for erdal_dbuf_1's starts. The benches never ask for the exception. In the characteriser run of commit 07b9189, 199 of the 207 runs at slow went through 259 such steppings and no run was void, and the Liberty was the same to the byte as before. Moving the headroom and bias benches to these options moved no figure by more than 0.015 % (`signoff sim signoff/erdal.toml headroom bias -j 3`, commit a957c1d against 07b9189).

## Headroom bench

The bench `headroom` of signoff/erdal.toml holds every cell to its two headroom rows: the highest Vce of any transistor in any static state (`headroom.CELL_vce_max_v`, at most 1.6 V) and the lowest Vce of any conducting transistor (`headroom.CELL_vce_min_v`, at least 0.3 V). Its deck, benches/headroom.sp, is written by `python -m erdal.benches.headroom --deck` from the pins and static states in `erdal/cells.py`. `make all` writes it again under build/benches, and signoff's rebuilt check compares the two. signoff runs the deck on its own extraction of the cells, once for each corner and point of the rows, which makes 12 runs: typ and slow, each at VCC 3.135 and 3.465 V and at −40, 27 and 125 °C.

The deck holds one erdal_bias_1, which feeds VCS and VBB to one instance of each logic cell. One transient steps the inputs of all cells through their static states in 50 ns steps, and a latch's hold states follow from the order of its states. U inputs are driven at VCC and VCC − 0.3 V. An L input, such as the latch clock, is driven by an erdal_buf_1 used as a clock buffer, which is not judged. The bias cell has no inputs and is judged at every step.

The transient starts with every node at 0 V (uic) and ramps VCC to the run's supply in 1 ns. Every input source hangs from VCC, so that it rises with the supply. We use the ramp because an operating point of these cells at slow needed gmin stepping and passed a NaN through the transistor model's temperature limiting on the way. The deck uses the options of section ngspice runs, with stepping switched off, and a latch switches without "timestep too small" in all twelve runs. With ngspice's default options the transient stopped there. The steps are long because the transistors' self-heating settles with a time constant near 10 ns. In the runs below no conducting transistor's Vce moved by more than 0.4 mV over the last 10 ns of a step, the first step after the ramp included.

ngspice writes every node voltage and every transistor's collector current to an ASCII raw file on a 1 ns grid, and prints the instances, steps, sample times and expected outputs into its log. The post, `python3 -m erdal.benches.headroom`, reads the transistors of each cell from signoff's extracted netlist and takes Vce, Vbe and collector current 1 ns before the end of each of the cell's steps. It prints, for each cell, the highest Vce and the lowest Vce of a conducting transistor over every transistor and state. For every output of a logic cell and every static state it prints the single-ended swing |V(pin) − V(complement)| in mV as `CELL_swing_mv`, which the swing rows `CELL_swing_pvt` (250 to 350 mV) judge at every point. It writes a table of each transistor, naming the state of each extreme, and of each output's difference to headroom.md in the run's folder.

A transistor conducts at 10 µA of collector current or more. Vbe is no test at −40 °C. There the latch's data and hold pairs, cut off by the clock, carry under 30 nA with up to 0.69 V of Vbe, and one sits at 0.34 V of Vce with 0.65 V of Vbe. Over the 12 runs the collector currents fall into three groups:

- A transistor switched off by a full swing or by the clock carried at most 0.9 µA (at 125 °C).
- A transistor carrying its stage's current carried at least 317 µA (erdal_bias_1's Q2).
- erdal_or2_1 steers by only 150 mV against VBB, so its off side carried 0.5 to 75 µA, at a Vce of 0.75 V or more.

The threshold is thus about a decade above the first group and 30 times below the second, and the third group straddles it. Every threshold from 1 to 300 µA gives the same figures in all 12 runs. headroom.md lists every sample between 1 and 100 µA.

The post fails, and prints no figure, when:

- the raw file, the extracted netlist or ngspice's log is missing or cannot be read, or a line of the log, a vector or a sample time is missing
- a value is not a finite number, or ngspice printed a line that voids a run (section ngspice runs)
- the npn13G2 of a cell's extracted netlist are not exactly those of its schematic netlist, by name, or its ports are not in the library's order, in which the deck connects them
- the limits lack exactly one headroom or swing row of a cell in the run
- in a state, an output is not on the side of its complement that the cell's function gives by at least 125 mV, at any point
- erdal_buf_1's follower Q4 fails its hand check

The 125 mV side margin tells the state and leaves the swing to signoff. A pair driven by 125 mV still steers 97 % of its tail at 125 °C, and the least swing measured is nearly twice that. For the hand check, Q4's collector is on VCC and its base on Q2's load. With A high, Q2 is off, so Q4's Vce must equal its own Vbe within 20 mV. With A low, Y falls by the load drop while Y_N takes the level Y had, so Q4's Vce must rise by the output swing of the same run within 5 mV. The swing comes from the output pins and the Vce from the transistor's terminals, so the two figures are taken apart. In the twelve runs of `signoff sim signoff/erdal.toml headroom -j 3` at commit e43b47d the two differed by at most 1.2 mV and 0.1 mV.

The tables below are from the whole `signoff run signoff/erdal.toml -j 8` at commit 9c8e5be, which judged every row. The first gives, for each cell, the lowest Vce of a conducting transistor and the highest Vce, over its transistors and states, and every figure is inside its row.

| corner | VCC (V) | temp (°C) | erdal_bias_1 (V) | erdal_buf_1 (V) | erdal_or2_1 (V) | erdal_latch_1 (V) |
|---|---|---|---|---|---|---|
| typ | 3.135 | −40 | 0.793 to 1.300 | 0.671 to 1.150 | 0.643 to 1.047 | 0.671 to 1.150 |
| typ | 3.135 | 27 | 0.738 to 1.160 | 0.606 to 1.115 | 0.574 to 1.004 | 0.606 to 1.115 |
| typ | 3.135 | 125 | 0.652 to 1.009 | 0.504 to 1.058 | 0.467 to 0.925 | 0.504 to 1.058 |
| typ | 3.465 | −40 | 0.774 to 1.194 | 0.622 to 1.214 | 0.591 to 1.085 | 0.622 to 1.201 |
| typ | 3.465 | 27 | 0.720 to 1.136 | 0.558 to 1.179 | 0.523 to 1.034 | 0.558 to 1.179 |
| typ | 3.465 | 125 | 0.635 to 1.134 | 0.458 to 1.122 | 0.417 to 0.955 | 0.459 to 1.154 |
| slow | 3.135 | −40 | 0.805 to 1.322 | 0.683 to 1.152 | 0.654 to 1.051 | 0.684 to 1.152 |
| slow | 3.135 | 27 | 0.751 to 1.184 | 0.620 to 1.117 | 0.587 to 1.009 | 0.621 to 1.117 |
| slow | 3.135 | 125 | 0.666 to 0.982 | 0.520 to 1.061 | 0.482 to 0.935 | 0.522 to 1.061 |
| slow | 3.465 | −40 | 0.787 to 1.217 | 0.636 to 1.216 | 0.603 to 1.090 | 0.637 to 1.207 |
| slow | 3.465 | 27 | 0.734 to 1.117 | 0.574 to 1.181 | 0.537 to 1.039 | 0.575 to 1.181 |
| slow | 3.465 | 125 | 0.651 to 1.101 | 0.476 to 1.125 | 0.433 to 0.968 | 0.477 to 1.142 |

The lowest Vce is that of erdal_or2_1's input transistors with both inputs high, 0.417 V at typ, 3.465 V and 125 °C. The highest is erdal_bias_1's reference transistor Q1, 1.322 V at slow, 3.135 V and −40 °C.

The second table gives the least and greatest `swing_mv` of each logic cell over its outputs and states. The figures marked with an asterisk miss the swing rows (250 to 350 mV).

| corner | VCC (V) | temp (°C) | erdal_buf_1 (mV) | erdal_or2_1 (mV) | erdal_latch_1 (mV) |
|---|---|---|---|---|---|
| typ | 3.135 | −40 | 244.8* to 244.8* | 246.7* to 249.5* | 249.3* to 249.5* |
| typ | 3.135 | 27 | 261.6 to 261.6 | 259.0 to 265.6 | 267.0 to 267.5 |
| typ | 3.135 | 125 | 287.5 to 287.5 | 261.7 to 289.1 | 294.2 to 295.5 |
| typ | 3.465 | −40 | 303.7 to 303.8 | 304.4 to 310.4 | 309.9 to 310.1 |
| typ | 3.465 | 27 | 319.9 to 320.0 | 301.6 to 326.8 | 327.1 to 327.6 |
| typ | 3.465 | 125 | 344.8 to 344.8 | 264.5 to 350.9* | 353.9* to 354.6* |
| slow | 3.135 | −40 | 239.9* to 240.0* | 240.5* to 244.5* | 244.3* to 244.7* |
| slow | 3.135 | 27 | 256.1 to 256.1 | 251.0 to 259.6 | 260.9 to 261.8 |
| slow | 3.135 | 125 | 280.9 to 280.9 | 257.1 to 281.4 | 286.2 to 288.2 |
| slow | 3.465 | −40 | 298.1 to 298.1 | 299.0 to 304.7 | 303.9 to 304.4 |
| slow | 3.465 | 27 | 313.6 to 313.7 | 296.3 to 320.2 | 320.0 to 320.9 |
| slow | 3.465 | 125 | 337.2 to 337.3 | 262.4 to 342.6 | 344.7 to 346.1 |

The swing rows miss at 3.135 V and −40 °C for every logic cell at both corners, down to 239.9 mV (erdal_buf_1 at slow). They also miss at typ, 3.465 V and 125 °C for erdal_or2_1 (350.9 mV) and erdal_latch_1 (up to 354.6 mV). The tail current follows VCC − 2 Vbe, so it falls in the cold at the low supply and rises in the heat at the high one. buf_swing_pvt, or2_swing_pvt and latch_swing_pvt stay on signoff/pending with these values until a bias whose tail does not follow VCC − 2 Vbe is designed. The swing rows at the corners' own points (`*.swing_mv` of the cell benches) are met (section Cell benches).

One run took 2.1 s of signoff's time on one core at commit 7935134: ngspice 0.2 to 0.3 s, the post 0.5 to 0.6 s. The 12 runs took 25 s with `signoff sim signoff/erdal.toml headroom -j 1` and 12 s with `-j 3` at that commit, and 9.8 s with `-j 3` at commit e43b47d.

Since commit 8d78c7d the post also prints VCC − VBB at every sample of erdal_bias_1 as `bias_vbb_drop_mv`, which the row bias_vbb_pvt (125 to 175 mV) judges at every point. The table gives it beside the swing of erdal_buf_1 from `signoff sim signoff/erdal.toml headroom -j 3` at that commit, on the rc extraction.

| corner | VCC (V) | temp (°C) | VCC − VBB (mV) | erdal_buf_1 swing (mV) | VCC − VBB over half the swing |
|---|---|---|---|---|---|
| typ | 3.135 | −40 | 147.6 | 245.9 | 1.200 |
| typ | 3.135 | 27 | 157.3 | 262.8 | 1.197 |
| typ | 3.135 | 125 | 172.1 | 288.6 | 1.193 |
| typ | 3.465 | −40 | 183.0* | 305.1 | 1.199 |
| typ | 3.465 | 27 | 192.1* | 321.3 | 1.196 |
| typ | 3.465 | 125 | 206.1* | 346.1 | 1.191 |
| slow | 3.135 | −40 | 141.9 | 241.0 | 1.178 |
| slow | 3.135 | 27 | 151.1 | 257.2 | 1.175 |
| slow | 3.135 | 125 | 165.2 | 281.9 | 1.172 |
| slow | 3.465 | −40 | 176.1* | 299.4 | 1.177 |
| slow | 3.465 | 27 | 184.8* | 314.9 | 1.174 |
| slow | 3.465 | 125 | 198.1* | 338.5 | 1.171 |

The figures marked with an asterisk miss the row. VCC − VBB follows the swing, because the replica carries the tail that follows VCC − 2 Vbe, and it stands 17 to 20 % over half of it at every point, which is R_HALF's heads (design review, V1). bias_vbb_pvt stays on signoff/pending with these figures until the bias redesign.

erdal_dbuf_1 joined the deck in step 5. In the whole `signoff run signoff/erdal.toml -j 8` at commit 8d27c12 its lowest Vce of a conducting transistor is 0.427 V (Q1 with A high, typ, 3.465 V, 125 °C) and its highest Vce 1.250 V (slow, 3.465 V, −40 °C), so dbuf_vce_min and dbuf_vce_max are met at all 12 points, Q_S and Q_C included. Q_S and Q_C count toward the highest Vce in every state and toward the lowest wherever they carry 10 µA or more. Their standing current runs from under 0.1 µA (−40 °C, 3.135 V) to about 260 µA (125 °C, 3.465 V, A high) in the bench's schematic runs at commit b0cc167, so they straddle the threshold; a threshold of 3 µA or less would move dbuf_vce_min at 27 °C and 3.135 V (0.601 to 0.566 V at slow), and every threshold from 10 to 300 µA gives the same figures.

dbuf_swing_pvt misses at 125 °C. At typ and 3.465 V, V(Y) − V(Y_N) is +373.6 mV with A high and −188.6 mV with A low (+365.5 and −200.8 mV at slow), and at typ and 3.135 V it is 248.1 mV. In that run VBB sits 206 mV under VCC at typ, 3.465 V and 125 °C, where the plan puts it at 150 mV, because the replica in erdal_bias_1 carries the tail that follows VCC − 2 Vbe. A U low at VCC − 0.3 V is then only 94 mV under VBB, so a single-ended input no longer switches its pair off. This is also the cause of erdal_or2_1's low figure of section With wire resistance: with both inputs low, its two off transistors pull Y_N 81 mV under VCC in the same run, and V(Y_N) − V(Y) is 204.1 mV. In erdal_dbuf_1, Q_S's standing current of about 0.1 mA with A low adds its drop on node C.

## Bias bench

erdal_bias_1 has no logic, so its five bias rows stand in for signoff's logic and arcs checks. signoff runs the bench `bias` of signoff/erdal.toml as a command (`python3 -m erdal.benches.bias`) once at each corner and once more at −40 °C for each corner, the temperature of the start-up row. Each run simulates the netlist that `signoff extract` writes, with wire resistance, under the models, temperature and supply of that run, and prints its figures as `name = number` lines.

A run simulates one circuit with two copies of erdal_bias_1, and each copy has a supply source of its own, so that the cell's own current can be read:

- The unloaded copy feeds only a probe stage.
- The loaded copy feeds a probe stage and the rated load.

The probe stage is the switching stage of erdal_buf_1 (R_L1, Q1, R_SPLIT, Q3 and R_E) with Q1's base on VCC, so that Q1 carries the whole tail. A 0 V source between R_SPLIT and Q3's collector reads the tail current as a collector current.

The rated load is 16 VBB reference bases and 40 VCS tail bases, and `erdal/cells.py` holds these numbers. It is built from 16 reference stages and 24 tail stages. A reference stage is erdal_or2_1's Q3, with its base on VBB, over R_SPLIT and the tail Q4 with R_E, and with R_L2 as its load. The input transistors are left out, so Q3 carries the whole tail and its base draws the most it can from VBB. Every reference stage also puts one base on VCS. A tail stage is the probe stage without the source. The device sizes are read from the committed netlists of erdal_buf_1 and erdal_or2_1, so a change of R_E or R_SPLIT there also changes the load. Both copies carry a probe stage, so the load figures are the change from adding exactly the rated load.

Every run starts with all nodes at 0 V (uic) and ramps VCC from 0 V to the run's supply in 1 µs. The values are read at 2 µs, and none may have moved by more than 50 µV or 0.05 % since 1.5 µs. We use the ramp because an operating point from full supply at slow needed gmin stepping, and its first iterations passed a NaN through the transistor model's temperature limit. Gmin and source stepping are switched off. A run fails when ngspice prints a line that voids a run (section ngspice runs), when a result is missing or unreadable, or when the transient takes more than 20,000 time points.

At the temperature of the start-up row the bench also solves the operating point at full supply, starting from node sets on DRIVE, REFERENCE, REFERENCE_EMITTER and VCS of both copies. The node sets come from a hand calculation from the drawn resistors. The tail is (VCC − 2 Vbe)/(R_REF + R_E1), with 260 Ω per square and 35 Ω·µm at each end of an rppd (the kit's typical model card) and Vbe = 0.85 V (the mean of Q1 and Q2 in an operating point at typ and 27 °C), which gives 1.0008 mA at 3.3 V. The solve prints every node-set net, so a net missing from the netlist fails the run. `startup_ratio` is the tail at the end of the ramp over the tail of this solve, taken in both copies, and the ratio farther from 1 is printed. A tail under half the hand tail, after the ramp or at the operating point, fails the run in either copy. A working cell carries 0.85 to 1.0 of the hand tail at the four points of the bench, and a loop stuck off carries nanoamperes. Before this rule the operating point also started from 0 V, so a loop stuck near zero current in both solves printed a ratio of 1.

| figure | meaning | row | typ | slow | typ, −40 °C | slow, −40 °C |
|---|---|---|---|---|---|---|
| vbb_drop_mv | VCC − VBB, unloaded (mV) | bias_vbb_drop | 174.486 | 164.659 | 165.154 | 141.726 |
| vbb_load_mv | VBB shift at the rated load (mV) | bias_vbb_load | 3.735 | 9.954 | 1.893 | 2.690 |
| tail_load_pct | tail change at the rated load (%) | bias_tail_load | 0.41 | 1.42 | 0.19 | 0.33 |
| startup_ratio | tail after the ramp over its DC value | bias_startup | | | 1.000 | 1.000 |
| icc_ma | supply current of the cell, unloaded (mA) | bias_icc | 2.346 | 2.081 | 2.232 | 1.826 |
| tail_ma | probe tail current, unloaded (mA) | none | 1.0018 | 0.8910 | 0.9426 | 0.7597 |
| tail_rated_ma | probe tail current at the rated load (mA) | none | 0.9977 | 0.8783 | 0.9408 | 0.7572 |

The figures were printed by the bias bench in the whole `signoff run signoff/erdal.toml` of `make signoff` at commit 6dcf9cc. The rows judge the typ and slow columns, and bias_startup the two −40 °C columns. Note that at slow and −40 °C, a point that no tail row judges, the tail falls to 0.76 mA. VBB sits 174.486 mV under VCC at typ, 5.5 mV inside bias_vbb_drop (120 to 180 mV), and most of what it has over R_HALF's own drop is the extracted Metal1 between R_HALF and the VBB pin (section erdal_bias_bg). One run of the bench took 2.0 to 2.1 s on one core at commit 6407525, and 2.7 to 2.9 s with the start-up operating point.

tests/test_bias_bench.py runs the bench at typ on the schematic netlist of erdal_bias_1 and compares its figures with hand calculations and a second solve: tail_ma with the hand tail (0.99983 against 1.00075 mA), icc_ma with twice the hand tail plus VCS over R_BLEED (2.3576 against 2.3392 mA), vbb_drop_mv with the drawn R_HALF times the tail, and vbb_load_mv and tail_load_pct with a solve that replaces the rated load by current sinks copying the base currents of one reference stage and one tail stage (3.146 against 3.162 mV, 0.4057 against 0.4074 %). These figures are from the test's runs at commit 6140705. A case file with 2 nA tails in the ramp and in an operating point from 0 V must fail, and so must tails just under half the hand tail.

## Cell benches

The benches `buf`, `or2` and `latch` of signoff/erdal.toml are commands (`python3 -m erdal.benches.cell CELL`), which signoff runs once at typ and once at slow. The cell under test is the netlist that signoff extracts for the run, so a planted layout fault reaches it. Its erdal_bias_1 and the cells of its loads are the netlists in build/extracted, which `signoff extract` writes. The cell, its bias cell and its loads each have a VCC source of their own, so that the supply current is the cell's own.

Every run starts with all nodes at 0 V (uic) and ramps VCC from 0 V in 1 ns, with every input source referred to VCC, so that no operating point is solved. At slow an operating point needed gmin stepping and passed a NaN through the transistor model's temperature limit, and an `.ic` start from a settled run does not work, because the model's inner nodes are not in the file that wrnodev writes. Gmin and source stepping are switched off. Input and output levels are those that signoff/erdal.toml states for each pin.

A run fails when ngspice prints a line that voids a run (section ngspice runs), when a measure or a waveform value is missing or not a number, or when a transient takes more than 200,000 time points. The bench then prints no figure and exits with an error.

### Loads

The loads are subcircuits in benches/loads.sp.

| load | U output (erdal_or2_1, erdal_latch_1) | L output (erdal_buf_1) |
|---|---|---|
| standard | on each output three erdal_or2_1 A inputs, B held low, and 20 fF | three erdal_latch_1 clock pairs (CLK on Y, CLK_N on Y_N, D held high) and 20 fF on each output |
| light | on each output one erdal_or2_1 A input | one erdal_latch_1 clock pair |

### Figures

| figure | measured |
|---|---|
| swing_mv | In one transient at the standard load, the inputs step through the cell's static states from erdal/cells.py, 30 ns for the first and 20 ns for each next, and every output is sampled at the end of each step. For each output the bench prints its lowest high level less its highest low level, and its highest high less its lowest low. |
| tail_ma | In each state, the drop across each of the two load resistors of the main switch, taken between the resistor's own two nodes, over the resistance of that load's replica, summed. All of the tail flows through the two loads, and a single-ended input against VBB leaves a few % of it on the off side. The extracted wire between a resistor and the VCC or output port is not in the drop. R_E does not enter. |
| load_ohm | Each load's resistance, from a replica rppd with the resistor's own parameters (its size and postsim) and 0.3 V across it in the same run. |
| icc_ma | The cell's own supply current in each state. |
| delay_ps (gates), d_to_q_ps and clk_to_q_ps (latch) | At the standard load, from the input's 50 % point to the output's 50 % point, with 12 ps input edges (20 to 80 %). It is the slowest over every input, output and edge. |
| the same with _rise_ps and _fall_ps | The slowest rising and the slowest falling output edge. |
| toggle_ghz | The highest rate that passes at the light load, below. |
| toggle_swing_pct, toggle_period_ps | The smallest output swing, as a share of the static swing, and the output period at that rate. |
| qs_peak_ma, qs_standing_ma (erdal_dbuf_1) | The peak of Q_S's emitter current from just before A rises at the standard load to just before it falls, and the current standing just before the rise (section erdal_dbuf_1 bench). |

The gate's delays take every input with side values that let it through (erdal_or2_1: A with B low, B with A low). The latch's D to Q is taken while CLK is high, and CLK to Q from CLK rising after D was set while the latch held.

### Toggle rate

- A gate at the light load has one input held high and then low for 1 ns each, which gives the static levels, and then driven by a sine between its two levels for 16 periods (a PWL of 32 points a period). The rate passes when, over the last 8 periods, V(Y) − V(Y_N) crosses zero twice a period with every gap within 25 % of half a period, and every output's peak-to-peak swing is at least 80 % of its static swing. The cell's rate is the lowest over its inputs.
- The latch is measured as two erdal_latch_1 wired as a static divide-by-2 (benches/divide_by_2.sp), so that each output drives one like input. The clock first makes two periods of 2 ns, which give Q's static levels, and then a sine at the rate. The rate passes when, over the last 8 clock periods, Q − Q_N crosses zero once a clock period with every gap within 25 %, and Q and Q_N make 80 % of their static swing.
- The rate steps up a grid from 5 to 150 GHz in 5 GHz steps until the first failure, and then three bisection steps run between that rate and the last pass, to 0.625 GHz (design review, S4). A failure at 5 GHz or a pass at 150 GHz fails the bench. A failing band narrower than the 5 GHz grid step can still be missed.

Transients of the edge and toggle runs take at most a 10 ps step, and the sine's PWL points force shorter steps. In a trial on erdal_buf_1 at slow, crossing times agreed to 10 fs between maximum steps of 0.5 and 50 ps, and the swing at 70 GHz to 0.1 % between 0.2 and 2 ps.

### Results

The figures below were printed by the benches in the `.ci/run` of commit 48d2ad2 on a clean clone (build/signoff/erdal/spec), and again, the same to the digits given, in the whole `signoff run signoff/erdal.toml -j 8` at commit 9c8e5be. Where a bench prints a figure once for each output or state, the table gives the range.

| cell | figure | typ | slow | row |
|---|---|---|---|---|
| erdal_buf_1 | swing_mv | 290.2 to 290.8 | 279.5 to 280.0 | 250 to 350, met |
| | tail_ma | 0.998 to 0.999 | 0.885 to 0.886 | 0.8 to 1.2, met |
| | icc_ma | 2.217 to 2.218 | 1.949 | at most 3.0, met |
| | delay_ps (rise, fall) | 10.68 (5.77, 10.68) | 13.21 (7.74, 13.21) | at most 25, met |
| | toggle_ghz | 73.1 | 51.9 | at least 30, met |
| erdal_or2_1 | swing_mv | 285.9 to 289.4 | 255.8 to 265.1 | 250 to 350, met |
| | tail_ma | 0.974 to 0.995 | 0.831 to 0.872 | 0.8 to 1.2, met |
| | icc_ma | 1.000 to 1.004 | 0.894 to 0.900 | at most 2.0, met |
| | delay_ps (rise, fall) | 11.91 (11.91, 11.03) | 13.88 (13.88, 13.02) | at most 25, met |
| | toggle_ghz | 29.4 | 21.3 | at least 30, missed |
| erdal_latch_1 | swing_mv | 295.4 to 296.1 | 282.1 to 284.0 | 250 to 350, met |
| | tail_ma | 0.996 | 0.878 to 0.879 | 0.8 to 1.2, met |
| | icc_ma | 1.003 to 1.004 | 0.899 | at most 2.5, met |
| | d_to_q_ps (rise, fall) | 13.92 (13.92, 11.33) | 16.26 (16.26, 13.90) | at most 25, met |
| | clk_to_q_ps (rise, fall) | 15.05 (15.05, 14.93) | 19.32 (18.15, 19.32) | at most 30, met |
| | toggle_ghz | 58.1 | 43.1 | at least 30, met |

The load resistance was 298.6 Ω at typ and 327.7 Ω at slow. The swing share at the printed toggle rate was 80.1 to 80.7 %, and the output period there was within 0.2 % of one input period (gates) or two clock periods (latch). erdal_buf_1 misses its stretch row buf_delay_stretch (10 ps at typ) by 0.68 ps, on the fall of its L outputs into the three clock inputs.

erdal_or2_1 misses its toggle row at both corners, and the row stays on signoff/pending with these figures. Its output at the light load is the 300 Ω load node with the next cell's input on it, and the reference side Y, which the input switches only through the common emitter node, is the slower: at 30 GHz and typ, in a run of the or2 bench at commit bd839f1, Y made 227 mV of its 285 mV static swing (79.6 %) and Y_N 243 mV. The buffer's followers and the divider's halved output rate are why erdal_buf_1 and erdal_latch_1 pass the same row.

### With wire resistance

Since commit 949b21c every cell is extracted with wire resistance (`parasitics = "rc"`), and the benches, the characteriser and signoff's checks simulate that netlist. The table above is the capacitance-only run. These are the same figures from the whole `signoff run signoff/erdal.toml -j 6` at commit 949b21c, with the widened wires of section Current in inner wires, beside the capacitance-only figures of the clean-clone `.ci/run` of commit 22e4b7c, which equal the table above to its digits.

| cell | figure | typ, C only | typ, RC | slow, C only | slow, RC |
|---|---|---|---|---|---|
| erdal_buf_1 | swing_mv | 290.2 to 290.8 | 291.6 to 291.9 | 279.5 to 280.0 | 280.6 to 280.8 |
| | tail_ma | 0.998 to 0.999 | 1.002 to 1.004 | 0.885 to 0.886 | 0.888 to 0.889 |
| | icc_ma | 2.217 to 2.218 | 2.207 to 2.208 | 1.949 | 1.940 |
| | delay_ps | 10.68 | 10.88 | 13.21 | 13.50 |
| | toggle_ghz | 73.1 | 68.8 | 51.9 | 49.4 |
| erdal_or2_1 | swing_mv | 285.9 to 289.4 | 289.3 to 290.8 | 255.8 to 265.1 | 258.0 to 263.4 |
| | tail_ma | 0.974 to 0.995 | 0.994 to 1.046 | 0.831 to 0.872 | 0.833 to 0.916 |
| | icc_ma | 1.000 to 1.004 | 0.995 to 1.000 | 0.894 to 0.900 | 0.890 to 0.896 |
| | delay_ps | 11.91 | 13.59 | 13.88 | 14.85 |
| | toggle_ghz | 29.4 | 28.1 | 21.3 | 20.6 |
| erdal_latch_1 | swing_mv | 295.4 to 296.1 | 298.9 to 306.4 | 282.1 to 284.0 | 285.3 to 293.2 |
| | tail_ma | 0.996 | 1.023 to 1.047 | 0.878 to 0.879 | 0.899 to 0.919 |
| | icc_ma | 1.003 to 1.004 | 0.998 to 0.999 | 0.899 | 0.895 |
| | d_to_q_ps | 13.92 | 14.55 | 16.26 | 16.88 |
| | clk_to_q_ps | 15.05 | 16.06 | 19.32 | 19.72 |
| | toggle_ghz | 58.1 | 56.3 | 43.1 | 41.3 |

Delays grew by 2 to 14 % and toggle rates fell by 3 to 6 %, from the wire resistance and the wider metal together. erdal_or2_1's delay grew most (11.91 to 13.59 ps at typ), and its toggle row stays unmet. Since commit c1e72c0 the bench takes each load's drop across the resistor's own nodes. Before, it took the drop from VCC to the load net, which held the extracted wire between the resistor and the ports (16 Ω at erdal_or2_1's Y_N), and erdal_or2_1 and erdal_latch_1 read up to 5.6 % over their own supply current. Only the tail figures moved. In `signoff sim signoff/erdal.toml buf or2 latch dbuf darlington -j 3` at commit f0ba9fe and at commit c1e72c0:

| cell | tail_ma, typ, before | typ, since c1e72c0 | slow, before | slow, since c1e72c0 | icc_ma, typ |
|---|---|---|---|---|---|
| erdal_buf_1 | 1.003 to 1.005 | 0.994 to 0.995 | 0.891 to 0.893 | 0.884 | 2.207 to 2.208 |
| erdal_or2_1 | 1.051 to 1.052 | 0.995 to 0.998 | 0.935 to 0.936 | 0.890 to 0.892 | 0.995 to 1.000 |
| erdal_latch_1 | 1.027 to 1.053 | 0.995 to 0.997 | 0.913 to 0.936 | 0.887 to 0.891 | 0.998 to 0.999 |
| erdal_dbuf_1 | 1.013 to 1.100 | 0.994 to 1.078 | 0.890 to 0.970 | 0.874 to 0.952 | 2.148 to 2.384 |

A first try of this drop at commit 949b21c read 0.941 mA in state A=0 B=0 of erdal_or2_1, because the bench then kept only the larger of the two drops. With both inputs low, each off input carries 0.025 mA and Y_N's load 0.054 mA in all, 5.5 % of the supply current.

The headroom bench's swings moved as well (section Headroom bench gives the capacitance-only run). In the same run the least swing of erdal_or2_1 at 3.465 V and 125 °C is 204.4 mV at typ and 213.6 mV at slow, in one state, where the capacitance-only run gave 264.5 mV at typ. Its other states there went up, to 360 to 365 mV. The cause, found in step 5, is VBB, which sits 206 mV under VCC at that point, so that the inputs' U low is only 94 mV under it (section Headroom bench). The or2_swing_pvt row on signoff/pending holds these figures with those of erdal_buf_1 and erdal_latch_1.

The Liberty's specify-point delays (12 ps, 45 fF) moved as follows, rise and fall of the output, from the committed Liberty of commit 22e4b7c (capacitance only) to that of commit 949b21c:

| cell | arc | typ, C only | typ, RC | slow, C only | slow, RC |
|---|---|---|---|---|---|
| erdal_buf_1 | A to Y | 5.99, 11.41 | 5.99, 11.56 | 7.79, 13.65 | 7.81, 13.84 |
| erdal_buf_1 | A to Y_N | 5.68, 11.72 | 5.80, 11.92 | 7.57, 13.90 | 7.73, 14.16 |
| erdal_or2_1 | A to Y | 12.95, 12.28 | 12.03, 14.33 | 15.01, 13.90 | 14.52, 15.63 |
| erdal_or2_1 | A to Y_N | 12.16, 12.12 | 13.79, 10.99 | 13.73, 14.06 | 15.00, 13.24 |
| erdal_latch_1 | D to Q | 14.52, 13.06 | 14.85, 13.33 | 16.68, 15.18 | 17.06, 15.50 |
| erdal_latch_1 | CLK to Q | 15.22, 16.77 | 15.83, 17.34 | 18.07, 20.62 | 18.81, 21.35 |

### erdal_dbuf_1 bench

The bench `dbuf` runs the cell bench on erdal_dbuf_1, with A driven against VBB and the L output's standard and light loads. Its Q_S figure may use only the nets labelled in the cell, because under a layout fault signoff lets a bench probe nothing else, so it is not a device probe. By Kirchhoff at node B, Q_S's emitter current is I(R_S2) + I(C_B) − I(R_S1). The bench reads R_S1 (the one rppd from NODE_A to NODE_B), R_S2 (from NODE_B to VEE), every finger of C_B (gate on NODE_B, the rest on VEE), and the wire resistors and wiring capacitors of node B, node A and VEE from the netlist under test, copies them beside the cell, and drives the copies at the labels NODE_A and NODE_B with voltage-controlled sources. The current into node B's copy is Q_S's emitter current. No resistance or capacitance value is assumed. The bench fails when a part is missing or doubled, when another element touches node B, or when Q_S's emitter is not on node B's label. Y_U is labelled as well, because the bench finds R_L2 by that net.

In the whole `signoff run signoff/erdal.toml -j 8` at commit 8d27c12:

| figure | typ | slow | row |
|---|---|---|---|
| swing_mv | 309.7 to 314.3 | 269.6 to 279.6 | 250 to 350, met |
| tail_ma | 1.013 to 1.100 | 0.890 to 0.970 | 0.8 to 1.2, met |
| icc_ma | 2.148 to 2.384 | 1.898 to 2.101 | at most 3.0, met |
| delay_ps (rise, fall) | 13.65 (7.19, 13.65) | 16.80 (11.20, 16.80) | at most 25, met |
| toggle_ghz | 36.9 | 26.3 | at least 30, missed at slow |
| qs_peak_ma | 0.279 | 0.345 | at least 0.2, met |
| qs_standing_ma | 0.0089 | 0.048 | |

The load resistances were 294.1 Ω (R_L1) and 327.7 Ω (R_L2) at typ, and 323.6 and 361.3 Ω at slow; the extraction marks R_L1 postsim=1, which lowers its modelled head resistance, so each load has a replica of its own. The toggle rate misses at slow, and dbuf_toggle stays on signoff/pending. Y, the plain follower on the longer R_L2, is the output that falls short: in the bench's run at commit 10bd96c it made 74.8 % of its static swing at 30 GHz at slow, where Y_N, helped by Q_S and Q_D, made more than its static swing. A alone against VBB steers the pair more softly than the differential input of erdal_buf_1, which reaches 49.4 GHz at slow.

tests/test_cell_bench.py holds the Q_S figure to Q_S's own emitter current, read through a 0 V source in series with the emitter in a copy of the netlist, in one run: the same to 1e-13 A on the schematic (0.3167 mA at typ) and within 4 % on the extraction (0.279 against 0.277 mA at typ, 0.345 against 0.346 mA at slow). A second estimate from the node voltages alone, (V(NODE_A) − V(NODE_B)) / R_S1 with R_S1 from the kit's rppd sheet and head resistance, and C_B as 93.8 fF in series with 37.9 Ω from one ac point, gives 0.306 mA (−3.4 %). While A falls the current peaks at 0.037 mA, so the falling edge cannot pass for the rising one. A bare C_B · dV(NODE_B)/dt, without the series resistance, reads 0.47 mA, 49 % high; that test stays as a listed miss with this reason.

Since commit 1feef85 every cell bench takes the tail as the sum of the currents through both loads, each over its own replica, and since commit c1e72c0 each drop is taken across the resistor's own nodes (section With wire resistance). The table above, from an earlier run, took the larger drop from VCC to the load net.

### Cross-checks

tests/test_cell_bench.py compares each kind of figure once with a hand calculation or a second simulation, on the extracted cells at typ:

- Swing against the tail source's collector current times the replica's load resistance, within 5 %, for erdal_or2_1 (U output) and erdal_buf_1 (L output). The current comes from a second run of each static state, 30 ns after a supply ramp with no rescue, in a copy of the extracted cell with a 0 V source in the tail transistor's collector, so a replica of the wrong size fails. With the replica at half width in a scratch copy (commit 6140705, not kept), the test compared 286 mV with 592 mV and failed, where the test before this change passed.
- Tail current from the load drop against the tail source's collector current in each state, within 2 % for every cell with a bench. erdal_dbuf_1, whose tail is R_S1 and R_S2, is compared with the current through R_S2, read by a 0 V source in series with it. R_S2 carries the switch's emitter current and Q_S's, as the loads do. At commit c1e72c0 the tails were 0.02 to 0.38 % over that current. The tail must also be no greater than the cell's own supply current in every state. For erdal_or2_1, whose supply flows through its two loads and the bases of its inputs (their sources hang from VCC), the supply current must lie between the tail and 1.05 times it.
- Supply current against an ngspice operating point of erdal_or2_1 with both inputs low and the standard load's six inputs, within 1 %.
- Delay of erdal_buf_1 against its typical Liberty table at 12 ps and 3 · C(CLK) + 20 fF = 44.2 fF, each edge within 15 %. At commit 9c8e5be the bench's edge runs gave 5.77, 10.43, 10.68 and 5.70 ps for A rising to Y, A falling to Y, A rising to Y_N and A falling to Y_N, and the table 5.94, 11.24, 11.55 and 5.64 ps. The fall is about twice the rise, so a swapped edge fails.
- The output period of the divide-by-2 clocked at 20 GHz against twice the clock period, and the period of erdal_buf_1's output at 20 GHz against the input's, each within 1 %.

The search, the worst-edge pick, the pick of the slowest input, the swing share and the divide check have their own cases there: a failing band below the top stops the search, a swing share just under 80 % fails, rising worse than falling and the reverse both give the slower edge, A slower than B and the reverse both give the slower input's rate, and a failed ngspice run, a missing measure or an unreadable waveform line fails the bench without a figure.

Two planted faults of signoff/erdal.toml guard these tests. replica_double (tests/faults/replica_double.patch) makes the bench read the load resistance as twice its replica's, and toggle_faster_input (tests/faults/toggle_faster_input.patch) makes it report the faster input's toggle rate. signoff's faults check plants each in a copy of the project and runs the test that must then fail: test_swing_against_tail_times_load and test_the_gate_rate_is_that_of_its_slower_input.

In those runs at commit 9c8e5be, the tail source of erdal_or2_1 carried 0.9969 to 0.9991 mA, where the load drop gave 0.9740 to 0.9951 mA. The bench then kept only the larger of the two drops, which leaves out the off side's share. In the wire-resistance run at typ, Q1 and Q2 carry 0.025 mA each with both inputs low. The capacitance-only case was not rerun. With both drops summed, erdal_or2_1 agrees within 0.4 % and erdal_buf_1 within 0.1 %.

## Characterisation

`make liberty` runs `python -m erdal.characterize`, which simulates every logic cell in ngspice and writes lib/erdal_typ.lib and lib/erdal_slow.lib. `make verilog` then runs `python -m erdal.verilog`, which writes verilog/CELL.v from the typical Liberty. Both sets are committed, and signoff's rebuilt check compares them with the ones CI builds.

Each run simulates the netlist that `signoff extract` writes (build/extracted/CELL.spice) beside an extracted erdal_bias_1 at the same corner, with the kit's model sections of that corner. The bias cell has a VCC source of its own, so the cell's source carries the cell's current alone. Inputs are driven at the levels that signoff/erdal.toml states for each pin, and the complement of a pair moves with its true pin. An input edge is a straight ramp whose 20-80 % time is the table's transition, and the load capacitance sits on both outputs at once. Delay is taken from the input's 50 % level to the output's 50 % point, and transition from 20 % to 80 %, both of the output's own swing between its settled values before and after the edge. These are the thresholds that the Liberty header states, and the ones signoff's arcs check uses. Each pin also names its level in the Liberty (`input_voltage` or `output_voltage` level_U or level_L). An output level's vol and voh are the configuration's levels at the corner's supply, the highest 0 and the lowest 1 that signoff's logic check accepts. An input level's vil and vih are recognition thresholds: an input of a level counts as low up to the vol of an output of that level and as high from its voh, so that every output meets the inputs of its own level. The configuration's levels of an input are the levels it is driven at, which lie outside these thresholds. The characteriser fails when two pins of one level and direction state different levels, or when an input level has no output of that level.

| level | vil | vih | vol | voh |
|---|---|---|---|---|
| U | VCC − 0.20 V | VCC − 0.10 V | VCC − 0.20 V | VCC − 0.10 V |
| L | VCC − 1.04 V | VCC − 0.96 V | VCC − 1.04 V | VCC − 0.96 V |

tests/test_levels.py checks that voh ≥ vih and vol ≤ vil in both Liberty files, and drives every logic cell with each input pair at vil and vih of its level (100 mV apart for U and 80 mV for L), at typ and slow, beside an extracted erdal_bias_1 and with no load on its outputs, 30 ns after a supply ramp. Every output of every state must reach the vol or voh of its level, and the test names each output that misses. Five cases stop short, and the test lists them as expected failures. The figures are from a run of the test with `--runxfail` at commit 6dcf9cc.

| cell | corner | inputs | output | reached | level |
|---|---|---|---|---|---|
| erdal_buf_1 | slow | A at vil, A_N at vih | Y low | 2.1045 V | vol 2.095 V |
| erdal_buf_1 | slow | A at vih, A_N at vil | Y_N low | 2.1048 V | vol 2.095 V |
| erdal_or2_1 | typ | A and B at vil | Y_N high | 3.1455 V | voh 3.200 V |
| erdal_or2_1 | typ | A and B at vil | Y low | 3.1468 V | vol 3.100 V |
| erdal_or2_1 | slow | A and B at vil | Y_N high | 2.9885 V | voh 3.035 V |
| erdal_or2_1 | slow | A and B at vil | Y low | 2.9825 V | vol 2.935 V |
| erdal_dbuf_1 | typ | A at vil | Y_N high | 2.3394 V | voh 2.340 V |
| erdal_dbuf_1 | slow | A at vil | Y low | 2.1587 V | vol 2.095 V |
| erdal_dbuf_1 | slow | A at vih | Y_N low | 2.1173 V | vol 2.095 V |

With both inputs at vil, erdal_or2_1 gives no logic value at typ: Y ends 1.3 mV over Y_N, where it must be at least 100 mV under it. At slow Y ends only 6.0 mV under Y_N. The cause is VBB, which the bias bench of the whole sign-off at commit 6dcf9cc puts 174.486 mV under VCC at typ and 164.659 mV at slow (section Bias bench). A U input at vil, 200 mV under VCC, is then only 25.5 mV (typ) and 35.3 mV (slow) under VBB, and each input there keeps part of the tail. erdal_dbuf_1's A is also against VBB, and Q_S's standing current adds its drop on node C. erdal_buf_1's input is differential and not against VBB, and its misses at slow have not been traced to a cause. No threshold can close these cases while the output levels stay as stated, because vil and vih may not lie outside vol and voh. Closing them is design work for a later step.

| table | index |
|---|---|
| delay and transition, input transition (ps) | 5, 12, 30, 75 |
| delay and transition, load on each output (fF) | 5, 15, 45, 120 |
| setup and hold, CLK and D transition (ps) | 5, 75 |

The Liberty files are written in the units of the kit's own libraries: 1 ns, 1 pF, 1 pW of leakage and 1 µA, so internal energy is in pJ. OpenSTA and OpenROAD take their units from the first Liberty they read, and a platform's wire resistance and capacitance are given in those units (section Using Erdal in OpenROAD and OpenSTA). `erdal.liberty.units` reads these scales from a library's header and fails on a missing or unknown unit, and every test that reads a Liberty converts by it.

Every input pair is timed on both nets. The true pin names its complement with `complementary_pin`. Each arc from a true pin has a twin from its complement, with the opposite sense for a combinational arc (A_N to Y is negative-unate) and the opposite edge for a clock arc (CLK_N to Q on the falling edge). The twin carries the true pin's tables, because the characteriser drives the complement as the mirror image of the true pin's ramp and both cross their 50 % level at the same instant. D_N has D's setup and hold, with the rise and fall tables swapped, since D_N rises where D falls. The one arc without a twin is erdal_latch_1's D to Q. OpenSTA takes a combinational arc into a latch output from any pin other than the latch's data_in as always transparent, so a D_N twin would close a combinational loop in every ring of latches, such as a divide-by-2. D_N is timed as the endpoint of its own checks instead. The rise and fall energy of a pair is given once, on its true pin.

VCS and VBB are outputs of erdal_bias_1 and inputs of every other cell, in the Liberty, the LEF and the Verilog models. They have no function and no arc, so timing never reaches them. As inout pins they stopped yosys-abc's Liberty reader with an assertion.

Every ngspice run uses one thread (`set num_threads=1`, because this ngspice takes two threads whatever OMP_NUM_THREADS says) in a folder of its own under build/char, and a pool with one worker per core spreads the runs. A transient uses a 0.5 ps maximum step.

ngspice reached the operating point of some extracted cells beside erdal_bias_1 only through gmin stepping, and printed a NaN from the transistor model's temperature limiting on the way. Each cell and input state therefore first runs a 30 ns transient from 0 V with a 1 ns supply ramp (uic, inputs held below VCC), and every later run starts from the node sets that it leaves. A closed latch starts from a start run that closes it at 5 ns on its stored value, with its outputs held while the operating point is found (section Clock arcs). At typ this spared every run the stepping. At slow it did not: in the run of the table below, 199 of the 207 runs at slow went through gmin stepping, and more Newton iterations (itl1 = 1000) did not change that. Stepping ends at the nominal gmin, so its operating point stands, and signoff's own runs of the arcs check step the same way at slow. Every waveform is read back and refused if any value is not finite, and a run that prints any other line of section ngspice runs fails the characterisation.

Besides the tables, the characteriser measures:

- Pin capacitance as the charge that an input edge draws from its source over the swing, at the fastest edge and lightest load.
- Rise and fall energy of each input pin (section Energy below).
- Leakage as the cell's own static power in every state of its operating-point sequence, averaged over states with the same inputs. It does not hold the power of erdal_bias_1, which a block needs once for each group of cells within its rating (section Bias bench). The fixture of signoff/erdal.toml therefore gives erdal_bias_1 a VCC source of its own, as the characteriser does, so that signoff's arcs check reads the cell's own power. Fed from the cell's source, it read about twice the figure. tests/test_characterize.py also compares the typical leakage of erdal_buf_1 with an ngspice operating point.
- Setup and hold of erdal_latch_1 to the falling edge of CLK (section Setup and hold below).

### Limits of outputs and clock pins

Every output has a `max_capacitance`. It is the last load of the delay table (0.12 pF), unless the output's swing falls under the cell's swing row at a lighter load of the index, and then it is the heaviest load at which the swing still holds. The swing is taken from the settled values before and after every edge that the characteriser measures, over every input transition and arc, at each load. In the runs of commit cc2f9a4 the least swing at 0.12 pF was 260.7 mV (erdal_or2_1's Y_N at slow), and it moved by less than 0.1 mV between 5 and 120 fF, so every output has 0.12 pF at both corners.

CLK and CLK_N carry `min_pulse_width_high` and `min_pulse_width_low`, half the period of the latch's toggle rate. The characteriser runs the latch bench's divide-by-2 search itself, with the cell bench's code, on the extraction in build/extracted: 56.25 GHz at typ and 41.25 GHz at slow in the runs of commit cc2f9a4, so the widths are 8.889 ps and 12.121 ps, and `signoff sim signoff/erdal.toml latch` gives the same rates. signoff's arcs check does not simulate min_pulse_width, so tests/test_characterize.py clocks the divide-by-2 at the Liberty's width, which must pass, and 0.625 GHz faster, where the bisection failed, which must fail. In OpenSTA, `report_check_types -max_capacitance -min_pulse_width` flags every output loaded to 101 % of its limit and both phases of both clock pins at 99 % of the width, and reports nothing at 99 % of the loads and 101 % of the width (tests/test_tools.py, on tests/cases/erdal_outputs.v). VCS and VBB have no max_capacitance, because their rating is a count of bases, which `make levels` checks.

### Clock arcs

The clock arcs of erdal_latch_1 are timed on the opening edge of CLK, from CLK's 50 % level to the output's 50 % point, with the thresholds of every other arc. Each run opens a latch that has been closed, with D at its new value, since before the run began. The run starts from the operating point of the closed latch with the opposite value stored, and CLK reaches 50 % 150 ps plus one ramp into the run. That operating point comes from a start run of its own, which opens the latch on the stored value during the supply ramp, closes it at 5 ns and moves D at 6 ns. The outputs are held at the values that run leaves at 30 ns while ngspice finds the operating point, and are let go when the transient starts, because at slow the gmin stepping lost the stored value from node sets alone. A run whose output moves less than the gap between its stated levels fails.

The delay depends on how long the latch has been closed, not on how long D has been set. While the clock pair is off, the emitters of the data pair float and charge slowly, and the self-heating of npn13G2 (rth·cth of 4.9 ns for one device in the kit's model) moves the temperatures of the clock and hold pairs. These are scratch runs at typ, 12 ps and 45 fF, with D moved 300 ps before the edge (decks not kept):

| latch closed before the edge | CLK to Q fall (ps) | CLK to Q_N fall (ps) | CLK to Q fall without self-heating (ps) |
|---|---|---|---|
| 0.8 ns | 17.50 | 17.59 | 17.74 |
| 4.9 ns | 18.19 | 18.28 | 18.24 |
| 9.9 ns | 18.47 | 18.56 | 18.38 |
| 39.9 ns | 18.87 | 18.96 | 18.46 |
| operating point, as in the Liberty | 18.90 | 19.00 | 18.46 |

Moving D 39.8 ns ahead instead of 300 ps changed no figure by more than 0.01 ps. The operating point is the limit of a long hold and gives the slowest delay, which is what a setup path through the latch needs. Before commit bff6676 the arcs came from a run that opened the latch 600 ps after it closed for the CLK to Q fall and 245 ps after it closed for the CLK to Q_N fall. These read 17.34 and 17.12 ps, where a bench written apart from the project's, with D set long before the edge, read 18.29 and 18.30 ps. Against the table, the CLK to Q fall after 600 ps of closure was 1.56 ps faster at this point and 3.70 ps faster at 75 ps and 5 fF, and the CLK to Q_N fall after 245 ps of closure 1.88 and 4.01 ps faster (the committed typical Liberty before and after commit bff6676). The arc gets faster as the closure gets shorter over every run above. In a running clock the latch closes only half a period before each opening, 50 ps at 10 GHz, and no run of the project gives the arc there, so a hold check downstream of a clocked latch must allow for more than these figures. The change moved only the CLK and CLK_N arc tables of erdal_latch_1, by 1 to 72 % in delay (most at a 75 ps clock edge and light load) and −8 to +10 % in transition, and the specify delays of its model: CLK to Q 16.53 and 18.90 ps, CLK to Q_N 16.78 and 19.00 ps (rise, fall) at typ.

tests/test_characterize.py compares the four clock arcs at 12 ps and 45 fF, typ, with two copies of the extracted latch that close at 5 ns, move D at 5.1 ns and open 40 ns later. Each must agree within 5 %, which catches a swapped rise and fall, since the two lie 12 to 13 % apart. The test gave 18.872, 18.968, 16.514 and 16.771 ps (Q fall, Q_N fall, Q rise, Q_N rise) against 18.898, 18.996, 16.527 and 16.783 ps in the Liberty of commit bff6676.

### Setup and hold

Setup and hold of erdal_latch_1 are taken to the falling edge of CLK by bisection. Each search first proves its bracket, which widens by half of both ramps, and then halves it until the constraint is known to 1 ps. Every trial is judged on V(Q) − V(Q_N), which is what the next stage reads.

- Setup is the least lead of D over CLK at which the difference ends at the new value and crosses zero at most 10 % later after D's 50 % point than with D far ahead of both ramps (a 10 % push-out).
- Hold is the least lag at which the difference keeps its value and moves towards the late D by less than a quarter of its swing beyond what the closing edge alone does to it.

Both come as 2 × 2 tables over the CLK and D transitions at the ends of the index (design review, S3). We judge on the difference because Q alone misleads near the closing edge. Q's delay first shortens and then jumps, so a 1 % rule on Q put the setup about 1 ps from failure, and with a slow clock edge Q takes a small step that a tight rule reads as a failure (64.3 ps with D falling and a 75 ps clock edge, where the rule on the difference gives 4.917 ps). A push-out rule does not serve hold, because the output does not switch at the closing edge. A quarter of the swing leaves half of the held difference (149 mV at typ), with which a following pair still steers about 99.7 % of its tail. At half the swing the difference reaches zero just before the latch flips.

The tables are the `setup_falling` and `hold_falling` groups of erdal_latch_1's D and D_N pins in lib/erdal_typ.lib and lib/erdal_slow.lib, with index_1 the CLK transition and index_2 D's, at 5 and 75 ps. Each search ends at most 1 ps above the true point. tests/test_characterize.py runs the typical setup at 5 ps edges in ngspice again: the latch takes D at the table's value and misses the push-out 30 % short of it. In a scratch run of the same steps at commit c6a25f4 the push-out was 6.9 % (D rising) and 7.0 % (D falling) at the table's value, and 37.8 % and 18.2 % 30 % short of it. signoff's arcs check, which also works the cell at each setup and hold of the (5 ps, 5 ps) point and disturbs it 30 % short, passes all eight constraint items. Our own test covers only setup, so the hold entries with a slow clock edge are checked by no simulation outside the characteriser.

CLK_N rises where CLK falls, so each check against CLK's falling edge has a twin against CLK_N's rising edge (setup_rising and hold_rising) with the same tables, on D and on D_N, as the clock arcs have. OpenSTA then reports a setup and a hold edge from CLK_N to D and to D_N, which tests/test_tools.py reads with `report_edges`. The model carries `$setup` and `$hold` against `posedge CLK_N` with the limits of those against `negedge CLK`. signoff's arcs check passes all 16 of the new items, with the figures of those against CLK.

Q and Q_N are the latch's storage nodes, so a heavy load on them lengthens the setup. In a scratch run of the search at 120 fF with the code of commit b764d2f, setup at 5 ps edges came to 28.8 ps (D rising) and 27.5 ps (D falling) at typ, against 6.1 ps at 5 fF. Liberty's constraint tables have no load axis, and signoff's arcs check takes setup and hold at the lightest load, so the tables hold the 5 fF figures. A block that loads Q heavily must allow for this.

The Verilog model of each logic cell has its function and one specify path for every arc of the typical Liberty. Each delay is the table's value at 12 ps input transition and 45 fF load, a grid point near the standard load of three inputs and 20 fF of wire. `$setup` and `$hold` carry the greatest entry of the rise and fall tables. An output is X while a pair that it depends on is not complementary (both high, both low, X or Z). erdal_latch_1 stores X while it is open with its data pair not complementary, and while its clock pair is not complementary unless the data equals the stored state. A driver's two outputs switch at their own delays, so a clock pair passes through both high or both low at every edge. With erdal_buf_1 clocking the latch in `iverilog -gspecify`, both clock inputs were high for 5.7 ps at the closing edge in the models of commit 9c8e5be (Y_N rose after 5.68 ps and Y fell after 11.41 ps), and a first model that stored X on any such pair lost its state at every closing edge. tests/test_verilog.py simulates that pair of models. The edge paths name their data without a polarity, as in `(posedge CLK => (Q : D))`, because Yosys reads no `-:`.

Each model's specify block holds its delays, rise and fall of the output, as verilog/CELL.v is written from the typical Liberty.

erdal_bias_1 has a model too, so that a block with its bias cell simulates without a stub. VCC and VEE are its inputs, and VCS and VBB its outputs, which are left undriven. VCS and VBB carry analog bias levels that no model reads, so a simulation sees z on them and never a logic value, as on the other cells' VCS and VBB pins in our testbenches. The model has no function and no specify block, and signoff's logic and arcs checks still take the bias bench in its place. tests/test_verilog.py simulates erdal_demo with its bias cell in Icarus on the committed models.

Every model passes `verilator --lint-only -Wno-SPECIFYIGN` at Verilator's default warnings. Verilator does not model specify blocks, so SPECIFYIGN is switched off on the command line and nowhere else. The latch's storage is marked as intended with `/* verilator lint_off LATCH */` and `lint_on` around its `always @*` block, which Icarus and Yosys read as plain comments. tests/test_tools.py lints every committed model with Verilator 5.046, and `make check-tools` requires verilator.

The L outputs of erdal_buf_1 fall through their follower's pull-down resistor alone, so the fall is the slower edge. tests/test_characterize.py checks one transition slope of each output level against a hand calculation: ln(4) R per farad for the 300 Ω load node of erdal_or2_1 on both edges, and 0.6 of the swing over the follower current for the falling L output of erdal_buf_1.

### Energy

The rise and fall energy of an input pin is the energy that the cell's own VCC source delivers over an edge of that pin beyond the cell's static power. It is measured at the fastest edge (5 ps) with 5 fF on each output. The window opens 2 ps before the input ramp starts and is 600 ps long, the time from one measured edge to the next. The static power is read in the same run, at the window's start for the time before the input's 50 % point and at the window's end after it, so a rise and a fall add up to what a whole cycle draws beyond the static power of its two states, and a supply that only steps from one static power to the other at the 50 % point gives no energy, whatever the two powers are. Charge delivered by the input sources is not counted, and erdal_bias_1 has a source of its own.

A combinational input rises and falls once in its run. In the run for CLK, erdal_latch_1 opens twice onto a D that differs from Q and closes after each opening. This run gives the energy and pin capacitance of CLK alone, at its first load; the clock arcs come from runs of their own (section Clock arcs). The CLK rise is the mean of the two openings, and the CLK fall is the closing after the second opening. The first fall of CLK only closes the latch before D is set up, and the closing between the openings is followed by D's fall 300 ps later, so neither gives a figure. The characteriser refuses a window that holds an edge of another input or that runs past the end of the run.

An ECL stage draws a nearly constant current, so an edge's energy is small beside the static power (erdal_latch_1 draws about 1980 fJ in one window at typ), and it can be negative. A negative entry means that the cell's VCC delivered less charge over the edge than it does at rest, because the drivers of its inputs supplied part of it, or because a capacitor that the edge charged from VCC discharges elsewhere. When erdal_latch_1 opens, the tail current moves to the D pair, and the charge that the pair's junctions take up comes from the source on D or D_N. Over the first opening's window in the typical run of commit 467afb9, VCC delivered 1.39 fC less than at rest and D delivered 1.46 fC. The closing edge gives the charge back to the D source. In a block, the followers that drive D and CLK take this charge from their own VCC.

erdal_dbuf_1's A edges are charge moved at the edge. When A rises at typ, node B rises by 126 mV and Q_D's emitter by 159 mV, so C_B and C_D take about 42 fC, which Q_S and Q_D draw from VCC (about 139 fJ, against 126.1 fJ in the Liberty). When A falls, the capacitors discharge into R_S2 and R_D in place of VCC, so the fall is negative and rise plus fall is 9.3 fJ. The fall, −115.7 fJ at typ up to commit a2e6b7c, lies close to the 0.78 mW between the cell's two static powers times 148 ps, which made the window suspect, but the static step alone gives no energy. The 300 ps window of that commit was still too short for this cell: at its end the supply was about 3 µW below its static power after an A fall, and doubling the window moved the fall by −1.11 fJ. Since commit 9a8d09a the window is 600 ps. A longer one takes in more of the self-heating drift (a time constant near 10 ns): erdal_or2_1's A rise at typ reads 1.131 fJ over 600 ps, 0.830 fJ over 1.2 ns and −0.28 fJ over 2.4 ns (scratch runs, not kept), and the CLK figures still rise by 0.3 to 0.8 fJ for each doubling. The energies are the `rise_power` and `fall_power` groups of each input in the Liberty; commit cada1e9 changed only those.

tests/test_energy.py runs every energy edge of the four logic cells at both corners again, in a run that ends with that edge, and holds each figure within 1 fJ of its figure over 1.2 ns. The largest gap is erdal_latch_1's CLK fall at slow (5.559 against 6.340 fJ). It compares erdal_dbuf_1's A edges with five copies of the extracted buffer in one transient, each with its own erdal_bias_1 and VCC source, started from the characteriser's node sets, where each quiet copy in the state after an edge switched 900 ps earlier: 125.582 and −116.909 fJ at typ and 110.362 and −103.702 fJ at slow, within 1 fJ of the Liberty of commit cada1e9. The comparison of erdal_latch_1's CLK edges with seven copies of the latch stays an expected failure: on the rc extraction its run prints the temperature-limit NaN before its gmin stepping starts.

signoff's arcs check compares each pin's rise plus fall energy with its own run within a factor of 1.35, but it passes figures far apart when both are small: erdal_latch_1's D at typ was −0.031 fJ here and +0.4835 fJ in its run (`signoff run signoff/erdal.toml --only liberty,arcs,rebuilt -j 3 -v` at commit 6940518), and it does not simulate the A energy of erdal_buf_1 or erdal_dbuf_1 ("no allowed input sequence shows them"). signoff's help says its figure is taken from the supplies, less leakage and the load's C·V², and ours is taken from the cell's VCC alone. signoff's check therefore does not bound these figures, and tests/test_energy.py stands in for it.

### Time

The figures below come from `make liberty verilog` at commit 5d69a44, on this machine with 8 cores and one worker per core. The ngspice time of a cell is the sum over its runs, each on one thread.

| cell | ngspice time at typ | of which constraint searches | ngspice time at slow | of which constraint searches |
|---|---|---|---|---|
| erdal_bias_1 | none | | none | |
| erdal_buf_1 | 17 s | | 24 s | |
| erdal_or2_1 | 28 s | | 45 s | |
| erdal_latch_1 | 175 s | 132 s | 248 s | 185 s |
| all four | 221 s | | 316 s | |

Both corners took 77 s of wall time on 8 workers (32 s at typ, 45 s at slow), and the Verilog about a second. The same characterisation held to two cores with `taskset -c 0,1` and two workers, run with the code of commit 3605fa8, which gives the same Liberty, took 306 s (114 s at typ, 192 s at slow). That is 0.53 s of wall time for each second of ngspice time.

For the eleven cells on two cores (design review, R14) we estimate about 17 minutes, against the 18 to 25 minutes that the plan's section Budgets allows for characterisation. This is a scaling of the figures above, not a run. It assumes erdal_dbuf_1 and erdal_efdrv_1 take what erdal_buf_1 takes (41 s over both corners), erdal_xor2_1 twice erdal_or2_1 (146 s) because each input has two side states, erdal_dff_1 the latch's constraint searches and clock arcs (380 s), erdal_nordff_1 two such sets of searches for A and B (700 s), and erdal_div2_1 its clock arcs alone (60 s). That is about 1,900 s of ngspice time, or 1,000 s on two cores.

## The routed block

erdal_demo shows that the cells place, route and time in OpenROAD. It is structural Verilog (`blocks/erdal_demo/erdal_demo.v`). The clock buffer erdal_buf_1 takes the differential clock, two erdal_latch_1 on opposite phases form a master-slave register, erdal_or2_1 gives the OR of the two phases, erdal_dbuf_1 drives the register's output as a clock, and one erdal_bias_1 feeds VCS and VBB. The rails are not connected in the netlist, because the supply grid joins them.

| port | direction | level | carries |
|---|---|---|---|
| ck, ck_n | input | U | the clock, into the buffer |
| d, d_n | input | U | data, into the master latch |
| q, q_n | output | U | the slave latch |
| y, y_n | output | U | master OR slave |
| ck_out, ck_out_n | output | L | the Darlington clock driver |

`make block` runs `blocks/flow.tcl` in OpenROAD and then `blocks/merge_gds.py` in KLayout, and `make timing` runs `blocks/timing.tcl` in OpenSTA. The flow lays three rows of 238 sites (114.24 µm, seven strap pitches), alternately R0 and MX, so that neighbouring rows share their VCC or VEE rail. The rows are created directly, because `initialize_floorplan` snaps the core to whole row heights from the die's origin. Tracks of all five metals run at 0.48 µm in x and 0.42 µm in y, Metal2 and Metal4 on the cells' pin tracks. An erdal_fill_4 is fixed at the left end of every row (the bias column). Then the pins are placed on the left and right edges on Metal3, the cells are placed at a density of 0.75, the gaps are filled with the four fillers, and check_placement runs. It runs before the grid, because after it the check takes the bias straps over the column fillers as blocked layers, though the fillers hold no Metal2.

The grid is built by `blocks/grid.tcl` from the values of `erdal/tile.py`, which `python -m erdal.tile --tcl` writes for it:

- VCS and VBB are special nets with special instance terminals, so that the router never wires them and the DEF lists them under SPECIALNETS alone. Each has one Metal2 strap, 0.26 µm wide, through the bias column on the filler's tracks 1 and 2, with a Via1 on its rail in every row (design review, V5).
- VCC and VEE get pdngen's followpins on the rails and one Metal4 strap, 2.0 µm wide, for each position of the tile's pitch, VCC a quarter of a pitch and VEE three quarters from the core's edge. The straps end in block pins at the die's top and bottom edges.
- A strap moves along the site grid, nearest first and by at most eight sites, to where every via stack keeps 0.24 µm (the tech LEF's Metal2 space beside wide metal) from every cell's Metal2. In erdal_demo one VCC strap moved from 57.84 to 58.80 µm, off erdal_dbuf_1's Metal2 over its VCC rail.
- pdngen's via arrays hold 12 cuts (3 × 4) at each level, and the flow fails where an array holds fewer than the tile's 9.

Signals are routed on Metal3 to Metal5, and the pins are reached by a Via2 from above. In a first run with Metal2 as a routing layer, the detailed router laid a Metal2 wire 0.235 µm beside erdal_dbuf_1's 0.7 µm wide inner Metal2 over a run of 7.8 µm. The kit's deck refuses this (M2.e, 0.24 µm), and so does the tech LEF's spacing table. The wire stayed where it was when the LEF's Metal2 obstructions were cut whole along the routing direction, and with DESIGNRULEWIDTH 0.39 or SPACING 0.24 on them. These were trials on scratch copies of the flow and the LEF writer, which are not kept. No resizer or buffer insertion runs. `blocks/merge_gds.py` reads the routed DEF with KLayout's LEF/DEF reader and the platform's layer map, takes every cell from its own GDS in build/gds, and fails where a cell would come from its LEF abstract. The flow extracts parasitics with the platform's `IHP_rcx_patterns.rules` for OpenSTA.

| figure | value |
|---|---|
| die | 123.84 × 61.32 µm |
| core | 114.24 × 52.92 µm, three rows |
| instances | 6 cells and 39 fillers, three of them the bias column |
| utilisation | 67.8 % (4098.1 µm² of cells) |
| signal wire | 875 µm: 646 µm on Metal3, 228 µm on Metal4, 53 vias |
| router violations | none |
| flow time on one core | placement 0.01 s, grid 0.02 s, global route 0.10 s, pin access 3.76 s, detailed route 5.39 s |
| pin access | 3.76 s for 13 unique instance patterns, 0.63 s for each of the 6 cells with signal pins |

The figures are from `make block` at commit 9973b8c on this machine, which has 8 cores. In the trial of the design review (U6), with VCS and VBB routed as signal nets, pin access took 28.8 s for one erdal_buf_1. In the whole `signoff run signoff/erdal.toml` of `make signoff` at commit 61936a5, signoff's routed check passed: every row cell, fillers included, is in the block's GDS as now drawn, KLayout's deck finds no violation, and LVS matches 69 devices.

OpenSTA times the routed netlist (OpenROAD's `write_verilog` without the fillers) with the block's SPEF, at typ and slow, each in a session of its own, with `blocks/erdal_demo/erdal_demo.sdc`. That file gives the differential clock as two clocks (section Using Erdal in OpenROAD and OpenSTA), at a period of 0.2 ns, a 12 ps input transition, 20 ps of input and output delay, and 45 fF on every output. The SPEF holds the rc rules' nominal wiring at both corners. The script fails when a signal pin of a cell has neither a finite slack nor a clock, and when a slack is negative.

| corner | worst setup slack (ns) | worst hold slack (ns) | setup checks | hold checks |
|---|---|---|---|---|
| typ | 0.0000 | 0.0097 | 14 | 14 |
| slow | 0.0000 | 0.0120 | 14 | 14 |

The setup slack of zero is the master latch borrowing time from its open phase (20.5 ps at typ). The figures are from `make timing` at commit 9973b8c. tests/test_block.py runs the same script on a netlist with slave's Q_N left open, which must name it as untimed, and on a period of 0.02 ns, which must fail.

## Own checks of cells and blocks

### Pin access

`make pins` (`python -m erdal.pin_access`) reads each row cell's LEF and GDS. Every signal pin must be centred on a Metal2 track. A Metal2 wire of the minimum width on that track must reach the pin from the top or the bottom edge while keeping the tech LEF's Metal2 space from all other drawn Metal2: 0.21 µm, or 0.24 µm beside shapes wider than 0.39 µm over more than 1 µm of run. Each true pin's complement must sit on the next track. Metal2 that touches the pin is the pin's own and never blocks it. The LEF must match the layout: its signal pins are the labelled pin shapes and its Metal2 is the drawn Metal2, so a stale LEF fails. A cell that the library lists without signal pins, such as a filler, passes.

| cell | pin (track, edges that reach it) |
|---|---|
| erdal_buf_1 | A_N (29, bottom), A (30, bottom), Y (31, both), Y_N (32, both) |
| erdal_or2_1 | Y (13, top), Y_N (14, top), A (27, bottom), B (28, bottom) |
| erdal_latch_1 | Q_N (27, top), Q (28, top), D (41, bottom), D_N (42, bottom), CLK (69, bottom), CLK_N (70, bottom) |
| erdal_dbuf_1 | A (39, bottom), Y (69, both), Y_N (70, bottom) |

The planted fault pin_off_track moves erdal_buf_1's A a quarter of a track, and the check prints `erdal_buf_1 A: FAIL, x 14.760 um is off the pin tracks`. The table is from `make pins` at commit 9973b8c.

### Wide-line space

`make wide-space` (`python -m erdal.wide_space`) checks the kit's rule M1.e. Metal1 must stand 0.22 µm from any part of Metal1 wider than 0.3 µm wherever the two run side by side for more than 1 µm. The three values are read from the kit's rule file, the one that the kit's run_drc.py reads, and a missing or garbled value fails the check. The separation runs on merged Metal1 without shielding. The kit's deck runs it with shielding, and then reports no pair of two wide lines, which is why signoff's drc, abutment and routed checks pass such a pair.

The check takes each row cell alone, every ordered pair of row cells side by side in both flips (R0 and MY) with the row mirrored above and below onto the shared rails, and the routed block erdal_demo. A pair fails only on a place that neither cell has alone, so that a fault inside a cell is printed once. A missing layout, top cell, Metal1 or prBoundary fails the check. Each place is the centre of the facing edges.

In erdal_buf_1, R_L1's riser stands exactly 0.22 µm left of the riser from R_SPLIT to the tail. In erdal_bias_1, R_HALF's riser stands 0.24 µm right of R_SPLIT's head and 0.22 µm left of R_HALF's VCC strap. The planted fault wide_space_riser centres R_L1's riser on its head again, 0.195 µm from the tail riser over 3.94 µm, and the check prints `erdal_buf_1: FAIL, 1 of 'Min. space beside a line wider than 0.3 um, over a run of more than 1 um, is 0.22 um' at (20.503, 11.470)`. `make wide-space` at commit ef65309 passed every cell, all 324 junctions of the nine row cells and erdal_demo in 4.4 s on one core.

### Levels

`make levels` (`python -m erdal.block_levels`) reads each block netlist in structural Verilog and prints every net with its driver, level and loads. Every net must have exactly one driver, an Erdal output or a block input port. Every load must be of the driver's level, and an input port takes the level of what it feeds, so a port that feeds both levels fails. No pin of a kit standard cell may share a net with an Erdal pin. Each output may drive at most three inputs (`cells.FAN_OUT`, the standard load of `benches/loads.sp`), and a block output port counts as one of them. Rail pins are not connected in a block, and open inputs fail. VBB and VCS bases are counted from each cell's schematic netlist and must stay within 16 and 40 for each erdal_bias_1 of the block, wherever they sit along the rails (section erdal_bias_1). The bias cell's own bases are not counted, because the unloaded copy of its bench holds them too. A netlist that the reader does not follow fails: a statement it cannot read, a positional connection, an unknown cell or pin, or an undeclared net.

In erdal_demo the output q is at its rating of three (slave's Q drives phases.B, clock_driver.A and the port), and the block uses 3 VBB and 4 VCS bases of its one bias cell (`make levels` at commit 9973b8c). The planted fault demo_level_mix feeds the clock buffer's L output into the OR's U input A, and the check must fail it.

### Rail current

`make rails` (`python -m erdal.rails`) reads the routed DEF. It builds the VCC and VEE rails as Metal1 resistors along x, in pieces of at most 0.48 µm, and the Metal4 straps as resistors along y. Each via stack is three levels of the cut resistance over the cut count, and the block pins at the strap ends are ideal. ngspice solves the network. Each cell draws its highest VCC current over the twelve headroom points, taken from the runs of `erdal.wires`, evenly along its width, and the same current returns through VEE. Every rail and strap piece is held to the tech LEF's DC limit for its width, every via array to its cuts times 0.4 mA, and the drop from the block pins to any rail point to 10 mV.

| cell | highest VCC current | at | at slow, 3.135 V and 125 °C |
|---|---|---|---|
| erdal_bias_1 | 2.736 mA | typ, 3.465 V, 125 °C | 2.091 mA |
| erdal_buf_1 | 2.487 mA | typ, 3.465 V, 125 °C | 1.934 mA |
| erdal_dbuf_1 | 2.718 mA | typ, 3.465 V, 125 °C | 2.089 mA |
| erdal_latch_1 | 1.185 mA | typ, 3.465 V, 125 °C | 0.885 mA |
| erdal_or2_1 | 1.182 mA | typ, 3.465 V, 125 °C | 0.886 mA |

| worst | place | value | share of the limit |
|---|---|---|---|
| rail piece | VCC rail at y 21.84 µm, x 74.16 to 74.63 µm | 1.303 mA | 78 % of 1.68 mA |
| strap piece | VCC strap at x 25.20 µm, y 57.12 to 61.32 µm | 1.084 mA | 27 % of 4 mA |
| via array | VEE Via1 array at (17.04, 39.48) µm, 12 cuts | 0.115 mA a cut | 29 % of 0.4 mA |
| drop | VEE rail at y 39.48 µm, x 25.43 µm | 8.225 mV | 82 % of 10 mV |

Each net carries 11.492 mA. The figures are from `make rails` at commit 9973b8c. tests/test_rails.py compares the current into a strap from one side, the current up a stack and the drop midway between straps with the hand figures of `erdal/tile.py` within 2 %, at the pitch of 16.32 µm, which passes, and at 17.28 µm, which fails on the rail current at 103 %.

The drop from the pins is mostly the via stacks, at 20 Ω a cut in the tech LEF. At the tile's design load of 0.10 mA per µm of row on both rows, the 12-cut stacks alone drop about 16 mV, so the whole drop comes to 18.7 mV, while `tile.grid_faults` counts only the 0.54 mV along the rail between straps. erdal_demo passes because its cells draw less than that on average. A test of the tile's design load stays in tests/test_rails.py as an expected failure until the grid is sized for its stacks.

## Using Erdal in OpenROAD and OpenSTA

Erdal's views are read like those of any cell library: the kit's tech LEF and stdcell LEF, then lef/erdal_site.lef and the cell LEFs, then lib/erdal_typ.lib (or erdal_slow.lib), then the kit's stdcell Liberty, and the netlist last. OpenROAD and OpenSTA take their units from the first Liberty read. Erdal's and the kit's both use 1 ns, 1 pF and 1 pW, so their order does not change the units. With either one first, `report_units` gives 1ns and 1pF, and the platform's signal wire capacitance of 1.73072E-04 pF/µm (setRC.tcl) reaches OpenROAD's estimator as 1.7307e-10 F/m. A copy of Erdal's Liberty in ps and fF read first gave 1.7307e-13 F/m, 1000 times too small. These figures are from OpenROAD 26Q2 in tests/test_tools.py at commit b34af76, which reads Erdal's Liberty first.

Erdal blocks are written as structural Verilog. Yosys reads the models, with and without `-lib`, and reads the Liberty with `read_liberty`, but `abc -liberty` cannot map a design onto Erdal. Yosys 0.69 stops in its abc pass with "ABC failed with status B" on Erdal's Liberty, and the review of step 5 found yosys-abc crashing in its &nf mapper on the two-output cells. tests/test_tools.py lists this as an expected failure.

A differential clock is given as two clocks, one on each port of the pair, the complement half a period later:

```
create_clock -name clk -period 0.1 [get_ports clk]
create_clock -name clk_n -period 0.1 -waveform {0.05 0.1} [get_ports clk_n]
```

With a clock on the true port alone, OpenSTA times nothing through the buffer's A_N. With both, every pin of every pair lies on a timed path, and each check is reported in both clocks' path groups. `check_setup` then warns that the latch's CLK and CLK_N each see two clocks, which is expected. OpenSTA 3.1.0 gave these slacks on the test netlist (tests/cases/erdal_pairs.v, a buffer clocking a latch fed by an OR gate) at typ, at commit b34af76:

| endpoint | setup slack (ns) | hold slack (ns) |
|---|---|---|
| latch/D | 0.0000, time borrowed through the open latch | 0.0599 |
| latch/D_N | 0.0339 | 0.0596 |
| output q | 0.0705 | 0.0192 |

The columns of `report_power` mean the following for these cells:

| column | meaning for Erdal |
|---|---|
| leakage | static supply current times VCC, nearly all of an ECL cell's power |
| internal | energy of an input edge beyond the static current (section Energy), counted only with activity |
| switching | C·V²·f at the 3.3 V rail, which means nothing for a 0.3 V swing drawn from a constant tail |

OpenSTA also counts VCS and VBB as switching nets. To read Erdal's power, set every activity to zero (`set_power_activity -global -activity 0` and `set_power_activity -input -activity 0`, after the clocks are defined) and read the leakage column. With only a virtual clock (`create_clock -name clk -period 0.1`, on no port) the leakage column is then the total. A clock on a port keeps its own activity, because set_power_activity refuses clock ports (OpenSTA's warning 310), so the nets that it reaches still switch by a full 3.3 V twice a period. On tests/cases/erdal_pairs.v at 10 GHz that is 1.733 mW on the clock buffer's row, 0.5 · 15.9 fF · (3.3 V)² · 20 GHz for the latch's CLK and CLK_N, which tests/test_tools.py holds to the hand figure. Read the leakage column there, or report power in a session whose clock is virtual. Each erdal_bias_1 has a row of its own, and a block's power is the sum of all rows. For one erdal_buf_1 beside its erdal_bias_1, OpenSTA reported 7.298929 mW for the buffer and 7.779935 mW for the bias cell. An ngspice operating point of the extracted buffer at typ draws 2.211769 mA from VCC, which is 7.298838 mW at 3.3 V, and tests/test_tools.py holds the two within 1 %. OpenSTA reads `cell_leakage_power` and not the state-dependent groups, which differ from it by 0.001 %. At OpenSTA's default activity the bias row shows 0.2229 mW of switching power, a 3.3 V swing on the 40.9 fF of the VCS and VBB nets at 0.1 transitions per cycle of a 10 GHz clock, which is to be ignored. These figures are from sta 3.1.0 at commit b34af76.

## CI times

`make test` times each of its stages and `.ci/run` adds the install and the whole run. These are from two `.ci/run` on a clean clone, with an empty HOME: one of commit 74bdb2f on this machine's 8 cores, and one of commit 6934c16 held to two cores with `taskset -c 0,1` (the plan's 2-core budget of 60 minutes). The two commits differ only in tests, notes and one shared test helper. Five `signoff sim` runs, not held to any core, shared the machine with the 2-core run for its first minute, so its figures are on the high side.

| stage | 8 cores | 2 cores |
|---|---|---|
| install (venv and PyPI packages) | 10 s | 10 s |
| `make all`: netlists, layouts, LEF, extraction, Liberty at two corners, Verilog and the headroom deck, four cells | 62 s | 179 s |
| `make unit` | 37 s | 38 s |
| `make signoff`, the whole `signoff run` | 93 s | 208 s |
| whole `.ci/run` | 202 s | 436 s |

With wire resistance and the inner-wire check (clean-clone `.ci/run` of commit 949b21c on 8 cores), `make all` took 54 s, `make unit` 59 s, `make wires` 45 s and `make signoff` 93 s, and the whole run 259 s, against 153 s for commit 22e4b7c. Of the 106 s more, `make wires` is 45 s and the unit tests 33 s, among them 7 s for tests/test_wires.py. We have not timed this commit on two cores.

Step 5 added erdal_dbuf_1 and its benches. The clean-clone `.ci/run` of commit e72f4f0 on 8 cores, with nothing else running, took 971 s: install 16 s, `make all` 166 s, `make unit` 295 s (1015 passed, 10 expected failures), `make wires` 145 s and `make signoff` 349 s. In that sign-off, spec took 178 s, faults 168 s, arcs 124 s and logic 104 s. The characteriser's runs for the five cells took 55 s at typ and 76 s at slow on 8 workers in the `make all` of the same code in the working tree, with erdal_latch_1's constraint searches (242 and 386 s of ngspice time) the longest and erdal_dbuf_1 46 and 59 s. The new tests of the Darlington study and the dbuf bench simulate extracted cells again, and tests/test_darlington.py alone took 118 s in a run of it at commit 1204f3b. `signoff sim signoff/erdal.toml buf dbuf darlington -j 1`, held to two other cores with taskset while the 2-core run below used cores 0 and 1, took 355 s for the three benches at both corners.

The same commit held to two cores with `taskset -c 0,1` (clean clone, empty HOME) took 1407 s, inside the plan's 60 minutes: install 17 s, `make all` 441 s, `make unit` 237 s, `make wires` 154 s and `make signoff` 558 s, in which spec took 333 s, arcs 246 s, faults 224 s and logic 130 s. The bench run above shared the machine, on other cores, for the first 6 minutes.

Step 6 added the four fillers, the routed block erdal_demo and the checks of pin access, levels, rail current and the block's timing, which run as the stage `make checks` beside `make wires`. The clean-clone `.ci/run` of commit f0ba9fe, held to two cores with `taskset -c 0,1` and with an empty HOME, passed in 1875 s: install 19 s, `make all` 526 s (the block's flow and streaming included), `make unit` 312 s (1235 passed, 11 expected failures), `make checks` 256 s and `make signoff` 762 s, in which spec took 463 s, arcs 343 s, faults 295 s and logic 102 s. Four builds of other work, each a `make all` with characterisation held to the other six cores, shared the machine for most of the run, and the characteriser ran eight workers on the two cores. Its ngspice time was 174.6 s of wall time at typ against 54.9 s on eight quiet cores in `make signoff` at commit 61936a5, so the figures are on the high side. In the same run the block's flow took 3.55 s for pin access and 5.41 s for detailed routing.

The repairs of the review of step 5 spread the unit tests over every core (pytest-xdist, one worker for each core of the affinity mask) and the inner-wire check's meshes over worker processes, and take every pool's worker count from the cores the process may run on. To compare, clean clones of commit f0ba9fe (before) and commit a2e6b7c (after) ran `.ci/run` at the same time with an empty HOME, held to cores 0 and 1 and to cores 2 and 3, while other work used the remaining cores:

| stage | before (f0ba9fe) | after (a2e6b7c) |
|---|---|---|
| install | 17 s | 18 s |
| `make all` | 539 s | 540 s |
| `make unit` | 281 s (1235 passed, 11 expected failures) | 191 s (1287 passed, 9 expected failures) |
| `make checks` | 239 s | 73 s |
| `make signoff` | 742 s | 748 s |
| whole `.ci/run` | 1818 s | 1571 s |

The after run has more tests (the tail, clock-arc and wire cases) and more characterisation runs (the clock arcs open a latch of their own), and still saves 247 s. Both miss the 20 minutes that the review of step 5 expected for the five cells on two cores. In the sign-off, spec took 472 s, arcs 438 s and faults 275 s in the after run, and the characteriser 208 s at typ and 283 s at slow. These runs shared the machine, so their times are on the high side.

The repair of rule M1.e added `make wide-space` to `make checks` and the fault wide_space_riser to signoff's faults check. The clean-clone `.ci/run` of commit ef65309, held to cores 0 and 1 with an empty home folder and with nothing else running on those cores, passed in 2011 s: install 22 s, `make all` 612 s, `make unit` 711 s (1472 passed, 9 expected failures), `make checks` 72 s and `make signoff` 594 s, in which faults took 248 s. The clean-clone run of commit 2514ebe, held to two cores in the same way three days earlier, took 1072 s with `make all` 270 s and `make unit` 322 s. The new check and its tests account for seconds of the 939 s between the two, and the rest was not traced.

signoff runs its checks side by side, and these are the wall times it gave for the slower checks (8 cores, then 2 cores): arcs 29 s and 120 s, spec 47 s and 129 s, faults 44 s and 78 s, logic 20 s and 55 s, abutment 14 s and 63 s, drc 9 s and 28 s. The unit tests grew from 14 s at commit 48d2ad2 to 37 s, mostly from the tests that simulate extracted cells a second time (the levels at the thresholds, the tail currents, the setup and the clock energy).

The benches alone, each run with `signoff sim signoff/erdal.toml BENCH -j 1` at commit 6934c16, all five at once beside the 2-core run above, at both corners and every point of their rows:

| bench | runs | time |
|---|---|---|
| bias | 4 (typ, slow, and each at −40 °C) | 7 s |
| buf | 2 | 59 s |
| or2 | 2 | 61 s |
| latch | 2 | 61 s |
| headroom | 12 | 25 s |

Most of a cell bench's time goes to its toggle search: in the clean-clone run of commit 48d2ad2 it took 8 to 18 transients for each input and corner, one for each grid rate up to the first failure and three for the bisection.

signoff's abutment check places every pair of row cells in every flip in one array and runs the kit's deck once (design review, R14). In the clean-clone runs of step 2 (commits 62b6444 and 95e755b) it took 24 s with the four cells, and in the clean-clone run of commit 74bdb2f 14 s. To compare with the two cells of step 1, we ran `signoff run --only abutment` three times on each set in step 2, alternating, on the same machine with nothing else running: 14 to 15 s for two cells (a checkout of commit 66c0dfd) and 22 to 25 s for four. Held to two cores with `taskset -c 0,1`, two runs each gave 21 to 25 s and 26 to 27 s.
