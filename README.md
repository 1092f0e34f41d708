# koktail

koktail is a 256-bit (16 words of 16 bits) retention SRAM macro for the always-on domain of a
power-management chip, on IHP SG13G2 with sg13_lv devices. It keeps the sequencer table, trim image
and fault log while the main rails are down. The array sits on its own rail, VDDA, which can drop to
a retention level while the periphery stays on VDD.

Every cell is a tail-gated asymmetric cell: two cross-coupled inverters, one NMOS that writes Q from
the write bitline WBL, and one NMOS that reads QB onto a precharged read line RL. The pull-downs of
the inverters that drive Q (NR) return to a virtual ground VT, one for each row. VT is held at VSS by
the row's tail transistor in hold and read, and is lifted towards VDD while the row is written, so
that NR helps the single write device raise Q. The selected write wordline is also bootstrapped above
VDD by a MIM capacitor, since a single NMOS cannot pass a high enough 1 at the slow, cold corners.

```
              CLK CE WE                         A[3:0]
                 |                                 |
           +-----------+  ACCR ACCW ASSIST  +-------------+  RWL[15:0]   +----------------------+
           | kt_phase  |------------------->| kt_rowdec   |------------->|                      |
           |           |<-------------------| predecoders |  WWL[15:0]   |  kt_array            |
           |           |      WLREP         | drivers     |------------->|  16 x kt_row         |
           +-----------+                    | tail gating |  TAIL[15:0]  |  (16 x kt_bitcell,   |
             |   |   |                      | kt_boost    |------------->|   tail MT, lift ML)  |
             |   |   |                      +-------------+              |                      |
             |   |   | PCHB LAT WEN                                      +----------------------+
             |   |   |                                                     | WBL[15:0]  | RL[15:0]
             |   |   +-------------------------------------------------+   |            |
             |   |                                                     |   |            |
           16 x kt_wdrv (DIN -> WBL)   16 x kt_precharge (RL)   16 x kt_sense (RL -> SO -> DOUT)
```

Every block is drawn. The core (layout/koktail_core.tcl, 100.73 x 77.05 um, doc/koktail_core_layout.png)
is the array and koktail_periphery placed so that they abut:

```
   +-------------------------------+-----------+
   | kt_array (kt_array.tcl)       | kt_rowdrv |   16 x kt_wldrv: RWL, WWL and TAIL
   | 16 x 16 cells, 3.56 x 2.26 um | (kt_wldrv |   drivers, one a row, their WWL PMOS
   | tails at the right end        |  .tcl)    |   in an n-well on VWL
   +-------------------------------+-----+-----+
   | kt_columns (kt_column.tcl)    |     | kt_control (kt_control.tcl):
   | 16 x precharge, keeper, sense,|     | kt_phase, two kt_predec, kt_boost
   | latch and write driver        |     | with its MIM, the replica wordline
   +-------------------------------+     +-----------------------------------
```

koktail_periphery (layout/koktail_periphery.tcl) holds the three blocks of the periphery and the straps
between them.

## Results

The whole core is drawn and clean in the kit's KLayout DRC and in LVS: the array alone
(signoff/kt_array.toml, 2408 um2), and the array with its periphery assembled into koktail_core
(signoff/koktail_core.toml, 7761 um2, 100.73 x 77.05 um, whose LEF signoff checks). The benches of the
whole core (pattern, read_access, hold_current, boost_peak and the model's reads) place the extracted
array and the extracted periphery (koktail_periphery, capacitance only) side by side, and the row
array_row_errors writes and reads through the pins of the extracted core alone. The slices, the column
slice and the block benches stay schematic, with the drawn blocks' extracted wiring as estimated loads
and the VWL well's junction on the boosted rail. The slices keep the wordline drivers of the rows that
their benches leave idle, folded into groups of identical drivers (netlist/gen_core.py). Every figure
below comes from one run of `.ci/run` on a clean clone of 054cab4 with an empty HOME (`signoff run --release` on each configuration, 47 minutes of wall time), read
from its run folders before any other sign-off ran there, unless another run is named.

Rows of the specification (signoff/koktail.limits.toml), worst over the corners or mismatch runs named:

| Row | Limit | Figure | Where | Bench | Netlist |
|---|---|---|---|---|---|
| pattern_tt | 0 bits wrong | 0 | tt, both parts | pattern | extracted array and periphery |
| pattern | 0 bits wrong, extracted array | 0 | all five corners, both parts | pattern | extracted array and periphery |
| read_access | at most 6 ns, extracted array | 0.990 ns | ss_cold | read_access | extracted array and periphery |
| write_time_mc | at most 3 ns in 40 mismatch runs | 1.91 ns (1.39 to 1.91 ns) | ss_cold, 40 runs | write_time | schematic one-row slice with loads estimated from the drawn wiring and the VWL well; the drawn core writes slower |
| retention | 0 bits wrong after a hold at 0.85 V | 0 | all five corners | retention | schematic slice |
| retention_mc | 0 bits wrong after a hold at 0.85 V, 40 mismatch runs | 0 | ff_hot, 40 runs | retention | schematic slice |
| hold_current_tt | at most 150 nA | 17.7 nA | tt | hold_current | extracted array and periphery |
| hold_current_ff | at most 4 uA | 1.51 uA | ff_hot | hold_current | extracted array and periphery |
| model_read_access | within 15% | 0.087% (0.007 to 0.087%) | all five corners | model | model against the whole core that it was taken from, extracted array and periphery |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | 0 and 0 | no corner (Icarus) | logic_bench | RTL with the model |
| flow_setup_slack, flow_hold_slack, flow_route | no negative slack, no violation | 0.280 ns, 0.184 ns, 0 | slow and fast libraries, 5% derate | flow | routed controller |
| retention_0v7 (stretch) | 0 bits wrong after a hold at 0.7 V | 0 | all five corners | retention | schematic slice |
| hold_current_60na (stretch) | at most 60 nA | 17.7 nA | tt | hold_current | extracted array and periphery |

The pattern runs in two parts at each corner. Part 1 starts from the inverse checkerboard and writes and
reads the checkerboard, part 2 the inverse over the checkerboard, so every cell is written to both values
and read at each. The retention rows hold VDDA at the retention level for 1 us, and the N-curve rows
hold_static and hold_static_mc below show that the hold is static.

Rows of our own (signoff/koktail.toml unless named), from the design review:

| Row | Limit | Figure | Where |
|---|---|---|---|
| pattern_tail_order: TAIL above 90% before WWL below 90% | at least 0 ns | 0.563 ns (ff_hot) | five corners, both parts |
| pattern_boost_peak: highest boosted WWL | at most 1.6 V | 1.539 V (fs_hot) | five corners, both parts |
| pattern_bitline_after_wordline: WWL below 10% before WBL moves | at least 0 ns | 0.687 ns (ff_hot) | five corners, both parts |
| pattern_address_after_wordline: WWL below 10% before the next address | at least 0 ns | 9.39 ns (ss_cold) | five corners, both parts |
| pattern_input_margin: wordline opens after the last input edge | at least 0 ns | 2.003 ns (ff_hot) | five corners, both parts |
| pattern_input_arrival: the last input reaches the core T_ARR or later after its CLK | at least 1.2 ns | 1.2143 ns (ff_hot) | five corners, both parts |
| pattern_wordline_glitch: highest level on an unopened wordline | at most 0.2 V | 0.0690 V (ff_hot) | five corners, both parts |
| array_row_errors: a word and its inverse in one row, through the pins of the drawn core alone (signoff/koktail_core.toml) | 0 bits | 0 | tt, ss_cold, ff_hot |
| input_settle_margin: inputs at T_ARR settled before the access opens (row_settle) | at least 0.3 ns | 0.862 ns (ff_hot) | five corners |
| retention_supplies: VDDA at the retention read-back | 1.07 to 1.09 V | 1.08 V | five corners |
| read_mc_errors: lone 1 against the keeper, lone 0 under fifteen leaking 1s (read_mc) | 0 bits | 0 | ss_cold and ff_hot, 40 runs each |
| read_mc_time: read time on that column slice | at most 6 ns | 0.990 ns (ss_cold; 0.271 at the fastest) | ss_cold and ff_hot, 40 runs each |
| hold_static: N-curve margin of one cell at 0.85 V (hold_margin) | at least 0 mV | 366 mV (fs_hot) | five corners |
| hold_static_mc: the same, 40 mismatch runs | at least 0 mV | 365 mV (ff_hot) | ss_cold and ff_hot |
| crossing_input_margin (signoff/koktail_crossings.toml) | at least 0.3 ns | 0.410 ns (sf 1.32 V -40 C) | ss and sf at 1.32 V, -40 C |
| crossing_boost_peak: ones written over zeros (boost_peak, signoff/koktail_crossings.toml) | at most 1.6 V | 1.578 V (ss 1.32 V -40 C) | ss at -40 C and fs at 85 C, 1.32 V, MIM at wcs |
| array_hold_tt, array_hold_ff: VDDA current of the drawn array alone (array_hold, signoff/kt_array.toml) | at most 150 nA and 4 uA | 17.7 nA and 1.51 uA | tt and ff_hot |

The pattern, read_access, hold_current, boost_peak and the model's reads hold the extracted array and
the extracted periphery side by side, array_row the extracted core, and array_hold the extracted array
alone. The others run on schematics. In the whole-core benches each DOUT drives one sg13g2_buf_1 input,
the load for which read_access and the model's read time hold, and a heavier load reads slower.

The model's V_RETAIN comes from 40 mismatch N-curves of one cell at each corner, extended to the worst
of 256 cells (model/params/ says how). The model bench in CI derived 0.240 V (tt, ss_cold), 0.245 V
(ff_hot), 0.253 V (sf_cold) and 0.352 V (fs_hot), equal to the committed levels. The planted faults of
signoff/koktail.toml were caught: a delay line in kt_phase drawn too short (short_delay_line) opens the
access before the inputs settle and fails input_settle_margin (-0.073 ns at fs_hot in CI), and a
self-test that compares each read one edge early (bist_early_compare) fails the logic bench (18 checks).
The fault's shift of the model's T_OPEN at ff_hot, 2.413 to 1.451 ns, was measured on 0b09a95 with the
schematic periphery, and not again on the drawn one.

signoff/kt_array.toml judges the drawn array alone. Its bench array_hold ties every wordline low and
every WBL, RL and TAIL high with the kit's tie cells, and takes the VDDA current with all zeros and all
ones. Both planted faults of that configuration are caught by LVS (a via left out between the VDDA
column and one rail, and a cell schematic with a 10 um NR). signoff/koktail_core.toml judges the
assembled core: DRC, LVS, extraction, the LEF that Magic writes from it, and array_row_errors. Its
planted fault, the via between the VWL track and the control block left out, is caught by LVS (the
boost and the drivers' VWL become two nets). `make rules` runs in .ci/run and measures LU.b and the
wide-metal spacing rules on every drawn GDS (0 violations on each of the eight).

Records of runs too long for CI, in runs/: `make crossings-pattern` ran both parts of the pattern at
ff 1.08 V 85 C, ss 1.32 V -40 C and fs 1.32 V 85 C with the MIM at wcs, on the tree of 775f3a2, and read
back every bit (boost peak 1.580 V, input arrival at least 1.2109 ns). `make retention-level` held both
values in all 40 mismatch runs at fs_hot with VDDA at 0.402 V, 50 mV above the model's level there
(1 ms hold), on the tree of 775f3a2, whose retention slice still had its sixteen drivers. The write-time
walk at sf_cold (`make write-time-sf` on the tree of e158cbc, on the schematic slice with loads estimated
from the drawn wiring, the VWL well and the 5.1 um MIM) wrote every bit in all 40 mismatch runs, 0.84 to
1.08 ns. `make retention-current`
(runs/retention_current.txt, on the tree of 33096f9) gives both rails with VDDA at 0.85, 0.7 and 0.5 V
and the periphery's share block by block (doc/datasheet.md, Retention current). The records
crossings-*, retention_level, retention_sweep and hold_temperature were made before the periphery was
drawn and were not repeated. `make crossings` ran every block bench at eight crossings with no failure (doc/design_notes.md,
Crossings). The whole macro draws 37.9 nA (all zeros) in standby at tt and 2.79 uA (all ones) at
ff_hot (VDD and VDDA, bench hold_current, extracted array and periphery, CI). `make hold-temperature`
(runs/hold_temperature.txt) gives the hold current of both rails from -40 to 85 C at tt and ff, and
`make retention-sweep` (runs/retention_sweep.txt, on the tree of 0b09a95 with the folded slice) finds
the first retention errors at 0.15 V (ff_hot) and 0.225 V (fs_hot) on the nominal schematic slice, every
figure as in the record of 2b577f1.

CI took 47 minutes 39 seconds of wall time and 334 minutes (20061.1 s) of user CPU on this 8-core
machine. CI's budget is counted in T_REF, the analysis time of the pattern's tt part 1 of f05ec6d with
all eight cores busy (`signoff sim signoff/koktail.toml pattern -j 8` in a clone of f05ec6d). It was
961.8 s on the day it was first measured, and 1021.4 s when measured again right after this CI run,
with the same 13147 accepted time points and 55540 Newton iterations. The run took 19.6 T_REF against
that day's yardstick, within the budget of 20, and 20.9 against the first figure, with the drawn
periphery in every whole-core run (23.0 for the release before, against the first figure). The ten
pattern parts alone take 10.4 T_REF of the first figure. doc/design_notes.md (CPU time of a CI run)
gives the table bench by bench. With
nothing on signoff/pending, .ci/run signs off every configuration as a release (`signoff run
--release`), and all four said SIGNOFF PASS: koktail (27 of 27 rows, 2 of 2 faults), koktail_core (DRC,
LVS, extraction, LEF, 1 row, 1 fault), koktail_crossings (2 of 2 rows) and kt_array (DRC, LVS,
extraction, 3 of 3 rows, 2 of 2 faults).

The datasheet is doc/datasheet.md.

## Tools

The project needs the chip tools of its machine: xschem, ngspice (with its vlnggen script), Magic,
Icarus Verilog, Verilator, Yosys, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, Python 3
with NumPy, the klayout Python module in `$PYTHON_EXE` (/opt/eda/bin/python), GNU make, the IHP SG13G2
kit under `$PDK_ROOT`, and `signoff`, the sign-off command. `signoff run` ends with one verdict line,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the open
list, signoff/pending. `make plots` also needs matplotlib, which it installs from PyPI where it is
missing; CI does not draw the plots.

## Set-up and use

On a fresh machine these two commands do all the set-up. The first one runs the main job, the
checkerboard pattern on the whole core with the extracted array at the typical corner; the second one
runs the tests.

```
make pattern
make test
```

`make pattern` netlists the leaf cells, draws the array and the periphery with Magic and extracts both,
compiles the controller for ngspice (`make cosim`), then simulates both parts of the pattern side by
side at tt, each 34 cycles of the whole core with the controller driving it. Part 1 writes and reads the
checkerboard over its inverse, part 2 the inverse over the checkerboard. In CI the two tt parts took 991 and 1019 s of
analysis each with every core busy.

`make signoff` runs every row of signoff/koktail.toml, and `.ci/run` does what CI does (netlists,
the drawn array, our own layout rules, tests, `signoff run` on every configuration in signoff/, and
the open list). It runs koktail.toml first on every core, then the other configurations side by side,
and while signoff/pending lists nothing it runs each one as a release (`--release`). `make layout` writes the GDS of every drawn block, the periphery and the core into build/gds/ and
the core's LEF into build/lef/, `make rules` measures LU.b and the wide-metal spacing rules on each
GDS, and `make layout-png` redraws doc/kt_array_layout.png and doc/koktail_core_layout.png. Runs too long
for CI are make targets that record their output in runs/: `make write-time-sf` (the write-time walk
with 40 mismatch runs at sf_cold), `make write-margin` (the cell's write-margin study) and
`make crossings` (every block bench at the crossings of the ranges, and the whole pattern at three of
them), `make hold-temperature` (hold current of both rails from -40 to 85 C), `make retention-current`
(both rails with VDDA at 0.85, 0.7 and 0.5 V, and the periphery block by block), `make retention-sweep`
(retention errors against VDDA at ff_hot and fs_hot) and `make retention-level` (40 mismatch runs at
fs_hot with VDDA 50 mV above the model's retention level). `make model-params` runs the model bench at the
five corners and copies the parameters it derives into model/params/, and `make plots` redraws the
datasheet's plots from those records and from the pattern run at ss_cold that CI leaves in build/.

The model is used in Icarus as

```
koktail_model #(
`include "koktail_tt.svh"
) sram (.CLK(clk), .CE(ce), .WE(we), .A(a), .DIN(din), .DOUT(dout), .VDD(vdd), .VDDA(vdda));
```

with `-I model/params` and `-g2012`, and VDD and VDDA as real variables in volts.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | leaf cells as xschem schematics, and the SPICE above them (row, array, row decoder) |
| layout/ | the Magic scripts that draw the array, the wordline drivers, the column slice, the control block, the periphery and the core (with its LEF), our own rule script, and the script of the layout pictures |
| netlist/ | the core (periphery and array), slices of it for the mismatch and retention benches, the row decoder with estimated wire loads for the block benches, the VWL well's junction, and the scripts that write them and the folded driver |
| model/ | the timed SystemVerilog model of the core, and its parameters at the five corners (model/params/) |
| rtl/ | the controller kt_ctrl and its March C- self-test kt_bist |
| flow/ | the OpenROAD flow set-up and script for the controller |
| benches/ | ngspice decks, the scripts that write the regular ones, the post scripts that measure, the model bench, the logic bench (benches/logic/), the controller's wrapper for d_cosim (benches/cosim/) and the crossings configuration |
| signoff/ | the sign-off configurations, the locked limits and the open list |
| runs/ | recorded output of the make targets too long for CI |
| tests/ | tests of the measurements, netlists, rule script, flow script and logic bench; tests/cases holds their inputs, tests/faults the planted faults |
| doc/ | the datasheet with its plots and their script, design notes, the design review and the layout picture |

Regular netlists and decks (cells/kt_row.spice, cells/kt_row_wired.spice, cells/kt_array.spice,
netlist/koktail_*.spice, netlist/kt_rowdec_wired.spice, the decks of pattern, boost_peak, read_access, write_time, retention, retention_hold,
hold_current, array_hold, read_mc, array_row, retention_current and retention_blocks, and the controller's stimulus files
benches/pattern_part1.stim and pattern_part2.stim) are written by the scripts beside them and say so in
their first lines. `make netlists` writes build/netlists/kt_wldrv_fold.spice, the wordline driver with
its devices at m = copies into which the slices fold idle drivers, from xschem's netlist of kt_wldrv
(netlist/gen_fold.py); it is never committed. The leaf schematics, kt_rowdec.spice, netlist/kt_vwl_well.spice,
the layout scripts and the block benches (cell_margin, row_periph with its circuit benches/row_periph_circuit.sp and the
short row_settle, column_periph, hold_margin) have no generator and are edited directly. The files in model/params/ are
written by the model bench (`make model-params`) and name the run that made them.
