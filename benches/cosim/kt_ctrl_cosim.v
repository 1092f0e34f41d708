// kt_ctrl for ngspice d_cosim (Verilator through vlnggen), with its ports packed into vectors.
// vlnggen's shim sets and reads bits with a 32-bit int shift and lists ports in the order of the
// Verilated header, so every vector stays under 32 bits and the build checks that order.
module kt_ctrl_cosim (
  input  logic [25:0] controls,
  input  logic [15:0] dout,
  output logic [28:0] commands
);

  kt_ctrl ctrl (
    .clk       (controls[25]),
    .rst_n     (controls[24]),
    .ce        (controls[23]),
    .we        (controls[22]),
    .a         (controls[21:18]),
    .din       (controls[17:2]),
    .test      (controls[1]),
    .resume    (controls[0]),
    .dout      (dout),
    .paused    (commands[28]),
    .done      (commands[27]),
    .pass      (commands[26]),
    .fail_addr (commands[25:22]),
    .core_ce   (commands[21]),
    .core_we   (commands[20]),
    .core_a    (commands[19:16]),
    .core_din  (commands[15:0])
  );

endmodule
