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
  localparam logic [3:0] HOLD_CYCLE = 4'd9;

  logic       running;
  logic [3:0] cycle;
  logic [8:0] stored;

  logic       take;
  logic       restart;
  logic [3:0] cycle_next;
  logic [8:0] stored_next;
  logic       busy_next;
  logic       bit_next;
  logic [7:0] magnitude_next;
  logic [2:0] bit_index;
  logic       bit_value;

  // next state
  assign take = load && (!busy || cycle == HOLD_CYCLE);
  assign restart = take || !running || cycle == HOLD_CYCLE;
  assign cycle_next = restart ? RESET_CYCLE : cycle + 4'd1;

  assign stored_next = take ? code : stored;
  assign busy_next = take || (busy && cycle != HOLD_CYCLE);

  // bit select
  assign bit_next = cycle_next != RESET_CYCLE && cycle_next != HOLD_CYCLE;
  assign magnitude_next = stored_next[7:0];
  assign bit_index = 3'(cycle_next - 4'd1);
  assign bit_value = bit_next && magnitude_next[bit_index];

  // Every register resets to zero, so a Verilator model that starts without
  // a rst_n pulse is already in the reset state.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      running <= 1'b0;
      cycle <= RESET_CYCLE;
      stored <= '0;
      busy <= 1'b0;
      rst_cycle <= 1'b0;
      bit_cycle <= 1'b0;
      hold_cycle <= 1'b0;
      up <= 1'b0;
      down <= 1'b0;
    end else begin
      running <= 1'b1;
      cycle <= cycle_next;
      stored <= stored_next;
      busy <= busy_next;
      rst_cycle <= cycle_next == RESET_CYCLE;
      bit_cycle <= bit_next;
      hold_cycle <= cycle_next == HOLD_CYCLE;
      up <= bit_value && !stored_next[8];
      down <= bit_value && stored_next[8];
    end
  end

endmodule
