// Timed model of the koktail core: 16 words of 16 bits with real supplies.
//
// A rising CLK with CE high opens an access T_OPEN later, when CE, WE, A and DIN are sampled, since the
// core has no input register. A read puts the word on DOUT T_READ after its wordline opens, and a write
// stores DIN T_WRITE after. The access closes T_CLOSE after CLK falls. The timing parameters are given at
// three supplies per corner and interpolated linearly in VDD. Data is lost when VDDA falls below
// V_RETAIN, and an access with VDDA under VDD, or an input that moves while the access is open, gives X.
`timescale 1ns/1ps

module koktail_model #(
  parameter string CORNER = "",
  parameter real VDD_LOW = 1.08, VDD_NOMINAL = 1.20, VDD_HIGH = 1.32,
  parameter real T_OPEN_LOW = 0, T_OPEN_NOMINAL = 0, T_OPEN_HIGH = 0,
  parameter real T_READ_LOW = 0, T_READ_NOMINAL = 0, T_READ_HIGH = 0,
  parameter real T_WRITE_LOW = 0, T_WRITE_NOMINAL = 0, T_WRITE_HIGH = 0,
  parameter real T_CLOSE_LOW = 0, T_CLOSE_NOMINAL = 0, T_CLOSE_HIGH = 0,
  parameter real V_RETAIN = 0
) (
  input  logic        CLK,
  input  logic        CE,
  input  logic        WE,
  input  logic [3:0]  A,
  input  logic [15:0] DIN,
  output logic [15:0] DOUT,
  input  real         VDD,
  input  real         VDDA
);

  localparam real SUPPLY_TOLERANCE = 0.01;

  logic [15:0] mem [0:15];
  logic        rwl = 1'b0;
  logic        wwl = 1'b0;

  real         t_open, t_read, t_write, t_close;

  // parameters
  initial begin
    if (T_OPEN_LOW <= 0 || T_OPEN_NOMINAL <= 0 || T_OPEN_HIGH <= 0 ||
        T_READ_LOW <= 0 || T_READ_NOMINAL <= 0 || T_READ_HIGH <= 0 ||
        T_WRITE_LOW <= 0 || T_WRITE_NOMINAL <= 0 || T_WRITE_HIGH <= 0 ||
        T_CLOSE_LOW <= 0 || T_CLOSE_NOMINAL <= 0 || T_CLOSE_HIGH <= 0 || V_RETAIN <= 0)
      $fatal(1, "koktail_model: timing and retention parameters must be given (corner '%s')", CORNER);
    for (int word = 0; word < 16; word++)
      mem[word] = 'x;
    DOUT = 'x;
  end

  // Piecewise linear in VDD through the three points, the end segments carried on outside them.
  function automatic real at_supply(real supply, real low, real nominal, real high);
    if (supply <= VDD_NOMINAL)
      return low + (nominal - low) * (supply - VDD_LOW) / (VDD_NOMINAL - VDD_LOW);
    return nominal + (high - nominal) * (supply - VDD_NOMINAL) / (VDD_HIGH - VDD_NOMINAL);
  endfunction

  function automatic void scale_timing(real supply);
    if (supply < VDD_LOW - SUPPLY_TOLERANCE || supply > VDD_HIGH + SUPPLY_TOLERANCE)
      $warning("koktail_model: VDD = %.3f V is outside %.2f to %.2f V; timing is extrapolated", supply, VDD_LOW, VDD_HIGH);
    t_open = at_supply(supply, T_OPEN_LOW, T_OPEN_NOMINAL, T_OPEN_HIGH);
    t_read = at_supply(supply, T_READ_LOW, T_READ_NOMINAL, T_READ_HIGH);
    t_write = at_supply(supply, T_WRITE_LOW, T_WRITE_NOMINAL, T_WRITE_HIGH);
    t_close = at_supply(supply, T_CLOSE_LOW, T_CLOSE_NOMINAL, T_CLOSE_HIGH);
  endfunction

  // retention
  always @(VDDA)
    if (VDDA < V_RETAIN) begin
      for (int word = 0; word < 16; word++)
        mem[word] = 'x;
    end

  // Each access runs in its own thread, so a late close can overlap the next rising edge and be seen.
  always @(posedge CLK) begin
    scale_timing(VDD);
    #(t_open);
    if (CE === 1'b1)
      open_access();
    else if (CE !== 1'b0)
      $warning("koktail_model: CE is unknown at the opening, no access (corner '%s')", CORNER);
  end

  task automatic open_access();
    logic        fault;
    logic        closed;
    logic        open_write;
    logic [3:0]  open_address;
    logic [15:0] open_data;
    logic [15:0] word;

    fault = 1'b0;
    closed = 1'b0;
    open_write = WE;
    open_address = A;
    open_data = DIN;

    if ($isunknown(WE) || $isunknown(A) || (WE === 1'b1 && $isunknown(DIN))) begin
      $warning("koktail_model: an input is unknown at the opening");
      fault = 1'b1;
    end
    if (VDDA < VDD - SUPPLY_TOLERANCE) begin
      $warning("koktail_model: access with VDDA = %.3f V below VDD = %.3f V", VDDA, VDD);
      fault = 1'b1;
    end

    if (open_write === 1'b1) begin
      wwl = 1'b1;
      if (!$isunknown(open_address))
        mem[open_address] = 'x;
    end else begin
      rwl = 1'b1;
      DOUT = 'x;
    end

    // Watch the inputs while the wordline is open; the first move spoils the access.
    fork
      begin : watch
        @(CE, WE, A, DIN);
        if (!closed) begin
          $warning("koktail_model: an input moved while the access was open");
          fault = 1'b1;
        end
      end
      begin : settle
        #(open_write === 1'b1 ? t_write : t_read);
        if (CLK !== 1'b1) begin
          $warning("koktail_model: CLK fell before the %s completed", open_write === 1'b1 ? "write" : "read");
          fault = 1'b1;
        end
        word = fault ? 'x : (open_write === 1'b1 ? open_data : mem[open_address]);
        if (open_write === 1'b1) begin
          if (!$isunknown(open_address))
            mem[open_address] = (VDDA < V_RETAIN) ? 'x : word;
        end else
          DOUT = $isunknown(open_address) ? 'x : word;
        if (CLK === 1'b1)
          @(negedge CLK);
        #(t_close);
        closed = 1'b1;
        disable watch;
      end
    join

    // An input that moved after the word settled still spoils it.
    if (fault) begin
      if (open_write === 1'b1 && !$isunknown(open_address))
        mem[open_address] = 'x;
      DOUT = 'x;
    end
    rwl = 1'b0;
    wwl = 1'b0;
  endtask

endmodule
