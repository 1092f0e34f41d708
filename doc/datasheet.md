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

FIGURES_AT_A_GLANCE

## Pins

### Core (netlist/koktail_core.spice)

| Pin | Direction | Description |
|---|---|---|
| CLK | in | clock; an access opens after the rising edge and closes after the falling edge |
| CE | in | access enable, high for a read or a write |
| WE | in | high for a write, low for a read |
| A[3:0] | in | word address |
| DIN[15:0] | in | write data |
| DOUT[15:0] | out | read data, held from the end of a read to the next read |
| VDD | supply | periphery supply, 1.08 to 1.32 V |
| VDDA | supply | array supply, equal to VDD for an access, down to the retention level in standby |
| VSS | ground | |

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
unchanged until the access has closed, shortly after the falling edge.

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

A read raises the read wordline, and each read line that holds a 1 discharges through the cell. A
skewed inverter senses the read line and a latch passes the result to DOUT, which then holds until the
next read opens. The consumer samples DOUT at the next rising edge, so a read has one cycle of
latency. A write drives the write bitlines from DIN, raises the boosted write wordline and turns the
row's tail off, so the row's virtual ground lifts and every cell of the row takes its bit. At the
falling edge the tail turns on again before the write wordline falls, and the bitlines stay put until
the wordline is low. A stopped clock idles low, which is the precharged idle state.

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

RETENTION_TABLE

## Self-test

With test high, kt_bist runs March C- over the 16 words with solid data (0x0000 and 0xFFFF), in this
order: up (w0); pause; up (r0, w1); up (r1, w0); down (r0, w1); down (r1, w0); up (r0). The test
takes 16 + 80 + 80 cycles plus the pause.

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

SELFTEST_TABLE

## Electrical and timing characteristics

ELECTRICAL_TABLES

## Plots

PLOTS

## Views delivered

| View | Files |
|---|---|
| leaf schematics (xschem) | cells/*.sch |
| SPICE netlists above them (row, array, row decoder, core) | cells/*.spice, netlist/*.spice |
| array layout (Magic Tcl, array only) | layout/kt_array.tcl |
| timed model (SystemVerilog) and its parameters at five corners | model/koktail_model.sv, model/params/*.svh |
| controller and self-test (SystemVerilog) | rtl/kt_ctrl.sv, rtl/kt_bist.sv |
| flow set-up for the controller | flow/ |

The periphery has no layout, and there is no Liberty or LEF view of the macro.

## Not measured

NOT_MEASURED
