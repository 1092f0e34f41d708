# Design notes

Each entry is a failure met while designing koktail, with its cause and the fix that was kept. Figures
are from schematic simulations, and each names the bench and corner that gave it. Benches whose name
is not a [[bench]] of signoff/koktail.toml were scratch decks built from the same cells.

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

**`rusage totaltime` prints nothing after a `write`.** The pattern bench's CPU time comes from
`rusage time`, which prints the total analysis time.

**Figures printed as `bench.figure = value` were not read.** signoff takes the bench from the
configuration, so the post scripts print `figure = value`.
