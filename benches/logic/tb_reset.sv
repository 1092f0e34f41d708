// Reset test of kt_ctrl: every output bit must be known after a synchronous reset
`timescale 1ns/1ps

module tb_reset;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        ce = 1'bx;
  logic        we = 1'bx;
  logic [3:0]  a = 'x;
  logic [15:0] din = 'x;
  logic        test = 1'bx;
  logic        resume = 1'bx;
  logic [15:0] dout = 'x;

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
    .dout      (dout),
    .paused    (paused),
    .done      (done),
    .pass      (pass),
    .fail_addr (fail_addr),
    .core_ce   (core_ce),
    .core_we   (core_we),
    .core_a    (core_a),
    .core_din  (core_din)
  );

  always #10 clk = !clk;

  function automatic int unknown_bits();
    logic [28:0] outputs;
    int          count;

    outputs = {paused, done, pass, fail_addr, core_ce, core_we, core_a, core_din};
    count = 0;
    for (int index = 0; index < $bits(outputs); index++)
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) count++;
    return count;
  endfunction

  int worst = 0;

  task automatic sample();
    #1;
    if (unknown_bits() > worst) worst = unknown_bits();
  endtask

  // Every input but the clock is unknown while reset is held, so nothing may leak through
  // to an output. Afterwards the logic idles with known inputs and must stay known.
  initial begin
    @(posedge clk);
    sample();

    ce = 1'b0;
    we = 1'b0;
    a = 4'd0;
    din = 16'h0000;
    test = 1'b0;
    resume = 1'b0;
    rst_n = 1'b1;
    repeat (3) begin
      @(posedge clk);
      sample();
    end

    $display("unknown_outputs = %0d", worst);
    $finish;
  end

endmodule
