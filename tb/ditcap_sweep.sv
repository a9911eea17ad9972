// Conversions of the model for the model bench, back to back from one wake-up, at the trim
// codes of +otrim=N +gtrim=N, printing "point CS_FF CODE" for each.
//   +mode=single +cs_ff=X      one conversion
//   +mode=gain +cs_ff=X        one conversion at each GTRIM 0 to 31, printed "gain GTRIM CODE"
//   +mode=abort +cs_ff=X       one conversion, one cut short by PD in DISCHARGE, one after it
//   +mode=sweep                1 fF steps from 4,998 to 7,002 fF, then each code transition
//                              between two steps bisected to 1/128 fF
`timescale 1ns / 1ps

module ditcap_sweep;

  localparam real PERIOD = 1.0e9 / 13.56e6;
  localparam int BISECTIONS = 7;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic pd = 1'b1;
  logic start = 1'b0;
  logic [9:0] otrim;
  logic [4:0] gtrim;
  logic [1:0] mode = 2'b00;
  logic [12:0] rref = 13'd0;
  real cs = 6.0e-12;
  real cs2 = 6.0e-12;
  logic ready, busy, done, ovf, rerr;
  logic [9:0] code;
  logic [12:0] rcode;

  ditcap_model dut (.*);

  always #(PERIOD / 2) clk = !clk;

  task automatic convert(input real cs_ff, output int result);
    cs = cs_ff * 1e-15;
    @(negedge clk) start = 1'b1;
    @(posedge busy);
    @(negedge clk) start = 1'b0;
    @(posedge done);
    result = ovf ? 1024 : int'(code);
    $display("point %.6f %0d", cs_ff, result);
  endtask

  int value, low_code, high_code, found;
  int otrim_arg, gtrim_arg;
  real cs_ff, low, high, middle;
  string mode;
  int codes[$];
  real points[$];

  initial begin
    if (!$value$plusargs("otrim=%d", otrim_arg)) $fatal(1, "ditcap_sweep: no +otrim");
    if (!$value$plusargs("gtrim=%d", gtrim_arg)) $fatal(1, "ditcap_sweep: no +gtrim");
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "ditcap_sweep: no +mode");
    otrim = otrim_arg[9:0];
    gtrim = gtrim_arg[4:0];

    // wake-up
    #200 rst_n = 1'b1;
    #100 pd = 1'b0;
    @(posedge ready);

    if (mode == "single" || mode == "gain") begin
      if (!$value$plusargs("cs_ff=%f", cs_ff)) $fatal(1, "ditcap_sweep: no +cs_ff");
      if (mode == "single") convert(cs_ff, value);
      else
        for (int g = 0; g < 32; g++) begin
          gtrim = g[4:0];
          convert(cs_ff, value);
          $display("gain %0d %0d", g, value);
        end
    end else if (mode == "abort") begin
      if (!$value$plusargs("cs_ff=%f", cs_ff)) $fatal(1, "ditcap_sweep: no +cs_ff");
      convert(cs_ff, value);
      @(negedge clk) start = 1'b1;
      @(posedge busy);
      @(negedge clk) start = 1'b0;
      repeat (300) @(posedge clk);
      pd = 1'b1;
      repeat (10) @(posedge clk);
      if (done || busy) $fatal(1, "ditcap_sweep: the conversion went on through PD");
      pd = 1'b0;
      @(posedge ready);
      convert(cs_ff, value);
    end else if (mode == "sweep") begin
      for (int step = 0; step <= 2004; step++) begin
        points.push_back(4998.0 + step);
        convert(4998.0 + step, value);
        codes.push_back(value);
      end
      // every code k between two steps: the lowest Cs that reads k or more
      for (int i = 0; i + 1 < points.size(); i++)
        for (int k = codes[i] + 1; k <= codes[i+1]; k++) begin
          low = points[i];
          high = points[i+1];
          for (int n = 0; n < BISECTIONS; n++) begin
            middle = (low + high) / 2;
            convert(middle, found);
            if (found >= k) high = middle;
            else low = middle;
          end
        end
    end else $fatal(1, "ditcap_sweep: unknown mode %s", mode);
    $display("end");
    $finish;
  end

endmodule
