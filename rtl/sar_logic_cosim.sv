// SAR logic for d_cosim

module sar_logic_cosim (
  input  logic [2:0]  inputs,
  output logic [30:0] outputs
);

  // Pack the ports
  // ngspice's d_cosim takes each vector most significant bit first and may
  // reorder separate ports, so the logic sees exactly one vector each way.
  sar_logic logic_core (
    .clk    (inputs[2]),
    .rst_n  (inputs[1]),
    .comp   (inputs[0]),
    .sample (outputs[30]),
    .conv   (outputs[29]),
    .dacp   (outputs[28:20]),
    .dacn   (outputs[19:11]),
    .data   (outputs[10:1]),
    .valid  (outputs[0])
  );

endmodule
