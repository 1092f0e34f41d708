// Drives the timed model through a plan of cycles and logs its wordline and DOUT edges
`timescale 1ns/1ps

module model_tb;

  localparam real PERIOD = 20.0;
  localparam real FIRST_EDGE = 5.0;
  localparam real HIGH = 10.0;
  localparam real T_ARR = 1.2;
  localparam int MAX_CYCLES = 64;

  logic        clk = 1'b0;
  logic        ce = 1'b0;
  logic        we = 1'b0;
  logic [3:0]  a = '0;
  logic [15:0] din = '0;
  logic [15:0] dout;
  real         vdd = 0.0;
  real         vdda = 0.0;

  logic [21:0] plan [0:MAX_CYCLES-1];
  int          cycles;
  string       plan_file;

  koktail_model #(
`include `PARAMETERS
  ) dut (
    .CLK(clk), .CE(ce), .WE(we), .A(a), .DIN(din), .DOUT(dout), .VDD(vdd), .VDDA(vdda)
  );

  // edges seen by the measurement
  always @(posedge clk) $display("edge %0.4f", $realtime);
  always @(posedge dut.rwl) $display("rwl %0.4f", $realtime);
  always @(dout) $display("dout %0.4f %b", $realtime, dout);

  initial begin
    if (!$value$plusargs("plan=%s", plan_file) || !$value$plusargs("cycles=%d", cycles) || !$value$plusargs("supply=%f", vdd))
      $fatal(1, "model_tb: +plan, +cycles and +supply must be given");
    if (cycles < 1 || cycles > MAX_CYCLES)
      $fatal(1, "model_tb: %0d cycles, 1 to %0d allowed", cycles, MAX_CYCLES);
    $readmemh(plan_file, plan, 0, cycles - 1);
    vdda = vdd;
    {ce, we, a, din} = plan[0];

    // The inputs move T_ARR after each rising edge, as the controller launches them.
    #(FIRST_EDGE);
    for (int index = 0; index < cycles; index++) begin
      clk = 1'b1;
      #(T_ARR);
      {ce, we, a, din} = plan[index];
      if ($isunknown(plan[index]))
        $fatal(1, "model_tb: cycle %0d of %s is unknown", index, plan_file);
      #(HIGH - T_ARR);
      clk = 1'b0;
      #(PERIOD - HIGH);
    end
    $display("end %0.4f", $realtime);
    $finish;
  end

endmodule
