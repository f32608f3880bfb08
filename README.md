# Erdal

Erdal is a library of SiGe ECL/CML row cells for IHP SG13G2. The cells run from one supply, VCC = 3.3 V ± 5 % against VEE = 0 V, and switch differential pairs of npn13G2 transistors with a 300 mV single-ended swing. Each cell has an xschem schematic, a layout generated with klayout.db on the kit's PCells, a LEF abstract, Liberty at the typ and slow corners from our own ngspice runs on the extracted cell, and a Verilog model whose delays come from the typical Liberty. The datasheet follows in a later step.

| cell | function | pins |
|---|---|---|
| erdal_bias_1 | drives the VCS and VBB rails | VCC VEE VCS VBB |
| erdal_buf_1 | ECL buffer, Y = A | A A_N (U level in), Y Y_N (L level out) |
| erdal_dbuf_1 | Darlington ECL buffer, Y = A, with a dynamic current source and an active pull-down on Y_N | A (U level in, against VBB), Y Y_N (L level out) |
| erdal_or2_1 | OR/NOR gate, Y = A \| B, Y_N = !(A \| B) | A B (U level in, each against VBB), Y Y_N (U level out) |
| erdal_latch_1 | D-latch, transparent while CLK is high | D D_N (U level in), CLK CLK_N (L level in), Q Q_N (U level out) |
| erdal_fill_1, _2, _4, _8 | filler of 1, 2, 4 or 8 sites: the four rails and substrate ties | none |

The tile, rails and levels, the routed block erdal_demo and the own checks are described in [doc/library.md](doc/library.md), the comparison of erdal_dbuf_1 with the conventional gate in [doc/darlington.md](doc/darlington.md), and the review of the design in [doc/design_review.rst](doc/design_review.rst).

## Commands

Build the library (netlists, layouts, LEF, extracted netlists, Liberty and Verilog under `build/`) and the routed block erdal_demo (`build/blocks`):

    make

Run every test and the sign-off:

    make test

`make test` builds the library and the routed block from source, runs the unit tests (`make unit`), runs the own checks (`make checks`: the inner-wire current `make wires`, the pin access `make pins`, the wide-line space of Metal1 `make wide-space`, the signal levels of the block netlists `make levels`, the rail current of the routed block `make rails` and its timing in OpenSTA `make timing`; library notes, sections Current in inner wires, The routed block and Own checks of cells and blocks), runs `signoff run signoff/erdal.toml` whole and prints `signoff/pending`. The sign-off runs our benches on signoff's extraction of the cells: the bias cell's rating and start-up, each logic cell's swing, currents, delay and toggle rate, erdal_dbuf_1's Q_S current and its comparison with the conventional gate, and the headroom rule and the swing in each static state over supply and temperature (library notes, sections Bias bench, Cell benches and Headroom bench, and the Darlington study notes), and it plants the faults of signoff/erdal.toml in copies of the project. It fails when signoff's last line is SIGNOFF FAIL or SIGNOFF ERROR. After a change to a schematic, a layout generator, the characteriser or a bench generator, `make update` copies the rebuilt netlists, LEF, Liberty, Verilog and bench decks over the committed ones. Characterisation spreads its ngspice runs over every core. The unit tests and the inner-wire check spread over the cores of their affinity mask as well. The clean-clone `.ci/run` of commit a2e6b7c held to two cores passed in 1571 s, on a machine shared with other builds (library notes, section CI times).

## Sign-off

`signoff` is the project's sign-off tool, and the project needs it on PATH. Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, the one list of figures, cells and checks not met or not built yet. No release is cut while that list holds a row. Stretch rows of the specification gate nothing, and signoff prints them as not measured until their bench exists.

signoff's drc, abutment and routed checks run the kit's KLayout deck, whose rule M1.e (0.22 µm beside Metal1 wider than 0.3 µm over a run of more than 1 µm) is a shielded separation. It reports no pair of two wide lines, as in erdal_buf_1 and erdal_bias_1 at commit 2514ebe, so `make wide-space` runs the same rule without shielding on every cell, abutted pair and the routed block (library notes, section Wide-line space).

The specification is locked: `signoff/erdal.limits.toml` and `signoff/pending` come from the shared lock, and `signoff lock` compares them.

## What the machine needs

- the IHP SG13G2 kit under `PDK_ROOT` (`$PDK_ROOT/ihp-sg13g2`)
- xschem, KLayout, ngspice, Magic, netgen, Icarus Verilog (iverilog, vvp) and Verilator on PATH
- OpenROAD, which places and routes the block erdal_demo, and OpenSTA (sta), which times it
- Yosys with yosys-abc on PATH, which the tests use with OpenSTA and OpenROAD to read the Liberty, LEF and Verilog as a block designer does
- the OpenROAD flow scripts' ihp-sg13g2 platform under `FLOW_HOME`, whose tech LEF, layer map and extraction rules the block flow reads, and whose wire RC the OpenROAD test reads
- signoff on PATH
- Python 3.11 with venv; the first `make` makes `.venv` and installs `requirements.txt` (klayout, pytest) from PyPI

`.ci/run` is the CI entry. It checks the tools and the kit with `make check-tools`, installs the Python packages, and runs the stages of `make test` one after another, printing the time of each.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | xschem schematics and symbols, and the netlists xschem writes from them |
| erdal/ | the Python package: tile, kit access, layout generators, LEF writer, characteriser (erdal/characterize), Liberty reader and Verilog writer, and the benches (erdal/benches) |
| benches/ | the headroom deck, written by its generator in erdal/benches, and the SPICE loads and divide-by-2 of the cell benches |
| blocks/ | the routed block erdal_demo: its structural Verilog, floorplan and constraints, and the OpenROAD, OpenSTA and KLayout scripts of the block flow |
| lef/ | LEF abstracts written from the generated layouts |
| lib/ | Liberty at typ and slow, written by the characteriser |
| verilog/ | Verilog models, written from the typical Liberty |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | library notes and the design review |
| tests/ | unit tests, with the inputs we wrote in tests/cases and the planted faults in tests/faults |
