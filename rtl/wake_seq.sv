`timescale 1ns / 1ps

module wake_seq #(
    parameter int DLY_BIAS = 3,
    parameter int DLY_DRV = 1
) (
    input  logic CLK,
    input  logic RST_N,
    input  logic EN,
    output logic BIAS_EN,
    output logic DRV_EN,
    output logic SW_EN,
    output logic READY
);

  typedef enum logic [2:0] {
    IDLE      = 3'd0,
    BIAS      = 3'd1,
    DRIVE     = 3'd2,
    RUN       = 3'd3,
    SHUT_DRV  = 3'd4,
    SHUT_BIAS = 3'd5
  } state_t;

  localparam int COUNT_BITS = $clog2((DLY_BIAS > DLY_DRV ? DLY_BIAS : DLY_DRV) + 1);

  state_t state, state_next;
  logic [COUNT_BITS-1:0] count, count_next;
  logic bias_next, drive_next, switch_next;
  logic gated_clock;

  // idle clock load is the gate cell alone
  wake_seq_clock_gate clock_gate (
      .clock(CLK),
      .enable(EN || state != IDLE),
      .gated_clock(gated_clock)
  );

  always_comb begin
    state_next = state;
    count_next = count;
    bias_next = BIAS_EN;
    drive_next = DRV_EN;
    switch_next = SW_EN;

    case (state)
      IDLE: begin
        if (EN) begin
          state_next = BIAS;
          count_next = COUNT_BITS'(1);
          bias_next = 1'b1;
        end
      end

      BIAS: begin
        if (!EN) begin
          state_next = SHUT_DRV;
        end else if (count == COUNT_BITS'(DLY_BIAS)) begin
          state_next = DRIVE;
          count_next = COUNT_BITS'(1);
          drive_next = 1'b1;
        end else begin
          count_next = count + 1'b1;
        end
      end

      DRIVE: begin
        if (!EN) begin
          state_next = SHUT_DRV;
        end else if (count == COUNT_BITS'(DLY_DRV)) begin
          state_next = RUN;
          switch_next = 1'b1;
        end else begin
          count_next = count + 1'b1;
        end
      end

      RUN: begin
        if (!EN) begin
          state_next = SHUT_DRV;
          switch_next = 1'b0;
        end
      end

      SHUT_DRV: begin
        state_next = SHUT_BIAS;
        drive_next = 1'b0;
      end

      SHUT_BIAS: begin
        state_next = IDLE;
        bias_next = 1'b0;
      end

      default: begin
        state_next = IDLE;
        bias_next = 1'b0;
        drive_next = 1'b0;
        switch_next = 1'b0;
      end
    endcase
  end

  always_ff @(posedge gated_clock or negedge RST_N) begin
    if (!RST_N) begin
      state <= IDLE;
      count <= '0;
      BIAS_EN <= 1'b0;
      DRV_EN <= 1'b0;
      SW_EN <= 1'b0;
    end else begin
      state <= state_next;
      count <= count_next;
      BIAS_EN <= bias_next;
      DRV_EN <= drive_next;
      SW_EN <= switch_next;
    end
  end

  assign READY = SW_EN;

endmodule

module wake_seq_clock_gate (
    input  logic clock,
    input  logic enable,
    output logic gated_clock
);

`ifdef SYNTHESIS
  sky130_fd_sc_hd__dlclkp_1 latch_gate (
      .CLK (clock),
      .GATE(enable),
      .GCLK(gated_clock)
  );
`else
  logic enable_latched;

  always_latch begin
    if (!clock) enable_latched = enable;
  end

  assign gated_clock = clock & enable_latched;
`endif

endmodule
