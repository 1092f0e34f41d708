// kt_ctrl registers the user's CE, WE, A and DIN on CLK and launches them to the core.
// While TEST is high the same registers launch the commands of the March C- self-test
// (kt_bist), and the user's inputs are ignored. The edge that first sees TEST low again
// launches an idle cycle with CE low, and the user's commands follow from the next edge.
module kt_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        ce,
  input  logic        we,
  input  logic [3:0]  a,
  input  logic [15:0] din,
  input  logic        test,
  input  logic        resume,
  input  logic [15:0] dout,
  output logic        paused,
  output logic        done,
  output logic        pass,
  output logic [3:0]  fail_addr,
  output logic        core_ce,
  output logic        core_we,
  output logic [3:0]  core_a,
  output logic [15:0] core_din
);

  logic        test_seen;
  logic        bist_ce;
  logic        bist_we;
  logic [3:0]  bist_a;
  logic [15:0] bist_din;

  kt_bist bist (
    .clk       (clk),
    .rst_n     (rst_n),
    .test      (test),
    .resume    (resume),
    .dout      (dout),
    .cmd_ce    (bist_ce),
    .cmd_we    (bist_we),
    .cmd_a     (bist_a),
    .cmd_din   (bist_din),
    .paused    (paused),
    .done      (done),
    .pass      (pass),
    .fail_addr (fail_addr)
  );

  // Core register
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      test_seen <= 1'b0;
      core_ce   <= 1'b0;
      core_we   <= 1'b0;
      core_a    <= 4'd0;
      core_din  <= 16'h0000;
    end else begin
      test_seen <= test;
      if (test) begin
        core_ce  <= bist_ce;
        core_we  <= bist_we;
        core_a   <= bist_a;
        core_din <= bist_din;
      end else if (test_seen) begin
        core_ce <= 1'b0;
        core_we <= 1'b0;
      end else begin
        core_ce  <= ce;
        core_we  <= we;
        core_a   <= a;
        core_din <= din;
      end
    end
  end

endmodule
