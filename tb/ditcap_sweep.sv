// Conversions of the model for the model bench, back to back from one wake-up, at the trim
// codes of +otrim=N +gtrim=N, printing "point CS_FF CODE" for each (CODE 1024 with OVF).
//   +mode=single +cs_ff=X      one conversion
//   +mode=gain +cs_ff=X        one conversion at each GTRIM 0 to 31, printed "gain GTRIM CODE"
//   +mode=abort +cs_ff=X       one conversion, one cut short by PD in DISCHARGE, one after it
//   +mode=sweep                2 fF steps from 4,998 to 7,002 fF, then each code transition
//                              between two steps bisected to 1/8 fF (1/16 count)
//   +mode=asingle2 +cs_ff=X    one absolute conversion on input 2, printed "point2 CS_FF CODE"
//   +mode=rsingle +cs_ff=X     one ratiometric reading on input 2, printed
//                              "rpoint CS_FF RATIO RCODE RERR" (RATIO 1024 with OVF)
//   +mode=rsweep               ratiometric readings on input 2 over 4,998 to 7,002 fF, every
//                              RATIO transition bisected to 1/16 count (0.125 fF)
// +rref=N sets the trim store's RREF (default 1000), +fclk_scale=X the clock (default 1).
`timescale 1ns / 1ps

module ditcap_sweep;

  localparam real FCLK = 13.56e6;
  // absolute sweep: 2 fF (one count) between conversions, each transition then halved to 1/8 fF,
  // which the model bench's 0.1-count bracket check needs, at about half the conversions of
  // 1 fF steps halved seven times
  localparam real STEP_FF = 2.0;
  localparam int BISECTIONS = 4;
  // ratiometric sweep: 2 fF between readings, then intervals halved down to 1/16 count
  localparam real RATIO_STEP_FF = 2.0;
  localparam real RATIO_RESOLUTION_FF = 0.125;

  real period = 1.0e9 / FCLK;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic pd = 1'b1;
  logic start = 1'b0;
  logic [9:0] otrim;
  logic [4:0] gtrim;
  logic [1:0] mode = 2'b00;
  logic [12:0] rref = 13'd1000;
  real cs = 6.0e-12;
  real cs2 = 6.0e-12;
  logic ready, busy, done, ovf, rerr;
  logic [9:0] code;
  logic [12:0] rcode;

  ditcap_model dut (.*);

  always #(period / 2) clk = !clk;

  // one reading: MODE is held from START until BUSY
  task automatic read(input logic [1:0] reading);
    mode = reading;
    @(negedge clk) start = 1'b1;
    @(posedge busy);
    @(negedge clk) start = 1'b0;
    @(posedge done);
  endtask

  task automatic convert(input real cs_ff, output int result);
    cs = cs_ff * 1e-15;
    read(2'b00);
    result = ovf ? 1024 : int'(code);
    $display("point %.6f %0d", cs_ff, result);
  endtask

  task automatic convert2(input real cs_ff, output int result);
    cs2 = cs_ff * 1e-15;
    read(2'b01);
    result = ovf ? 1024 : int'(code);
    $display("point2 %.6f %0d", cs_ff, result);
  endtask

  task automatic ratio(input real cs_ff, output int result);
    cs2 = cs_ff * 1e-15;
    read(2'b11);
    result = ovf ? 1024 : int'(code);
    $display("rpoint %.6f %0d %0d %0d", cs_ff, result, rcode, rerr);
  endtask

  int value, low_code, high_code, found;
  int otrim_arg, gtrim_arg, rref_arg;
  real cs_ff, low, high, middle, fclk_scale;
  string run;
  int codes[$];
  real points[$];
  // rsweep: intervals still to halve, as their ends and readings
  real span_low[$], span_high[$];
  int span_low_ratio[$], span_high_ratio[$];
  int low_ratio, high_ratio;

  initial begin
    if (!$value$plusargs("otrim=%d", otrim_arg)) $fatal(1, "ditcap_sweep: no +otrim");
    if (!$value$plusargs("gtrim=%d", gtrim_arg)) $fatal(1, "ditcap_sweep: no +gtrim");
    if (!$value$plusargs("mode=%s", run)) $fatal(1, "ditcap_sweep: no +mode");
    if (!$value$plusargs("rref=%d", rref_arg)) rref_arg = 1000;
    if (!$value$plusargs("fclk_scale=%f", fclk_scale)) fclk_scale = 1.0;
    if (rref_arg < 0 || rref_arg > 8191) $fatal(1, "ditcap_sweep: +rref=%0d is not a 13-bit word", rref_arg);
    if (fclk_scale < 0.5 || fclk_scale > 2.0) $fatal(1, "ditcap_sweep: +fclk_scale=%f out of 0.5 to 2", fclk_scale);
    otrim = otrim_arg[9:0];
    gtrim = gtrim_arg[4:0];
    rref = rref_arg[12:0];
    period = 1.0e9 / (FCLK * fclk_scale);

    // wake-up
    #200 rst_n = 1'b1;
    #100 pd = 1'b0;
    @(posedge ready);

    if (run == "single" || run == "gain") begin
      if (!$value$plusargs("cs_ff=%f", cs_ff)) $fatal(1, "ditcap_sweep: no +cs_ff");
      if (run == "single") convert(cs_ff, value);
      else
        for (int g = 0; g < 32; g++) begin
          gtrim = g[4:0];
          convert(cs_ff, value);
          $display("gain %0d %0d", g, value);
        end
    end else if (run == "abort") begin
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
    end else if (run == "sweep") begin
      for (int step = 0; step <= 1002; step++) begin
        points.push_back(4998.0 + STEP_FF * step);
        convert(4998.0 + STEP_FF * step, value);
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
    end else if (run == "asingle2" || run == "rsingle") begin
      if (!$value$plusargs("cs_ff=%f", cs_ff)) $fatal(1, "ditcap_sweep: no +cs_ff");
      if (run == "asingle2") convert2(cs_ff, value);
      else ratio(cs_ff, value);
    end else if (run == "rsweep") begin
      // readings are monotonic in Cs with the model's noise off, so an interval whose ends read
      // alike holds no transition and is dropped
      low = 4998.0;
      ratio(low, low_ratio);
      while (low < 7002.0) begin
        high = low + RATIO_STEP_FF;
        ratio(high, high_ratio);
        if (high_ratio != low_ratio) begin
          span_low.push_back(low);
          span_high.push_back(high);
          span_low_ratio.push_back(low_ratio);
          span_high_ratio.push_back(high_ratio);
        end
        low = high;
        low_ratio = high_ratio;
      end
      while (span_low.size() > 0) begin
        low = span_low.pop_back();
        high = span_high.pop_back();
        low_ratio = span_low_ratio.pop_back();
        high_ratio = span_high_ratio.pop_back();
        if (high - low > RATIO_RESOLUTION_FF) begin
          middle = (low + high) / 2;
          ratio(middle, found);
          if (found != low_ratio) begin
            span_low.push_back(low);
            span_high.push_back(middle);
            span_low_ratio.push_back(low_ratio);
            span_high_ratio.push_back(found);
          end
          if (found != high_ratio) begin
            span_low.push_back(middle);
            span_high.push_back(high);
            span_low_ratio.push_back(found);
            span_high_ratio.push_back(high_ratio);
          end
        end
      end
    end else $fatal(1, "ditcap_sweep: unknown mode %s", run);
    $display("end");
    $finish;
  end

endmodule
