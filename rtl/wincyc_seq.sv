`timescale 1ns / 1ps

module wincyc_seq (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       load,
  input  logic [8:0] code,
  output logic       busy,
  output logic       rst_cycle,
  output logic       bit_cycle,
  output logic       hold_cycle,
  output logic       up,
  output logic       down
);

  localparam logic [3:0] RESET_CYCLE = 4'd0;
  localparam logic [3:0] LAST_BIT_CYCLE = 4'd8;
  localparam logic [3:0] HOLD_CYCLE = 4'd9;

  logic       rst_n_meta;
  logic       rst_n_sync;

  logic       running;
  logic [3:0] cycle;
  logic [8:0] active_code;
  logic       load_started;
  logic       kept_valid;
  logic [8:0] kept_code;

  logic       hold_end;
  logic       start;
  logic [3:0] next_cycle;
  logic [8:0] next_code;
  logic       next_load_started;
  logic       next_busy;
  logic [7:0] active_magnitude;
  logic [7:0] next_magnitude;
  logic       next_bit;
  logic [2:0] next_bit_index;
  logic       next_up;

  // reset synchroniser
  // rst_n is only ever sampled on rising edges, so a falling rst_n cannot
  // cut a cycle short and a hold window in progress always completes.
  always_ff @(posedge clk) begin
    rst_n_meta <= rst_n;
    rst_n_sync <= rst_n_meta;
  end

  // conversion start
  assign hold_end = running && cycle == HOLD_CYCLE;
  assign start = !running || hold_end || (load && !load_started);

  always_comb begin
    next_cycle = cycle + 4'd1;
    next_code = active_code;
    next_load_started = load_started;
    next_busy = busy;
    if (start) begin
      next_cycle = RESET_CYCLE;
      if (load) begin
        next_code = code;
        next_load_started = 1'b1;
        next_busy = 1'b1;
      end else if (kept_valid) begin
        next_code = kept_code;
        next_load_started = 1'b1;
        next_busy = 1'b1;
      end else if (!running) begin
        next_code = '0;
        next_load_started = 1'b0;
        next_busy = 1'b1;
      end else begin
        next_load_started = 1'b0;
        next_busy = 1'b0;
      end
    end
  end

  // bit select
  assign active_magnitude = active_code[7:0];
  assign next_magnitude = next_code[7:0];
  assign next_bit = next_cycle != RESET_CYCLE && next_cycle != HOLD_CYCLE;
  assign next_bit_index = 3'(next_cycle - 4'd1);

  // up is registered on the falling edge for the cycle after the next rising
  // edge. It assumes no write at that edge, because a write there can only
  // start a cycle 0, where up is ignored.
  assign next_up = rst_n_sync && running && cycle < LAST_BIT_CYCLE &&
                   !active_code[8] && active_magnitude[cycle[2:0]];

  // rising edge registers
  // On silicon these registers start in an unknown state, so rst_n must be
  // held low for three rising clk edges after power-up (two for the
  // synchroniser, one for these registers). Verilator starts every register
  // at zero, the reset state, so the benches release rst_n after one edge.
  always_ff @(posedge clk) begin
    if (!rst_n_sync) begin
      running <= 1'b0;
      cycle <= RESET_CYCLE;
      active_code <= '0;
      load_started <= 1'b0;
      kept_valid <= 1'b0;
      kept_code <= '0;
      busy <= 1'b1;
      rst_cycle <= 1'b0;
      bit_cycle <= 1'b0;
      hold_cycle <= 1'b0;
      down <= 1'b0;
    end else begin
      running <= 1'b1;
      cycle <= next_cycle;
      active_code <= next_code;
      load_started <= next_load_started;
      busy <= next_busy;

      // a write of the code being converted cancels a kept one
      if (start) begin
        kept_valid <= 1'b0;
      end else if (load) begin
        kept_valid <= code != active_code;
        kept_code <= code;
      end

      rst_cycle <= next_cycle == RESET_CYCLE;
      bit_cycle <= next_bit;
      hold_cycle <= next_cycle == HOLD_CYCLE;
      down <= next_bit && next_code[8] && next_magnitude[next_bit_index];
    end
  end

  // falling edge register
  always_ff @(negedge clk)
    up <= next_up;

endmodule
