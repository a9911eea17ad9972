// Self-checking bench of the sequencer around the macro's model. Prints each failed check
// with what was seen, then the counts of checks and failures.
`timescale 1ns / 1ps

module seq_tb;

  localparam real PERIOD = 1.0e3 / 13.56;
  localparam int WAKE_CYCLES = 200;
  localparam int WAKE_MAX = 266;
  localparam int RESET_CYCLES = 8;
  localparam int CHARGE_CYCLES = 32;
  localparam int GAP_CYCLES = 1;
  localparam int DISTRIBUTION_CYCLES = 32;
  localparam int PEDESTAL = 32;
  localparam int CODE_MAX = 1023;
  localparam int DISCHARGE_MAX = 1080;
  // START passes two flops before its edge is taken: BUSY rises at the third rising edge
  localparam int START_LATENCY = 3;
  // the specification's window for trimmed codes, applied at every capacitance here
  localparam int CODE_TOLERANCE = 8;
  localparam int CONVERSION_BOUND = 1200;
  localparam int WAKE_BOUND = 400;
  localparam int HOLD_CYCLES = 20;
  localparam int WATCHDOG_CYCLES = 100000;
  localparam int MAX_RUNS = 16;
  // with CLK stopped: how long the outputs are watched, ns
  localparam real STOPPED_NS = 10.0e3;

  // phase lines as {pda, ref_on, drv, bot, sink}
  localparam logic [4:0] OFF = 5'b11100;
  localparam logic [4:0] IDLE = 5'b01100;
  localparam logic [4:0] CHARGE = 5'b01000;
  localparam logic [4:0] GAP = 5'b00000;
  localparam logic [4:0] DISTRIBUTION = 5'b00110;
  localparam logic [4:0] DISCHARGE = 5'b00111;

  logic clk = 1'b0;
  bit clock_on = 1'b1;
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

  int checks = 0;
  int failures = 0;
  int conversions = 0;

  ditcap_model dut (.*);

  // the clock stops where it stands when clock_on falls, and resumes half a period after it rises
  always begin
    #(PERIOD / 2.0);
    if (clock_on) clk = !clk;
    else wait (clock_on);
  end

  always @(posedge busy) conversions++;

  function automatic logic [4:0] lines();
    return {dut.u_seq.pda, dut.u_seq.ref_on, dut.u_seq.drv, dut.u_seq.bot, dut.u_seq.sink};
  endfunction

  function automatic string line_name(input logic [4:0] state);
    case (state)
      OFF: return "off";
      IDLE: return "idle";
      CHARGE: return "charge";
      GAP: return "gap";
      DISTRIBUTION: return "distribution";
      DISCHARGE: return "discharge";
      default: return $sformatf("lines %b", state);
    endcase
  endfunction

  function automatic int distance(input logic [9:0] value, input int target);
    return value > target ? value - target : target - value;
  endfunction

  // Icarus loses the value of a string-valued ?: operator
  function automatic string pick(input bit condition, input string when_true, input string when_false);
    if (condition) return when_true;
    return when_false;
  endfunction

  task automatic check(input bit condition, input string name, input string seen);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL %s: %s", name, seen);
    end
  endtask

  task automatic report();
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish(0);
  endtask

  // typical corner's frozen trim, from the production trim table
  task automatic read_trim();
    string path, text;
    int fd, offset, gain, reference;
    bit header = 0;
    bit found = 0;
    if (!$value$plusargs("trim_table=%s", path)) path = "trim/codes.csv";
    fd = $fopen(path, "r");
    if (fd != 0) begin
      text = "";
      void'($fgets(text, fd));
      header = text == "process,otrim,gtrim,rref\n" || text == "process,otrim,gtrim,rref";
      while (header && !found && !$feof(fd)) begin
        text = "";
        void'($fgets(text, fd));
        found = $sscanf(text, "tt,%d,%d,%d", offset, gain, reference) == 3;
      end
      $fclose(fd);
    end
    found = found && offset >= 0 && offset <= 1023 && gain >= 0 && gain <= 31;
    check(found, "trim_table",
          $sformatf("no usable tt row under the header process,otrim,gtrim,rref in %s", path));
    if (!found) report();
    otrim = 10'(offset);
    gtrim = 5'(gain);
    $display("trim: OTRIM %0d, GTRIM %0d from %s", offset, gain, path);
  endtask

  // wake-up from PD falling (or reset ending) at a falling clock edge, with no conversion,
  // no DONE and the result unchanged
  task automatic wake(input string name);
    logic [9:0] kept_code;
    logic kept_ovf;
    int count = 0;
    int stray = 0;
    kept_code = code;
    kept_ovf = ovf;
    pd = 1'b0;
    while (!ready && count < WAKE_BOUND) begin
      @(negedge clk);
      count++;
      if (busy || done || code !== kept_code || ovf !== kept_ovf) stray++;
    end
    check(ready && count >= WAKE_CYCLES && count <= WAKE_MAX, $sformatf("%s.ready_delay", name),
          pick(ready, $sformatf("READY rose %0d clocks after the release, window %0d to %0d", count,
                                WAKE_CYCLES, WAKE_MAX),
               $sformatf("no READY within %0d clocks of the release", WAKE_BOUND)));
    check(stray == 0, $sformatf("%s.quiet", name),
          $sformatf("BUSY, DONE, CODE or OVF moved in %0d clocks of the wake-up", stray));
    check(lines() == IDLE, $sformatf("%s.analog_on", name),
          $sformatf("phase lines %s when READY rose", line_name(lines())));
    $display("%s: READY %0d clocks after the release", name, count);
  endtask

  // one conversion: START at a falling edge, then lines and outputs sampled at every falling
  // edge until DONE; hold keeps START high, and a poke is a second START pulse at that clock
  task automatic convert(input string name, input real farads, input int expected_code,
                         input bit expected_ovf, input bit hold, input int poke_first,
                         input int poke_second);
    logic [4:0] state, run_state[MAX_RUNS];
    int run_length[MAX_RUNS];
    int runs, sample, done_at, busy_low_at, changes, change_at, rises_before, discharge;
    logic [9:0] previous_code;
    logic previous_ovf;
    string order;
    string broken;
    bit ordered;

    broken = "not measured, the phase order is broken";
    cs = farads;
    check(ready && !busy, $sformatf("%s.ready_before_start", name),
          $sformatf("READY %b, BUSY %b before START", ready, busy));
    rises_before = conversions;
    previous_code = code;
    previous_ovf = ovf;
    runs = 0;
    done_at = 0;
    busy_low_at = 0;
    changes = 0;
    change_at = 0;
    start = 1'b1;

    for (sample = 1; sample <= CONVERSION_BOUND && done_at == 0; sample++) begin
      @(negedge clk);
      state = lines();
      if (runs > 0 && state == run_state[runs-1]) run_length[runs-1]++;
      else if (runs < MAX_RUNS) begin
        run_state[runs] = state;
        run_length[runs] = 1;
        runs++;
      end
      if (sample < START_LATENCY) begin
        check(!busy, $sformatf("%s.start_synchronised", name),
              $sformatf("BUSY high %0d clocks after START, before the synchroniser passed it", sample));
      end
      if (sample == START_LATENCY) begin
        check(busy, $sformatf("%s.busy_at_start", name),
              $sformatf("BUSY low %0d clocks after START", START_LATENCY));
        check(!done, $sformatf("%s.done_cleared_by_start", name),
              $sformatf("DONE high %0d clocks after START", START_LATENCY));
      end
      if (done && sample >= START_LATENCY) done_at = sample;
      else if (!busy && busy_low_at == 0 && sample >= START_LATENCY) busy_low_at = sample;
      if (code !== previous_code || ovf !== previous_ovf) begin
        changes++;
        change_at = sample;
      end
      previous_code = code;
      previous_ovf = ovf;
      if (!hold) begin
        if (sample == 2 || sample == poke_first + 2 || sample == poke_second + 2) start = 1'b0;
        if (sample == poke_first || sample == poke_second) start = 1'b1;
      end
    end
    if (!hold) start = 1'b0;

    check(done_at != 0, $sformatf("%s.done", name),
          $sformatf("no DONE within %0d clocks of START, phase lines %s", CONVERSION_BOUND,
                    line_name(lines())));
    check(busy_low_at == 0 && !busy, $sformatf("%s.busy_until_done", name),
          pick(busy_low_at != 0, $sformatf("BUSY fell %0d clocks after START, before DONE", busy_low_at),
               "BUSY still high with DONE"));
    check(conversions == rises_before + 1, $sformatf("%s.one_conversion", name),
          $sformatf("BUSY rose %0d times", conversions - rises_before));

    order = "";
    for (int i = 0; i < runs; i++)
      order = $sformatf("%s %s(%0d)", order, line_name(run_state[i]), run_length[i]);
    ordered = done_at != 0 && runs == 6 && run_state[0] == IDLE && run_state[1] == CHARGE
              && run_state[2] == GAP && run_state[3] == DISTRIBUTION && run_state[4] == DISCHARGE
              && run_state[5] == IDLE;
    check(ordered, $sformatf("%s.phase_order", name), order);

    // every phase line lags the phase by one clock, and BUSY does not
    check(ordered && run_length[0] - START_LATENCY == RESET_CYCLES, $sformatf("%s.reset_length", name),
          pick(ordered, $sformatf("RESET %0d clocks", run_length[0] - START_LATENCY), broken));
    check(ordered && run_length[1] == CHARGE_CYCLES, $sformatf("%s.charge_length", name),
          pick(ordered, $sformatf("CHARGE %0d clocks", run_length[1]), broken));
    check(ordered && run_length[2] == GAP_CYCLES, $sformatf("%s.gap_length", name),
          pick(ordered, $sformatf("gap %0d clocks", run_length[2]), broken));
    check(ordered && run_length[3] == DISTRIBUTION_CYCLES, $sformatf("%s.distribution_length", name),
          pick(ordered, $sformatf("DISTRIBUTION %0d clocks", run_length[3]), broken));

    // the counter starts at minus the pedestal and the code is its count at the trip
    discharge = ordered ? run_length[4] : 0;
    check(ordered && discharge <= DISCHARGE_MAX
          && (code == 0 || code == CODE_MAX || discharge == code + PEDESTAL + 1),
          $sformatf("%s.discharge_length", name),
          pick(ordered, $sformatf("DISCHARGE %0d clocks for code %0d", discharge, code), broken));

    check(changes <= 1 && (changes == 0 || change_at < done_at), $sformatf("%s.code_settled", name),
          $sformatf("CODE and OVF changed at %0d clocks, last %0d clocks after START, DONE at %0d",
                    changes, change_at, done_at));
    check(distance(code, expected_code) <= CODE_TOLERANCE && ovf === expected_ovf,
          $sformatf("%s.code", name),
          $sformatf("CODE %0d OVF %b at %.3f pF, expected %0d and %b", code, ovf, farads * 1e12,
                    expected_code, expected_ovf));
    $display("%s: %.3f pF gives CODE %0d, OVF %b", name, farads * 1e12, code, ovf);
  endtask

  // the macro idles after a conversion: DONE and the result stay, nothing starts
  task automatic stay(input string name, input int cycles);
    logic [9:0] kept_code;
    logic kept_ovf;
    int moved = 0;
    kept_code = code;
    kept_ovf = ovf;
    repeat (cycles) begin
      @(negedge clk);
      if (!done || busy || code !== kept_code || ovf !== kept_ovf || lines() != IDLE) moved++;
    end
    check(moved == 0, name, $sformatf("DONE, BUSY, CODE, OVF or the phase lines moved in %0d of %0d clocks",
                                      moved, cycles));
  endtask

  // clock edges, and edges of the sequencer's gated clock
  int clk_edges = 0;
  int gated_edges = 0;
  always @(clk) clk_edges++;
  always @(posedge dut.u_seq.gclk) gated_edges++;

  // the outputs just after PD rose, with no clock edge since
  task automatic entry_checks(input string name, input int edges_before);
    check(clk_edges == edges_before, $sformatf("%s.no_edge", name),
          $sformatf("%0d clock edges while the entry was checked", clk_edges - edges_before));
    check(dut.u_seq.pda === 1'b1 && dut.u_seq.sink === 1'b0, $sformatf("%s.pda_at_once", name),
          $sformatf("PDA %b SINK %b with no clock edge after PD", dut.u_seq.pda, dut.u_seq.sink));
    check(lines() == OFF, $sformatf("%s.lines_off", name),
          $sformatf("phase lines %s with no clock edge after PD", line_name(lines())));
    check(!busy && !done && !ready, $sformatf("%s.busy_done_ready_low", name),
          $sformatf("BUSY %b DONE %b READY %b with no clock edge after PD", busy, done, ready));
  endtask

  // PD raised 2 ns after a falling edge, or with CLK stopped (low or high) for 1 us before; the
  // outputs are off at once, the result is kept, and the sequencer's own clock stops. PD is held,
  // then released for the wake-up; with pulse it falls again before CLK restarts.
  typedef enum int {
    RUNNING,
    STOPPED_LOW,
    STOPPED_HIGH
  } clock_t;

  task automatic power_down(input string name, input logic [9:0] kept_code, input logic kept_ovf,
                            input clock_t clock, input bit pulse);
    int moved = 0;
    int edges, gated;
    if (clock == STOPPED_HIGH) @(posedge clk);
    if (clock != RUNNING) begin
      #1 clock_on = 1'b0;
      #1000;
    end
    #1 edges = clk_edges;
    #1 pd = 1'b1;
    #2 entry_checks(name, edges);

    if (clock != RUNNING) begin
      repeat (int'(STOPPED_NS / 100.0)) begin
        #100;
        if (busy || done || ready || lines() != OFF || code !== kept_code || ovf !== kept_ovf) moved++;
      end
      if (pulse) begin
        pd = 1'b0;
        repeat (10) begin
          #100;
          if (busy || done || ready || lines() != OFF || code !== kept_code || ovf !== kept_ovf) moved++;
        end
      end
      check(clk_edges == edges, $sformatf("%s.clock_stopped", name),
            $sformatf("%0d clock edges while CLK was to be stopped", clk_edges - edges));
      check(moved == 0, $sformatf("%s.held_stopped", name),
            $sformatf("BUSY, DONE, READY, the phase lines or the result moved at %0d of %0d looks with CLK stopped",
                      moved, int'(STOPPED_NS / 100.0) + (pulse ? 10 : 0)));
      clock_on = 1'b1;
      moved = 0;
      if (pulse) begin
        wake($sformatf("%s.wake", name));
        check(code === kept_code && ovf === kept_ovf && !done, $sformatf("%s.code_kept_after_wake", name),
              $sformatf("CODE %0d OVF %b DONE %b after the wake-up", code, ovf, done));
        return;
      end
      @(negedge clk);
    end

    // PD held with CLK running: after the abort only the synchronisers and the gate's latch see CLK
    gated = 0;
    for (int cycle = 1; cycle <= HOLD_CYCLES; cycle++) begin
      @(negedge clk);
      if (cycle == 4) gated = gated_edges;
      if (busy || done || ready || lines() != OFF || code !== kept_code || ovf !== kept_ovf) moved++;
    end
    check(moved == 0, $sformatf("%s.held", name),
          $sformatf("BUSY, DONE, READY, the phase lines or the result moved in %0d clocks of PD", moved));
    check(gated_edges == gated, $sformatf("%s.clock_gated", name),
          $sformatf("%0d edges of the gated clock in %0d clocks of PD", gated_edges - gated, HOLD_CYCLES - 4));
    check(code === kept_code && ovf === kept_ovf, $sformatf("%s.code_kept", name),
          $sformatf("CODE %0d OVF %b after PD, last complete result %0d and %b", code, ovf, kept_code,
                    kept_ovf));
    wake($sformatf("%s.wake", name));
    check(code === kept_code && ovf === kept_ovf && !done, $sformatf("%s.code_kept_after_wake", name),
          $sformatf("CODE %0d OVF %b DONE %b after the wake-up", code, ovf, done));
  endtask

  // a conversion at 6.4 pF cut by PD, raised a few clocks after the phase lines first show the
  // phase, or at a given clock after START
  task automatic abort(input string name, input logic [4:0] phase, input int later, input int at_clock,
                       input clock_t clock, input bit pulse);
    logic [9:0] kept_code;
    logic kept_ovf;
    int sample = 0;
    int reached = 0;
    convert($sformatf("%s.before", name), 5.6e-12, 300, 1'b0, 1'b0, 0, 0);
    kept_code = code;
    kept_ovf = ovf;
    cs = 6.4e-12;
    start = 1'b1;
    while (reached == 0 && sample < CONVERSION_BOUND && !(sample >= START_LATENCY && done)) begin
      @(negedge clk);
      sample++;
      if (sample == 2) start = 1'b0;
      if (at_clock != 0 ? sample == at_clock : lines() == phase) reached = sample;
    end
    repeat (later) @(negedge clk);
    check(reached != 0 && busy && !done, $sformatf("%s.reached", name),
          $sformatf("phase lines %s, BUSY %b DONE %b when PD was to rise", line_name(lines()), busy, done));
    start = 1'b0;
    power_down(name, kept_code, kept_ovf, clock, pulse);
  endtask

  initial begin
    read_trim();

    // reset
    repeat (4) @(negedge clk);
    check($countbits({ready, busy, done, ovf, code, lines()}, 1'bx, 1'bz) == 0, "reset.outputs_known",
          $sformatf("READY %b BUSY %b DONE %b OVF %b CODE %b lines %b", ready, busy, done, ovf, code,
                    lines()));
    check(!ready && !busy && !done, "reset.ready_busy_done_low",
          $sformatf("READY %b BUSY %b DONE %b", ready, busy, done));
    check(lines() == OFF, "reset.analog_off", $sformatf("phase lines %s", line_name(lines())));
    pd = 1'b0;
    repeat (WAKE_MAX + 10) @(negedge clk);
    check(!ready && lines() == OFF, "reset.held_with_pd_low",
          $sformatf("READY %b, phase lines %s under reset with PD low", ready, line_name(lines())));
    pd = 1'b1;
    @(negedge clk);
    rst_n = 1'b1;
    repeat (HOLD_CYCLES) @(negedge clk);
    check(!ready && lines() == OFF, "power_down.held",
          $sformatf("READY %b, phase lines %s with PD high", ready, line_name(lines())));

    // wake-up, with a START pulse and a START held high from before READY
    fork
      wake("wake_up");
      begin
        repeat (100) @(negedge clk);
        start = 1'b1;
        repeat (2) @(negedge clk);
        start = 1'b0;
        repeat (48) @(negedge clk);
        start = 1'b1;
      end
    join
    repeat (HOLD_CYCLES) @(negedge clk);
    check(conversions == 0 && !busy && lines() == IDLE, "start_before_ready",
          $sformatf("BUSY rose %0d times, phase lines %s", conversions, line_name(lines())));
    start = 1'b0;
    @(negedge clk);

    // conversions
    convert("conversion", 5.6e-12, 300, 1'b0, 1'b0, 0, 0);
    stay("done_held", 100);
    convert("back_to_back_5p2", 5.2e-12, 100, 1'b0, 1'b0, 0, 0);
    convert("back_to_back_6p4", 6.4e-12, 700, 1'b0, 1'b0, 0, 0);
    convert("start_while_busy", 6.0e-12, 500, 1'b0, 1'b0, 20, 100);
    convert("start_held", 5.4e-12, 200, 1'b0, 1'b1, 0, 0);
    stay("start_held.done_held", 200);
    start = 1'b0;
    @(negedge clk);

    // range
    convert("below_range", 4.9e-12, 0, 1'b0, 1'b0, 0, 0);
    convert("open_sensor", 0.0, 0, 1'b0, 1'b0, 0, 0);
    convert("above_range", 7.2e-12, CODE_MAX, 1'b1, 1'b0, 0, 0);
    convert("after_overflow", 6.0e-12, 500, 1'b0, 1'b0, 0, 0);

    // power-down
    stay("pd_while_done.before", 10);
    power_down("pd_while_done", code, ovf, RUNNING, 1'b0);
    abort("pd_in_reset", IDLE, 0, START_LATENCY + 3, RUNNING, 1'b0);
    abort("pd_in_charge", CHARGE, 10, 0, RUNNING, 1'b0);
    abort("pd_in_gap_sequencer", IDLE, 0, START_LATENCY + RESET_CYCLES + CHARGE_CYCLES, RUNNING, 1'b0);
    abort("pd_in_gap_lines", GAP, 0, 0, RUNNING, 1'b0);
    abort("pd_in_distribution", DISTRIBUTION, 10, 0, RUNNING, 1'b0);
    abort("pd_in_discharge", DISCHARGE, 100, 0, RUNNING, 1'b0);

    // power-down with CLK stopped before PD rises
    convert("stopped_while_done.conversion", 5.4e-12, 200, 1'b0, 1'b0, 0, 0);
    stay("stopped_while_done.before", 10);
    power_down("stopped_while_done", code, ovf, STOPPED_LOW, 1'b0);
    abort("stopped_in_reset", IDLE, 0, START_LATENCY + 3, STOPPED_LOW, 1'b0);
    abort("stopped_in_charge", CHARGE, 10, 0, STOPPED_HIGH, 1'b0);
    abort("stopped_in_gap_sequencer", IDLE, 0, START_LATENCY + RESET_CYCLES + CHARGE_CYCLES, STOPPED_LOW, 1'b0);
    abort("stopped_in_gap_lines", GAP, 0, 0, STOPPED_HIGH, 1'b0);
    abort("stopped_in_distribution", DISTRIBUTION, 10, 0, STOPPED_LOW, 1'b0);
    abort("stopped_in_discharge", DISCHARGE, 100, 0, STOPPED_LOW, 1'b0);
    abort("stopped_in_discharge_high", DISCHARGE, 100, 0, STOPPED_HIGH, 1'b0);
    abort("stopped_pulse_in_discharge", DISCHARGE, 100, 0, STOPPED_LOW, 1'b1);
    convert("stopped_pulse_while_done.conversion", 6.6e-12, 800, 1'b0, 1'b0, 0, 0);
    stay("stopped_pulse_while_done.before", 10);
    power_down("stopped_pulse_while_done", code, ovf, STOPPED_HIGH, 1'b1);
    convert("after_power_down", 5.6e-12, 300, 1'b0, 1'b0, 0, 0);

    // reset during a conversion
    cs = 6.4e-12;
    start = 1'b1;
    repeat (60) @(negedge clk);
    start = 1'b0;
    rst_n = 1'b0;
    @(negedge clk);
    check(!ready && !busy && !done && lines() == OFF, "reset_in_conversion",
          $sformatf("READY %b BUSY %b DONE %b, phase lines %s after reset", ready, busy, done,
                    line_name(lines())));
    rst_n = 1'b1;
    wake("reset_in_conversion.wake");
    convert("after_reset", 5.6e-12, 300, 1'b0, 1'b0, 0, 0);

    report();
  end

  initial begin
    repeat (WATCHDOG_CYCLES) @(posedge clk);
    check(1'b0, "watchdog", $sformatf("the bench ran %0d clocks", WATCHDOG_CYCLES));
    report();
  end

endmodule
