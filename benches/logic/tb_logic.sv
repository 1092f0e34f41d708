// Self-checking testbench of kt_ctrl and kt_bist around the timed model of the core
`timescale 1ns/1ps

module tb_logic;

  localparam real PERIOD = 20.0;
  localparam real T_ARR = 1.2;
  localparam real DRIVE = 1.0;
  localparam int MARCH_CYCLES = 400;

  typedef enum {
    NO_FAULT,
    STUCK_AT_0,
    STUCK_AT_1,
    RISE_FAULT,
    FALL_FAULT,
    COUPLING_RISE,
    COUPLING_FALL,
    SHARED_WORD,
    NO_WORD
  } fault_t;

  // Clock and supplies
  logic clk = 1'b0;
  always #(PERIOD / 2) clk = !clk;

  real vdd = 1.2;
  real vdda = 1.2;

  // Controller
  logic        rst_n = 1'b0;
  logic        ce = 1'b0;
  logic        we = 1'b0;
  logic [3:0]  a = 4'd0;
  logic [15:0] din = 16'h0000;
  logic        test = 1'b0;
  logic        resume = 1'b0;
  logic [15:0] dout_seen;

  logic        paused;
  logic        done;
  logic        pass;
  logic [3:0]  fail_addr;
  logic        core_ce;
  logic        core_we;
  logic [3:0]  core_a;
  logic [15:0] core_din;

  kt_ctrl ctrl (
    .clk       (clk),
    .rst_n     (rst_n),
    .ce        (ce),
    .we        (we),
    .a         (a),
    .din       (din),
    .test      (test),
    .resume    (resume),
    .dout      (dout_seen),
    .paused    (paused),
    .done      (done),
    .pass      (pass),
    .fail_addr (fail_addr),
    .core_ce   (core_ce),
    .core_we   (core_we),
    .core_a    (core_a),
    .core_din  (core_din)
  );

  // Controller outputs reach the core at T_ARR
  logic        arrived_ce;
  logic        arrived_we;
  logic [3:0]  arrived_a;
  logic [15:0] arrived_din;

  assign #(T_ARR) arrived_ce  = core_ce;
  assign #(T_ARR) arrived_we  = core_we;
  assign #(T_ARR) arrived_a   = core_a;
  assign #(T_ARR) arrived_din = core_din;

  // Address decoder faults
  // A shared word sends one address to another word. An address that reaches no word
  // opens no wordline, so the precharged read lines read back as 0x0000.
  fault_t      fault = NO_FAULT;
  int          victim = 0;
  int          aggressor = 0;
  int          fault_bit = 0;

  logic        model_ce;
  logic [3:0]  model_a;
  logic [15:0] dout;
  logic        unreached_read;

  assign model_a = (fault == SHARED_WORD && arrived_a == aggressor[3:0]) ? victim[3:0] : arrived_a;
  assign unreached_read = (fault == NO_WORD) && arrived_ce && !arrived_we && (arrived_a == victim[3:0]);
  assign model_ce = (fault == NO_WORD && arrived_a == victim[3:0]) ? 1'b0 : arrived_ce;
  assign dout_seen = unreached_read ? 16'h0000 : dout;

  koktail_model #(
`include "koktail_tt.svh"
  ) dut (
    .CLK  (clk),
    .CE   (model_ce),
    .WE   (arrived_we),
    .A    (model_a),
    .DIN  (arrived_din),
    .DOUT (dout),
    .VDD  (vdd),
    .VDDA (vdda)
  );

  // Cell faults
  // We follow the last settled value of the victim and aggressor bits, since a write makes
  // the word unknown between the opening and the end of the write.
  logic victim_settled;
  logic aggressor_settled;

  always @(dut.mem[victim] or dut.mem[aggressor]) begin
    logic victim_now;
    logic aggressor_now;

    victim_now = dut.mem[victim][fault_bit];
    aggressor_now = dut.mem[aggressor][fault_bit];

    case (fault)
      STUCK_AT_0: if (victim_now !== 1'b0) dut.mem[victim][fault_bit] = 1'b0;

      STUCK_AT_1: if (victim_now !== 1'b1) dut.mem[victim][fault_bit] = 1'b1;

      RISE_FAULT: begin
        if (victim_now === 1'b1 && victim_settled === 1'b0) dut.mem[victim][fault_bit] = 1'b0;
        else if (victim_now !== 1'bx) victim_settled = victim_now;
      end

      FALL_FAULT: begin
        if (victim_now === 1'b0 && victim_settled === 1'b1) dut.mem[victim][fault_bit] = 1'b1;
        else if (victim_now !== 1'bx) victim_settled = victim_now;
      end

      COUPLING_RISE: begin
        if (aggressor_now === 1'b1 && aggressor_settled === 1'b0) dut.mem[victim][fault_bit] = 1'b1;
        if (aggressor_now !== 1'bx) aggressor_settled = aggressor_now;
      end

      COUPLING_FALL: begin
        if (aggressor_now === 1'b0 && aggressor_settled === 1'b1) dut.mem[victim][fault_bit] = 1'b0;
        if (aggressor_now !== 1'bx) aggressor_settled = aggressor_now;
      end

      default: ;
    endcase
  end

  // Model accesses
  int reads = 0;
  int writes = 0;

  always @(posedge dut.rwl) reads++;
  always @(posedge dut.wwl) writes++;

  // Results
  int failures = 0;
  int checks = 0;

  task automatic report(input string name, input string problem);
    checks++;
    if (problem == "") begin
      $display("case %s: ok", name);
    end else begin
      failures++;
      $display("case %s: FAILED (%s)", name, problem);
    end
  endtask

  task automatic next_edge();
    @(posedge clk);
    #(DRIVE);
  endtask

  task automatic cycles(input int count);
    repeat (count) next_edge();
  endtask

  task automatic clear_array();
    for (int word = 0; word < 16; word++) dut.mem[word] = 'x;
    victim_settled = 1'bx;
    aggressor_settled = 1'bx;
  endtask

  // Full March C- with a pause
  // VDDA drops in the cycle where PAUSED rises and is back at VDD before RESUME is raised
  // in the last cycle of the pause, so a pause of one cycle still holds at the low level.
  task automatic march(input string name, input fault_t kind, input int victim_word,
                       input int aggressor_word, input int bit_index, input int pause_cycles,
                       input real pause_vdda, input bit expect_pass, input int expect_address);
    string problem;
    int    waited;
    int    unreached;

    // The word that no address reaches misses one write in the first element and five accesses of each kind
    unreached = (kind == NO_WORD) ? 1 : 0;
    problem = "";
    fault = kind;
    victim = victim_word;
    aggressor = aggressor_word;
    fault_bit = bit_index;
    clear_array();
    reads = 0;
    writes = 0;

    test = 1'b1;
    resume = 1'b0;

    // First element
    waited = 0;
    while (!paused && waited < MARCH_CYCLES) begin
      @(posedge clk);
      #0.1;
      waited++;
    end
    if (!paused) problem = "PAUSED never rose";
    else if (dut.wwl !== 1'b0) problem = "PAUSED rose with a write open";
    else if (writes != 16 - unreached || reads != 0) problem = $sformatf("PAUSED rose after %0d writes and %0d reads", writes, reads);

    // Retention pause
    if (paused) begin
      int writes_before;
      int reads_before;

      writes_before = writes;
      reads_before = reads;
      for (int cycle = 0; cycle < pause_cycles; cycle++) begin
        if (!paused && problem == "") problem = "PAUSED fell before RESUME";
        if (core_ce !== 1'b0 && problem == "") problem = "CE high in the pause";
        if (cycle == 0) begin
          #(1.9);
          vdda = pause_vdda;
        end
        if (cycle == pause_cycles - 1) begin
          #(cycle == 0 ? 8.0 : 9.9);
          vdda = vdd;
          #(4.0);
          resume = 1'b1;
        end
        @(posedge clk);
        #0.1;
      end
      if (paused && problem == "") problem = "PAUSED stayed high after RESUME";
      if ((writes != writes_before || reads != reads_before) && problem == "") problem = "access in the pause";
      resume = 1'b0;
    end
    vdda = vdd;

    // Remaining elements
    waited = 0;
    while (!done && waited < MARCH_CYCLES) begin
      @(posedge clk);
      #0.1;
      waited++;
    end
    if (problem == "") begin
      if (!done) problem = "DONE never rose";
      else if (reads != 80 - 5 * unreached || writes != 80 - 5 * unreached) problem = $sformatf("DONE after %0d reads and %0d writes", reads, writes);
      else if (dut.rwl !== 1'b0) problem = "DONE rose with a read open";
      else if (pass !== expect_pass) problem = $sformatf("PASS is %b", pass);
      else if (!expect_pass && fail_addr !== expect_address[3:0])
        problem = $sformatf("FAIL_ADDR is %0d, %0d expected", fail_addr, expect_address);
    end

    // Result must hold until TEST falls
    cycles(3);
    if (problem == "" && (done !== 1'b1 || pass !== expect_pass || core_ce !== 1'b0)) problem = "result did not hold";

    test = 1'b0;
    cycles(2);
    fault = NO_FAULT;
    report(name, problem);
  endtask

  // Normal accesses
  // Every word gets its own value, and the words are read back in another order.
  task automatic normal_access();
    string       problem;
    logic [15:0] expected;
    int          word;
    int          wrong;

    problem = "";
    wrong = 0;
    for (int index = 0; index < 16; index++) begin
      ce = 1'b1;
      we = 1'b1;
      a = index[3:0];
      din = {index[3:0], ~index[3:0], 4'hA ^ index[3:0], 4'h5};
      next_edge();
    end

    for (int index = 0; index < 17; index++) begin
      if (index < 16) begin
        word = (index * 7 + 3) % 16;
        ce = 1'b1;
        we = 1'b0;
        a = word[3:0];
      end else begin
        ce = 1'b0;
      end
      next_edge();

      // Data of the read launched at the previous edge, valid at this one
      if (index > 0) begin
        word = ((index - 1) * 7 + 3) % 16;
        expected = {word[3:0], ~word[3:0], 4'hA ^ word[3:0], 4'h5};
        if (dout !== expected) wrong++;
      end
    end
    ce = 1'b0;
    we = 1'b0;
    cycles(2);
    if (wrong != 0) problem = $sformatf("%0d words read back wrong", wrong);
    if (done !== 1'b0 || paused !== 1'b0) problem = "self-test outputs moved in normal mode";
    report("normal_access", problem);
  endtask

  // TEST falls in the middle of a test while the user asks for a read
  task automatic abort();
    string problem;

    problem = "";
    clear_array();
    test = 1'b1;
    resume = 1'b1;
    cycles(60);
    if (core_ce !== 1'b1) problem = "self-test not running before the abort";

    ce = 1'b1;
    we = 1'b0;
    a = 4'd5;
    test = 1'b0;
    resume = 1'b0;
    @(posedge clk);
    #0.1;
    if (core_ce !== 1'b0 && problem == "") problem = "CE high at the edge after TEST fell";

    @(posedge clk);
    #0.1;
    if (problem == "" && (core_ce !== 1'b1 || core_a !== 4'd5)) problem = "user command not launched after the abort";
    ce = 1'b0;
    cycles(MARCH_CYCLES);
    if (problem == "" && (done !== 1'b0 || paused !== 1'b0 || pass !== 1'b0)) problem = "self-test went on after the abort";
    report("abort", problem);
  endtask

  initial begin
    // Reset
    cycles(2);
    rst_n = 1'b1;
    cycles(2);

    normal_access();

    // Clean array, and pauses at the retention level
    march("clean", NO_FAULT, 0, 0, 0, 1, 1.2, 1'b1, 0);
    march("pause_1", NO_FAULT, 0, 0, 0, 1, 0.85, 1'b1, 0);
    march("pause_2", NO_FAULT, 0, 0, 0, 2, 0.85, 1'b1, 0);
    march("pause_17", NO_FAULT, 0, 0, 0, 17, 0.85, 1'b1, 0);
    march("pause_1000", NO_FAULT, 0, 0, 0, 1000, 0.85, 1'b1, 0);
    march("pause_5000", NO_FAULT, 0, 0, 0, 5000, 0.85, 1'b1, 0);

    // Data lost below the retention level, first seen by r0 at word 0. Half the corner's own level
    // keeps this case below it whichever parameter file is read.
    march("retention_loss", NO_FAULT, 0, 0, 0, 17, dut.V_RETAIN / 2, 1'b0, 0);

    // Single-cell faults, each first seen at its own word
    march("stuck_at_0", STUCK_AT_0, 6, 6, 5, 1, 1.2, 1'b0, 6);
    march("stuck_at_1", STUCK_AT_1, 9, 9, 0, 1, 1.2, 1'b0, 9);
    march("transition_up", RISE_FAULT, 4, 4, 15, 1, 1.2, 1'b0, 4);
    march("transition_down", FALL_FAULT, 11, 11, 7, 1, 1.2, 1'b0, 11);

    // Idempotent coupling, aggressor below and above the victim
    // Up (r0, w1) catches a rising aggressor below the victim, down (r0, w1) one above it.
    // Up (r1, w0) catches a falling aggressor below, down (r1, w0) one above.
    march("coupling_rise_below", COUPLING_RISE, 7, 2, 3, 1, 1.2, 1'b0, 7);
    march("coupling_rise_above", COUPLING_RISE, 5, 13, 3, 1, 1.2, 1'b0, 5);
    march("coupling_fall_below", COUPLING_FALL, 10, 1, 12, 1, 1.2, 1'b0, 10);
    march("coupling_fall_above", COUPLING_FALL, 8, 14, 12, 1, 1.2, 1'b0, 8);

    // Address decoder faults
    // Address 3 on word 9 is first seen when r0 at 9 meets the 1 written through 3. Address 12 on
    // word 5 is seen at 12 itself. An address that reaches no word reads 0x0000 and fails its r1.
    march("shared_word_up", SHARED_WORD, 9, 3, 0, 1, 1.2, 1'b0, 9);
    march("shared_word_down", SHARED_WORD, 5, 12, 0, 1, 1.2, 1'b0, 12);
    march("no_word", NO_WORD, 6, 6, 0, 1, 1.2, 1'b0, 6);

    abort();

    // Normal mode works again after the self-test
    normal_access();

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
