Design review of the plan
=========================

Before the first circuit was drawn, the plan of koktail was read against the requirements and
concrete cases were worked through it by hand. Each finding below is a case that failed
on the plan, with what was changed and where the project checks it now. A second reading of the plan
added the cases C1 to C3. "Not built yet" means that the part is still on signoff/pending, with the
rule from the fix written into its line there.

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
     - Not built yet (the model is on signoff/pending).
   * - R8
     - A planted layout fault can reach only nets labelled in the top cell, and kind models runs no
       DRC or LVS.
     - serious
     - Every net that a bench probes or sets is labelled in the top cell of kt_array, and the layout
       gets a configuration of kind analog.
     - Not built yet (the layout is on signoff/pending).
   * - R9
     - The retention rows read back at 1.08 V while the plan raised VDDA back to VDD.
     - minor
     - The read-back runs with VDD and VDDA both at vread.
     - Bench retention prints both supplies at the first read; row retention_supplies.
   * - C1
     - Nothing joined the controller's output timing to the opening of the access. A late address
       or data input would be written into the row of the previous address.
     - serious
     - The pattern bench launches every input at the latest arrival the controller may have
       (0.6 ns after CLK), and the wordline must open after the last input edge. The controller's
       flow must constrain its outputs to that arrival.
     - Row pattern_input_margin at every corner. The flow constraint is not built yet (on
       signoff/pending).
   * - C2
     - The self-test's retention pause had no defined end. A fixed count could resume accesses
       while VDDA is still low.
     - serious
     - A paused output and an explicit resume input. CE stays low until resume.
     - Not built yet (the self-test is on signoff/pending, with this rule).
   * - C3
     - The model's read time could be compared with the very run that gave its parameter, so the
       error is near zero by construction.
     - serious
     - The reference read time comes from the whole-core pattern run at each corner
       (pattern.t_read_ns); the model's parameters come from a separate block bench.
     - Not built yet (the model is on signoff/pending); pattern.t_read_ns is printed now.
