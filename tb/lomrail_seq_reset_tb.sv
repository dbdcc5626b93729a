// lomrail_seq reset test
`timescale 1ns/1ps

module lomrail_seq_reset_tb;

  localparam real PERIOD_NS = 50.0;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic start = 1'bx;
  logic done = 1'bx;
  logic duty = 1'bx;
  wire sample, pd, ready;
  bit [2:0] unknown = '0;

  lomrail_seq dut (
      .clk(clk),
      .rst_n(rst_n),
      .start(start),
      .done(done),
      .duty(duty),
      .sample(sample),
      .pd(pd),
      .ready(ready)
  );

  always #(PERIOD_NS / 2) clk = !clk;

  // Mark every output that is X or Z now
  task automatic check(input string when);
    unknown[0] |= sample !== 1'b0 && sample !== 1'b1;
    unknown[1] |= pd !== 1'b0 && pd !== 1'b1;
    unknown[2] |= ready !== 1'b0 && ready !== 1'b1;
    $display("reset: %-36s sample %b, pd %b, ready %b", when, sample, pd, ready);
  endtask

  initial begin
    // Power up with every input unknown and no clock edge yet
    #1 rst_n = 1'b0;
    #1 check("reset asserted, before any clock");

    // Clock through the reset with the inputs still unknown
    repeat (3) @(posedge clk);
    #1 check("three clocks into reset");

    // Release reset; only start must be driven, done and duty may float
    @(negedge clk);
    start = 1'b0;
    rst_n = 1'b1;
    repeat (4) begin
      @(posedge clk);
      #1 check("after release, done and duty unknown");
    end

    $display("reset_unknown_outputs = %0d", $countones(unknown));
    $finish(0);
  end

endmodule
