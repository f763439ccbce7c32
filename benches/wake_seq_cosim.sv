`timescale 1ns / 1ps

// one input and one output vector, because vlnggen reorders separate ports
module wake_seq_cosim (
    input  logic [2:0] inputs,
    output logic [3:0] outputs
);

  wake_seq sequencer (
      .CLK(inputs[2]),
      .RST_N(inputs[1]),
      .EN(inputs[0]),
      .BIAS_EN(outputs[3]),
      .DRV_EN(outputs[2]),
      .SW_EN(outputs[1]),
      .READY(outputs[0])
  );

endmodule
