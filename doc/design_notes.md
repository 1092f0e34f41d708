# Design notes

Each entry is a failure met while designing koktail, with its cause and the fix that was kept, followed
by the write-margin study that chose the boost and the CPU time of the benches. Figures are from
schematic simulations, and each names the bench and corner that gave it. A scratch deck is a deck
outside the repository built from the same cells.

## Cell and row tail

**A lone 1 was not written at ss_cold.** In the first cut (NR 0.15/0.13, ML 2 um), a single 1 written
over fifteen zeros left VT at 135 mV, because fifteen short NRs drained the lift into WBLs held low.
The written cell's own NR then pulled Q down, and Q stalled at 436 mV below the 530 mV trip point of
PL/NL (row-slice scratch deck, ss_cold). NR was lengthened to 0.5 um and ML widened to 3 um (ng=6).
VT now stays at 668 mV and the 1 is written in 0.86 ns (bench cell_margin, ss_cold).

**A written 0 sat too high at the hot corners.** With NR at 0.15/0.13 and VT lifted, the fight between
NW and NR held a lone written 0 at 211 mV at ff_hot, above the 132 mV that 10% of VDDA allows, so the
written node would never reach 90% of its swing within the write. The 0.5 um NR brings it to 101 mV
(bench cell_margin, ff_hot).

**A longer NR costs hold current.** NR's gate sits at VDDA over a grounded channel in every stored 0,
and its gate leakage grows with its area (about 0.9 nA/um2 at tt). At 1 um the array drew 36.7 nA at
tt with all zeros, against 17.8 nA at 0.5 um (bench cell_margin, 256 times one cell). NR stops at
0.5 um.

**The long NR does not replace the boost.** Without the boost no NR length from 0.5 to 10 um writes a
1 at ss_cold or sf_cold (margins of -21 to -62 mV), and 10 um draws 3.4 uA at ff_hot. Details are in
the write-margin study below.

**The trip point read 70 mV high at -40 C.** A slow ramp on Q left QB lagging, so the PL/NL inverter
seemed to trip at 600 mV instead of 530 mV. The bench now closes the inverter on itself with a unity
controlled source, so it settles at its own trip point (bench cell_margin).

**Operating points with latches set by .ic failed under mismatch.** Some seeds did not converge, or left
cells in the wrong state, which looked like a failed write. cell_margin sets `.option itl1=1000` and
presets every result to a failing value, so a measure that fails reads as a failure.

**A retention hold of 1 ms does not show that the hold is static.** At ss_cold a cell's leakage is below
a picoampere against about a femtofarad, so a cell that had lost bistability at vret could take longer
than the hold to move. Bench hold_margin therefore takes the N-curve of one cell at vret, with WBL and
RL idle at VDD, both wordlines low and VT at VSS: a source on Q sweeps it past both rails and its
current must cross zero three times (the stored 0, the metastable point and the stored 1). The margin
is the distance from each stored value to the metastable point, a DC figure that no hold time affects.

| Corner | Margin at 0.85 V (mV) | Margin at 0.7 V (mV) |
|---|---|---|
| tt | 411 | 344 |
| ss_cold | 423 | 345 |
| ff_hot | 387 | 333 |
| sf_cold | 392 | 311 |
| fs_hot | 366 | 304 |

Over 40 mismatch runs at 0.85 V the least margin was 394 mV at ss_cold and 365 mV at ff_hot. These
come from `signoff sim signoff/koktail.toml hold_margin --at vret=0.85,0.7`, schematic cell.

## Column periphery

**The sense trip point printed a time.** A WHEN measure without FIND returns the time of the crossing.
The bench uses `find v(rl) when v(so)=...` (bench column_periph).

**WBL sags while a 1 is written.** For about 0.3 ns before TAIL falls, the selected cell's NR still
drains Q into VT at 0 V, and WBL dips 57 to 81 mV. It recovers to VDD before Q flips, so the 1 um
pull-up was kept (bench column_periph, all corners).

**The output latch must close before precharge returns.** At ff_hot, DOUT lost a stored 1 when PCHB
fell 0.4 ns before LAT closed, because the rising RL turned SO low while the latch was still open
(column scratch deck). kt_phase closes LAT before PCHB falls.

## Simulation

**The tt pattern run took about an hour.** With `reltol=1e-4`, the sparse solver and a 0.1 ns step
limit, the first four cycles took 250 s, or about 52 s a cycle (57 minutes for the run, extrapolated).
Each time point costs about 86 ms, almost all of it in the 2,300 PSP devices, so the cure was fewer
points and cheaper solves. KLU, the default `reltol=1e-3`, Gear integration and a 0.5 ns step limit
cut the whole tt run to 18 minutes of CPU. Edge times agree with the slow settings within 35 ps, and
the boosted wordline peak within 2 mV. Trapezoidal integration was faster still (74 s for four
cycles) but put the boost peak 50 mV low, so Gear was kept.

**Held cells flipped in the middle of a run.** A cell holding 0 in row 12 of the tt pattern run jumped to
1.2 V in one time step at 547.6 ns, while nothing that reaches it moved, and the read-mismatch bench
showed the same at ff_hot in 3 of 12 samples (up to 2 bits wrong, a read line 0.8 V below the sense trip).
ngspice's truncation-error control ignores charge changes below chgtol, 10 fC by default, and a cell
node swings only 1 to 2 fC, so a step in which Newton landed in the other stable state was accepted.
Every configuration now sets `chgtol=1e-15`. The row 12 flip and the read-mismatch failures are gone
with it, at 1.65 times the CPU time of the pattern run (629 s against 382 s for the first 600 ns at tt;
1e-16 cost 2.5 times). These were scratch copies of the pattern and read_mc decks, schematic array.

**Newton stalled while a cell flipped.** With chgtol set, one of 40 mismatch runs of the write-time walk
at sf_cold (sample 16) still stopped with "timestep too small" at 308.8 ns, reported on the internal
node of the bench's clock buffer. It is the same abort that the first cut met in the pattern run at ff,
1.08 V, 85 C. The waveforms of a run that got through show nothing else moving at that time but the
written cell, whose Q was crossing 90% in its regenerative flip, so the reported node was only where the
iteration gave up. A shunt of 1 or 100 TOhm from every node to ground let that sample finish, but the
pattern run in CI then stopped the same way at ss_cold, in the middle of a write at 129.6 ns with
1 TOhm and at 649.6 ns with 100 TOhm, and at sf_cold at 828.8 ns. Scratch copies of those decks, run to
just past the abort, finished with a 0.1 ns step limit (with or without the shunt) or with abstol at
0.1 pA, while 100 Newton iterations a step, a second-order limit on Gear and a vntol of 0.1 uV did not.
The whole-core and write-time decks now limit the step to 0.1 ns and every configuration sets
`abstol=1e-13`; the shunt is gone. In the busy cycles the shorter step cost almost nothing (220 s
against 216 s for the first 140 ns at ss_cold).

**ngspice turned the supply net into a parameter.** With the periphery as one subcircuit of 122
ports, the net vdd at the end of its instance line became the node `{vdd}` as soon as the deck held
more `.param` lines (signoff adds a hundred spare ones), so the whole periphery ran unpowered. The
periphery now takes VDD, VDDA and VSS as its first ports (read_access, tt and ss_cold).

**`rusage totaltime` prints nothing after a `write`.** The pattern bench's CPU time comes from
`rusage time`, which prints the total analysis time.

**The write time of a marginal cell depends on the step limit.** In the write-time walk at ss_cold,
sample 2 (the slowest of 40), the cell written with a lone 1 in column 10 dwells for about 0.5 ns with
Q at 0.64 V, at the trip point of PL/NL, after WWL (1.253 V) and VT (0.620 V) have settled. How soon it
leaves depends on the integration, because Gear grows an unstable mode faster than it really grows once
the step is a fair part of its time constant. The same cell took 1.58 ns with a 1 ns step limit,
1.94 ns with 0.1 ns, 1.98 ns with 0.05 ns and 2.00 ns with 0.02 ns (scratch copies of the write_time
deck). The 0.1 ns limit therefore stays in the write-time and whole-core decks, although abstol alone
now carries sample 16 at sf_cold through the flip that used to stop it. A longer step could also let a
cell that would not be written flip by itself, so the pattern keeps it too. Note that write_time reads
about 60 ps (3%) fast at its slowest sample.

**Quiet time was most of the slice benches' cost.** The retention hold was 1 ms, and 1007 of the 2267
time points of the ss_cold run fell in it. The rows now hold 1 us, because whether the hold is static
is shown by the N-curve rows of hold_margin, and the split and the hold current at the end of the hold
agree to every printed digit with the 1 ms run at ss_cold and ff_hot (58.9 s to 35.0 s of analysis at
ss_cold). The sweeps toward the retention limit keep the 1 ms hold (bench retention_hold), since there a
cell that has lost its state moves slowly. read_mc now limits its step to 0.5 ns. 40 runs at ss_cold
and 40 at ff_hot read every bit, reads moved by at most 0.4 ps and the read-line margins by 1.8 mV, and
the time points fell by a fifth. row_periph went from a 10 ps to a 20 ps step limit (117.6 s to 70 s at
ss_cold), with every printed time within 5.5 ps and every level within 0.6 mV. At 40 ps the phase
generator's edges moved by 10 ps. Every generated deck now stops 0.5 ns after its last clock edge.

**The write slice keeps its fifteen idle wordline drivers.** They are 360 of the 929 transistors of a
write-time run, but they load the predecoded lines and the boosted rail, and only an ideal element could
stand in for them one by one. They are now folded into three groups of identical drivers, which carry
the same currents with 72 transistors (Cost of the benches against T_REF).

**Figures printed as `bench.figure = value` were not read.** signoff takes the bench from the
configuration, so the post scripts print `figure = value`.

## Row decoder and phase generator

**The access opened before a routed controller's inputs had settled.** The controller's outputs reach
the core as late as T_ARR = 1.2 ns after CLK. With the inputs there, the L = 0.6 um delay line opened
the access 7 ps before the predecoder settled at ff_hot, and at ss, 1.32 V, -40 C it opened before
the new address had arrived at all. The last four stages are now L = 1.0 um. The access opens
2.47 ns after CLK at tt, 2.84 ns at ss_cold and 2.02 ns at ss, 1.32 V, -40 C, with at least 0.55 ns
between the settled predecoder and the opening (bench row_periph; the crossings are in
runs/crossings.txt). The access still ends at the falling edge, so nothing that binds moves.

**The boosted wordline passed 1.6 V at the crossings.** The boost is a fixed share of VDD, so the
highest supply with the MIM at wcs gave 1.602 V in the first cut. The capacitor is now 3.7 x 3.7 um,
and the drawn array's wordline wire is 21 fF against the 9 fF estimated, which lowers the share
again. The write-margin study was run again at 1.16 VDD, the boost that remains at ss_cold (see the
study below).

**The first boost capacitor was too large.** A 5 x 5 um MIM capacitor (37.5 fF) on the shared
wordline supply VWL, which carries about 95 fF, lifted WWL to 1.55 V at tt (1.29 x VDD), so the fast
corners would pass the 1.6 V limit. A 3.8 x 3.8 um capacitor (about 22 fF) gives 1.29 V at ss_cold and
1.54 V at ff_hot (bench row_periph).

**VWL fell below VDD when the boost ended.** The kick fell in about 50 ps, before the VDD switch had
closed, and VWL undershot VDD by 81 mV at ss_cold and 108 mV at ff_hot. The kick now falls through a
0.5 um pull-down, and the switch closes two inverter delays after it, which leaves 25 to 45 mV (bench
row_periph).

**The access opened late.** With delay stages of L = 0.7 um the access opened 1.82 ns after CLK at tt;
L = 0.6 um gives 1.49 ns (bench row_periph).

**The latch closed too close to the precharge.** With two delay stages behind LAT, PCHB fell only
0.11 ns after LAT at tt. Four stages give 0.16 ns at tt and 0.11 ns at ff_hot (bench row_periph), which
is inside what the latch tolerates (see the column periphery above).

**The replica wordline fell with the real ones.** With a 1.5 um pull-down WLREP fell only 3 to 9 ps
after the real wordlines. A 1.0 um pull-down makes it 27 to 67 ps later at every corner (bench
row_periph).

**A block bench ran its transient twice.** ngspice in batch mode ran the deck's analysis again after
the .control block. Ending the block with `quit` halved the run time (bench row_periph).

## Crossings

The five corners leave out crossings that the ranges allow. `make crossings` runs every block bench
once at eight of them (benches/crossings.toml), the read slice with two mismatch draws, the static hold,
and the whole pattern at three. Nothing failed. The records are runs/crossings-*.txt, made with
`chgtol=1e-15` but before abstol and the 0.1 ns step limit were set. The block benches are
schematic; the pattern runs use the extracted array.

| Crossing | Access opens (ns) | Input margin (ns) | WWL peak, row_periph (V) | Boosted write margin (mV) | Read, read_mc (ns) |
|---|---|---|---|---|---|
| ss, 1.32 V, -40 C | 2.02 | 0.55 | 1.539 | 242 | 0.50 |
| ff, 1.08 V, 85 C | 2.91 | 1.43 | 1.229 | 319 | 0.44 |
| sf, 1.32 V, -40 C | 1.87 | 0.46 | 1.523 | 254 | 0.39 |
| fs, 1.08 V, 85 C | 3.25 | 1.68 | 1.243 | 269 | 0.57 |
| ff, 1.32 V, 85 C, MIM wcs | 2.31 | 0.90 | 1.534 | 494 | 0.33 |
| fs, 1.32 V, 85 C, MIM wcs | 2.49 | 1.02 | 1.536 | 452 | 0.40 |
| ss, 1.08 V, -40 C, MIM bcs | 2.84 | 1.22 | 1.233 | 82 | 0.87 |
| sf, 1.08 V, -40 C, MIM bcs | 2.52 | 1.00 | 1.231 | 88 | 0.67 |

The input margin is the time from the settled predecoder to the opened access, for inputs at T_ARR.
The boosted write margin is cell_margin's ceiling of Q against the PL/NL trip point with the wordline
at 1.16 VDD, so it does not follow the MIM corner. The read slice read no bit wrong, and the lowest read
line in a read of a 0 stayed 417 mV above the sense trip. The hold margin at 0.85 V was at least 366 mV
(344 mV over 40 mismatch runs at each crossing).

The whole pattern read back every bit at ff, 1.08 V, 85 C (where the first cut stopped), at ss,
1.32 V, -40 C and at fs, 1.32 V, 85 C with the MIM at wcs. The boosted wordline peaked at 1.581 V at
the last two, against 1.602 and 1.601 V in the first cut. The pattern's peak sits 42 mV above the
row_periph figure, so the row at the worst crossing is held on the pattern bench
(signoff/koktail_crossings.toml).

**The checkerboard hid the highest boost.** At ss, 1.32 V, -40 C with the MIM at wcs, a word of ones
written over zeros boosted WWL to 1.5967 V, against 1.5797 V for the checkerboard over its inverse and
1.5607 V for zeros over ones (bench boost_peak, extracted array, one write each). The pattern writes
only checkerboards, so its peak read 17 mV low, and the margin to 1.6 V at that crossing is about
3 mV. The short whole-core bench boost_peak writes ones over zeros at words 0, 1, 8 and 15, and holds
the row crossing_boost_peak at ss and fs, 1.32 V, with the MIM at wcs (1.5965 and 1.596 V). The row
pattern_boost_peak at the five corners still reads the checkerboard, and the crossings bound it. The
junction of the drivers' n-well on VWL, which the drawn periphery adds, lowers the boost.

## Array layout

The array is drawn by layout/kt_array.tcl. A cell is 3.56 x 2.26 um, odd rows are mirrored so that
neighbours share their VSS rail with its substrate tie and their VDDA rail with its n-well tie, and
every row's tail and lift sit at the right end under one n-well on VDD. WBL and RL run on Metal3,
WWL, RWL and VT on Metal2, the rails on Metal1. The array is 2408 um2.

**The wire loads are about twice the estimates.** The estimates assumed a 3 x 2 um cell. The drawn
wires, from the extracted netlist (`signoff extract signoff/kt_array.toml kt_array`, wire capacitance
only), are:

| Net | Extracted wire (fF) | Estimate (fF) |
|---|---|---|
| WWL, each row | 21.4 | 9 |
| RWL, each row | 18.5 | 9 |
| VT, each row | 16.1 to 19.2 | 9 |
| TAIL, each row | 1.0 | 1 |
| WBL, each column | 11.5 to 12.5 | 6 |
| RL, each column | 10.7 to 11.9 | 6 |

The whole array carries 1165 fF of wiring (kt_array.wiring_fF). The benches that stay schematic (the
slices, the column slice of read_mc and the block benches) now carry the extracted figures as their
wire loads, so the write-time walk at ss_cold sees the heavier wordline.

**Probes of the array's inner nets were lost inside the core.** signoff maps a probe or `.ic` such as
`v(xarray.xr3.xc5.q)` onto the extracted net `xr3_xc5_q` only for an instance at the top of the deck.
Inside koktail_core the `.ic` lines stayed unmapped and ngspice stopped. The whole-core benches now
place the periphery (koktail_periphery) and the array side by side at the top of the deck.
koktail_core still joins the two for a user of the netlist.

## Periphery layout

The periphery is drawn in three blocks around the array and joined by koktail_periphery, all in the
array's coordinates. kt_rowdrv (layout/kt_wldrv.tcl) stacks sixteen kt_wldrv at the 2.26 um row pitch,
mirrored like the rows, 24.42 um wide from x = 63.30 um. kt_columns (layout/kt_column.tcl) places sixteen
3.56 um column slices of 15.15 um under the array. kt_control (layout/kt_control.tcl, 38.23 x 29.39 um)
holds kt_phase, both predecoders, kt_boost with its MIM and the replica wordline in four rows of gates,
under the driver column. koktail_periphery.tcl draws fourteen Metal4 tracks between the driver column
and the control block, five Metal3 jogs from the column lines to the control block's left edge, the
replica wire (one row of Metal2 under the array's bottom edge) and two taps onto the array's own VSS
and VDD rails. The core (layout/koktail_core.tcl) only places the two and adds its pins, and is
100.73 x 77.05 um, 7761 um2. Every block passed the kit's DRC and LVS alone while it was drawn, and
signoff/koktail_core.toml checks the assembled core.

**The drivers could not meet the array.** WWL and RWL ended at the last column on Metal2, and TAIL
entered the tail on a short Metal1 stub, so a driver beside the tail reached none of the 48 lines (R24).
The tail now carries WWL and RWL on Metal2 to x = 63.30 um, and brings TAIL out on a free Metal2 track
at 0.70 to 0.90 um of the row, where kt_rowdrv's lines abut.

**A block read back from GDS failed the kit's DRC.** Magic rebuilds the implants and the thick-oxide
marker of a cell that it reads from GDS, and the array's tail came out with pSD and NW errors. The
periphery and core scripts read their blocks with `gds readonly true`, which writes them back as drawn.
Magic's own DRC still flags the tail of a read-back array, so the core script does not run it. The
blocks are checked by their own scripts, and the kit's deck checks the core.

**Magic's MIM check flags the top plate's own strap.** Magic reports MIM.e where TopMetal1 leaves the
MIM, even on a bare test capacitor with its strap. The kit's KLayout deck, which signoff runs, passes
the same geometry, so the control block and the periphery leave that one rule out of their Magic count.

**The drawn wire loads are three to five times the estimates.** From `signoff extract
signoff/koktail.toml koktail_periphery` on 71f0574, with the wire's coupling to other lines counted as
to ground (most of it goes to lines that stay still while the line switches):

| Net | Estimate (fF) | To VDD and VSS (fF) | All wiring (fF) |
|---|---|---|---|
| VWL | 6 | 15.7 | 54.9 |
| WLREP | 9 | 9.4 | 19.9 |
| ACCR, ACCW, ASSIST | 6 | 6.5 to 14.5 | 23.5 to 31.4 |
| PA0 to PA3, PB0 to PB3 | 6 | 3.5 to 7.0 | 24.4 to 31.8 |
| PCHB, LAT, WEN | 10 | 10.8 to 15.0 | 34.2 to 43.9 |
| WWL, RWL, TAIL inside the driver, row 0 | | 0.4, 0.6, 1.1 | 4.8, 1.2, 7.1 |
| WBL, RL inside the column slice, bit 0 | | 2.0, 0.4 | 4.1, 2.5 |

The predecoded lines and the enables run the height of the driver column as Metal3 at a 0.6 um pitch,
so most of their load is coupling to each other. VWL couples to the TAIL and WWL tracks that pass under
it in every row. The estimates now carry the "all wiring" figures (netlist/gen_core.py), in the slices,
the column slice, kt_rowdec_wired for the block benches, and the column controls of row_periph and the
model's read path. The whole-core benches simulate the extracted periphery itself.

**The kit's well junction stopped a write.** With the kit's ddnwpsub on VWL (ab = 139.7 pm2, pb =
98.7 um), mismatch run 36 of the write-time walk at sf_cold stopped at 48.8 ns, at the boost's peak,
with "timestep too small" in the subcircuit's DC diode, which sits behind 500 kOhm with no capacitance
of its own. Over these wells that diode carries less than 1 fA. netlist/kt_vwl_well.spice now holds the
subcircuit's area and corner diodes only, with the kit's figures. Its capacitance equals the kit's
from 0 to 1.6 V at -40, 27 and 85 C (42.4 fF at 1.08 V and -40 C, 39.3 fF at 1.6 V), and the same run
then finished, its WWL peak within 0.2 mV of a run with a fixed 42 fF.

**The drawn VWL took 87 mV of the boost.** The boost's share is set by the MIM against everything on
VWL. The drawn wells of the drivers' WWL PMOS (one 3.27 x 37.16 um stripe, 121.5 um2 and 80.9 um) and of
the boost's switch (5.73 x 3.18 um, 18.2 um2 and 17.8 um) add about 42 fF of junction at 1.08 V
(netlist/kt_vwl_well.spice), which Magic does not extract (R25),
and the wiring adds about 49 fF more than its estimate. In row_periph at ss_cold the boosted WWL peaked
at 1.2584 V before the periphery was drawn (on 4b4f208), 1.2134 V with a 35 fF well alone, and 1.1716 V
with the drawn wiring and wells. One point of the boost is worth about 11 mV of the write margin at
ss_cold (Write-margin study). The MIM was resized until the peak came back:

| MIM side (um) | WWL peak, row_periph at ss_cold (V) |
|---|---|
| 3.7 | 1.1716 |
| 4.4 | 1.2142 |
| 4.8 | 1.2398 |
| 5.1 | 1.2594 |
| 5.2 | 1.2660 |

The MIM is now 5.1 x 5.1 um (about 40 fF). With it, ones written over zeros on the whole core, the
array and periphery extracted and the well in place, peak at 1.578 V at ss, 1.32 V, -40 C and 1.5755 V
at fs, 1.32 V, 85 C with the MIM at wcs (boost_peak, `signoff sim signoff/koktail_crossings.toml
boost_peak` on 71f0574), against 1.5965 and 1.596 V before. The well loads VWL less at the peak, where
its junction is reverse biased harder, and the extracted coupling to the selected row's own WWL rises
with VWL. The write-time walk at ss_cold without mismatch wrote in 1.386 ns (1.254 ns before), since the
heavier predecoded lines and enables slow the wordline itself.

**The drawn delay line opens the access 1 ns later.** The long-channel stages of kt_phase's delay line
drive about 7 fF of gate each, and the drawn block adds 2.5 to 3.7 fF of wire to each stage's output
(xphase_dl1 to dl7), with 26 fF on CLKI. On the whole extracted core the access opens 3.63 ns after CLK
at tt and 4.45 ns at ss_cold, against 2.61 and 3.06 ns on the schematic with estimates (model bench,
`make model-params` on e158cbc). Nothing needs the access earlier: the write takes at most 1.91 ns of
the 10 ns high phase at ss_cold, and the controller samples DOUT at the next rising edge. The later
opening only adds to the inputs' settle margin, so the delay line was left as it is.

**The model's reads moved onto the whole core.** With the model's read path still on a one-column
schematic bench and its reference on the extracted core, the model read 18 to 20% fast at every corner
(limit 15%), because the drawn periphery's wiring slows both the opening and the read. The read path of
the model bench is now the whole core with the extracted array and periphery at 1.08, 1.2 and 1.32 V,
and its run at the corner's own supply is the reference, so the row checks the model's code and
interpolation against the transistors that it was taken from (0.007 to 0.087%). A whole-core read costs
about what the one-column bench did (102 against 93 s at tt), and the separate reference run is gone.

## Benches and measurements

**The raw file's variable count was read from the wrong line.** Splitting the header at
"Variables:" also matched "No. Variables:". The known-answer test of the waveform reader caught it,
and the header is now split at the line that starts with "Variables:".

## Model and its bench

**The bench inputs arrived 0.15 ns before T_ARR.** The whole-core benches launched their PWL sources
1.05 ns after CLK, and the comment beside it said that the kit's buffer brought the arrival to T_ARR.
Measured at the core's pins in a tt run of the pattern deck with those sources, the arrival was 1.04 to
1.05 ns after the core's CLK. The sources now switch 1.21 ns after CLK, which by the same offset puts
the arrival at 1.20 to 1.21 ns at tt (not measured again on those benches). The pattern bench, which
now takes its inputs from the controller, prints the latest arrival (pattern.t_arrival_ns, see
Controller in the whole-core run).

**Icarus read a concatenation as unknown.** `$isunknown({WE, A})` returned 1 in Icarus 13 with every
bit known, so the model spoiled one access a run. The model tests each input on its own.

**A retention level of 0.2 V kept the data.** The logic bench took 0.2 V as a level below retention,
but the model bench found the cell bistable down to 0.16 V at tt (0.14 to 0.25 V over the corners), so
the case passed where it had to fail. The bench now lowers VDDA to half the model's V_RETAIN.

**The first circuit fault moved the model and no row.** A keeper drawn at minimum length (0.15/0.13 um
in place of 0.15/1 um) slowed the read of a 1 at ss_cold from 0.80 to 1.49 ns (read_access, extracted
array), far inside 6 ns. Drawn as a copy of the precharge device (0.3/0.13 um) it held RL up, so a 1
was never read and read_access printed 16.9 ns, but then the model bench's read path read a wrong bit
and the bench stopped without parameters. The planted fault is now a delay line whose last four stages
are drawn at 0.6 um, like its first two. The model bench at ff_hot then gives T_OPEN = 1.42 ns in place
of 2.41 ns, and input_settle_margin reads -0.007 to 0.207 ns at the five corners (bench row_periph,
schematic, on a patched copy).

**The model kept data below the level that a mismatched cell needs.** V_RETAIN was the lowest VDDA
at which the N-curve of one nominal cell stays bistable (0.14 to 0.25 V). Mismatch moves that level by
about 15 mV rms at tt and 18 mV at fs_hot, and at fs_hot 40 mismatch samples lose bistability between
0.215 and 0.285 V against 0.25 V for the nominal cell. The model bench now sweeps 40 copies of the cell
with the kit's mismatch models (seed 1) in one ngspice run, takes each sample's lowest bistable VDDA in
5 mV steps, and sets V_RETAIN to the mean plus 4.47 times the 95% upper bound of sigma, never below the
worst sample. A cell beyond 4.47 sigma occurs in one macro of 1000 with 256 cells. The levels are
0.240 V (tt and ss_cold), 0.245 V (ff_hot), 0.253 V (sf_cold) and 0.352 V (fs_hot). VDDA is moved with
`alter` on its source, because `reset` after `alterparam` parses the kit's mismatch library again. The
bench prints the level it derives beside the committed one and fails where they differ, except under
`make model-params`, which writes them. The retention slice held both values at fs_hot with VDDA at
0.402 V, 50 mV above the new level, in all 40 mismatch runs (runs/retention_level.txt).

**The model's reference read ran longer than its figure needs.** It wrote both words before reading
them, 7 cycles in all. States set by .ic and three reads give the same two timed reads (every DOUT bit
rising, then falling) in 4 cycles, which halved the reference's analysis at tt (191 s to 96 s, read
time 0.4343 to 0.4340 ns, extracted array).

## Controller in the whole-core run

**vlnggen cannot carry a 42-bit input vector.** Its shim sets and reads port bits with a 32-bit shift,
so the wrapper of kt_ctrl (benches/cosim/kt_ctrl_cosim.v) has two input vectors (DOUT, and the clock
and commands) and one output vector. vlnggen also lists ports smallest first and exits 0 when Verilator
or the compiler fails, so `make cosim` empties build/cosim first, and requires the library and the
port list of benches/cosim/ports.txt.

**ngspice ran the whole core at trtol = 1 because of the controller.** Any XSPICE element in a circuit
makes ngspice lower trtol from 7 to 1 for every device ("Reducing trtol to 1 for xspice 'A' devices" in
the log), so the pattern run with kt_ctrl took about twice the time points of the deck with PWL
sources. The adc_bridge on the clock was not the cause. Part 1 at tt took 1683 s of analysis with the
old drive (adc_bridge on a PWL clock) and 1698 s with the controller on a digital stimulus (23741 and
23727 accepted time points, about 100,000 Newton iterations each). With `set xtrtol=7` in the control
block the same part took 916 s (13118 accepted and 3449 rejected points, 55197 iterations). Every
figure stayed within 4 ps and 0.5 mV, except the input margin, which follows the later arrival below.
These runs are in build/work/pattern (extracted array, machine shared with other runs).

**The controller now runs from a digital stimulus.** Its clock, reset and the user's commands come from
one d_source whose file the generator writes (benches/pattern_part1.stim and pattern_part2.stim), and
only DOUT, which the controller reads, passes an adc_bridge. The analog CLK still reaches the core from
its PWL source through sg13g2_buf_4. d_source refuses a file whose times do not rise strictly, prints a
message and runs on at the first line's levels, so the controller saw no clock in the first trial. The
generator keeps the stimulus times in whole femtoseconds, and pattern_post fails on d_source's messages.

**The digital clock moved the inputs' arrival.** The controller's clock switches at the 50% point of
the CLK source, ahead of the core's CLK behind the clock buffer. With d_cosim's delay at 1.2 ns the
last input reached the core 1.246 to 1.247 ns after the core's CLK at tt, ff_hot, ff 1.08 V 85 C and
ss 1.32 V -40 C (5-cycle runs), since the clock buffer and the port buffers move together. The delay is
now 1.165 ns, and the row pattern_input_arrival holds the arrival at 1.2 ns or later. The least seen in
the whole parts was 1.2098 ns at sf_cold.

## Write-margin study

A 1 is written through NW alone as a source follower, so Q can rise no higher than a threshold below
the wordline. The study compares that ceiling with the trip point of the PL/NL inverter, which must be
crossed for the cell to flip, for two ways of raising the ceiling: the bootstrapped wordline with a
short NR, and a long, low-threshold NR with the wordline at VDD. The ceilings are taken with VT lifted
by ML and 1 uA drawn from Q (bench cell_margin, `make write-margin`, runs/cell_margin.txt). The study
chose the boost at 1.21 VDD. The drawn array with the 3.7 um capacitor boosts only to 1.16 VDD at
ss_cold, so the bench now takes that level, and the boosted columns below are at 1.16 VDD for
ss_cold, sf_cold and ff_hot. The tt and fs_hot rows are still the first study's, at 1.21 VDD.

| Corner | PL/NL trip (mV) | Ceiling, WWL at VDD (mV) | Ceiling, boosted (mV) | Margin at VDD (mV) | Margin boosted (mV) |
|---|---|---|---|---|---|
| tt (1.21 VDD) | 540 | 717 | 869 | 177 | 328 |
| ss_cold | 530 | 509 | 612 | -21 | 82 |
| sf_cold | 552 | 547 | 640 | -5 | 88 |
| ff_hot | 536 | 917 | 1029 | 381 | 493 |
| fs_hot (1.21 VDD) | 525 | 854 | 1026 | 329 | 502 |

At 1.21 VDD, over 40 mismatch runs at ss_cold, the boosted margin was 124.6 mV on average with a sigma
of 20.3 mV, and never below 78.8 mV. At sf_cold it was 129.8 mV (sigma 20.1 mV), at least 82.8 mV.
These runs were scratch copies of the cell_margin deck with the kit's mismatch models and seeds 1 to
40, and they were not repeated at 1.16 VDD. With the same sigma the least of 40 runs would sit near
35 mV, an estimate. The binding check is the write-time walk over 40 mismatch runs at ss_cold, which
writes with the real boost (row write_time_mc).

The long NR was tried at 0.15 um width without the boost.

| NR length (um) | Margin at ss_cold / sf_cold (mV) | Cell leakage at ff_hot, Q=0 / Q=1 (nA) | 256 cells at tt, all 0 (nA) |
|---|---|---|---|
| 0.5 | -21 / -5 | 1.78 / 5.90 | 17.8 |
| 1 | -23 / -10 | 2.45 / 6.35 | 36.7 |
| 2 | -37 / -27 | 3.71 / 5.04 | 72.7 |
| 5 | -54 / -47 | 7.36 / 3.08 | 179 |
| 10 | -62 / -55 | 13.3 / 2.03 | 353 |

No length writes a 1 without the boost, because NW sets the ceiling and the long NR's small W/L
cancels its lower threshold. Its gate leakage also grows with its area, so 1 um already misses the
25 nA budget at tt, 5 um misses the 150 nA limit, and 10 um draws 3.4 uA at ff_hot. We keep the boost,
and NR is 0.5 um long only to hold written zeros low against the lifted VT.

## Cost of the benches against T_REF

CI's CPU budget is counted in T_REF, the analysis time of the pattern's tt part 1 of f05ec6d in a run as
busy as CI. `signoff sim signoff/koktail.toml pattern -j 8` in a clone of f05ec6d on this machine, with
all eight cores busy with the pattern's parts, gave T_REF = 961.8 s (13147 accepted and 3446 rejected
time points, 55540 Newton iterations, the counts of the earlier runs of that part). The release before
took 396 minutes of user CPU in its CI run (c35d153), 24.7 T_REF against this T_REF.

Each change below was measured on one bench at one corner, before and after, with the run's analysis
time, time points and Newton iterations (ngspice's rusage). Times of runs that shared the machine with
different loads are given with the load; the counts do not depend on it.

**The slices carried fifteen idle wordline drivers.** A slice keeps the drivers of the rows that it
leaves out, since they load ACCR, ACCW, ASSIST, the predecoded lines and the boosted VWL. Drivers whose
predecoded lines move alike in every bench of the slice carry the same currents, so
netlist/gen_core.py now folds each such group into one kt_wldrv_fold with m = copies on every device
(netlist/gen_fold.py writes it from kt_wldrv's netlist in make netlists; the kit passes m to the PSP
device as its multiplier). The one-row write slice keeps driver 0 and folds the other fifteen into groups
of 3, 3 and 9, the two-row retention slice folds fourteen into 2, 3, 3 and 6, and the two-column read
slice, whose bench reads only rows 0 and 15, folds the drivers of the fourteen idle rows into seven, and
the rows of a group share its wordlines and tail line, which are gates held idle. A folded group has one
mismatch draw, and every other device of a mismatch run now draws other numbers from the same seed, so
the samples of write_time_mc, retention_mc and read_mc are new draws of the same distributions.

| Bench, corner | Before: s, accepted + rejected points, iterations | After | Figures before and after |
|---|---|---|---|
| write_time, ss_cold sample 2 (two runs side by side) | 129.1 s, 7111 + 2119, 31950 | 87.9 s, 7159 + 2109, 31880 | 1.9397 and 1.7210 ns (new draws) |
| write_time, ss_cold without mismatch, 0.1 ns steps | 127.7 s, 7059 + 2107, 31580 | 89.5 s, 7089 + 2099, 31264 | 1.2651 and 1.2539 ns; VT lift 625.5 and 630.0 mV |
| write_time, ss_cold without mismatch, 0.025 ns steps | 191.0 s, 14876 + 1063, 43828 | 124.0 s, 14868 + 1020, 43784 | 1.30818 and 1.30771 ns; VT lift 632.1 and 632.5 mV |
| retention, ss_cold, vret 0.85 V (loaded machine) | 39.7 s, 916 + 366, 4879 | 32.3 s, 918 + 366, 4942 | 0 errors, split 850 mV, hold 25.33 pA, in both |
| read_mc, ss_cold without mismatch (side by side) | 18.9 s | 15.3 s | 0.81506 and 0.81538 ns; read-line margin 484.6 and 484.3 mV |
| read_mc, ss_cold samples 1 and 2 | 21.0 and 22.7 s, 908 + 331, 4656 (seven runs on the machine) | 16.1 and 16.8 s, 912 + 330, 4679 (four runs) | 0.899 to 0.963 and 0.805 to 0.812 ns (new draws) |
| model, write path at 1.08, 1.2 and 1.32 V, tt | 18.8, 17.2, 17.3 s | 12.0, 11.6, 12.1 s | T_WRITE at 1.2 V 0.54582 and 0.54951 ns |

Without mismatch the folded slices give the same figures: at 0.025 ns steps the write times agree within
0.5 ps and the VT lift within 0.4 mV, and the 11 ps between them at 0.1 ns is the step limit's own error
(the nominal write reads 43 ps fast at 0.1 ns against 0.025 ns), since the two netlists take different
time points while the cell dwells at its trip point.

**The input settle margin ran the whole of row_periph.** The row needs only cycles 0 and 2, in which
every address bit moves once each way. row_periph's circuit and cycles are now benches/row_periph_circuit.sp,
included by row_periph.sp (all its measures but the settle margin) and by row_settle.sp, which stops
6 ns after the clock of cycle 2 (48 ns in place of 96 ns) and carries input_settle_margin,
crossing_input_margin and so the reruns of the short_delay_line fault. At ss_cold: 70.2 s, 4984 + 143
points, 13413 iterations before; 36.7 s, 2508 + 88, 6995 after; t_margin 1.2192 ns in both.

**The model's read-only decks stepped at 0.1 ns.** The read-path bench and the whole-core reference write
no cell, so their step may grow to 0.5 ns, as read_mc's does. At tt the read path at 1.2 V took 1267
accepted points at 0.1 ns and 897 at 0.5 ns; T_OPEN moved from 2.6069 to 2.6088 ns and T_READ from
0.43158 to 0.43182 ns, less than 0.1 ns moves them against 0.05 ns (2.6024 and 0.43229 ns). The whole
model bench at tt took 428 s of CPU in place of 488 s (read path 92.5, 91.9 and 93.9 s to 84.0, 80.0 and
82.4 s, reference 102.3 to 93.4 s, write path as above, N-curves 30 s), with the reference read 0.43395
and 0.43417 ns and the model's error 0.45 and 0.50%.

**Tried and not kept**, each on one bench at one corner:

- The pattern with steps of up to 0.25 ns: part 1 at tt took 50057 iterations in place of 55540 (855 s
  against 962 s beside other runs) with every figure within 1.2 ps and 0.1 mV, but part 1 at sf_cold
  stopped at 88.8 ns with "timestep too small". The 0.1 ns limit stays.
- abstol at 1 pA in place of 0.1 pA: the pattern's tt part 1 took 55049 iterations (1% fewer), and the
  write-time walk at ss_cold (sample 2) stopped at 209.8 ns with "timestep too small" on the clock
  buffer, the R16 abort. abstol stays at 0.1 pA.
- chgtol at 10 fC (ngspice's default) in place of 1 fC: 38% fewer iterations in the pattern's tt part 1 (34461) and 37% in the
  write-time sample (20209), but the tail order moved from 0.5277 to 0.5165 ns, the address margin from
  10.1966 to 10.1657 ns, the boost peak from 1.41757 to 1.41945 V and the slowest write from 1.7210 to
  1.6556 ns. The tighter chgtol is the truer one, and stays.
- itl4 = 30 and maxord = 3 on the write-time sample: the same 31880 iterations; its rejected points are
  truncation-error rejections. Device bypass (bypass = 1) gave the same iterations in 107 s against 87 s.
- The first read of the read-only decks dropped, with the DOUT latches set by .ic to the word that it
  used to read: the model's read path at tt took 72 s in place of 97 s, but the read of ones took
  0.42844 ns against 0.43158 ns after a read of zeros. A read after a long idle is 3 ps faster than one
  right after another read, so the model bench, read_mc and array_row keep their first read.
- The write-time walk with the clock's low phase cut to 5 and 3 ns (high phase 10 ns): 29997 and 29161
  iterations in place of 31880, but the slowest write moved from 1.7210 to 1.5902 and 1.6161 ns. What
  the boost and the tail recover in the low phase sets the next write, so the walk keeps 50 MHz.

## CPU time of a CI run

Every run uses one ngspice thread. The table gives the analysis time that ngspice reported in each run
of `.ci/run` on a clean clone of 054cab4 with an empty HOME, on this machine with 8 cores, all busy (the
model bench's minutes are the CPU time it printed), beside the run on 61278f1, the release before, whose
periphery was schematic. T_REF is 961.8 s; the pattern's tt part 1 took 1021 s inside the run on
61278f1 and 991 s, with the extracted periphery, inside this one.

| Runs | Count | CPU minutes on 61278f1 | CPU minutes on 054cab4 | What changed |
|---|---|---|---|---|
| pattern part, whole core with the controller, 34 cycles | 10 | 175.7 | 167.1 (16.2 to 17.1 each) | extracted periphery beside the extracted array |
| write_time_mc, write slice, 17 cycles | 40 | 66.8 | 58.7 | drawn loads and the VWL well in the slice |
| model: reads on the whole core at three supplies, writes, 40 N-curves, Icarus | 5 | 38.3 | 31.2 (5.9 to 6.6 each) | reads on the whole core, no separate reference run |
| read_mc, two-column slice | 80 | 24.5 | 20.2 | drawn loads |
| retention, retention_0v7 and retention_mc, two-row slice | 50 | 23.1 | 20.2 | drawn loads and the well |
| row_settle and the short_delay_line fault's reruns | 10 | 7.0 | 6.1 | drawn loads |
| array_row, now on the extracted core alone (koktail_core) | 3 | 7.9 | 8.6 | the whole core extracted |
| boost_peak and the settle margin at the crossings (koktail_crossings) | 4 | 6.9 | 6.9 | extracted periphery |
| read_access, hold_current, array_hold | 5 | 4.9 | 4.8 | extracted periphery |
| hold_margin (DC), flow (OpenROAD, two threads), logic_bench (Icarus), layout, DRC, LVS and extraction | | not taken apart | not taken apart | four configurations' layout checks |

That is about 324 CPU-minutes of analysis against 334.4 minutes (20061.1 s) of user CPU that
`/usr/bin/time -v` gave for the whole run, 20.9 T_REF, against 23.0 for the run on 61278f1. The run took
47 minutes 39 seconds of wall time: 0.8 for the build and the tests, 40.6 for koktail.toml and 6.2 for
koktail_core, koktail_crossings and kt_array side by side. Every configuration ran as `signoff run
--release` and said SIGNOFF PASS. The benches' times fell although their circuits grew. read_access at
ss_cold took 106 s with the schematic periphery and 115 s with the extracted one, each run alone earlier
in the day, and 104 s inside this CI run, so part of the fall is the machine: the CPU time of one run is
not steady to better than about 10% here.

**The budget of 20 T_REF is met against the day's yardstick.** Right after this CI run, the pattern's tt
part 1 of f05ec6d took 1021.4 s with all eight cores busy (`signoff sim signoff/koktail.toml pattern -j
8` in a clone of f05ec6d), with the same 13147 accepted and 3446 rejected time points and 55540 Newton
iterations as when T_REF was first measured at 961.8 s, so the machine ran 6.2% slower that day. Against
1021.4 s the run took 19.6 T_REF; against 961.8 s it took 20.9. The drawn periphery cost little: the
pattern's tt part 1 with the extracted periphery took 53135 Newton iterations against 55540 on the
schematic periphery of f05ec6d, and read_access ran about as fast. The one cut made with it is the
model bench's, whose three whole-core reads replace a one-column read path and its separate reference
run. The attempts of the release before (below) hold for the rest; the pattern parts alone take 10.4
T_REF of the first figure.

**A later run on a slower day.** `.ci/run` on a clean clone of 269e871 with an empty HOME was green in
65 minutes 16 seconds of wall time and 27328.7 s (455.5 minutes) of user CPU, and every figure of its four
reports' figure lists came out as the README quotes it. Its pattern tt part 1 took 1328.9 s of analysis with 53135 Newton
iterations, the count given above for the extracted periphery, against 991 s in the run on 054cab4, so
the machine ran about 34% slower that day. The yardstick of f05ec6d was not run again on that day, so
this run has no T_REF multiple of its own day. Against the first figure, 961.8 s, it took 28.4 T_REF.

**The budget of 18 T_REF was not reached.** Three attempts are recorded above (Cost of the benches
against T_REF): the devices and transients that no figure needs (the folded drivers, row_settle, the
read-only decks' step), which is what the run above holds; the step limit and solver tolerances, where
every relaxation either stopped a run with "timestep too small" (0.25 ns at sf_cold, abstol at 1 pA at
ss_cold) or moved the figures it had been tightened to hold (chgtol), and the iteration limit, Gear's
order and device bypass changed nothing or cost more; and shorter benches, where dropping the read before
the timed one made the read 3 ps faster and shortening the walk's low phase moved the slowest write by
100 to 130 ps. What is left is set by the locked rows. The ten pattern parts alone took 175.7 minutes in
this run, 11.0 T_REF, and their cost is Newton iterations on 2700 PSP devices that neither a longer step
nor a looser tolerance could spare. The 40 write-time walks (4.2 T_REF) need 17 cycles each at 50 MHz
with every column written (R2) on a slice that now holds no idle device. Every other bench and the build
took 8 T_REF. Within 18 T_REF, everything but the pattern would have had to fit in 7 T_REF.

Before this release the runs were:

| Attempt | Tree | Wall time | User CPU | What it tried |
|---|---|---|---|---|
| 1 | 13dc605 | 57 min 21 s | 407 min | pattern in two parts, controller on a digital stimulus at trtol = 7, shorter slice benches, the configurations one at a time on every core |
| 2 | c35d153 | 54 min 5 s | 396 min | array_row ahead of the short rows, so that its three runs no longer end the spec alone, and koktail_crossings beside kt_array once koktail.toml is done |
| 3 | 61278f1 | 50 min 6 s | 369 min (23.0 T_REF) | folded idle drivers in the slices, row_settle, the model's read-only decks at 0.5 ns |

Most of the cut from 665 minutes to 396 came from one solver setting. Any XSPICE element makes ngspice
run the whole circuit at trtol = 1 (see Controller in the whole-core run), which doubled the time points
of every pattern run. The cost of a time point did not move. Part 1 at tt took 70.9 ms an accepted time
point (16.8 ms a Newton iteration) at trtol = 1 and 69.8 ms (16.6 ms) at 7, with half the points.
