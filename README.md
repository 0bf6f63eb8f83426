# iron-retain

iron-retain is a SKY130 cell library of positive-edge flip-flops that keep
their state through sleep, drawn as one-bit slices at 1.8 V for a burst-mode
sensor SoC. Three rival flip-flops share one slice frame and stack into the
same 4-bit register column. The library measures, on extracted layout, which
one costs the least energy over a burst of a few thousand cycles followed by a
sleep of seconds, with the kit's sky130_fd_sc_hd__dfxtp_1 run on the same
benches.

## 1. Cells

The cells below exist now. The rest of the first release is listed in
signoff/pending. Every cell is a column cell with LEF CLASS BLOCK, never a row
cell, and the 4-bit column is the macro that a block places.

| Cell | Function | Size (um) | State |
| --- | --- | --- | --- |
| ir_dffp_c2mos_1 | Static C2MOS master-slave flip-flop without sleep, the baseline | 18.40 x 2.72 | drawn, Liberty at tt and ss_hot, Verilog model; drawn and models checks pass |
| ir_col4_c2mos | 4-bit column of the baseline slice | 18.40 x 10.88 | drawn, Liberty at tt and ss_hot, Verilog model; drawn and models checks pass |
| ir_col4x2_c2mos | Two baseline columns side by side, the second mirrored, for the checks of the shared edge | 36.80 x 10.88 | drawn, Verilog model of two columns; drawn and logic checks pass |

The sleep-embedded slice ir_dffp_sleep_1 is not a cell yet. Its schematic is
cells/ir_dffp_sleep_1/ir_dffp_sleep_1.cdl, and its devices are placed in 40
columns by magic/ir_dffp_sleep_1.tcl, with the wiring drawn left of the tap
column only (Slice frame, section 6.4). On the schematic, the sleep order
bench (Sleep track order of ir_dffp_sleep_1, doc/sleep_order.rst, run of
2026-12-20T20:33Z) keeps both stored values at twelve corners with the order
below, and with each edge moved by 0.3 ns either way. All edges are 1 ns
ramps.

| Step | Tracks |
| --- | --- |
| Entry, t0 | SAVE rises and SAVEB falls, which closes the gate |
| Entry, t0 + 1 ns | SLEEP rises and SLEEPB falls |
| Entry, t0 + 2 ns | CLAMP rises |
| Wake, t1 | SLEEP falls, SLEEPB rises and CLAMP falls |
| Wake, t1 + 1.4 ns | SAVE falls and SAVEB rises, which reopens the gate |

The slice frame (rails, tracks, taps, wells, pins and the supply via column)
and the baseline's layout are given in Slice frame (doc/frame.rst). The
baseline's Liberty is described in Characterisation (doc/characterisation.rst),
and its datasheet figures beside sky130_fd_sc_hd__dfxtp_1 in Datasheet bench
(doc/datasheet_bench.rst). At tt on that bench its clock-to-Q is 257 ps against
328 ps for dfxtp_1, and its mean leakage is 0.66 nW against 0.015 nW, from the
run of 2026-12-20T19:44Z.

## 2. Set-up

Two commands set up a fresh machine. Run them from the repository's root.

| Command | What it does |
| --- | --- |
| `make all` | Draws every layout, builds every view from it (LEF, GDS and Verilog), characterises the slice and the column into Liberty at both corners, places and routes the block (`make block`), then runs the whole sign-off |
| `make test` | Runs the project's tests and prints `tests: N passed, N failed, N listed misses` |

CI runs `.ci/run`, which checks the tools, installs the Debian packages it
lacks, runs `make test`, draws every layout and builds the views,
characterises the cells (`make lib`), checks the column's data energy
(`make column-energy`) and the setup and hold tables between their entries
(`make constraint-points`), routes the block (`make block`), runs `signoff run
signoff/retention.toml` whole, prints signoff/pending and stage times, and
ends with a line `N passed, N failed`. `make lib JOBS=N` sets the number of
ngspice processes that run at once (2 by default).

## 3. Tools

The project needs the tools below. All of them are installed on the machine
except where noted.

| Tool | Use |
| --- | --- |
| `signoff` | The project's sign-off (`signoff help`) |
| Magic 8.3 | Layout, GDS and LEF writing, extraction |
| Netgen, KLayout | Used by signoff for LVS and DRC |
| OpenSTA (`sta`), Yosys | Used by signoff to read the Liberty files, and OpenSTA by the Liberty writer's tests |
| OpenROAD-flow-scripts under `$FLOW_HOME`, OpenROAD | Place and route of the block, platform sky130hd |
| ngspice 45 | Benches and characterisation, on the netlists of `signoff extract` |
| tclsh 8.6 with tcltest | Scripts and tests (Debian package tcl, installed by CI if missing) |
| Icarus Verilog (`iverilog`, `vvp`) | Test of the Verilog models (version 13 on the machine, Debian package iverilog installed by CI if missing) |
| GNU make | Build (Debian package make, installed by CI if missing) |
| sky130A under `$PDK_ROOT` | The process kit |

## 4. Sign-off

`signoff run signoff/retention.toml` judges the library. Its last line
decides. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item
that failed is listed in signoff/pending with its reason, and CI passes on it.
Any other verdict fails CI. signoff/retention.limits.toml is a locked copy of
the specification and is never edited here.

## 5. Routed block

The block acc8 is an 8-bit accumulator of a sensor sample whose state is held
in two ir_col4_c2mos columns, placed as fixed macros with a halo of 4 sites,
and whose logic is sky130_fd_sc_hd cells. `make block` runs the installed
OpenROAD-flow-scripts on cores 0 and 1 into build/block, with the column's
LEF, tt Liberty and GDS added to the platform's own. Each column has a met4
strap over its KAPWR track and straps for VPWR and VGND in its supply via
column, and KAPWR is joined to VDD. signoff judges the block through its
routed check, which runs DRC and LVS on the final GDS. The block and its
figures are described in Routed block (doc/block.rst).

## 6. Generated files

Generated files are committed with their generators.

| File | Generator | Command |
| --- | --- | --- |
| cells/CELL/CELL.mag | magic/CELL.tcl, shapes placed by hand in microns | `make update-mag` |
| lef/CELL.lef | magic/write_view.tcl from the fresh drawing | `make update-views` |
| lib/iron_retain__tt_027C_1v80.lib, lib/iron_retain__ss_125C_1v62.lib | char/char.tcl over ngspice | `make update-lib` |
| cells/CELL/CELL.v | char/specify.tcl, from the hand model char/models/CELL.v and the committed tt Liberty, for the slice and the column | `make update-lib` |
| doc/leakage_probe.csv, doc/leakage_probe.rst | benches/leakage_probe.tcl over ngspice | `make probe` |
| doc/datasheet_bench.csv, doc/datasheet_bench.rst | benches/datasheet.tcl over ngspice | `make datasheet` |
| doc/constraint_points.csv | benches/constraint_points.tcl over ngspice, against the committed libraries | `make constraint-points` |
| doc/sleep_order.rst, doc/sleep_order.csv, doc/write_low.csv | benches/sleep_order.tcl and benches/write_low.tcl over ngspice, on the netlist given by NETLIST | `make sleep-order` |

`make mag` draws every layout into build/mag, with a fixed timestamp, and
`make lef` writes fresh abstracts into build/lef. signoff reads the drawings
in build/mag, and its rebuilt check compares the committed .mag and LEF files
with them byte for byte. `make lib` writes fresh libraries into build/lib,
which the rebuilt check compares with lib/ within 1% or 0.5 ps, and `make
verilog` writes the models into build/verilog from the committed tt Liberty,
which must equal cells/CELL/CELL.v. `make update-mag`, `make update-views`
and `make update-lib` copy fresh files over the committed ones, and CI never
runs them.

### 6.1 Verilog models

A model captures D on the rising edge of CLK and drives Q through a path
delay from the committed tt Liberty. Every bit has its own notifier, and a
failed setup or hold check leaves that bit unknown (x) until its next clean
capture. The column's four bits share one path from CLK to the whole Q bus,
which carries the greatest rise and the greatest fall of the four bits.

`make test-models` compiles every committed model with its bench under
tests/cases/models in Icarus Verilog, with specify timing (`-gspecify`), with
the supply pins, and without timing. Icarus Verilog 13 parses timing checks
but does not run them, so each bench toggles the violated bit's notifier at
the clock edge as a simulator that runs the checks does. Neither Icarus
Verilog nor Verilator on the machine runs the checks themselves. Icarus also gives every bit of a vector
path the delay of bit 0's transition, so a column bit that falls while bit 0
holds or rises takes the rise delay. That case is kept in the tests as a
listed miss.

## 7. Layout of the repository

The folders hold the items below.

| Path | Contents |
| --- | --- |
| cells/CELL/ | Layout (.mag), hand-written schematic (.cdl) and Verilog model (.v) |
| magic/ | Drawing scripts, the batch scripts that write GDS and LEF, and the frame's keep-out check |
| benches/ | ngspice decks and their benches (leakage probe and hand sum, datasheet, column data energy, setup and hold between table entries, sleep order and write of S low) |
| char/ | Characteriser, table sessions, constraint search, deck templates, the benches' runner and result writers, Liberty writer and reader, specify writer, hand-written model functions (char/models) |
| block/ | The routed block: accumulator RTL, SDC, flow settings, column placement, tap, grid and grid repair scripts |
| lef/, lib/ | Committed LEF and Liberty views |
| doc/ | Frame, characterisation, design review and bench results |
| signoff/ | retention.toml, the locked limits file, pending |
| tests/ | tcltest files, their inputs (cases/), planted faults (faults/) and failing cases kept with their reasons (misses) |
| .ci/run | CI entry |

## 8. CI time

The stage times below were measured on 2 cores with `taskset -c 0,1 .ci/run`
on a clean clone of commit fa3c70b, with an empty HOME, started at
2026-12-21T03:12Z. The budget for the whole of CI is 60 minutes on 2 cores.
Of it, 15 minutes is the characterisation of every cell of the first release
at both corners, 25 minutes the sign-off with its benches and 8 minutes the
block flow. The constraint bench counts against the sign-off's share. The
last row is the projection of section 8.1.

| Stage | Wall time |
| --- | --- |
| tests (`make test`) | 16 s |
| views (`make views`, drawing and Verilog included) | 6 s |
| char (`make lib`, extraction included, ir_dffp_c2mos_1 and ir_col4_c2mos at both corners) | 511 s |
| energy (`make column-energy`) | 12 s |
| points (`make constraint-points`) | 287 s |
| block (`make block`) | 127 s |
| signoff (`signoff run signoff/retention.toml`, the fault's flow run included) | 316 s |
| Whole of `.ci/run` | 1,275 s |
| char projected for the seven cells of the first release | 4,645 s, over the 900 s of the budget |

`make lib` for the two cells took 382 s on commit d0f53e4 and 137 s on
commit 569053f, on average over four pairs run in turn on the same cores
(Characterisation, section 8.3). The constraint tables of commit fa3c70b,
with 27 points each where there were 4, raised it to 502 s, over the 2.7
minutes (162 s) of the baseline pair's share. Both misses are listed in
signoff/pending.

The device probe (`make probe`) and the datasheet bench (`make datasheet`) are
not part of CI. On commit 90aca65 and 2 cores the probe took 19 s with its
default pool of 2 ngspice processes. The datasheet bench run of
2026-12-20T19:44Z ran its decks in 18 s with `JOBS=3` on cores 2 to 4 of the
8-core host.

### 8.1 Projection for the first release

The projection below estimates `make lib` for the seven characterised cells
of the first release from the profile of the CI run of commit fa3c70b
(Characterisation, section 8.2), as the mean of its two corners. The cost of
a run is taken to grow with the cell's transistors, counted from the plan's
circuits as 50 for the sleep-embedded slice, 40 for the header-gated slice
and 30 for the buffer, and a column holds four slices and the buffer. A
retaining cell has twice the baseline's constraint tables, with the SLEEP or
A constraints beside setup and hold, at the baseline's runs per point, and
twice its pin run for the five sleep tracks. The buffer has a delay table
from A and no constraints. The leakage decks are those of the projection of
commit 569053f, sixteen states for a retaining cell and a retaining column's
states split over eight decks, scaled by the time that the baseline's decks
took in this run against that one (1.53 for a slice, 1.51 for a column). The
table gives core-seconds per corner.

| Cell | Transistors | Load | Delay | Constraints | Pins | Leakage | Per corner |
| --- | --- | --- | --- | --- | --- | --- | --- |
| ir_dffp_c2mos_1, measured | 22 | 8.1 | 17.1 | 112.5 (486 runs) | 0.9 | 9.3 | 148 |
| ir_col4_c2mos, measured | 88 | 8.7 | 57.1 | 255.7 (299 runs) | 3.5 | 27.4 | 352 |
| ir_dffp_sleep_1 | 50 | 8.1 | 39.0 | 511.6 (972 runs) | 4.1 | 32.0 | 595 |
| ir_dffp_header_1 | 40 | 8.1 | 31.2 | 409.3 (972 runs) | 3.3 | 25.0 | 477 |
| ir_sleepbuf_1 | 30 | 8.1 | 23.4 | none | 1.2 | 9.5 | 42 |
| ir_col4_sleep | 230 | 8.7 | 149.4 | 1,336.4 (599 runs) | 18.0 | 143.6 | 1,656 |
| ir_col4_header | 190 | 8.7 | 123.4 | 1,103.9 (599 runs) | 14.9 | 124.1 | 1,375 |
| All seven | | | | | | | 4,645 |

Both corners take 9,290 core-seconds, 77 minutes on 2 cores, against the 15
minutes of the budget. The constraint tables take 80% of it, and those of
the two retaining columns 53%. These tables hold the projection back, and
the miss is listed in signoff/pending.
