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

  // every nanosecond from the edge at which the reset reaches the outputs
  always #1
    if (sampling) begin
      samples++;
      if ((^{busy, rst_cycle, bit_cycle, hold_cycle, up, down}) === 1'bx) begin
        unknown_outputs++;
        if (unknown_outputs <= 10)
          $display("unknown output at %0.0f ns: %b", $realtime,
                   {busy, rst_cycle, bit_cycle, hold_cycle, up, down});
      end
    end

  initial begin
    // rst_n, load and code start unknown; rst_n falls between clk edges
    #10.5 rst_n = 1'b0;

    // The outputs are unknown until the synchronised reset is taken at the
    // third rising edge with rst_n low, so sampling starts there.
    repeat (3) @(posedge clk);
    #0.1 sampling = 1'b1;

    // two more edges with x on load and code under reset
    repeat (2) @(posedge clk);
    #20 load = 1'b0;
    #20 rst_n = 1'b1;

    // code stays x while load is low, through the +0 and its refresh
    repeat (25) @(posedge clk);
    #20 code = 9'h1a5;
    load = 1'b1;
    @(posedge clk);
    #20 load = 1'b0;
    code = 'x;
    repeat (15) @(posedge clk);

    // A second reset, with x on load only while the synchronised reset holds
    // the logic. load must be known again at the edge that starts the +0.
    #37 rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #20 load = 'x;
    repeat (2) @(posedge clk);
    #20 load = 1'b0;
    #20 rst_n = 1'b1;
    repeat (12) @(posedge clk);

    if (samples == 0)
      $display("no samples taken");
    else
      $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
