`timescale 1ns / 100fs

module seq_bench_pair #(
    parameter int DLY_BIAS = 3,
    parameter int DLY_DRV = 1,
    parameter int SEED = 1,
    parameter int RANDOM_CYCLES = 4000
) (
    output int failures,
    output int reached,
    output bit done
);

  localparam real PERIOD = 15.625;
  localparam int SCENARIOS = 13;
  localparam int REPORTED = 8;

  typedef enum int {
    IDLE,
    BIAS,
    DRIVE,
    RUN,
    DOWN_DRIVE,
    DOWN_BIAS
  } phase_t;

  typedef enum int {
    WAKE_TO_RUN,
    RUN_HELD,
    SHUTDOWN_FROM_RUN,
    ONE_CYCLE_PULSE,
    SERVED_AFTER_SHUTDOWN,
    RESET_IN_IDLE,
    RESET_IN_BIAS,
    RESET_IN_DRIVE,
    RESET_IN_RUN,
    RESET_IN_DOWN_DRIVE,
    RESET_IN_DOWN_BIAS,
    RESET_HELD_WITH_EN,
    RANDOM_SEQUENCE
  } scenario_t;

  logic clock = 1'b0;
  logic reset_n = 1'b0;
  logic enable = 1'b0;
  logic bias_en, drive_en, switch_en, ready;

  int hits[SCENARIOS];
  int checks = 0;
  int mismatches = 0;
  int seed = SEED;

  always #(PERIOD / 2) clock = ~clock;

  wake_seq #(
      .DLY_BIAS(DLY_BIAS),
      .DLY_DRV (DLY_DRV)
  ) dut (
      .CLK(clock),
      .RST_N(reset_n),
      .EN(enable),
      .BIAS_EN(bias_en),
      .DRV_EN(drive_en),
      .SW_EN(switch_en),
      .READY(ready)
  );

  // reference model, counting edges since wake-up and since EN was sampled low
  bit running = 1'b0;
  int since_wake = 0;
  int since_drop = -1;
  bit drive_at_drop = 1'b0;

  always @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      running <= 1'b0;
      since_wake <= 0;
      since_drop <= -1;
      drive_at_drop <= 1'b0;
    end else if (running) begin
      if (!enable) begin
        running <= 1'b0;
        since_drop <= 0;
        drive_at_drop <= since_wake >= DLY_BIAS;
      end else if (since_wake < DLY_BIAS + DLY_DRV) begin
        since_wake <= since_wake + 1;
      end
    end else if (since_drop >= 0) begin
      since_drop <= since_drop == 1 ? -1 : since_drop + 1;
    end else if (enable) begin
      running <= 1'b1;
      since_wake <= 0;
    end
  end

  function automatic logic [3:0] expected();
    logic bias, drive, switch;
    bias = running || since_drop >= 0;
    drive = (running && since_wake >= DLY_BIAS) || (since_drop == 0 && drive_at_drop);
    switch = running && since_wake >= DLY_BIAS + DLY_DRV;
    return {bias, drive, switch, switch};
  endfunction

  function automatic phase_t phase();
    if (running && since_wake < DLY_BIAS) return BIAS;
    if (running && since_wake < DLY_BIAS + DLY_DRV) return DRIVE;
    if (running) return RUN;
    if (since_drop == 0) return DOWN_DRIVE;
    if (since_drop == 1) return DOWN_BIAS;
    return IDLE;
  endfunction

  function automatic string scenario_name(int index);
    case (index)
      WAKE_TO_RUN: return "wake-up to RUN";
      RUN_HELD: return "RUN held";
      SHUTDOWN_FROM_RUN: return "shut-down from RUN";
      ONE_CYCLE_PULSE: return "one-cycle EN pulse";
      SERVED_AFTER_SHUTDOWN: return "EN during shut-down served in IDLE";
      RESET_IN_IDLE: return "reset in IDLE";
      RESET_IN_BIAS: return "reset in BIAS";
      RESET_IN_DRIVE: return "reset in DRIVE";
      RESET_IN_RUN: return "reset in RUN";
      RESET_IN_DOWN_DRIVE: return "reset in first shut-down state";
      RESET_IN_DOWN_BIAS: return "reset in second shut-down state";
      RESET_HELD_WITH_EN: return "reset held with EN high";
      default: return "random EN sequence";
    endcase
  endfunction

  // comparison

  task automatic compare(input string moment);
    logic [3:0] actual, wanted;
    phase_t now;
    now = phase();
    actual = {bias_en, drive_en, switch_en, ready};
    wanted = reset_n === 1'b0 ? 4'b0000 : expected();
    checks++;
    for (int i = 0; i < 4; i++) begin
      if (actual[i] !== wanted[i]) failures++;
    end
    if (actual !== wanted) begin
      mismatches++;
      if (mismatches <= REPORTED)
        $display("pair %0d,%0d: %s at %0.1f ns, model %s, BIAS_EN DRV_EN SW_EN READY %b, expected %b",
                 DLY_BIAS, DLY_DRV, moment, $realtime, now.name(), actual, wanted);
    end
  endtask

  always @(posedge clock) begin
    #(PERIOD * 0.8);
    compare("cycle check");
  end

  // outputs must fall with RST_N, well before the next clock edge
  always @(negedge reset_n) begin
    hits[RESET_IN_IDLE+phase()]++;
    #0.5;
    compare("asynchronous reset");
  end

  // scenario bookkeeping on the values sampled at each edge
  int run_edges = 0;
  int reset_edges = 0;
  bit down_from_run = 1'b0;
  bit asked_in_shutdown = 1'b0;
  bit idle_reached = 1'b0;

  always @(posedge clock) begin
    if (!reset_n) begin
      reset_edges++;
      if (enable && reset_edges >= 2) hits[RESET_HELD_WITH_EN]++;
      run_edges = 0;
      down_from_run = 1'b0;
      asked_in_shutdown = 1'b0;
      idle_reached = 1'b0;
    end else begin
      reset_edges = 0;
      case (phase())
        BIAS: begin
          if (since_wake == 0 && !enable) hits[ONE_CYCLE_PULSE]++;
        end
        DRIVE: begin
          if (enable && since_wake + 1 == DLY_BIAS + DLY_DRV) hits[WAKE_TO_RUN]++;
        end
        RUN: begin
          if (enable) begin
            run_edges++;
            if (run_edges == 4) hits[RUN_HELD]++;
          end else begin
            run_edges = 0;
            down_from_run = 1'b1;
          end
        end
        DOWN_DRIVE: begin
          if (enable) asked_in_shutdown = 1'b1;
        end
        DOWN_BIAS: begin
          if (enable) asked_in_shutdown = 1'b1;
          if (down_from_run) hits[SHUTDOWN_FROM_RUN]++;
          down_from_run = 1'b0;
          idle_reached = 1'b1;
        end
        default: begin
          if (idle_reached && asked_in_shutdown && enable) hits[SERVED_AFTER_SHUTDOWN]++;
          idle_reached = 1'b0;
          asked_in_shutdown = 1'b0;
        end
      endcase
    end
  end

  // stimulus

  function automatic int draw(int range);
    return $unsigned($random(seed)) % range;
  endfunction

  // EN and RST_N move 5 ns and 9 ns after the rising edge, away from both clock edges
  task automatic hold(input logic value, input int edges);
    enable = value;
    repeat (edges) begin
      @(posedge clock);
      #5;
    end
  endtask

  task automatic pulse_reset(input int edges);
    #4 reset_n = 1'b0;
    repeat (edges) @(posedge clock);
    #9 reset_n = 1'b1;
    @(posedge clock);
    #5;
  endtask

  task automatic reach(input phase_t target);
    int edges;
    logic value;
    edges = 0;
    if (target == IDLE) hold(1'b0, 4);
    if (target == DOWN_DRIVE || target == DOWN_BIAS) begin
      while (phase() != RUN && edges < 64) begin
        hold(1'b1, 1);
        edges++;
      end
    end
    value = target == BIAS || target == DRIVE || target == RUN;
    while (phase() != target && edges < 64) begin
      hold(value, 1);
      edges++;
    end
    if (phase() != target) begin
      failures++;
      $display("pair %0d,%0d: stimulus never reached %s", DLY_BIAS, DLY_DRV, target.name());
    end
  endtask

  initial begin
    logic value;
    int remaining, reset_left;

    // power-on reset with the clock running
    repeat (3) @(posedge clock);
    #9 reset_n = 1'b1;
    @(posedge clock);
    #5;
    hold(1'b0, 4);

    // wake-up, run, shut-down
    hold(1'b1, DLY_BIAS + DLY_DRV + 6);
    hold(1'b0, 6);

    // one-cycle pulse
    hold(1'b1, 1);
    hold(1'b0, 6);

    // EN raised again after one, two and three edges sampled low
    for (int gap = 1; gap <= 3; gap++) begin
      reach(RUN);
      hold(1'b0, gap);
      hold(1'b1, DLY_BIAS + DLY_DRV + 4);
      hold(1'b0, 6);
    end

    // EN is a level, so a request withdrawn before IDLE is not served
    reach(RUN);
    hold(1'b0, 1);
    hold(1'b1, 1);
    hold(1'b0, 6);

    // reset in every state
    for (int target = IDLE; target <= DOWN_BIAS; target++) begin
      reach(phase_t'(target));
      pulse_reset(3);
      hold(1'b0, 6);
    end

    // random EN with occasional resets, edges moved across the whole cycle
    value = 1'b0;
    remaining = 0;
    reset_left = 0;
    repeat (RANDOM_CYCLES) begin
      @(posedge clock);
      #(1.0 + 0.5 * draw(27));
      if (remaining == 0) begin
        value = !value;
        remaining = 1 + draw(2 * (DLY_BIAS + DLY_DRV) + 6);
      end
      remaining--;
      enable = value;
      if (reset_left > 0) begin
        reset_left--;
        if (reset_left == 0) reset_n = 1'b1;
      end else if (draw(200) == 0) begin
        reset_n = 1'b0;
        reset_left = 1 + draw(3);
      end
    end
    @(posedge clock);
    #5 reset_n = 1'b1;
    hold(1'b0, 8);
    hits[RANDOM_SEQUENCE]++;

    // unreached scenarios count as failures
    reached = 0;
    for (int i = 0; i < SCENARIOS; i++) begin
      if (hits[i] > 0) reached++;
      else begin
        failures++;
        $display("pair %0d,%0d: scenario never reached: %s", DLY_BIAS, DLY_DRV, scenario_name(i));
      end
    end
    $display("pair %0d,%0d: %0d checks, %0d failed bits, %0d of %0d scenarios reached", DLY_BIAS,
             DLY_DRV, checks, failures, reached, SCENARIOS);
    done = 1'b1;
  end

  initial begin
    failures = 0;
    reached = 0;
    done = 1'b0;
  end

endmodule

module seq_bench;

  localparam int PAIRS = 5;
  localparam int CYCLE_LIMIT = 20000;

  int failures[PAIRS];
  int reached[PAIRS];
  bit [PAIRS-1:0] done;

  seq_bench_pair #(.DLY_BIAS(3), .DLY_DRV(1), .SEED(31)) default_counts (failures[0], reached[0], done[0]);
  seq_bench_pair #(.DLY_BIAS(1), .DLY_DRV(1), .SEED(11)) shortest (failures[1], reached[1], done[1]);
  seq_bench_pair #(.DLY_BIAS(5), .DLY_DRV(2), .SEED(52)) longer (failures[2], reached[2], done[2]);
  seq_bench_pair #(.DLY_BIAS(2), .DLY_DRV(6), .SEED(26)) long_drive (failures[3], reached[3], done[3]);
  seq_bench_pair #(.DLY_BIAS(9), .DLY_DRV(4), .SEED(94)) longest (failures[4], reached[4], done[4]);

  initial begin
    int total_failures, total_reached;
    fork
      wait (&done);
      #(CYCLE_LIMIT * 15.625) $fatal(1, "bench did not finish within %0d clock cycles", CYCLE_LIMIT);
    join_any
    total_failures = 0;
    total_reached = 0;
    for (int i = 0; i < PAIRS; i++) begin
      total_failures += failures[i];
      total_reached += reached[i];
    end
    $display("scenarios_reached = %0d", total_reached);
    $display("failures = %0d", total_failures);
    $finish;
  end

endmodule
