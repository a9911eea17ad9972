// START held high: raised before READY it starts nothing; raised after READY and held it
// starts exactly one conversion, and DONE stays high. Prints failures and checks.
`timescale 1ns / 1ps

module seq_start_held;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic pd = 1'b1;
  logic start = 1'b0;
  logic cmp;
  logic [1:0] mode = 2'b00;
  logic [12:0] rref = 13'd0;
  logic pda, ref_on, drv, bot, sink, sel, hold, botr, ready, busy, done, ovf, rerr;
  logic [9:0] code;
  logic [12:0] rcode;
  int failures = 0;
  int checks = 0;
  int conversions = 0;
  int ramp = 0;

  seq #(.WAKE_CYCLES(20)) dut (.*);

  always #5 clk = !clk;

  // the sense node trips 100 clocks into the discharge
  always @(posedge clk) ramp <= sink ? ramp + 1 : 0;
  assign cmp = ramp < 100;

  always @(posedge busy) conversions++;

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL: %s", what);
    end
  endtask

  initial begin
    #22 rst_n = 1'b1;
    #20 pd = 1'b0;
    start = 1'b1;
    repeat (40) @(posedge clk);
    check(ready, "ready after the wake count");
    check(conversions == 0, "start held from before ready starts nothing");
    start = 1'b0;
    @(posedge clk);
    #1 start = 1'b1;
    wait (done);
    repeat (200) @(posedge clk);
    check(conversions == 1, "a held start converts once");
    check(done, "done stays high while start is held");
    check(code == 100 - 32 + 3, "code from a trip 100 clocks into the discharge");
    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $finish;
  end

endmodule
