# koktail datasheet

koktail is a 256-bit static memory (16 words of 16 bits) for the always-on domain of a power-management
chip, on IHP SG13G2 with sg13_lv devices. It keeps small tables such as a sequencer program, a trim
image and a fault log while the main rails are down. The cell array sits on its own rail, VDDA, which
can be lowered to a retention level while the periphery stays on VDD. Every write writes a whole word
and a read returns a whole word one cycle later, at up to 50 MHz.

The cell is a six-transistor tail-gated asymmetric cell with one write device onto a write bitline and
one read device onto a precharged, single-ended read line. The pull-downs of one inverter in each row
return to a virtual ground that the row's tail transistor holds at VSS, except while that row is
written. The selected write wordline is bootstrapped above VDD by a MIM capacitor.

A controller (kt_ctrl) registers the user's commands and launches them to the core, and contains a
March C- self-test (kt_bist) with a pause for the retention test.

## Figures at a glance

| Item | Value | Source |
|---|---|---|
| Organisation | 16 words of 16 bits, whole-word writes, no bit mask | |
| Supplies | VDD 1.08 to 1.32 V; VDDA equal to VDD for an access | |
| Temperature | -40 to 85 C | |
| Clock | up to 50 MHz; read data one cycle after the command | |
| Read access, RWL at 50% to DOUT valid | 0.990 ns at ss_cold (limit 6 ns) | read_access, extracted array and periphery |
| Write time, WWL to Q at 90% | 1.91 ns on the schematic slice, worst of 40 mismatch runs at ss_cold (limit 3 ns, on schematic transistors). The drawn core writes slower | write_time, schematic one-row slice with loads estimated from the drawn wiring |
| Array hold current (VDDA) | 17.7 nA at tt, 1.51 uA at ff_hot (limits 150 nA and 4 uA) | hold_current, extracted array and periphery; array_hold, extracted array alone |
| Standby current, both rails | 37.9 nA at tt, 2.79 uA at ff_hot | hold_current, extracted array and periphery |
| Retention | both values kept at VDDA = 0.85 V and 0.7 V at every corner; data lost below 0.24 to 0.352 V (model) | retention, schematic slice; model bench |
| Core area | 7761 um2, 100.73 x 77.05 um, array and periphery drawn | signoff/koktail_core.toml, layout/koktail_core.tcl |
| Array area | 2408 um2, the drawn array alone (cell 3.56 x 2.26 um) | signoff/kt_array.toml, layout/kt_array.tcl |

The source column names the bench whose run gave the figure, and the netlist it ran on. Every figure
in this datasheet is from the run of `.ci/run` on a clean clone of 054cab4, unless another run is
named. The table against temperature comes from `make hold-temperature`, which runs the same
hold_current bench as CI (runs/hold_temperature.txt), and gives the same figures at tt and ff_hot.

## Pins

### Core (netlist/koktail_core.spice, layout/koktail_core.tcl)

The pins sit on metal at the core's outer edges: DIN on Metal2 and DOUT on Metal3 under each column
(DIN0 at x = 1.87 um, DOUT0 at x = 3.00 um, a 3.56 um pitch), CLK, CE, WE and A on Metal3 under the
control block, VDD and VSS on Metal1 and VDDA on Metal2 at the array's own rails. The LEF written
from the drawn core (build/lef/koktail_core.lef) gives every pin's rectangle.

| Pin | Direction | Description |
|---|---|---|
| CLK | in | clock; an access opens after the rising edge and closes after the falling edge |
| CE | in | access enable, high for a read or a write |
| WE | in | high for a write, low for a read |
| A[3:0] | in | word address |
| DIN[15:0] | in | write data |
| DOUT[15:0] | out | read data, held from the end of a read to the next read. T_READ, the read access time and the model's read time hold for one sg13g2_buf_1 input on each DOUT, and a heavier load reads slower |
| VDD | supply | periphery supply, 1.08 to 1.32 V |
| VDDA | supply | array supply, equal to VDD for an access, down to the retention level in standby |
| VSS | ground | |
| VWL | analog | the boosted wordline rail, inside the core; leave it unconnected. It is a pin so that a testbench can add the n-well junction that extraction leaves out (netlist/kt_vwl_well.spice) |

### Controller and self-test (rtl/kt_ctrl.sv)

| Pin | Direction | Description |
|---|---|---|
| clk | in | the core's CLK |
| rst_n | in | synchronous reset, active low; every output is known one edge after it |
| ce, we, a[3:0], din[15:0] | in | the user's command, registered at the rising edge |
| test | in | high starts the self-test; low returns to normal mode at the next edge |
| resume | in | ends the retention pause; raise it only once VDDA equals VDD again |
| dout[15:0] | in | the core's DOUT, compared by the self-test |
| paused | out | high from the close of the first element's last write until resume |
| done | out | the self-test has finished |
| pass | out | valid with done, no read miscompared |
| fail_addr[3:0] | out | the first address that miscompared, valid with done and not pass |
| core_ce, core_we, core_a[3:0], core_din[15:0] | out | to the core's CE, WE, A and DIN |

## Operation

The core has no input register. The controller launches CE, WE, A and DIN at the rising edge of CLK,
and they must reach the core's pins by T_ARR = 1.2 ns after that edge. The core opens the access a fixed
delay after the rising edge (T_OPEN below), long enough for inputs that arrive at T_ARR to settle
through the address predecoder, and keeps it open while CLK is high. Every input must then stay
unchanged for at least T_CLOSE after the falling edge. That hold time is a minimum with nothing to
spare. T_CLOSE is taken on the schematic slice, and on the drawn core the write wordline is still
falling at T_CLOSE. The write drivers follow CE, WE and DIN until the replica wordline has fallen, so
an input that changes earlier moves the bitlines of the row that is closing and can overwrite the word
just written.

```
             rising edge                          falling edge           next rising edge
CLK     _____/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\_______________________/~~~~~
CE,WE,A ==X== command n (arrives by T_ARR) ======================================X== n+1
RWL     _____________/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\______________________
             |<T_OPEN>|<T_READ>|                              |<T_CLOSE>|
DOUT    ===== previous ========X==== word n =============================================
WWL     _____________/~~~~boosted~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\_____________________
TAIL    ~~~~~~~~~~~~~~~\__________________________________/~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Q       =============X== written within T_WRITE of WWL ===================================
```

RWL and DOUT show a read, and WWL, TAIL and Q a write, which take the same cycle slots.

A read raises the read wordline, and each read line whose cell holds a 1 discharges through that cell. A
skewed inverter senses the read line and a latch passes the result to DOUT, which then holds until the
next read opens. The consumer samples DOUT at the next rising edge, so a read has one cycle of
latency. A write drives the write bitlines from DIN, raises the boosted write wordline and turns the
row's tail off, so the row's virtual ground lifts and every cell of the row takes its bit. At the
falling edge the tail turns on again before the write wordline falls, and with CE, WE and DIN held the
bitlines stay put until the wordline is low. A stopped clock idles low, which is the precharged idle state.

The macro has no bit mask. A partial write would leave the unwritten cells of the row under the lifted
virtual ground.

## Retention

Retention is an idle state with CE low:

1. Finish the last access and keep CE low. Every wordline is then low, every tail is on, the read
   lines stay precharged from VDD and the write bitlines idle high.
2. Lower VDDA to the retention level. VDD stays up, and the periphery never drives a wordline from
   VDDA.
3. Before the next access, raise VDDA back to VDD. An access with VDDA below VDD is not allowed (the
   model gives X on DOUT and a warning).

The specification's retention level is 0.85 V. Both data values survive a static hold at 0.85 V at
every corner, and at 0.7 V (the stretch level), read back with VDD and VDDA at 1.08 V.

| Corner | Errors after the hold at 0.85 V | At 0.7 V | Hold margin at 0.85 V (mV) | Model's V_RETAIN (V) |
|---|---|---|---|---|
| tt | 0 | 0 | 411 | 0.240 |
| ss_cold | 0 | 0 | 423 | 0.240 |
| ff_hot | 0 | 0 | 387 | 0.245 |
| sf_cold | 0 | 0 | 392 | 0.253 |
| fs_hot | 0 | 0 | 366 | 0.352 |

The errors come from bench retention on a two-row schematic slice (32 cells, both values, read back
with VDD and VDDA at 1.08 V), 40 mismatch runs at ff_hot among them, with VDDA held at the level for
1 us. The hold margin is the distance from a stored value to the metastable point on the N-curve of one
cell at 0.85 V (bench hold_margin, schematic), a static figure that no hold time affects, and it stays
above 364 mV in 40 mismatch runs at ss_cold and ff_hot.

V_RETAIN is the level below which the model turns every word into X. The model bench takes 40 mismatch
N-curves of one cell at each corner and finds each sample's lowest bistable VDDA. V_RETAIN is their mean
plus 4.47 times the 95% upper bound of their sigma, never below the worst sample, so that all 256 cells
keep their data in 99.9% of macros. At fs_hot, where the samples spread from 0.215 to 0.285 V, that is
0.352 V. A retention run of 40 mismatch samples at fs_hot with VDDA at 0.402 V, 50 mV above it, held
both values in every cell (`make retention-level`, runs/retention_level.txt, schematic slice, 1 ms
hold). The figures in this table are from CI.

The retention sweep (`make retention-sweep`, runs/retention_sweep.txt, nominal schematic slice, 1 ms
hold, on the tree of 0b09a95) found the first errors at 0.15 V at ff_hot and at 0.225 V at fs_hot, each time
one value lost in all 16 cells that held it, and none from 0.85 V down to 0.175 V (ff_hot) and 0.25 V
(fs_hot). Those are nominal cells, so they lie below the model's levels, which cover the worst of 256
mismatched cells.

## Self-test

With test high, kt_bist runs March C- over the 16 words with solid data (0x0000 and 0xFFFF), in this
order: up (w0); pause; up (r0, w1); up (r1, w0); down (r0, w1); down (r1, w0); up (r0). The test
makes 80 writes and 80 reads, one a cycle, plus the pause and the last compare.

After the first element, paused rises one edge after its last write was launched, which is after that
write has closed. CE is held low from then until resume. The tester can lower VDDA to the retention
level while paused is high, must raise it to VDD again, and then raises resume. The next elements read
back what the first one wrote, so a word lost in retention shows as a failure. Each read is compared
at the edge after the one that launched it, because DOUT is sampled one cycle after the read. done
rises after the last compare, pass says whether every read matched, and fail_addr gives the first
address that miscompared. test falling in the middle of the test stops it at the next edge with CE low.
done, pass and fail_addr clear while test is low, so read them before lowering test.

In normal mode (test low) a command presented at the edge where test rises, or at the idle edge after
test falls, is dropped.

The logic bench (benches/logic/tb_logic.sv in Icarus, with the model at its tt parameters) runs the
cases below. kt_ctrl's outputs reach the model 1.2 ns after CLK, as in the core.

| Case | Result expected | Checked |
|---|---|---|
| clean array, normal writes and reads before and after the test | pass, data returned | yes |
| pauses of 1, 2, 17, 1000 and 5000 cycles with VDDA at 0.85 V | pass | yes |
| pause with VDDA at half the retention level | fail at address 0 | yes |
| stuck-at-0 and stuck-at-1 (words 6 and 9) | fail at that word | yes |
| transition faults, rising and falling (words 4 and 11) | fail at that word | yes |
| idempotent coupling, rising and falling, aggressor below and above the victim | fail at the first address March C- reaches | yes |
| address faults: two addresses on one word (both orders), an address that reaches no word | fail at the first address March C- reaches | yes |
| test falling in the middle of the test | CE low at the next edge | yes |

Every run also checks that paused rises after the 16th write, that no access is launched during the
pause, and that done rises after 80 reads and 80 writes. A reset test holds rst_n low with every other
input unknown and counts output bits that are still unknown afterwards. In CI both give 0 (logic_bench.failures and
logic_bench.unknown_outputs). The planted fault bist_early_compare, which compares each read one edge
early, fails the logic bench in CI.

The controller with its self-test goes through the kit's stock OpenROAD flow at 50 MHz with the slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) libraries and a 5% derate (flow/run_flow.py). In CI it closed
with 0.280 ns of setup slack and 0.184 ns of hold slack, and no routing violation. The core's inputs
leave it at most 0.920 ns after CLK at the slow corner, inside T_ARR (flow run of the same script while
it was written, build/flow_work/sim).

## Electrical and timing characteristics

### Timing

The model's parameters at each corner's own supply, from the model bench. T_OPEN and T_READ come from
reads on the whole core with the extracted array and periphery and the DOUT load of the pin table.
T_WRITE and T_CLOSE come from writes on a schematic one-row slice whose loads are estimated from the
drawn wiring. The drawn core writes slower than the slice, and its write wordline falls later, so both
are shorter than on the drawn core. No bench times a write on the extracted core. The model flags a
write whose CLK falls less than T_WRITE after the wordline opens, so with these figures it accepts a
shorter high phase than the drawn core needs. model/params holds the parameters at 1.08, 1.2 and
1.32 V for each corner, and the model interpolates between those points.

| Corner | VDD (V) | T_OPEN, CLK to wordline (ns) | T_READ, RWL to DOUT (ns) | T_WRITE, WWL to Q at 90% (ns) | T_CLOSE, CLK falling to WWL below 10% on the schematic slice (ns) |
|---|---|---|---|---|---|
| tt | 1.20 | 3.629 | 0.536 | 0.615 | 1.062 |
| ss_cold | 1.08 | 4.445 | 0.990 | 1.310 | 1.430 |
| ff_hot | 1.32 | 3.239 | 0.368 | 0.325 | 0.876 |
| sf_cold | 1.08 | 3.788 | 0.772 | 0.855 | 1.202 |
| fs_hot | 1.32 | 3.587 | 0.444 | 0.446 | 1.003 |

The access opens about 1 ns later than on the schematic periphery, because the drawn delay line in
kt_phase carries its wires (doc/design_notes.md, Periphery layout). The model against the transistors
(bench model): the model's read time in Icarus and the whole core's at the corner's own supply, for
reads that follow a read of the opposite word. The core's run is the one that the parameters were taken
from, so the comparison checks the model's code and interpolation.

| Corner | Model (ns) | Whole core (ns) | Error (%) | Limit (%) |
|---|---|---|---|---|
| tt | 0.536 | 0.536 | 0.060 | 15 |
| ss_cold | 0.990 | 0.990 | 0.023 | 15 |
| ff_hot | 0.368 | 0.368 | 0.070 | 15 |
| sf_cold | 0.772 | 0.772 | 0.007 | 15 |
| fs_hot | 0.444 | 0.444 | 0.087 | 15 |

The parameters come from `make model-params` on the tree of e158cbc (build/signoff/model_params), whose
netlists and benches are those of CI's run, and the comparison from CI's model bench, which derives them
again at each corner and gave the same figures.

Whole-core figures (bench pattern, extracted array and periphery, with the controller running in the
simulation), the worse of the two parts at each corner:

| Corner | Bits wrong | Read, RWL to DOUT (ns) | Boosted WWL peak (V) | Inputs settled before the wordline opens (ns) | Tail back before WWL falls (ns) |
|---|---|---|---|---|---|
| tt | 0 | 0.535 | 1.397 | 2.382 | 0.622 |
| ss_cold | 0 | 0.985 | 1.273 | 3.186 | 0.726 |
| ff_hot | 0 | 0.368 | 1.515 | 2.003 | 0.563 |
| sf_cold | 0 | 0.769 | 1.259 | 2.547 | 0.642 |
| fs_hot | 0 | 0.443 | 1.539 | 2.343 | 0.612 |

The controller's outputs reached the core's pins 1.2143 to 1.2176 ns after the core's CLK over the five
corners (row pattern_input_arrival), since d_cosim's delay is set so that they arrive no earlier than
T_ARR. The pattern writes only checkerboards. A word of ones written over zeros boosts the wordline
higher, to 1.578 V at ss, 1.32 V, -40 C and 1.575 V at fs, 1.32 V, 85 C with the MIM capacitor at its
wcs value (bench boost_peak, signoff/koktail_crossings.toml, extracted array and periphery). The whole
pattern at those crossings and at ff, 1.08 V, 85 C read back every bit before the periphery was drawn
(`make crossings-pattern` on 775f3a2, runs/crossings-pattern.txt), and was not run again.

Inputs must reach the core within T_ARR = 1.2 ns of the rising edge and stay for at least T_CLOSE after
the falling edge, a minimum with nothing to spare (Operation). With inputs arriving at T_ARR, they
settle through the predecoder at least 0.862 ns before the access opens at every corner, the least at
ff_hot (bench row_settle, schematic with loads estimated from the drawn wiring), and 0.410 ns at sf,
1.32 V, -40 C. On the whole extracted core the margin is larger (the table above), since the drawn delay
line is slower. The table below gives when the pins must be stable and when DOUT can be used, at each
corner's own supply.

| Corner | Inputs stable from CLK rising (ns) | Inputs held after CLK falling, at least (ns) | DOUT valid from CLK rising of the read (ns) | DOUT valid until CLK rising of the next read plus (ns) |
|---|---|---|---|---|
| tt | 1.2 | 1.062 | 4.165 | 3.629 |
| ss_cold | 1.2 | 1.430 | 5.435 | 4.445 |
| ff_hot | 1.2 | 0.876 | 3.607 | 3.239 |
| sf_cold | 1.2 | 1.202 | 4.560 | 3.788 |
| fs_hot | 1.2 | 1.003 | 4.031 | 3.587 |

DOUT is valid T_OPEN + T_READ after the rising edge that launches a read, and stays valid until the next
read opens, T_OPEN after its rising edge. Between the opening of a read and T_READ after it DOUT is not
valid, and a bit may dip even when its value does not change. When a read of a 1 follows a read of a 1,
the output latch opens while the read line is still precharged, so DOUT falls for about 0.3 ns at
ss_cold before RL discharges and DOUT returns high. The controller samples DOUT at the next rising edge,
where it is valid. A consumer that uses DOUT between edges must wait for T_OPEN + T_READ.

On the schematic slice the write time under mismatch is 1.91 ns at worst (1.39 to 1.91 ns, mean 1.61 ns,
sigma 0.11 ns) over 40 runs at ss_cold (bench write_time, one-row slice with loads estimated from the
drawn wiring and the VWL well; the specification's row is on schematic transistors and allows 3 ns).
The release before gave 1.83 ns with the estimated loads and a 3.7 um MIM. That figure reads about
60 ps fast with the bench's 0.1 ns step limit, since the slowest cell dwells at its trip point
(doc/design_notes.md). At sf_cold the 40 runs on the same slice write in 0.84 to 1.08 ns (`make
write-time-sf`, runs/write_time_sf_cold.txt). The drawn core writes slower than these slice figures,
because on it the write assist (ASSIST, the row's TAIL, the lift of VT and the boost kick) comes later
after WWL opens. The read on a two-column slice under mismatch takes at most 0.990 ns over 40 runs at
ss_cold and ff_hot, with no bit wrong (bench read_mc, schematic with loads estimated from the drawn
wiring).

### Standby current

Wordlines low, read lines precharged, the clock stopped low (bench hold_current, extracted array and
periphery, the larger of an all-0 and an all-1 array).

| Corner | VDDA, array (nA) | VDD, periphery (nA) | Both (nA) |
|---|---|---|---|
| tt (1.2 V, 27 C) | 17.7 | 20.2 | 37.9 |
| ff_hot (1.32 V, 85 C) | 1505 | 1329 | 2795 |

Each column is the larger of the two data values, so the columns need not add up. An all-0 array draws
the most at tt (17.7 nA from VDDA against 11.4 nA for all 1s). At ff_hot an all-1 array draws the most
from VDDA and from both rails together, and an all-0 array the most from VDD.

Against temperature, from `make hold-temperature` (runs/hold_temperature.txt, extracted array beside the
schematic periphery, recorded before the periphery was drawn and not run again; its VDD current at tt
and 27 C, 20.8 nA, is 20.2 nA on the drawn core in CI):

| Temperature (C) | tt VDDA (nA) | tt VDD (nA) | ff VDDA (nA) | ff VDD (nA) |
|---|---|---|---|---|
| -40 | 9.17 | 4.70 | 54.4 | 30.4 |
| 0 | 13.3 | 9.22 | 84.0 | 77.2 |
| 27 | 17.7 | 20.8 | 167.5 | 183.8 |
| 55 | 41.7 | 59.7 | 517 | 484 |
| 85 | 148.5 | 191.9 | 1505 | 1334 |

tt is at 1.2 V and ff at 1.32 V. The specification's limits are 150 nA on VDDA at tt and 27 C and 4 uA at
ff and 85 C. At tt and 85 C, a condition that no limit names, the array draws 148.5 nA.

### Retention current

What a user pays in retention: the idle core (clock low, CE low) with VDD at the corner's supply and
VDDA lowered to a retention level, the larger of an all-0 and an all-1 array in each column (bench
retention_current on the extracted array and periphery, `make retention-current` on the tree of
33096f9, runs/retention_current.txt).

| Corner | VDDA (V) | VDDA current (nA) | VDD current (nA) | Both rails (nA) |
|---|---|---|---|---|
| tt (1.2 V, 27 C) | 0.85 | 9.19 | 20.2 | 28.3 |
| tt | 0.7 | 8.67 | 20.2 | 27.8 |
| tt | 0.5 | 8.03 | 20.2 | 27.1 |
| ff_hot (1.32 V, 85 C) | 0.85 | 1341 | 1330 | 2631 |
| ff_hot | 0.7 | 1285 | 1330 | 2574 |
| ff_hot | 0.5 | 1200 | 1330 | 2490 |

At tt the array draws 17.7 nA at 1.2 V (hold_current) and 9.19 nA at 0.85 V, and little less below
that. The periphery's VDD current does not depend on VDDA and is most of the total at every level. Block
by block, from the blocks alone on their own supplies (bench retention_blocks, schematic, the same
record):

| Block | tt (nA) | ff_hot (nA) |
|---|---|---|
| 16 wordline drivers (with VWL) | 6.54 | 366 |
| 16 column slices (all 0; all 1) | 6.12; 4.99 | 440; 399 |
| kt_phase | 3.10 | 159 |
| two predecoders | 1.85 | 85.7 |
| kt_boost | 0.58 | 31.2 |
| replica wordline | 0.25 | 16.1 |
| sum (all 0) | 18.4 | 1098 |

The rest of the core's VDD current is drawn by the array's own row tails (the lift devices on VDD),
2.46 nA at tt in the same record.

## Plots

![Write and read at ss_cold](datasheet_waveforms.png)

A write of a 1 into row 0 and the next read of that row at ss_cold, from part 1 of the pattern run at
ss_cold in CI on 054cab4 (extracted array and periphery, 0 bits wrong, boost peak 1.27 V, read 0.98 ns). DOUT0 starts low
because the part sets every output latch to the complement of the first word that it reads. WWL rises boosted
above VDD, TAIL falls and VT lifts, and Q flips. The read discharges RL and DOUT follows.

![Hold current against temperature](datasheet_hold_current.png)

![Retention errors against VDDA](datasheet_retention.png)

![Layout of the core](koktail_core_layout.png)

The core, 100.73 x 77.05 um: the array at the top left, the wordline drivers at its right, the column
slices under it and the control block in the corner (Metal4 not shown).

![Layout of the array](kt_array_layout.png)

doc/plots.py draws the first three (`make plots`) from the records named in their captions. The hold
current comes from `make hold-temperature` and the retention errors from `make retention-sweep`.

## Views delivered

| View | Files |
|---|---|
| leaf schematics (xschem) | cells/*.sch |
| SPICE netlists above them (row, array, row decoder, core) | cells/*.spice, netlist/*.spice |
| layout (Magic Tcl): the array, the wordline drivers, the column slice, the control block, the periphery and the core | layout/kt_array.tcl, layout/kt_wldrv.tcl, layout/kt_column.tcl, layout/kt_control.tcl, layout/koktail_periphery.tcl, layout/koktail_core.tcl |
| GDS of the core, written at build time (`make layout`) | build/gds/koktail_core.gds |
| abstract (LEF, CLASS BLOCK), written by Magic from the drawn core at build time | build/lef/koktail_core.lef |
| timed model (SystemVerilog) and its parameters at five corners | model/koktail_model.sv, model/params/*.svh |
| controller and self-test (SystemVerilog) | rtl/kt_ctrl.sv, rtl/kt_bist.sv |
| flow set-up for the controller | flow/ |

There is no Liberty view of the macro; its timing is in the SystemVerilog model. No GDS or LEF is
committed: `make layout` writes both from the scripts.

## Not measured

- Noise. The sense stage switches on a read-line swing of hundreds of millivolts, and no .noise
  estimate was made.
- Dynamic current and energy of a read or a write.
- Power-up. The array powers up with unknown data, and the behaviour during supply ramps was not
  simulated.
- VDDA ramp rates into and out of retention. The retention bench steps VDDA with finite edges, and the
  model only compares VDDA with its retention level.
- Supply drop, electromigration and ageing.
- The controller as gates in the whole-core run. It runs there as compiled RTL, and its timing comes
  from the flow (flow/run_flow.py).
