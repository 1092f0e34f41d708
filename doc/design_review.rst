Design review of the plan
=========================

Before the first circuit was drawn, the plan of koktail was read against the requirements and
concrete cases were worked through it by hand. Each finding below is a case that failed
on the plan, with what was changed and where the project checks it now. A second reading of the plan
added the cases C1 to C3, and a reading of the plan for the drawn array, the model and the logic,
with the first cut measured at the crossings of the ranges, added R10 to R17. A third reading, of the
released figures, signoff's reports and the CPU table, and of the plan for the drawn periphery and the
second bank, added R18 to R30. Every fix but R28 is built, and each row names the check that covers
it. R28 belongs to the second bank, which is not built yet; the floorplan leaves room for it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 1 cannot be written at ss_cold or sf_cold through NW alone. As a source follower below a
       wordline at VDD, Q stops at 509 mV at ss_cold while the PL/NL inverter trips at 530 mV
       (bench cell_margin, with VT lifted).
     - fatal
     - Each row drives VT with a tail MT and a lift ML on TAIL, so NR feeds Q while the row is
       written. The selected WWL is bootstrapped by a MIM capacitor. TAIL rises before WWL falls.
     - Bench cell_margin at ss_cold, sf_cold and ff_hot (``make write-margin``: ceiling against
       trip, leakage of the long NR); row write_time_mc; rows pattern and pattern_tail_order at every
       corner; row pattern_boost_peak.
   * - R2
     - The checkerboard is not the worst word. Rewriting 0x0000 as 0x0001 loads VT with fifteen NRs
       of cells held at 0.
     - serious
     - The write-time bench walks a single 1 over zeros through every column of a row, and ML is
       sized for fifteen loading cells.
     - Bench write_time (row write_time_mc, 40 runs at ss_cold); the same walk at sf_cold is the
       make target ``write-time-sf``.
   * - R3
     - The access ended on the clock edge that launches the next address and data, so a 0 could be
       written into the wrong row while WWL was still falling.
     - serious
     - The access opens a fixed delay after the rising edge and ends at the falling edge, in the
       order TAIL up, wordlines down, latch closed and precharge on from the replica wordline WLREP.
     - Rows pattern_bitline_after_wordline and pattern_address_after_wordline at every corner, and
       the read of each row after the write of the next one in the pattern.
   * - R4
     - A clock stopped low kept the last row open into retention, drawing 0.1 to 0.25 mA at ff_hot.
     - minor
     - The access runs in the high phase of the clock, so a clock parked low is idle.
     - Bench retention: the clock stops low after a write, and the VDDA current of the hold is
       printed (retention.i_hold_na).
   * - R5
     - The CPU budget did not fit CI. About 100 runs on the whole core at three to five times the
       planned run time.
     - serious
     - The tt pattern run was timed first. Mismatch rows run on slices of the core with data set
       by initial conditions and a quiet hold.
     - pattern.cpu_s in every pattern run, and the run times recorded in doc/design_notes.md.
   * - R6
     - The hold-current budget ignored the hundredfold rise of leakage from tt to ff_hot.
     - serious
     - The budget is set from ff_hot. No long channel sits in a hold leakage path without its
       leakage measured.
     - Bench hold_current with all-0 and all-1 data (rows hold_current_tt and hold_current_ff);
       bench cell_margin for the long NR.
   * - R7
     - The model was fitted on another netlist than the one it is judged on.
     - serious
     - The model takes its read parameters from a bench on the same netlist as the comparison.
     - The model bench (benches/model_bench.py): its read-path bench drives one row and one column of
       the extracted array through the real kt_phase, kt_rowdec, precharge, keeper, sense and latch,
       and the whole-core reference reads the same extracted array. Row model_read_access at the five
       corners.
   * - R8
     - A planted layout fault can reach only nets labelled in the top cell, and kind models runs no
       DRC or LVS.
     - serious
     - Every net that a bench probes or sets is labelled in the top cell of kt_array (every port, and
       Q of all 256 cells as xrW_xcB_Q), and the layout gets a configuration of kind analog. The whole
       core's benches place the array at the top of the deck, where signoff maps those probes onto the
       extracted netlist.
     - signoff/kt_array.toml: DRC, LVS and the planted fault vdda_via_missing, caught by LVS.
   * - R9
     - The retention rows read back at 1.08 V while the plan raised VDDA back to VDD.
     - minor
     - The read-back runs with VDD and VDDA both at vread.
     - Bench retention prints both supplies at the first read; row retention_supplies.
   * - C1
     - Nothing joined the controller's output timing to the opening of the access. A late address
       or data input would be written into the row of the previous address.
     - serious
     - The pattern bench launches every input at the latest arrival the controller may have, and
       the wordline must open after the last input edge. The controller's flow must constrain its
       outputs to that arrival. The arrival was 0.6 ns after CLK here and is T_ARR = 1.2 ns since R11.
     - Row pattern_input_margin at every corner, with the controller's outputs at T_ARR. The flow's
       SDC constrains the controller's outputs to T_ARR (row flow_setup_slack).
   * - C2
     - The self-test's retention pause had no defined end. A fixed count could resume accesses
       while VDDA is still low.
     - serious
     - A paused output and an explicit resume input. CE stays low until resume.
     - Logic bench (row logic_bench): pauses of 1, 2, 17, 1000 and 5000 cycles at 0.85 V pass, no
       access is launched during a pause, and a pause below the retention level fails.
   * - C3
     - The model's read time could be compared with the very run that gave its parameter, so the
       error is near zero by construction.
     - serious
     - The model's parameters come from block benches, and its reference read is a whole-core run in
       the same model bench, since benches share no results (R7 and R14 set its netlist and its
       sequence).
     - Row model_read_access at the five corners (bench model).
   * - R10
     - A self-test command passes kt_ctrl's register, so its read data is sampled two edges after
       kt_bist presents it. Comparing at the first edge checks the previous read, and a clean array
       fails at the first read of the third element.
     - serious
     - The expected data and address travel with the command through a two-stage pipeline, and
       PAUSED and DONE rise only after the last access of the element has closed.
     - The logic bench (benches/logic/tb_logic.sv, row logic_bench): a clean array passes, each
       injected fault reports its first address, PAUSED is checked against the close of the last
       write and DONE against the last compare, and VDDA is lowered in the cycle that PAUSED rises.
       The planted fault bist_early_compare (the R10 slip) fails it.
   * - R11
     - A registered controller output through the clock tree, a flop and a port buffer reaches the
       core 0.72 to 0.88 ns after CLK at the flow's slow corner, while kt_phase opened the access
       only 0.39 ns after the predecoder had settled for inputs at 0.61 ns. With inputs at 1.2 ns the
       access opened 7 ps before the predecoder settled at ff_hot, and at ss, 1.32 V, -40 C it opened
       before the new address arrived (bench row_periph).
     - serious
     - The last four stages of kt_phase's delay line are L = 1.0 um, so the access opens 1.9 to 3.3 ns
       after CLK and at least 0.45 ns after inputs at T_ARR = 1.2 ns have crossed the predecoder, at
       every corner and crossing. Every bench launches its inputs at T_ARR.
     - Row input_settle_margin (bench row_periph, at least 0.3 ns) at the five corners, and
       crossing_input_margin at ss and sf, 1.32 V, -40 C (signoff/koktail_crossings.toml); rows
       pattern_input_margin and pattern_address_after_wordline; every crossing in
       runs/crossings-blocks.txt. The flow (flow/run_flow.py, rows flow_setup_slack and
       flow_hold_slack) constrains the controller's outputs to reach the core by T_ARR at its slow and
       fast corners with the 5% derate. The pattern bench runs the controller through d_cosim, and its
       outputs reach the core at T_ARR or later (row pattern_input_arrival). The planted fault
       short_delay_line fails input_settle_margin.
   * - R12
     - An array-alone bench driven from standard cells leaves WWL at VDD and cannot write a 1 at
       ss_cold, so either a correct array fails or ss_cold is dropped.
     - serious
     - Bench array_row drives the drawn array through the real periphery as schematics (kt_phase,
       kt_rowdec with kt_boost, the column circuits) and writes and reads both values at tt, ss_cold
       and ff_hot.
     - Row array_row_errors in signoff/koktail.toml, with the extracted array beside the schematic
       periphery. signoff/kt_array.toml no longer runs it (R18).
   * - R13
     - The CPU table left out the controller's transistors and the reruns of the planted faults.
     - serious
     - The controller runs compiled inside ngspice (Verilator through d_cosim). The tt pattern run was
       timed again on the extracted array with the controller, and the CPU table of the design notes
       counts every run of CI.
     - The CPU table and CI wall time in doc/design_notes.md. The controller's cost turned out to be
       ngspice's trtol of 1 for any circuit with an XSPICE element (R22): a pattern part at tt now takes
       about 16 minutes of analysis in CI.
   * - R14
     - The model's reference read can leave DOUT without an edge, so the reference reads near zero
       and a correct model fails.
     - serious
     - The reference writes 0x0000 and 0xFFFF into two words and times only reads that follow a read
       of the opposite word.
     - Row model_read_access at the five corners (bench model). Icarus runs the same sequence, and
       both time only the reads that follow a read of the opposite word.
   * - R15
     - The bootstrapped wordline peaked at 1.602 V at ss, 1.32 V, -40 C with the MIM at wcs, and at
       1.601 V at fs, 1.32 V, 85 C with the MIM at wcs, above our own 1.6 V row and within 50 mV of
       the 1.65 V gate rating.
     - serious
     - The boost capacitor went from 3.8 to 3.7 um square, and the drawn array's wordline is about
       twice the wire that was estimated, so the boost is a smaller share of VDD. The write keeps
       its margin at ss_cold and sf_cold.
     - Row pattern_boost_peak at the five corners, and crossing_boost_peak at ss, 1.32 V, -40 C, the
       worst crossing (1.581 V, signoff/koktail_crossings.toml). The pattern at fs, 1.32 V, 85 C with the
       MIM at wcs also peaked at 1.581 V (runs/crossings-pattern.txt). Row write_time_mc, and the walk
       at sf_cold (``make write-time-sf``).
   * - R16
     - The pattern run stopped with "timestep too small" at ff, 1.08 V, 85 C, and gave no figure.
     - serious
     - The cause is numerical. Newton gave up while a cell flipped regeneratively, and the abort was
       reported on an unrelated node. The same search also found held cells that jumped to their
       other state in one step, because the default chgtol of 10 fC is larger than the charge a cell
       node swings. Every configuration now sets chgtol = 1 fC and abstol = 0.1 pA, and the decks of the
       whole core and the write-time walk limit the step to 0.1 ns.
     - The pattern bench at ff, 1.08 V, 85 C and at the two highest-boost crossings, 0 errors
       (runs/crossings-pattern.txt); rows pattern and pattern_tt; the write-time walk at sf_cold.
   * - R17
     - A 1 ms hold at ss_cold shows only that nothing moved within 1 ms, since a cell that has lost
       bistability at vret may take longer than that to move.
     - minor
     - Bench hold_margin takes the N-curve of one cell at vret with the idle access lines and checks
       that it crosses zero three times. The margin is the distance from each stored value to the
       metastable point, which is a DC result and needs no hold time.
     - Rows hold_static (every corner) and hold_static_mc (40 mismatch runs at ss_cold and ff_hot),
       beside the retention rows.
   * - R18
     - The row array_row_errors of signoff/kt_array.toml drives the drawn array through kt_phase,
       kt_rowdec, kt_boost and one column, which have no layout. signoff fails such a row at every
       corner of a kind-analog configuration, as its manual says, so the configuration could not be
       released. It had been listed as a fault of the tool.
     - serious
     - kt_array.toml holds only benches on the drawn array. Bench array_hold ties every wordline low
       and every WBL, RL and TAIL high with the kit's tie cells and takes the VDDA current with all
       zeros and all ones. The write through the real periphery stays in signoff/koktail.toml.
     - Rows array_hold_tt (150 nA) and array_hold_ff (4 uA) of signoff/kt_array.toml, and
       ``signoff run signoff/kt_array.toml --release``.
   * - R19
     - The row rules_violations ran layout/rules.py on the GDS as a command bench. Such a bench never
       reads the simulated netlist, so signoff gives it no value.
     - minor
     - The row is gone. ``make rules`` runs in .ci/run with its tests and fails on any violation.
     - .ci/run (``make rules``, tests/test_rules.py).
   * - R20
     - The model's V_RETAIN came from one nominal cell. At fs_hot, 50 mV above that level, one of 40
       mismatch samples of the hold_margin bench kept only 33 mV of N-curve margin, so a worse cell
       among 256 loses its data where the model still holds it.
     - serious
     - The model bench takes the level from 40 mismatch N-curves at each corner, extended to the
       worst of 256 cells by the rule written beside the parameter in model/params/.
     - The model bench at every corner, which prints the level it derives beside the committed one,
       and the recorded retention run at fs_hot with VDDA at the new level plus 50 mV
       (``make retention-level``).
   * - R21
     - A ``signoff run --release`` on the CI clone emptied the CI run's folders before their figures
       were read, so the README quoted seven rows from the previous release.
     - minor
     - Every figure in the README and the datasheet names the run that made it, and the figures of a
       CI run are read before any other sign-off runs in its clone.
     - The results tables of the README and the datasheet.
   * - R22
     - CI took 101 minutes against a 120-minute landing limit, and drawing the periphery adds
       extraction to every whole-core run.
     - serious
     - The pattern runs in two parts, the controller is driven by digital sources, the benches'
       transients were shortened and the cost of a time point was cut where a measured run showed no
       loss (doc/design_notes.md, Simulation). The slices fold the drivers of their idle rows, the
       settle margin runs on the first three cycles of row_periph (row_settle), and the model's
       read-only decks step up to 0.5 ns, and the model's reads run on the whole core with no separate
       reference. CI's budget is counted in T_REF, the pattern's tt part 1 of f05ec6d with all cores
       busy. With the drawn periphery extracted in every whole-core run, CI on 054cab4 took 48 minutes
       and 19.6 T_REF against the yardstick measured again that day (1021.4 s), 20.9 against its
       first figure (961.8 s), for a budget of 20; the pattern alone takes 10.4, and the attempts
       are recorded (doc/design_notes.md, Cost of the benches against T_REF, and CPU time of a CI
       run). .ci/run runs koktail.toml on every core, the longest runs first.
     - The CPU table and wall time of the clean-clone CI run in doc/design_notes.md, with its ratio to
       T_REF.
   * - R23
     - A listed, drawn koktail_core at the top of a whole-core deck would hide kt_array from the
       locked rows that name it, and those rows would give no value.
     - serious
     - The periphery is drawn as its own listed cell, koktail_periphery, beside kt_array at the top of
       every whole-core deck, and the assembled core is judged only in signoff/koktail_core.toml.
     - signoff/koktail.toml lists both with their layouts; the rows pattern, read_access and
       hold_current and the model's reference run on both extracted.
   * - R24
     - WWL and RWL end on Metal2 at the last column and TAIL enters the tail on a Metal1 stub, so a
       driver column placed beside the array meets none of the 48 lines.
     - serious
     - WWL and RWL are carried through the tail on Metal2 and TAIL is brought out on Metal2, all
       ending at x = 63.30 um, where the driver column abuts.
     - The LVS of koktail_core (signoff/koktail_core.toml) and of kt_array (signoff/kt_array.toml).
   * - R25
     - The n-well of the WWL drivers' PMOS on the boosted rail VWL adds about 31 fF that neither the
       schematic nor Magic's extraction holds. The write margin of 40 mismatch runs at ss_cold would
       fall from about 35 to 15 mV.
     - serious
     - Benches that hold the boost add the well's junction to VWL from the drawn wells' area and
       perimeter (netlist/kt_vwl_well.spice, about 42 fF with the boost's own well), and the MIM is
       now 5.1 um a side, which brings the boost back with the drawn wiring too (doc/design_notes.md,
       Periphery layout).
     - Rows write_time_mc, pattern_boost_peak and crossing_boost_peak, with the well in place, and
       ``make write-time-sf`` (runs/write_time_sf_cold.txt).
   * - R26
     - The row periphery bench reads the boost peak 42 mV below the whole pattern at ss, 1.32 V,
       -40 C with the MIM at wcs.
     - minor
     - The crossing's peak comes from a short whole-core write bench (boost_peak), not from
       row_periph. The whole pattern at the crossings stays a recorded make target.
     - Row crossing_boost_peak of signoff/koktail_crossings.toml on the extracted array and
       periphery, and ``make crossings-pattern`` (runs/crossings-pattern.txt, made before the
       periphery was drawn).
   * - R27
     - With the controller clocked by its own digital source, the core's inputs could arrive about
       0.1 ns before T_ARR after the buffered CLK, so pattern_input_margin would read optimistic.
     - minor
     - The pattern bench measures the latest input edge at the core's pins after the core's CLK and
       prints it (pattern.t_arrival_ns). d_cosim's delay is set so that it is T_ARR or later.
     - Row pattern_input_arrival at every corner, both parts.
   * - R28
     - A second bank on shared wordlines is written by every write to the first.
     - serious
     - Each bank is to have its own row drivers gated by a bank bit, and the floorplan leaves room.
     - Not built yet: the second bank.
   * - R29
     - The estimated wire loads inside kt_rowdec.spice and koktail_core.spice are ideal capacitors,
       which fail the LVS of a drawn cell.
     - minor
     - The estimates left kt_rowdec.spice and koktail_core.spice. The bench netlists (the slices,
       kt_rowdec_wired for the block benches) carry them, with the drawn periphery's extracted wiring.
     - The LVS of koktail_periphery and koktail_core, and tests/test_fold.py, which fails on an ideal
       load in either netlist.
   * - R30
     - When a read of a 1 follows a 1, the output latch opens while RL is still precharged, and DOUT
       falls for about 0.3 ns at ss_cold before it returns high.
     - minor
     - The datasheet's timing table says that DOUT is valid T_READ after the read wordline opens
       and may dip before then. The controller samples DOUT at the next rising edge.
     - The timing table of doc/datasheet.md.
