`timescale 1ns / 1ps

module wincyc_seq_reset_tb;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       load;
  logic [8:0] code;
  logic       busy, rst_cycle, bit_cycle, hold_cycle, up, down;

  int unknown_outputs = 0;
  int samples = 0;
  bit sampling = 1'b0;

  wincyc_seq dut (
    .clk(clk), .rst_n(rst_n), .load(load), .code(code),
    .busy(busy), .rst_cycle(rst_cycle), .bit_cycle(bit_cycle),
    .hold_cycle(hold_cycle), .up(up), .down(down)
  );

  always #50 clk = ~clk;

  // sampling every nanosecond once rst_n has fallen
  always #1
    if (sampling) begin
      samples++;
      if ((^{busy, rst_cycle, bit_cycle, hold_cycle, up, down}) === 1'bx) begin
        unknown_outputs++;
        if (unknown_outputs <= 10)
          $display("unknown output at %0d ns: %b", $time,
                   {busy, rst_cycle, bit_cycle, hold_cycle, up, down});
      end
    end

  initial begin
    // rst_n, load and code start unknown; rst_n falls between clk edges
    #10.5 rst_n = 1'b0;
    #0.1 sampling = 1'b1;

    // three edges with x on load and code under reset
    #310 load = 1'b0;
    #20 rst_n = 1'b1;

    // code stays x while load is low
    #200 code = 9'h1a5;
    load = 1'b1;
    #100 load = 1'b0;
    code = 'x;
    #1500;

    // a second reset with x on every data input
    #37 rst_n = 1'b0;
    load = 'x;
    #250 load = 1'b0;
    #20 rst_n = 1'b1;
    #1200;

    if (samples == 0)
      $display("no samples taken");
    else
      $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
