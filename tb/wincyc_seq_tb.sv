`timescale 1ns / 1ps

module wincyc_seq_tb;

  localparam int SEED = 1234;
  localparam int RANDOM_CYCLES = 20000;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       load = 1'b0;
  logic [8:0] code = '0;
  logic       busy, rst_cycle, bit_cycle, hold_cycle, up, down;

  int failures = 0;
  int seed = SEED;

  wincyc_seq dut (
    .clk(clk), .rst_n(rst_n), .load(load), .code(code),
    .busy(busy), .rst_cycle(rst_cycle), .bit_cycle(bit_cycle),
    .hold_cycle(hold_cycle), .up(up), .down(down)
  );

  always #50 clk = ~clk;

  // reference model
  // step is the cycle of the conversion now running (0 reset, 1 to 8 bits,
  // 9 hold), or -1 between reset and the first edge after it
  int         model_step = -1;
  bit         model_busy = 1'b0;
  logic [8:0] model_code = '0;

  int taken_idle = 0;
  int taken_refresh = 0;
  int taken_after_hold = 0;
  int ignored_busy = 0;
  int resets = 0;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      model_step = -1;
      model_busy = 1'b0;
      model_code = '0;
    end else if (load && model_busy && model_step != 9) begin
      ignored_busy++;
      model_step++;
    end else if (load) begin
      if (model_busy)
        taken_after_hold++;
      else if (model_step < 0)
        taken_idle++;
      else
        taken_refresh++;
      model_code = code;
      model_busy = 1'b1;
      model_step = 0;
    end else if (model_step < 0 || model_step == 9) begin
      model_busy = 1'b0;
      model_step = 0;
    end else begin
      model_step++;
    end
  end

  function automatic logic [5:0] expected_outputs();
    logic [5:0] result;
    int         bit_number;

    result = '0;
    if (model_step < 0)
      return result;
    result[5] = model_busy;
    if (model_step == 0) begin
      result[4] = 1'b1;
    end else if (model_step == 9) begin
      result[2] = 1'b1;
    end else begin
      bit_number = model_step - 1;
      result[3] = 1'b1;
      if (model_code[bit_number] && !model_code[8])
        result[1] = 1'b1;
      if (model_code[bit_number] && model_code[8])
        result[0] = 1'b1;
    end
    return result;
  endfunction

  // checks
  task automatic check(input string where);
    logic [5:0] actual;
    logic [5:0] wanted;

    actual = {busy, rst_cycle, bit_cycle, hold_cycle, up, down};
    wanted = expected_outputs();
    if (actual !== wanted) begin
      failures++;
      if (failures <= 20)
        $display("mismatch at %0d ns (%s): busy rst bit hold up down = %b, expected %b, step %0d code %h",
                 $time, where, actual, wanted, model_step, model_code);
    end
  endtask

  bit checking = 1'b0;

  always @(negedge clk)
    if (checking)
      check("mid-cycle");

  always @(negedge rst_n)
    if (checking)
      #1 check("reset asserted");

  // Every output may move only in the time step of a rising clk edge or of
  // a falling rst_n, which is what the phase generator's latches rely on.
  realtime last_edge = -1.0;

  always @(posedge clk) last_edge = $realtime;
  always @(negedge rst_n) last_edge = $realtime;

  always @(busy, rst_cycle, bit_cycle, hold_cycle, up, down)
    if (checking && $realtime != last_edge) begin
      failures++;
      if (failures <= 20)
        $display("output moved away from an edge at %0d ns", $time);
    end

  // stimulus
  function automatic logic [8:0] random_code();
    return 9'($random(seed));
  endfunction

  // Inputs change 20 ns after each rising edge and are sampled at the next.
  task automatic step(input logic load_value, input logic [8:0] code_value);
    load = load_value;
    code = code_value;
    @(posedge clk);
    #20;
  endtask

  task automatic idle(input int cycles);
    repeat (cycles) step(1'b0, random_code());
  endtask

  task automatic idle_until(input int target, input bit target_busy);
    int guard;

    guard = 0;
    while (!(model_step == target && model_busy == target_busy) && guard < 30) begin
      step(1'b0, random_code());
      guard++;
    end
    if (guard == 30) begin
      failures++;
      $display("scenario lost waiting for step %0d busy %0d at %0d ns", target, target_busy, $time);
    end
  endtask

  // rst_n falls and rises between two rising edges
  task automatic pulse_reset(input int low_cycles);
    #13 rst_n = 1'b0;
    resets++;
    repeat (low_cycles) @(posedge clk);
    #41 rst_n = 1'b1;
    @(posedge clk);
    #20;
  endtask

  // +0, -0, +1, -1, -128, +128, +255, -255
  function automatic logic [8:0] corner_code(input int index);
    case (index % 8)
      0: return 9'h000;
      1: return 9'h100;
      2: return 9'h001;
      3: return 9'h101;
      4: return 9'h180;
      5: return 9'h080;
      6: return 9'h0ff;
      default: return 9'h1ff;
    endcase
  endfunction

  initial begin
    // start-up reset, then a refresh of +0
    @(posedge clk);
    #20 rst_n = 1'b0;
    #10 checking = 1'b1;
    resets++;
    @(posedge clk);
    #60 rst_n = 1'b1;
    @(posedge clk);
    #20;
    idle(25);

    // load at the first edge after reset
    pulse_reset(2);
    if (model_step != 0 || model_busy) begin
      failures++;
      $display("no refresh after reset at %0d ns", $time);
    end
    pulse_reset(1);
    step(1'b1, 9'h180);
    idle(12);

    // loads during a refresh, one at each cycle
    for (int target = 0; target < 10; target++) begin
      idle_until(target, 1'b0);
      step(1'b1, corner_code(target));
    end

    // loads during busy are ignored
    for (int target = 0; target < 9; target++) begin
      idle_until(9, 1'b1);
      step(1'b1, corner_code(target));
      idle_until(target, 1'b1);
      step(1'b1, ~corner_code(target));
    end

    // load at the end of the hold cycle
    for (int index = 0; index < 8; index++) begin
      idle_until(9, 1'b1);
      step(1'b1, corner_code(index));
    end
    idle(25);

    // back to back, every code
    for (int value = 0; value < 512; value++) begin
      step(1'b1, 9'(value));
      repeat (9) step(1'b1, random_code());
    end
    idle(25);

    // reset in the middle of a conversion and a refresh
    step(1'b1, random_code());
    for (int target = 0; target < 10; target++) begin
      idle_until(target, 1'b1);
      pulse_reset(target % 3);
      idle(3);
      idle_until(target, 1'b0);
      pulse_reset(0);
      step(1'b1, random_code());
    end

    // random traffic
    for (int cycle = 0; cycle < RANDOM_CYCLES; cycle++) begin
      if ($random(seed) % 400 == 0)
        pulse_reset(($random(seed) & 3));
      else
        step(($random(seed) & 7) == 0, random_code());
    end
    idle(25);

    // every scenario must have been met
    if (taken_idle == 0 || taken_refresh == 0 || taken_after_hold == 0 ||
        ignored_busy == 0 || resets == 0) begin
      failures++;
      $display("scenario not reached");
    end
    $display("loads taken: after reset %0d, during refresh %0d, after hold %0d; ignored while busy %0d; resets %0d",
             taken_idle, taken_refresh, taken_after_hold, ignored_busy, resets);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
