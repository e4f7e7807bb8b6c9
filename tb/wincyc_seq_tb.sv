`timescale 1ns / 1ps

module wincyc_seq_tb;

  localparam int SEED = 1234;
  localparam int RANDOM_CYCLES = 20000;

  localparam logic [8:0] PLUS_5 = 9'h005;
  localparam logic [8:0] MINUS_3 = 9'h103;
  localparam logic [8:0] PLUS_100 = 9'h064;

  // positions in {busy rst_cycle bit_cycle hold_cycle up down}
  localparam int BUSY = 5;
  localparam int RST = 4;
  localparam int BIT = 3;
  localparam int HOLD = 2;
  localparam int UP = 1;
  localparam int DOWN = 0;

  localparam logic [5:0] RESET_OUTPUTS = 6'b100000;
  localparam logic [5:0] FIRST_CYCLE_OUTPUTS = 6'b110000;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       load = 1'b0;
  logic [8:0] code = '0;
  logic       busy, rst_cycle, bit_cycle, hold_cycle, up, down;
  logic [5:0] outputs;

  int failures = 0;
  int seed = SEED;

  wincyc_seq dut (
    .clk(clk), .rst_n(rst_n), .load(load), .code(code),
    .busy(busy), .rst_cycle(rst_cycle), .bit_cycle(bit_cycle),
    .hold_cycle(hold_cycle), .up(up), .down(down)
  );

  assign outputs = {busy, rst_cycle, bit_cycle, hold_cycle, up, down};

  always #50 clk = ~clk;

  int      edge_count = 0;
  realtime edge_time = 0.0;

  always @(posedge clk) begin
    edge_count++;
    edge_time = $realtime;
  end

  // reference model
  typedef struct packed {
    logic       known;
    logic       first_stage;
    logic       second_stage;
    logic       resetting;
    logic [3:0] step;
    logic [8:0] code;
    logic       written;
    logic       busy;
    logic       has_kept;
    logic [8:0] kept;
    logic [3:0] happened;
  } model_state;

  localparam int NOTHING = 0;
  localparam int IN_RESET = 1;
  localparam int STARTED_ZERO = 2;
  localparam int STARTED_AFTER_RESET = 3;
  localparam int STARTED_OVER_ZERO = 4;
  localparam int STARTED_OVER_REFRESH = 5;
  localparam int STARTED_AT_HOLD_END = 6;
  localparam int STARTED_KEPT = 7;
  localparam int REFRESHED = 8;
  localparam int KEPT = 9;
  localparam int REPLACED = 10;
  localparam int SAME_CODE = 11;
  localparam int EVENT_KINDS = 12;

  function automatic model_state begin_conversion(input model_state from, input logic [8:0] value,
                                                  input logic written, input logic busy_value);
    model_state result;
    result = from;
    result.resetting = 1'b0;
    result.step = 4'd0;
    result.code = value;
    result.written = written;
    result.busy = busy_value;
    result.has_kept = 1'b0;
    return result;
  endfunction

  // one rising edge, with the synchronised reset as it stood before the edge
  function automatic model_state advance(input model_state now, input logic write,
                                         input logic [8:0] value, input logic rst_sample);
    model_state next;
    next = now;
    next.first_stage = rst_sample;
    next.second_stage = now.first_stage;
    next.happened = NOTHING;

    if (now.second_stage === 1'b0) begin
      next.known = 1'b1;
      next.resetting = 1'b1;
      next.step = 4'd0;
      next.code = '0;
      next.written = 1'b0;
      next.busy = 1'b1;
      next.has_kept = 1'b0;
      next.happened = IN_RESET;
      return next;
    end
    if (!now.known)
      return next;

    if (now.resetting) begin
      next.happened = write ? STARTED_AFTER_RESET : STARTED_ZERO;
      return begin_conversion(next, write ? value : 9'h000, write, 1'b1);
    end

    if (now.step == 4'd9) begin
      if (write) begin
        next.happened = STARTED_AT_HOLD_END;
        return begin_conversion(next, value, 1'b1, 1'b1);
      end
      if (now.has_kept) begin
        next.happened = STARTED_KEPT;
        return begin_conversion(next, now.kept, 1'b1, 1'b1);
      end
      next.happened = REFRESHED;
      return begin_conversion(next, now.code, 1'b0, 1'b0);
    end

    if (write && !now.written) begin
      next.happened = now.busy ? STARTED_OVER_ZERO : STARTED_OVER_REFRESH;
      return begin_conversion(next, value, 1'b1, 1'b1);
    end

    next.step = now.step + 4'd1;
    if (write && value == now.code) begin
      next.happened = SAME_CODE;
      next.has_kept = 1'b0;
    end else if (write) begin
      next.happened = now.has_kept ? REPLACED : KEPT;
      next.has_kept = 1'b1;
      next.kept = value;
    end
    return next;
  endfunction

  function automatic logic model_bit(input model_state s);
    logic [8:0] value;
    logic [2:0] index;
    value = s.code;
    index = 3'(s.step - 4'd1);
    return s.step >= 4'd1 && s.step <= 4'd8 && value[index];
  endfunction

  function automatic logic [5:0] rising_outputs(input model_state s);
    logic [5:0] result;
    result = '0;
    result[BUSY] = s.busy;
    if (s.resetting)
      return result;
    result[RST] = s.step == 4'd0;
    result[BIT] = s.step >= 4'd1 && s.step <= 4'd8;
    result[HOLD] = s.step == 4'd9;
    result[DOWN] = model_bit(s) && s.code[8];
    return result;
  endfunction

  function automatic logic model_up(input model_state s);
    return !s.resetting && model_bit(s) && !s.code[8];
  endfunction

  model_state state;
  model_state predicted;
  logic       expected_up = 1'bx;
  logic       up_known = 1'b0;
  bit         checking;

  int events [EVENT_KINDS];
  int resets_in_cycle [10];
  int up_in_first_cycle = 0;

  initial begin
    state = '0;
    state.first_stage = 1'bx;
    state.second_stage = 1'bx;
  end

  always @(posedge clk) begin
    if (state.known && !state.resetting && state.first_stage === 1'b1 && rst_n === 1'b0)
      resets_in_cycle[state.step]++;
    state = advance(state, load, code, rst_n);
    events[state.happened]++;
    if (state.known && !state.resetting && state.step == 4'd0 && expected_up === 1'b1)
      up_in_first_cycle++;
  end

  // up for the next cycle, as if no write came at the next rising edge
  always @(negedge clk) begin
    predicted = advance(state, 1'b0, 9'h000, rst_n);
    expected_up = model_up(predicted);
    up_known = predicted.known;
  end

  assign checking = state.known && up_known;

  // checks against the model
  string case_name = "start-up";

  task automatic fail(input string message);
    failures++;
    if (failures <= 30)
      $display("%0.0f ns, %s: %s", $realtime, case_name, message);
  endtask

  task automatic check(input string when);
    logic [5:0] wanted;
    wanted = rising_outputs(state);
    wanted[UP] = expected_up;
    if (outputs !== wanted)
      fail($sformatf("%s, busy rst bit hold up down = %b, expected %b (step %0d code %h)",
                     when, outputs, wanted, state.step, state.code));
  endtask

  always @(clk)
    if (checking) begin
      #1 check("just after a clock edge");
      #48 check("just before a clock edge");
    end

  // edge discipline
  // up may move only at a falling edge, every other output only at a rising one
  realtime last_rise = -1.0;
  realtime last_fall = -1.0;
  realtime rose [6];
  realtime fell [6];
  logic [5:0] outputs_before;

  always @(posedge clk) last_rise = $realtime;
  always @(negedge clk) last_fall = $realtime;

  always @(outputs) begin
    for (int index = 0; index < 6; index++)
      if (outputs[index] !== outputs_before[index]) begin
        if (outputs[index] === 1'b1)
          rose[index] = $realtime;
        else if (outputs[index] === 1'b0)
          fell[index] = $realtime;
        if (checking && $realtime != (index == UP ? last_fall : last_rise))
          fail($sformatf("output %0d moved away from its clock edge", index));
      end
    outputs_before = outputs;
  end

  // conversions read back from the outputs
  bit         logging = 1'b0;
  string      conversion_log = "";
  bit         decoding = 1'b0;
  int         decoded_bits;
  logic [7:0] magnitude;
  logic       negative;
  bit         sign_seen;
  logic       conversion_busy;

  function automatic string code_text(input logic [8:0] value, input bit busy_value);
    string text;
    if (value[7:0] == 8'd0)
      text = "+0";
    else
      text = $sformatf("%s%0d", value[8] ? "-" : "+", value[7:0]);
    if (busy_value)
      text = {text, " busy"};
    return text;
  endfunction

  function automatic string append(input string list, input string entry);
    if (list == "")
      return entry;
    return {list, ", ", entry};
  endfunction

  always @(posedge clk)
    if (checking) begin
      #1;
      if (rst_cycle) begin
        decoding = 1'b1;
        decoded_bits = 0;
        magnitude = '0;
        negative = 1'b0;
        sign_seen = 1'b0;
        conversion_busy = busy;
      end else if (!(bit_cycle || hold_cycle)) begin
        decoding = 1'b0;
      end else if (decoding) begin
        if (busy !== conversion_busy)
          fail("busy changed inside a conversion");
        if (bit_cycle) begin
          if (up && down)
            fail("up and down both high");
          if (up || down) begin
            if (sign_seen && negative != down)
              fail("direction changed inside a conversion");
            magnitude[decoded_bits] = 1'b1;
            negative = down;
            sign_seen = 1'b1;
          end
          decoded_bits++;
        end else begin
          if (decoded_bits != 8)
            fail($sformatf("hold cycle after %0d bit cycles", decoded_bits));
          else if (logging)
            conversion_log = append(conversion_log, code_text({negative, magnitude}, conversion_busy));
          decoding = 1'b0;
        end
      end
    end

  // directed cases
  int failures_at_case;

  task automatic begin_case(input string name);
    case_name = name;
    conversion_log = "";
    logging = 1'b1;
    failures_at_case = failures;
  endtask

  task automatic end_case(input string wanted);
    logging = 1'b0;
    if (conversion_log != wanted) begin
      failures++;
      $display("%s: converted %s, expected %s", case_name, conversion_log, wanted);
    end else if (failures != failures_at_case) begin
      $display("%s: %0d failures", case_name, failures - failures_at_case);
    end
    case_name = "between cases";
  endtask

  task automatic expect_outputs(input logic [5:0] wanted, input string when);
    if (outputs !== wanted)
      fail($sformatf("%s, busy rst bit hold up down = %b, expected %b", when, outputs, wanted));
  endtask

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

  task automatic idle_to(input int target_edge);
    while (edge_count < target_edge)
      step(1'b0, random_code());
  endtask

  task automatic idle_until(input int target_step, input bit target_busy);
    int guard;
    guard = 0;
    while (!(state.step == target_step && state.busy == target_busy && !state.resetting) && guard < 30) begin
      step(1'b0, random_code());
      guard++;
    end
    if (guard == 30)
      fail($sformatf("never reached step %0d with busy %0d", target_step, target_busy));
  endtask

  // a write of +0 and a wait, which leaves a refresh of +0 with busy low
  task automatic settle();
    step(1'b1, 9'h000);
    idle(25);
  endtask

  // rst_n falls 33 ns into the present cycle and is sampled low at low_edges
  // rising edges. The outputs must show the reset from the second edge after
  // the first low sample, and cycle 0 of the +0 from the second edge after the
  // first high sample.
  task automatic pulse_reset(input int low_edges, input bit writes_while_low,
                             input bit write_at_release, input logic [8:0] release_code);
    load = 1'b0;
    #13 rst_n = 1'b0;
    for (int index = 0; index <= low_edges + 2; index++) begin
      if (index == low_edges + 2 && write_at_release) begin
        load = 1'b1;
        code = release_code;
      end else if (index >= 2 && index <= low_edges + 1 && writes_while_low) begin
        load = 1'b1;
        code = random_code();
      end else begin
        load = 1'b0;
      end
      @(posedge clk);
      #20;
      if (index >= 2 && index <= low_edges + 1)
        expect_outputs(RESET_OUTPUTS, $sformatf("edge %0d of reset", index));
      else if (index == low_edges + 2)
        expect_outputs(FIRST_CYCLE_OUTPUTS, "edge that starts the first conversion after reset");
      if (index == low_edges - 1)
        #13 rst_n = 1'b1;
    end
    load = 1'b0;
  endtask

  // rise and fall of one output after a write from a refresh of +0
  task automatic edge_times(input string name, input logic [8:0] value, input int index,
                            input realtime rise_after, input realtime fall_after, input int edges);
    realtime start;
    settle();
    case_name = name;
    step(1'b1, value);
    start = edge_time;
    idle(edges);
    if (rose[index] != start + rise_after || fell[index] != start + fall_after)
      fail($sformatf("rose %0.1f ns and fell %0.1f ns after the write edge, expected %0.1f and %0.1f",
                     rose[index] - start, fell[index] - start, rise_after, fall_after));
    case_name = "between cases";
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

  int      load_edge;
  realtime write_time;
  string   wanted;

  initial begin
    // start-up reset
    @(posedge clk);
    #20;
    begin_case("start-up reset");
    pulse_reset(2, 1'b0, 1'b0, 9'h000);
    idle_to(edge_count + 29);
    end_case("+0 busy, +0, +0");

    // writes from a refresh
    settle();
    begin_case("write from a refresh");
    step(1'b1, PLUS_5);
    load_edge = edge_count;
    if (outputs !== 6'b110000)
      fail("cycle 0 did not start at the write edge");
    idle_to(load_edge + 29);
    end_case("+5 busy, +5, +5");

    for (int target = 0; target < 10; target++) begin
      idle_until(target, 1'b0);
      begin_case($sformatf("write in cycle %0d of a refresh", target));
      step(1'b1, corner_code(target));
      load_edge = edge_count;
      idle_to(load_edge + 29);
      end_case({code_text(corner_code(target), 1'b1), ", ", code_text(corner_code(target), 1'b0),
                ", ", code_text(corner_code(target), 1'b0)});
    end

    // a second write in each cycle of a load-started conversion
    for (int target = 0; target < 10; target++) begin
      settle();
      begin_case($sformatf("write of -3 in cycle %0d of +5", target));
      step(1'b1, PLUS_5);
      load_edge = edge_count;
      idle(target);
      step(1'b1, MINUS_3);
      write_time = edge_time;
      idle_to(load_edge + 39);
      if (fell[BUSY] - write_time > 2000.0)
        fail($sformatf("-3 held %0.1f ns after its write", fell[BUSY] - write_time));
      end_case("+5 busy, -3 busy, -3, -3");
    end

    settle();
    begin_case("lost write: +5, then a pulse of -3 three cycles later");
    step(1'b1, PLUS_5);
    load_edge = edge_count;
    idle(2);
    step(1'b1, MINUS_3);
    idle_to(load_edge + 39);
    end_case("+5 busy, -3 busy, -3, -3");

    // kept writes
    settle();
    begin_case("repeated write of the running code");
    step(1'b1, PLUS_5);
    load_edge = edge_count;
    idle(3);
    step(1'b1, PLUS_5);
    idle_to(load_edge + 39);
    end_case("+5 busy, +5, +5, +5");

    settle();
    begin_case("later write replaces the kept code");
    step(1'b1, PLUS_5);
    load_edge = edge_count;
    step(1'b1, MINUS_3);
    idle(4);
    step(1'b1, PLUS_100);
    idle_to(load_edge + 39);
    end_case("+5 busy, +100 busy, +100, +100");

    settle();
    begin_case("write of the running code cancels the kept code");
    step(1'b1, PLUS_5);
    load_edge = edge_count;
    step(1'b1, MINUS_3);
    idle(2);
    step(1'b1, PLUS_5);
    idle_to(load_edge + 39);
    end_case("+5 busy, +5, +5, +5");

    settle();
    begin_case("kept code followed by a write at the end of its hold cycle");
    step(1'b1, PLUS_5);
    load_edge = edge_count;
    step(1'b1, MINUS_3);
    idle(8);
    step(1'b1, PLUS_100);
    idle_to(load_edge + 39);
    end_case("+5 busy, +100 busy, +100, +100");

    // load held high
    for (int edges = 2; edges <= 12; edges += 5) begin
      settle();
      begin_case($sformatf("load held high for %0d edges", edges));
      load_edge = edge_count + 1;
      repeat (edges) step(1'b1, PLUS_5);
      idle_to(load_edge + 39);
      end_case(edges > 10 ? "+5 busy, +5 busy, +5, +5" : "+5 busy, +5, +5, +5");
    end

    settle();
    begin_case("load held high while the code changes");
    load_edge = edge_count + 1;
    repeat (3) step(1'b1, PLUS_5);
    repeat (3) step(1'b1, MINUS_3);
    idle_to(load_edge + 39);
    end_case("+5 busy, -3 busy, -3, -3");

    // rst_n falling in each cycle of a load-started conversion
    for (int target = 0; target < 10; target++) begin
      settle();
      begin_case($sformatf("rst_n falling in cycle %0d of +5", target));
      step(1'b1, PLUS_5);
      idle(target);
      pulse_reset(1 + target % 3, target % 2, 1'b0, 9'h000);
      idle_to(edge_count + 29);
      end_case(target >= 7 ? "+5 busy, +0 busy, +0, +0" : "+0 busy, +0, +0");
    end

    settle();
    begin_case("rst_n falling during a kept write");
    step(1'b1, PLUS_5);
    step(1'b1, MINUS_3);
    pulse_reset(3, 1'b1, 1'b0, 9'h000);
    idle_to(edge_count + 29);
    end_case("+0 busy, +0, +0");

    settle();
    begin_case("write at the first edge out of reset");
    pulse_reset(2, 1'b1, 1'b1, MINUS_3);
    idle_to(edge_count + 29);
    end_case("-3 busy, -3, -3");

    begin_case("write during the +0 after reset");
    pulse_reset(1, 1'b0, 1'b0, 9'h000);
    idle(4);
    step(1'b1, PLUS_100);
    idle_to(edge_count + 29);
    end_case("+100 busy, +100, +100");

    // up on the falling edge, the others on the rising edge
    edge_times("up of +1", 9'h001, UP, 50.0, 150.0, 2);
    edge_times("up of +128", 9'h080, UP, 750.0, 850.0, 9);
    edge_times("down of -1", 9'h101, DOWN, 100.0, 200.0, 2);
    edge_times("down of -128", 9'h180, DOWN, 800.0, 900.0, 9);
    edge_times("rst_cycle", 9'h000, RST, 0.0, 100.0, 2);
    edge_times("bit_cycle", 9'h000, BIT, 100.0, 900.0, 9);
    edge_times("hold_cycle", 9'h000, HOLD, 900.0, 1000.0, 11);
    edge_times("busy", 9'h000, BUSY, 0.0, 1000.0, 11);

    // back to back, every code, with writes replaced before each hold ends
    settle();
    begin_case("every code back to back");
    wanted = "";
    for (int value = 0; value < 512; value++) begin
      step(1'b1, 9'(value));
      repeat (8) step(1'b1, random_code());
      step(1'b1, 9'(value));
      wanted = append(wanted, code_text(9'(value), 1'b1));
    end
    idle(10);
    end_case(append(wanted, code_text(9'h1ff, 1'b0)));

    // random traffic
    case_name = "random traffic";
    for (int cycle = 0; cycle < RANDOM_CYCLES; cycle++) begin
      if ($random(seed) % 400 == 0)
        pulse_reset(1 + ($random(seed) & 3), $random(seed) & 1, $random(seed) & 1, random_code());
      else if ($random(seed) % 60 == 0)
        repeat (1 + ($random(seed) & 15)) step(1'b1, ($random(seed) & 1) ? code : random_code());
      else
        step(($random(seed) & 7) == 0, random_code());
    end
    idle(25);

    // every scenario must have been met
    for (int kind = IN_RESET; kind < EVENT_KINDS; kind++)
      if (events[kind] == 0)
        fail($sformatf("model event %0d never met", kind));
    for (int cycle = 0; cycle < 10; cycle++)
      if (resets_in_cycle[cycle] == 0)
        fail($sformatf("rst_n never fell in cycle %0d", cycle));
    if (up_in_first_cycle == 0)
      fail("up never high in a cycle 0");
    $display("writes started at once: %0d out of reset, %0d over the +0, %0d over a refresh, %0d at a hold end",
             events[STARTED_AFTER_RESET], events[STARTED_OVER_ZERO], events[STARTED_OVER_REFRESH],
             events[STARTED_AT_HOLD_END]);
    $display("writes while busy: %0d kept, %0d replacing a kept code, %0d of the running code, %0d kept codes converted",
             events[KEPT], events[REPLACED], events[SAME_CODE], events[STARTED_KEPT]);
    $display("+0 conversions after reset: %0d", events[STARTED_ZERO]);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
