`timescale 1ns / 100fs

module seq_reset;

  localparam real PERIOD = 15.625;
  localparam int RESET_CYCLES = 4;
  localparam int RUN_CYCLES = 400;
  localparam int REPORTED = 8;

  logic clock = 1'b0;
  logic reset_n = 1'b0;
  logic enable = 1'b0;
  logic [3:0] rtl_outputs, cell_outputs;
  int unknown = 0;
  int checks = 0;
  int seed = 7;

  always #(PERIOD / 2) clock = ~clock;

  wake_seq rtl (
      .CLK(clock),
      .RST_N(reset_n),
      .EN(enable),
      .BIAS_EN(rtl_outputs[3]),
      .DRV_EN(rtl_outputs[2]),
      .SW_EN(rtl_outputs[1]),
      .READY(rtl_outputs[0])
  );

  wake_seq_cells cells (
      .CLK(clock),
      .RST_N(reset_n),
      .EN(enable),
      .BIAS_EN(cell_outputs[3]),
      .DRV_EN(cell_outputs[2]),
      .SW_EN(cell_outputs[1]),
      .READY(cell_outputs[0])
  );

  // under reset every output must read 0, after release only known levels
  task automatic check(input string view, input logic [3:0] outputs, input bit in_reset);
    int bad;
    bad = 0;
    for (int i = 0; i < 4; i++) begin
      if (in_reset ? outputs[i] !== 1'b0 : $isunknown(outputs[i])) bad++;
    end
    checks++;
    if (bad > 0 && unknown < REPORTED)
      $display("%s: BIAS_EN DRV_EN SW_EN READY %b at %0.1f ns%s", view, outputs, $realtime,
               in_reset ? " under reset" : "");
    unknown += bad;
  endtask

  initial begin
    int remaining;

    // EN toggles from the start, so the clock gate opens under reset too
    repeat (RESET_CYCLES) begin
      @(posedge clock);
      #5 enable = !enable;
    end
    @(posedge clock);
    #(PERIOD * 0.8);
    check("RTL", rtl_outputs, 1'b1);
    check("kit cells", cell_outputs, 1'b1);

    #1 reset_n = 1'b1;
    remaining = 0;
    repeat (RUN_CYCLES) begin
      @(posedge clock);
      #5;
      if (remaining == 0) begin
        enable = !enable;
        remaining = 1 + $unsigned($random(seed)) % 12;
      end
      remaining--;
      #(PERIOD * 0.8 - 5);
      check("RTL", rtl_outputs, 1'b0);
      check("kit cells", cell_outputs, 1'b0);
    end

    if (checks != 2 * (RUN_CYCLES + 1)) $fatal(1, "only %0d checks ran", checks);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
