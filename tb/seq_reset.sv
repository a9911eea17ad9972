// Reset test: with the clock running and every other input unknown, reset must leave every
// output known. Prints the count of unknown output bits.
`timescale 1ns / 1ps

module seq_reset;

  logic clk = 1'b0;
  logic rst_n;
  logic pd, start, cmp;
  logic [1:0] mode;
  logic [12:0] rref;
  logic pda, ref_on, drv, bot, sink, sel, hold, botr, ready, busy, done, ovf, rerr;
  logic [9:0] code;
  logic [12:0] rcode;
  int unknown_outputs;

  seq dut (.*);

  always #36.875 clk = !clk;

  initial begin
    rst_n = 1'bx;
    pd = 1'bx;
    start = 1'bx;
    cmp = 1'bx;
    mode = 2'bxx;
    rref = 'x;
    #100 rst_n = 1'b0;
    #300;
    unknown_outputs = $countbits({pda, ref_on, drv, bot, sink, sel, hold, botr, ready, busy, done, ovf, rerr, code, rcode}, 1'bx, 1'bz);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
