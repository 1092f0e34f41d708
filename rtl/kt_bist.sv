// kt_bist runs March C- over the 16 words of the core with solid data (0x0000 and 0xFFFF):
// up (w0), a pause for the retention test, up (r0, w1), up (r1, w0), down (r0, w1),
// down (r1, w0) and up (r0). Each command is decoded from the state and launched by kt_ctrl's
// register, and its expected data and address follow it through two stages, so every read is
// compared with DOUT one edge after its launch.
module kt_bist (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        test,
  input  logic        resume,
  input  logic [15:0] dout,
  output logic        cmd_ce,
  output logic        cmd_we,
  output logic [3:0]  cmd_a,
  output logic [15:0] cmd_din,
  output logic        paused,
  output logic        done,
  output logic        pass,
  output logic [3:0]  fail_addr
);

  typedef enum logic [2:0] {
    IDLE,
    RUN,
    SETTLE,
    PAUSE,
    FINISH
  } state_t;

  // Elements 0 (w0) to 5 (r0)
  localparam logic [2:0] LAST_ELEMENT = 3'd5;

  state_t      state;
  logic [2:0]  element;
  logic [3:0]  address;
  logic        write_step;
  logic        failed;

  // Launch and compare stages
  logic        launch_read;
  logic        launch_last;
  logic [15:0] launch_expected;
  logic [3:0]  launch_address;

  // Element decode
  logic descending;
  logic read_ones;
  logic write_ones;
  logic element_end;
  logic last_step;

  assign descending  = (element == 3'd3) || (element == 3'd4);
  assign read_ones   = (element == 3'd2) || (element == 3'd4);
  assign write_ones  = element[0];
  assign element_end = descending ? (address == 4'd0) : (address == 4'd15);

  // Element 0 only writes and element 5 only reads, and their one step is also the last
  assign last_step = write_step || (element == 3'd0) || (element == LAST_ELEMENT);

  // Command to kt_ctrl
  always_comb begin
    cmd_ce  = (state == RUN);
    cmd_we  = (state == RUN) && ((element == 3'd0) || write_step);
    cmd_a   = address;
    cmd_din = write_ones ? 16'hFFFF : 16'h0000;
  end

  // Sequencer
  always_ff @(posedge clk) begin
    if (!rst_n || !test) begin
      state      <= IDLE;
      element    <= 3'd0;
      address    <= 4'd0;
      write_step <= 1'b0;
      paused     <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          state      <= RUN;
          element    <= 3'd0;
          address    <= 4'd0;
          write_step <= 1'b0;
        end

        RUN: begin
          if (element == 3'd0 || element == LAST_ELEMENT)
            write_step <= 1'b0;
          else
            write_step <= !write_step;

          if (last_step) begin
            if (!element_end) begin
              address <= descending ? address - 4'd1 : address + 4'd1;
            end else if (element == 3'd0) begin
              state <= SETTLE;
            end else if (element == LAST_ELEMENT) begin
              state <= FINISH;
            end else begin
              element <= element + 3'd1;
              // Elements 3 and 4 run down from the top word
              address <= (element == 3'd2 || element == 3'd3) ? 4'd15 : 4'd0;
            end
          end
        end

        // The last w0 is open in this cycle, so the pause starts one edge later
        SETTLE: begin
          state  <= PAUSE;
          paused <= 1'b1;
        end

        PAUSE: begin
          if (resume) begin
            state   <= RUN;
            element <= 3'd1;
            address <= 4'd0;
            paused  <= 1'b0;
          end
        end

        default: ;
      endcase
    end
  end

  // Launch stage, in step with kt_ctrl's core register
  always_ff @(posedge clk) begin
    if (!rst_n || !test) begin
      launch_read     <= 1'b0;
      launch_last     <= 1'b0;
      launch_expected <= 16'h0000;
      launch_address  <= 4'd0;
    end else begin
      launch_read     <= cmd_ce && !cmd_we;
      launch_last     <= cmd_ce && (element == LAST_ELEMENT) && element_end;
      launch_expected <= read_ones ? 16'hFFFF : 16'h0000;
      launch_address  <= address;
    end
  end

  // Compare stage
  // An unknown DOUT must take the failing branch, so the match is the if and the miss the else.
  always_ff @(posedge clk) begin
    if (!rst_n || !test) begin
      failed    <= 1'b0;
      fail_addr <= 4'd0;
      done      <= 1'b0;
      pass      <= 1'b0;
    end else begin
      if (launch_read) begin
        if (dout == launch_expected) begin
          if (launch_last) pass <= !failed;
        end else begin
          failed <= 1'b1;
          if (!failed) fail_addr <= launch_address;
          if (launch_last) pass <= 1'b0;
        end
      end

      if (launch_last) done <= 1'b1;
    end
  end

endmodule
