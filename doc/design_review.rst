Design review
=============

The design is the plan (Erdal architecture) at step 2 (section Order of work), with erdal_bias_1, erdal_buf_1, erdal_or2_1 and erdal_latch_1 drawn. erdal_bias_1 drives the VCS and VBB rails for every cell, erdal_buf_1 is the ECL buffer on which the other gates are modelled, and erdal_or2_1 and erdal_latch_1 are also the cells of the standard loads. The review found fourteen cases, R1 to R14 below, in which the plan as written would fail. Each is fixed in the design and names the check that must show the fix. The tail-source budgets, the U and L levels through the divide-by-4, the Darlington pins and functions, the clock-swap fault and the flow's pin and bias names were found sound. A second reading adds four rules for later steps (S1 to S4).

The cases were worked with small ngspice decks at schematic level on the kit's models, without extraction. The figures quoted for erdal_bias_1 and erdal_buf_1 come from the sizing runs of step 1, with ngspice on the xschem netlists and erdal_bias_1 driving erdal_buf_1. None of these decks is kept. Figures from extracted netlists come from the benches and the characteriser of steps 3 and 4 (library notes, sections Headroom bench, Bias bench, Cell benches and Characterisation). Step 5 drew erdal_dbuf_1 and ran the Darlington study, and rows R1 to R5 and R9 name their runs (library notes, sections erdal_dbuf_1, erdal_dbuf_1 bench and Headroom bench, and the Darlington study notes). The routed block and the other cells follow in later steps, and a spec row, cell or fault whose run does not exist yet is listed on signoff/pending until the step named for it.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 8 29 33 25

   * - ID
     - Severity
     - Failing case
     - Fix in the design
     - Covered by
   * - R1
     - high
     - Q_S in erdal_dbuf_1 is overstressed while A is low. Node C then sits at VCC and node A one Vbe under VBB, so Q_S carries (VCC − VBB) + Vbe + V_RS1. The reviewers got 1.68 V at 3.3 V and 27 °C, and 1.78 V at 3.465 V and −40 °C. Our first headroom budget had dropped the 0.15 V from VCC to VBB.
     - A cascode Q_C is inserted between node C and the collector of Q_S, with its base tied to VBB, and it takes roughly half of the voltage. The reviewers' trial kept Q_S and Q_C at 0.80 to 0.96 V over four corner points.
     - dbuf_vce_max and dbuf_vce_min, from the headroom bench at 12 points. In the whole ``signoff run signoff/erdal.toml -j 8`` at commit 8d27c12 both are met at all 12 points, Q_S and Q_C included: at most 1.250 V (slow, 3.465 V, −40 °C) and at least 0.427 V (Q1, typ, 3.465 V, 125 °C) (library notes, section Headroom bench).
   * - R2
     - high
     - Q_S barely switches, because node B tracks node A within some 2 ps. Its current peaked at only 3 to 8 µA (typ) and 27 to 37 µA (slow), where the locked floor is 0.2 mA.
     - Node B gets a capacitor C_B of roughly 100 fF to VEE, V_RS1 is set near 0.75 V, and the R1 cascode stays. In the trial the peak became 0.47 mA (typ), 0.53 mA (slow) and 0.39 mA (3.465 V, −40 °C).
     - dbuf_qs_peak at typ and slow, from the dbuf bench on the labelled nets (library notes, section erdal_dbuf_1 bench). In the same run it reads 0.279 mA at typ and 0.345 mA at slow. The final sizing sets V_RS1 lower than the trial's 0.75 V, so that the tail and the swing hold at slow, and the burst is smaller in the cold: the study gives 0.063 mA at typ and −40 °C, and 0.041 and 0.073 mA at slow and 3.135 V at −40 and 27 °C, which no row judges (Darlington study notes).
   * - R3
     - high
     - Cutting the base of Q_S leaves it open-based at about 1.65 V, where it breaks down. The cut device drew 46 µA at typ, where the intact one drew 2.7 µA, so the fault increased the current it should have removed.
     - Behind the cascode a cut Q_S sees only 1.2 to 1.3 V, and the trial found no current from it. The fault gets two entries, one that lvs must catch and one that spec:dbuf_qs_peak must catch. Under a layout fault signoff allows a bench to probe only nets labelled in the top level of the cell, so the peak is computed from node A, node B and node C.
     - [[fault]] qs_base_cut_lvs and qs_base_cut_spec (patch tests/faults/qs_base_cut.patch). In the same run signoff's faults check caught both: lvs found Q_S's base on a net of its own, and dbuf_qs_peak fell to 0.014 mA at typ and 0.0099 mA at slow. erdal_dbuf_1 labels node A, node B, node C and Y_U, so that the bench still runs under the cut.
   * - R4
     - medium
     - With R_D alone the current of Q_D moves by just ΔV_A / R_D, some 10 %. Into 0.3 pF the Y_N fall went from 97.6 ps to 87.2 ps, while Y on its plain follower gained nothing, and the slower edge was only 4.6 % faster. The study's planned middle circuit (Q_S added to the conventional gate) cannot be built, since the transistor tail would confine the Q_S current to the same 1 mA.
     - A speed-up capacitor C_D is placed across R_D. The study now compares only two circuits and gives rise and fall for each output separately. Its headline gain is measured on Y_N.
     - The stretch rows darlington.delay_gain_pct and drive_gain_pct of the study bench, and the per-edge figures published with the study. In the same run delay_gain_pct is 36.3 % at typ and 37.7 % at slow, and drive_gain_pct 22.1 % and 25.1 %, both over their 20 %. C_D is 190 fF. Y, on its plain follower, is 7 % to 12 % slower than the conventional gate's (Darlington study notes).
   * - R5
     - medium
     - No capacitor of the kit fits the tile. cmim is made between Metal5 and TopMetal1, well above Metal1 and Metal2, and an ideal capacitor would not pass LVS.
     - C_B and C_D are built from sg13_hv_nmos devices connected as thick-oxide MOS capacitors, wired on Metal1 and Metal2.
     - drc and lvs of erdal_dbuf_1 in signoff, which pass in the same run. netgen merges the extracted fingers of each capacitor into one device, and the extracted netlist keeps the twelve fingers.
   * - R6
     - high
     - A 300 Ω output driving the standard load (three like inputs plus 20 fF) has a time constant of about 11 ps. At 30 GHz it makes 63 % of the swing at typ and 56 % at slow, and no toggle row could pass. L outputs on 0.3 mA followers made 51 % and needed 18 ps to fall, before extraction.
     - Toggle rates are measured into a light load, one like input with no added wire. Followers are biased at about 0.6 mA, which gave a 9.3 ps fall and 89 % of swing at 30 GHz. Each datasheet figure states its load.
     - All \*_toggle and \*_delay spec rows, from the benches buf, or2 and latch of step 4 (library notes, section Cell benches), which take delay at the standard load and toggle rate at the light load. In the whole ``signoff run signoff/erdal.toml -j 8`` at commit 9c8e5be, as in the ``.ci/run`` of commit 48d2ad2, erdal_buf_1 and erdal_latch_1 meet both rows at typ and slow. erdal_or2_1 meets its delay row and misses its toggle row with 29.4 GHz at typ and 21.3 GHz at slow, which stays on signoff/pending. The datasheet comes in step 7.
   * - R7
     - medium
     - Two bias structures break the headroom rule. A replica of half a load directly over a tail source gives that source 2.4 to 2.7 V, and a VCS follower with its collector on VCC sees 1.6 to 2.1 V. Start-up from a supply ramp was not tested by any bench in the plan.
     - The fix is in the schematic of erdal_bias_1, which is being drawn in this step. A collector resistor R_C2 sits above the VCS follower. VBB is taken from a whole replica stage made of the half load R_HALF, the pair transistor Q3 with its base on VCC, R_SPLIT, and the tail Q4 over R_E. At schematic level, every transistor in both cells kept its Vce within 0.46 to 1.30 V at 3.135 V and 3.465 V, at −40, 27 and 125 °C, with the input in either state. When VCC was ramped in 1 ns at −40 °C, the tail current came to within 0.12 % of its DC value by 20 ns.
     - bias_vce_max, bias_vce_min and bias_startup, and the swing rows buf_swing_pvt, or2_swing_pvt and latch_swing_pvt. The bias bench meets bias_startup at both corners, from a start-up solve that begins at the hand-calculated loop voltages and with a floor at half the hand tail (library notes, section Bias bench). In the whole ``signoff run signoff/erdal.toml -j 8`` at commit 9c8e5be, the headroom bench met bias_vce_max (at most 1.322 V, slow, 3.135 V, −40 °C) and bias_vce_min (at least 0.635 V, typ, 3.465 V, 125 °C) at all 12 points. The bench prints every logic cell's swing in every static state at every point and refuses a run only for an output on the wrong side of its complement. The swing rows miss at 3.135 V and −40 °C at both corners (least 239.9 mV), and for erdal_or2_1 and erdal_latch_1 also at typ, 3.465 V and 125 °C (up to 354.6 mV), because the tail follows VCC − 2 Vbe. They stay on signoff/pending with these values until a bias whose tail does not follow VCC − 2 Vbe is designed (library notes, section Headroom bench).
   * - R8
     - medium
     - With an rsil reference the tail cannot track the loads. rsil rises by roughly 1.49 times at slow, the rppd loads by 1.12 times, and the tail falls to 0.64 to 0.67 mA with 217 to 226 mV of swing, below both floors. An rppd reference with a single Vbe term still gives just 0.83 mA at slow, a 3.5 % margin.
     - The reference is a string of rppd resistors. Its current tracks VCC − 2 Vbe, where the plan (section Bias) says VCC − Vbe, because the VCS follower puts a second Vbe in the path. This helps at slow, where it keeps the tail higher. At schematic level we got 1.000 mA and 290.8 mV of swing at typ, and 0.889 mA and 281.2 mV at slow. The plan, section Bias, states why rsil is not used.
     - The \*_tail and \*_swing rows at slow, from the benches buf, or2 and latch of step 4. In the whole ``signoff run signoff/erdal.toml -j 8`` at commit 9c8e5be the tails at slow are 0.885 mA (erdal_buf_1), 0.831 mA (erdal_or2_1) and 0.878 mA (erdal_latch_1), and the least swings 279.5, 255.8 and 282.1 mV, each inside its row (library notes, section Cell benches).
   * - R9
     - low
     - The resistor tail of the Darlington buffer depends on its input. At typ it is 1.000 mA for A low and 1.063 mA for A high, so a gate sized on either state fails study_tail_ratio (0.95 to 1.05) in the other.
     - Both the ratio and the centring of R_S1 + R_S2 use the average of the two states. The two gates' tails at slow are compared before layout starts.
     - study_tail_ratio, from the study bench, with each gate's switch current the sum of both load currents. In the same run it is 1.043 at typ and 1.035 at slow. The first sizing, centred on the mean, left the A-low tail at 0.78 mA at slow, under dbuf_tail, and the final one leaves 0.7 % of the ratio's range at typ (library notes, section erdal_dbuf_1).
   * - R10
     - medium
     - The fault can escape in three ways. If "a tail resistor" of erdal_buf_1 is read as R_split, halving it brings the tail only to 0.98 mA. A bench computing the tail as V(R_E) over the drawn R_E still shows 1.06 mA with R_E halved. And an R_E at the 0.5 µm minimum width has no legal half.
     - The fault patch names R_E, the emitter resistor under the tail transistor. erdal_buf_1 draws R_E at twice the 1.0 µm minimum width we require (library notes, section erdal_buf_1). At schematic level an R_E of 1 µm cut the tail to 0.53 mA and the swing to 154 mV. Benches derive the tail from the load drop or the supply current. Current and swing get one fault entry each.
     - [[fault]] tail_half_width_current and tail_half_width_swing of signoff/erdal.toml (patch tests/faults/tail_half_width.patch). In signoff's faults check of the whole ``signoff run signoff/erdal.toml -j 8`` at commit 9c8e5be, buf_tail caught the fault with 0.476 mA and buf_swing with 149.5 mV, both at slow. The benches take the tail current from the load drop over the load resistance at the run's corner, never from R_E (library notes, section Cell benches).
   * - R11
     - medium
     - Abutment is the only connection of VCS and VBB between cells. Any gap in a placed row splits the rails, and the cells beyond it have no tail current.
     - The fillers erdal_fill_1, _2, _4 and _8 carry VCC, VEE, VCS and VBB, and the block treats VCS and VBB as a single net each. erdal_bias_1 and erdal_buf_1 run both rails across their full width on Metal1. Each erdal_bias_1 is rated for a number of VBB reference bases and VCS tail bases (library notes, section erdal_bias_1). At slow and at the rated load, schematic simulation showed a 10.6 mV shift of VBB and a 1.42 % shift of the tail, inside the 15 mV and 5 % limits. The block places one bias cell per group of cells within that rating.
     - The rating: the rows bias_vbb_load and bias_tail_load of the bias bench, met with the rated load lumped at the bias cell's pins, in the whole ``signoff run signoff/erdal.toml`` of ``make signoff`` at commit 6dcf9cc with a VBB shift of 9.954 mV and a tail change of 1.42 % at slow (library notes, sections erdal_bias_1 and Bias bench). The split rails: signoff's routed check of erdal_demo, whose LVS fails on a split net. In the whole ``signoff run signoff/erdal.toml`` of ``make signoff`` at commit 61936a5 it passed, with 69 devices matched over three rows, VCS and VBB joined along each row by the cells and the fillers erdal_fill_1, _2, _4 and _8, and from row to row by a Metal2 strap each through a column of fillers (library notes, sections Fillers and The routed block).
   * - R12
     - medium
     - Sizing the rails for drop alone overloads them. The tech LEF limits Metal1 to 1 mA/µm DC. For a 10 mV drop, a 2 µm rail between two rows of 4 mA cells can be strapped 140 µm apart, but then the rail carries 4.2 mA into each strap, about twice the 2 mA it may carry.
     - Rail width, strap pitch and Via1 count are set by current and by drop, with closer straps under drivers. erdal/tile.py holds the values and the block script will use them. The figures for the densest cell so far, erdal_bias_1, are in the library notes, section Power grid.
     - Our rail-current check on the routed block (``make rails``) and tests/test_rails.py. At commit 9973b8c erdal_demo's worst rail piece carries 78 % of its limit, its worst via array 29 % and its worst drop from the block pins is 8.2 mV of the 10 mV allowed. The tests fail a strap pitch just past the rail limit and a via array one cut short. At the tile's design load the drop from the pins, with the via stacks, is 18.7 mV, which ``tile.grid_faults`` does not count, and that test stays as an expected failure (library notes, section Rail current).
   * - R13
     - medium
     - The routed block has to contain every row cell, yet the first stage of CI built it at a point when the sequential and remaining cells had not been built.
     - CI now generates netlist, layout and LEF for all cells before anything else, and characterisation and checks follow stage by stage. Cells join the routed block as they are added.
     - .ci/run from a clean clone. The clean-clone ``.ci/run`` of commit f0ba9fe on two cores builds every cell's and filler's netlist, layout and LEF first, then their extraction and Liberty, then erdal_demo with the five cells of the library, and passed in 1875 s (library notes, section CI times).
   * - R14
     - medium
     - The estimate had no time for the roughly 2,000 setup and hold runs, and with them it comes to 62 minutes. It also assumed the abutment check would run the deck for up to 484 junctions separately, at about 15 s each.
     - Searches halve a proven bracket until the constraint is known to 1 ps (seven to nine steps, because the bracket widens with slow edges), and transients are limited to a 0.5 ps time step. The abutment half of the finding does not hold, because a later trial found that the check builds one array of all junctions and runs the deck on it once (12 s for a trial cell). S3 and S4 below change the setup and hold tables and the toggle search, and the runs they add are not yet in the estimate.
     - CI times as measured, in each step's closing note and in the library notes (sections Characterisation and CI times), which also give the characterisation time of the four cells on 2 cores and the estimate for eleven.

Second review
-------------

A second reading of the plan, without any simulation, found four more cases. Each rule below belongs to the step named in its status, which must carry it.

.. list-table::
   :header-rows: 1
   :widths: 5 32 38 25

   * - ID
     - Case
     - Rule for the later step
     - Status
   * - S1
     - No spec row links the tail current of a cell to the bias cell. A bench on ideal VCS and VBB sources would pass even if erdal_bias_1 set every tail wrong.
     - Benches and characterisation take VCS and VBB from the extracted erdal_bias_1, or from its simulated values at the same corner, supply, temperature and rated load. An ideal source is not used for either rail.
     - The characteriser runs every cell beside the extracted erdal_bias_1 at the same corner, and so do signoff's logic and arcs checks (the fixture of signoff/erdal.toml), the bias bench, the benches buf, or2 and latch (benches/loads.sp and erdal/benches/cell.py), and the headroom bench. No bench has a source on VCS or VBB.
   * - S2
     - About 6 mA DC flows in each of P and N of erdal_term50 (0.30 V over 50 Ω). At 1 mA/µm and 0.4 mA per cut, one Metal2 track and one Via1 cut carry a small fraction of that.
     - The P and N pins are drawn wide with several Via1 cuts (at the tech LEF's DC limits, at least 6 µm of Metal1, or 3 µm of Metal2 at 2 mA/µm, and 15 cuts per pin), and their nets are routed with a wide rule sized for 6 mA. The rail-current check includes P and N besides the supply rails.
     - Not built yet. Step 10 (erdal_term50) draws the pins. The rail-current check of step 6 must take in P and N, at the latest when erdal_term50 is added.
   * - S3
     - Setup and hold from a single characterisation point can be about 9 ps optimistic for slower data edges.
     - Setup and hold are characterised as tables over data transition and clock transition, covering at least both ends of the delay index. This replaces the single-point tables of the plan, section Budgets.
     - Built in step 3: erdal_latch_1 has 2 × 2 setup and hold tables over CLK and D transition at both ends of the index (5 and 75 ps), at typ and slow. tests/test_characterize.py checks their shape.
   * - S4
     - When the toggle limit is found by bisection, a band of wrong division below the limit can be missed. The divider sweep in the plan (section Supply and signal levels) already had a dip in swing near 80 to 90 GHz.
     - The clock frequency is stepped up on a fixed grid until the first failure, and bisection then runs between that point and the last pass. Passing requires a minimum swing in addition to correct division.
     - The toggle search of the benches buf, or2 and latch (step 4) steps a 5 GHz grid to the first failure and then bisects three steps. A pass needs 80 % of the static swing, and the latch's divide-by-2 must give one output crossing per clock period (library notes, section Cell benches). tests/test_cell_bench.py holds a failing band below the top, which stops the search. The characteriser measures no toggle rate. Step 8 (erdal_dff_1 and erdal_div2_1) must carry the rule.

Review of steps 2 to 4
----------------------

A reading of the code of steps 2 to 4 at commit aa24702, a bench written apart from the project's, and the views read in OpenSTA, Yosys, OpenROAD and Icarus Verilog found the cases below. The plan's own table of this review (T1 to T6) gives the rule for each; this table gives what was changed and the run or test that covers it. The tests named as failing on aa24702 were run against that commit's code in scratch worktrees, with only moved names adapted. The Liberty and Verilog faults that the tools found (complement pins without arcs, models that ignore the complement, specify paths that Yosys cannot read, inout bias pins that ABC refuses, and units other than the kit's) are not part of this table and stay open on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - Item
     - Failing case
     - Change
     - Covered by
   * - 1
     - The headroom rows left the pending list while the swing of the headroom runs was held to the window only at each corner's own point, which the runs reach once in twelve (T1).
     - The lock is copied in. It adds a swing row over supply and temperature (``CELL_swing_pvt``) for each logic cell, with its locked pending row.
     - ``signoff lock`` and the lock check of the whole ``signoff run signoff/erdal.toml -j 8`` at commit 9c8e5be.
   * - 2
     - The headroom post refused a run for a swing outside the window, and the hand check of erdal_buf_1's Q4 used the same window.
     - The post prints ``CELL_swing_mv`` for every output and static state at every point and refuses only an output less than 125 mV on its side. Q4's Vce must rise by the output swing of the same run within 5 mV of its own.
     - tests/test_headroom.py, of whose 148 cases 31 fail on aa24702 (a swing just outside the row is printed, the side margin, the Q4 tolerances). The twelve runs of the whole sign-off at 9c8e5be pass the post.
   * - 3
     - The swing misses at 3.135 V and −40 °C (239.9 mV) and at typ, 3.465 V and 125 °C (354.6 mV).
     - buf_swing_pvt, or2_swing_pvt and latch_swing_pvt stay on signoff/pending with their measured values. The cause is the tail following VCC − 2 Vbe, and a bias that does not is later design work.
     - The spec check of the whole sign-off at 9c8e5be (library notes, section Headroom bench).
   * - 4
     - R7 and the library notes said that the swing was judged only at each corner's own point.
     - R7 above and the library notes, section Headroom bench, say what the bench does now.
     - This document and the library notes at the commit that carries them.
   * - 5
     - The start-up ratio divided the ramp's tail by an operating point that also started from 0 V, so a loop stuck at 2 nA gave 1.0 (T2).
     - The operating point starts from node sets at the loop voltages of a hand calculation from the drawn resistors, and a tail under half the hand tail fails the run.
     - tests/test_bias_bench.py::test_a_stuck_start_fails (a case file with 2 nA tails), which passed the old code with a ratio of 1.0, and the floor cases either side of it.
   * - 6
     - The swing cross-check took its tail from the load drop, which is the swing itself.
     - The tail comes from a second run with a 0 V source in the tail transistor's collector, times the replica's resistance.
     - tests/test_cell_bench.py::test_swing_against_tail_times_load. It passes on aa24702's code, because the bench did not change. With the replica at half width in a scratch copy the new test failed (286 against 592 mV) and the old one passed. The [[fault]] replica_double plants a doubled load resistance in a copy of the bench, and signoff's faults check finds the test failing there.
   * - 7
     - The pick of the lowest toggle rate over inputs had no test with unequal rates in both orders.
     - A test with stub runs, A slower than B and the reverse.
     - tests/test_cell_bench.py::test_the_gate_rate_is_that_of_its_slower_input. It passes on aa24702's code, whose pick was right. The [[fault]] toggle_faster_input plants a pick of the faster input in a copy, and signoff's faults check finds the test failing there.
   * - 8
     - Tests re-judged the specification with copied limits.
     - The copies are gone. The figures are held to the case data, hand calculations (the hand tail, the supply current from the hand tail and R_BLEED, the load drop) and second solves (current sinks for the rated load, the tail source's current), and numbers come from their one home. The L-output slope takes its swing and follower current from an operating point.
     - tests/test_headroom.py, tests/test_bias_bench.py (test_the_tail_against_the_hand_tail, test_supply_current_against_a_hand_calculation, test_load_figures_against_current_sinks), tests/test_cell_bench.py and tests/test_characterize.py::test_l_output_transition_against_a_hand_calculation.
   * - 9
     - The benches voided a run on "singular matrix" or "failed", and the characteriser accepted the same lines. OPTIONS, RAMP, pwl and BIAS had several homes, and four subcircuit scanners sat beside netlist.read.
     - One output check in erdal/ngspice.py for benches and characteriser, with a completed gmin stepping as the characteriser's one named exception. One home each for the options, the ramps, the PWL formatter and BIAS. One subcircuit reader in erdal/netlist.py for schematic and extracted netlists.
     - tests/test_ngspice.py, 23 of whose cases aa24702's code accepted (among them a real run that prints "singular matrix"), and tests/test_netlist.py. The characteriser run of commit 07b9189 had no void run and wrote the same Liberty.
   * - 10
     - Setup was judged on Q alone with a 1 % rule: 4.85 ps where the cell needs more, and 64.3 ps from a 0.1 ps step with a slow clock edge (T3).
     - Setup and hold are judged on V(Q) − V(Q_N): setup by a 10 % push-out of the delay to its zero crossing, hold by an excursion of less than a quarter of its swing. The typical setup at 5 ps edges is 6.1 ps for both data edges, and ``$setup`` fell from 69.3 to 15.4 ps.
     - tests/test_characterize.py: test_setup_with_d_rising_is_judged_on_the_difference, test_setup_with_d_falling_passes_a_step_of_q_alone and test_hold_is_judged_on_the_difference, which fail on aa24702's rule, and test_setup_of_the_liberty_in_ngspice, which fails against aa24702's Liberty. signoff's arcs check passes all eight constraint items at 9c8e5be.
   * - 11
     - erdal_latch_1's CLK rise was −5.1 fJ, where C·V² of the pin is about 0.7 fJ.
     - The rise is real: when the latch opens, the D pair's charge comes from the D driver and VCC delivers less than at rest. The CLK fall was wrong, taken from a set-up edge and a closing edge in windows cut short, and went from 1.527 to 3.171 fJ at typ. Only listed edges are measured, each in a whole window, and a window with another edge in it fails.
     - tests/test_energy.py, 8 of whose 15 tests fail on aa24702, among them test_clock_energy_against_a_second_simulation (−4.730 and 3.693 fJ against −5.067 and 3.171 fJ in the Liberty). The library notes, section Energy, say what a negative entry means.
   * - 12
     - The level groups wrote the drive levels of the inputs as vil and vih, so no output met an input of its own level (T6).
     - vil and vih are recognition thresholds, the vol and voh of an output of the same level.
     - tests/test_levels.py::test_every_output_level_meets_the_inputs_of_its_kind, which fails on aa24702's Liberty at both corners. Its run of every cell with inputs at vil and vih lists three misses of 3 to 10 mV (library notes, section Characterisation).
   * - 13
     - The pending rows of the four drawn cells said "not drawn and signed off yet", and erdal:routed named div4_nor.
     - Each row names what still holds its cell back, and erdal:routed names erdal_demo.
     - signoff/pending, and ``signoff lock`` at the commit that carries it.
   * - 14
     - Figures in this document, the library notes and the README named no run.
     - Each now names the command and commit that made it, and the figures of the benches, the headroom table and the faults were printed again by the whole sign-off at 9c8e5be.
     - This document, the library notes and the README.

Two weaknesses were found on the way and mended. Tests that compared times and capacitances in seconds and farads with pytest.approx inherited its default absolute tolerance of 1e-12, so they passed by up to a whole picosecond or picofarad. They now compare at their own scale. The old energy tests of tests/test_characterize.py compared joules in the same way, could not fail, and are replaced by tests/test_energy.py.

Review of step 5
----------------

A reading of the code since aa24702, a bench written apart from the project's on the rc extraction, and a block designer's trial of the views found the cases below (the plan's review table U1 to U7). Each row names the test that fails on commit 69e90bc, or on f0ba9fe where the code changed in between, and passes now. The rows V1 to V5 below are the repairs of the views; the sixth of them, one simulation package for the characteriser, the benches and the inner-wire check, is not done yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - Item
     - Failing case
     - Change
     - Covered by
   * - U1
     - The inner-wire check counted 0.05 µm mesh squares for a wire's width: a 0.16 µm Metal1 wire at 106 % of its limit, 0.02 µm off the mesh, read 0.20 µm and 85 % and passed. Only the point of highest VCC current was meshed, and nothing tested its pick.
     - A cross-section's width is that of the drawn polygons across it. Every headroom point is meshed, in one DC sweep a cell. The meshes run on every core.
     - tests/test_wires.py: Metal1 wires of 0.16 and 0.26 µm on and 0.02 µm off the mesh, 1 % past and 1 % inside their limits, of which half give the wrong verdict through the old code, and two points that load the wires differently in both orders, which fail on f0ba9fe. ``make wires`` at commit 9f993ba: erdal_dbuf_1's worst Via1 cut is 0.263 mA (66 %) at typ, 3.465 V and −40 °C, a point the old check did not mesh (library notes, section Current in inner wires).
   * - U2
     - The swing_pvt rows said "single-ended swing" while the bench prints the differential output voltage of each pair in each state, and erdal_dbuf_1's offset between Y and Y_N hid behind its single-ended figure.
     - The lock words the rows as the differential output voltage. The pending reasons name the measured cause of each miss.
     - ``signoff lock``, and the rows of signoff/pending restated from ``signoff sim signoff/erdal.toml headroom`` at commit 8d78c7d: erdal_dbuf_1 at typ, 3.465 V and 125 °C reads +373.6 mV with A high, where Q_S stands at 0.261 mA on node C, and −188.6 mV with A low, where A is only 94 mV under VBB and Q1 keeps 0.114 mA of the tail.
   * - U3
     - The tail follows VCC − 2 Vbe, so the swing runs from 241 to 367 mV, and VBB sat 206 mV under VCC at typ, 3.465 V and 125 °C, with no row on it.
     - The headroom bench prints VCC − VBB at every sample of erdal_bias_1 (``bias_vbb_drop_mv``) for the new locked row bias_vbb_pvt. The bias circuit itself is redesigned in the next steps.
     - tests/test_headroom.py (VCC − VBB at each bias sample, a run without one and a raw file without VBB), which fail on f0ba9fe. In the headroom run of commit 8d78c7d VCC − VBB runs from 141.9 to 206.1 mV, over 175 mV at 3.465 V at every temperature, and 17 to 20 % over half of erdal_buf_1's swing at every point. bias_vbb_pvt stays on signoff/pending with these figures (library notes, section Headroom bench).
   * - U4
     - The tails of erdal_or2_1 (1.051 mA at typ) and erdal_latch_1 exceeded their own supply currents, because the load drop reached the port across the extracted wire.
     - Each load's drop is taken across the resistor's own nodes, over a replica with the resistor's own parameters, and the Darlington study reads its loads through the same function. A first try had read 5 % low because the bench then kept the larger drop alone.
     - tests/test_cell_bench.py: in every state of buf, or2, latch and dbuf at typ the tail is no greater than the supply current and within 2 % of the tail source's collector current (R_S2's current in erdal_dbuf_1); 8 of these cases fail on f0ba9fe. The two or2 cross-checks listed as expected failures pass. In ``signoff sim`` at commit c1e72c0 only the tail figures moved, erdal_or2_1's to 0.995 to 0.998 mA at typ, and the faults tail_half_width_current and tail_half_width_swing are still caught.
   * - U4a
     - erdal_latch_1's CLK to Q and CLK to Q_N falls at 12 ps and 45 fF were 5.5 and 6.9 % under a bench with D set long before the clock edge.
     - The clock arcs opened the latch 245 and 600 ps after it closed, while the delay keeps growing for tens of nanoseconds after closing (a floating emitter node and self-heating). They now open a latch closed since its operating point, with D set. Only the CLK and CLK_N arc tables of erdal_latch_1 moved.
     - tests/test_characterize.py::test_clock_arcs_against_a_latch_closed_long_before, two latches that open 40 ns after closing: within 0.15 % of the Liberty of commit bff6676, where the Liberty of f0ba9fe was 8.1 and 9.8 % short on the two falls (library notes, section Clock arcs).
   * - U6
     - VCS and VBB were routed as signal nets, and their full-width pins made pin access take 28.8 s for one buffer; buffer_ports put CMOS buffers on ECL ports.
     - VCS and VBB are special nets joined by straps of their own, no resizer runs, and OpenSTA times the routed block at typ and slow.
     - tests/test_block.py on the routed DEF and ``make timing``; pin access took 3.76 s for the six cells of erdal_demo (library notes, section The routed block).
   * - U7
     - The clean-clone .ci/run of e72f4f0 took 1407 s on two cores with five cells, with the unit tests on one core and the inner-wire check taking its cells one after another.
     - The unit tests run on pytest-xdist with one worker for each core of the affinity mask, the inner-wire meshes and runs on worker processes, and every pool takes its worker count from that mask.
     - Two clean-clone ``.ci/run`` held to two cores each, side by side on a shared machine: 1818 s for commit f0ba9fe and 1571 s for commit a2e6b7c, of which ``make unit`` 281 and 191 s and ``make checks`` 239 and 73 s. The 20 minutes that the review expected are not met: ``make all`` (540 s) and the sign-off (748 s) were not shortened (library notes, section CI times).
   * - V1 (U5)
     - erdal_dbuf_1's A fall had −115.7 fJ of internal energy at typ, close to its 0.78 mW static difference between the two input states times a 148 ps window.
     - The figure is charge moved at the edge: C_B and C_D take about 42 fC from VCC when A rises and discharge elsewhere when it falls, and a static step alone gives no energy. The 300 ps window was still too short for this cell (−1.11 fJ on doubling), so it is 600 ps, and erdal_latch_1's CLK fall comes from a closing of its own.
     - tests/test_energy.py: a static step in both orders gives zero, a doubled window moves no figure by more than 1 fJ (fails on a2e6b7c for erdal_dbuf_1 and the CLK fall), and erdal_dbuf_1's A edges against five quiet copies within 1 fJ at typ and slow. Commit cada1e9 moved only energies (library notes, section Energy).
   * - V2
     - OpenSTA showed setup and hold of erdal_latch_1 against CLK only.
     - Every check against CLK's falling edge has a twin against CLK_N's rising edge with the same tables, in the Liberty and the model.
     - tests/test_tools.py::test_opensta_checks_d_against_both_clock_pins, which fails on a2e6b7c; signoff's arcs check passes the 16 new items.
   * - V3
     - The Liberty had no max_capacitance on any output and no min_pulse_width on CLK and CLK_N.
     - Every output has max_capacitance at the heaviest load of the index at which its least swing still meets the swing row (0.12 pF for all, with 260.7 mV the least, erdal_or2_1's Y_N at slow), and CLK and CLK_N have half the period of the latch's toggle rate, which the characteriser measures with the bench's divide-by-2 (8.889 ps at typ, 12.121 ps at slow).
     - tests/test_tools.py: OpenSTA reports a load at 101 % and a clock at 99 % of the limits and passes 99 % and 101 %; tests/test_characterize.py clocks the divide-by-2 at the width and 0.625 GHz faster. Both fail on a2e6b7c.
   * - V4
     - erdal_bias_1 had no Verilog model, and `verilator --lint-only` failed the latch's model on LATCH and every model with a specify block on SPECIFYIGN.
     - A model of erdal_bias_1 from the Liberty, with VCS and VBB undriven; the latch's storage marked with lint_off LATCH, and SPECIFYIGN switched off on the command line alone.
     - tests/test_verilog.py simulates erdal_demo with its bias cell in Icarus; tests/test_tools.py lints every model in Verilator. Both fail on a2e6b7c.
   * - V5
     - The library notes restated Liberty figures that no longer held, said that zero activity made the leakage column the total, and gave a reason for abc's failure that no longer held.
     - The setup and hold table and the specify delays point at the Liberty and the models. The power paragraph says that a clock on a port keeps its switching, and the abc paragraph says what Yosys 0.69 prints today.
     - tests/test_tools.py::test_a_clock_on_a_port_keeps_its_switching_at_zero_activity, against 0.5 · C · V² · 2 f of the latch's clock pins (1.733 mW).
   * - W1
     - The notes gave bias and level figures of the capacitance-only extraction, a latch hold bound that ignored running clocks, and no placement for the bias rating.
     - Restated on the rc extraction, with conditions.
     - tests/test_levels.py names every miss.
   * - W2
     - Two Metal1 risers stood under the 0.22 µm of rule M1.e from other Metal1 over more than 1 µm: R_L1's in erdal_buf_1 0.195 µm from the tail riser, and R_HALF's in erdal_bias_1 0.2 µm from its VCC strap. The kit's deck runs M1.e with shielding and reports no pair of two wide lines, so signoff's drc, abutment and routed checks passed both cells and erdal_demo.
     - R_L1's riser stands 0.22 µm left of the tail riser, and R_HALF with its strap moved 0.02 µm right. The Liberty and models moved by the new extraction only.
     - ``make wide-space`` runs M1.e without shielding on every cell, abutted pair and erdal_demo, and fails on 2514ebe in both cells and at both of their places in erdal_demo; tests/test_wide_space.py and the planted fault wide_space_riser (library notes, section Wide-line space).
