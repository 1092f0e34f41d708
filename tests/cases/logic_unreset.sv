// Small copy of kt_ctrl whose data register has no reset, for the reset test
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

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      paused    <= 1'b0;
      done      <= 1'b0;
      pass      <= 1'b0;
      fail_addr <= 4'd0;
      core_ce   <= 1'b0;
      core_we   <= 1'b0;
      core_a    <= 4'd0;
    end else begin
      core_ce <= ce && !test;
      core_we <= we;
      core_a  <= a;
    end
  end

  // Data register left out of the reset
  always_ff @(posedge clk)
    if (ce) core_din <= din;

endmodule
