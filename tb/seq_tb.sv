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
  localparam int WATCHDOG_CYCLES = 4000000;
  localparam int MAX_RUNS = 16;
  // ratiometric reading: two conversions of at most COUNT_LAST + PEDESTAL + 1 clocks of
  // DISCHARGE, the divider and DONE within DIVIDER_MAX clocks of the reference's DISCHARGE
  localparam int LATENCY = 8;
  localparam int RATIO_OFFSET = PEDESTAL - LATENCY;
  localparam int HALF_MAX = 4095;
  localparam int RATIO_DISCHARGE_MAX = 2057;
  localparam int DIVIDER_MAX = 31;
  localparam int RATIO_BOUND = 4600;
  // ratiometric reading at RREF = A_R against the absolute code on the same input (model):
  // quantisation and the noise of two readings
  localparam int RATIO_TOLERANCE = 3;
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
  logic [9:0] absolute1, absolute2;
  int kept_rref;
  bit logic_finished = 1'b0;
  // the input that convert() reads (0: input 1, 1: input 2)
  bit input_select = 1'b0;
  // RCODE at the last DONE, the last complete ratiometric result
  logic [12:0] last_rcode = '0;

  ditcap_model dut (.*);

  // the clock stops where it stands when clock_on falls, and resumes half a period after it rises
  always begin
    #(PERIOD / 2.0);
    if (clock_on) clk = !clk;
    else wait (clock_on);
  end

  always @(posedge busy) conversions++;
  always @(posedge done) last_rcode = rcode;

  // SEL, HOLD and BOTR
  function automatic logic [2:0] new_lines();
    return {dut.u_seq.sel, dut.u_seq.hold, dut.u_seq.botr};
  endfunction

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

    int stray_lines;
    broken = "not measured, the phase order is broken";
    if (input_select) cs2 = farads;
    else cs = farads;
    mode = {1'b0, input_select};
    stray_lines = 0;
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
      // after START's synchroniser: SEL shows the input, HOLD stays low and BOTR follows BOT
      if (sample > START_LATENCY && new_lines() != {input_select, 1'b0, dut.u_seq.bot}) stray_lines++;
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

    check(stray_lines == 0, $sformatf("%s.sel_hold_botr", name),
          $sformatf("SEL, HOLD or BOTR off their absolute-reading levels at %0d samples", stray_lines));
    check(!rerr, $sformatf("%s.rerr_clear", name), "RERR high after an absolute reading");
    check(changes <= 1 && (changes == 0 || change_at < done_at), $sformatf("%s.code_settled", name),
          $sformatf("CODE and OVF changed at %0d clocks, last %0d clocks after START, DONE at %0d",
                    changes, change_at, done_at));
    check(distance(code, expected_code) <= CODE_TOLERANCE && ovf === expected_ovf,
          $sformatf("%s.code", name),
          $sformatf("CODE %0d OVF %b at %.3f pF, expected %0d and %b", code, ovf, farads * 1e12,
                    expected_code, expected_ovf));
    $display("%s: %.3f pF on input %0d gives CODE %0d, OVF %b", name, farads * 1e12, input_select + 1,
             code, ovf);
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
    check(new_lines() == 3'b000, $sformatf("%s.sel_hold_botr_off", name),
          $sformatf("SEL, HOLD, BOTR %b with no clock edge after PD", new_lines()));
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
      if (busy || done || ready || lines() != OFF || new_lines() != 3'b000 || code !== kept_code
          || ovf !== kept_ovf || rcode !== last_rcode)
        moved++;
    end
    check(moved == 0, $sformatf("%s.held", name),
          $sformatf("BUSY, DONE, READY, the phase lines or the result moved in %0d clocks of PD", moved));
    check(gated_edges == gated, $sformatf("%s.clock_gated", name),
          $sformatf("%0d edges of the gated clock in %0d clocks of PD", gated_edges - gated, HOLD_CYCLES - 4));
    check(code === kept_code && ovf === kept_ovf && rcode === last_rcode, $sformatf("%s.code_kept", name),
          $sformatf("CODE %0d OVF %b RCODE %0d after PD, last complete result %0d, %b and %0d", code, ovf,
                    rcode, kept_code, kept_ovf, last_rcode));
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

  // ratiometric reading on the model: the phase lines with HOLD and BOTR at every falling edge
  // until DONE, as {pda, ref_on, drv, bot, sink, hold, botr}; SEL is checked on its own, since it
  // follows the new reading's input from the clock after BUSY
  function automatic logic [6:0] ratio_lines();
    return {lines(), dut.u_seq.hold, dut.u_seq.botr};
  endfunction

  // the line states of a ratiometric reading in order, the run lengths that are fixed (0: not
  // fixed), and their names
  function automatic logic [6:0] ratio_state(input int index);
    case (index)
      0: return {IDLE, 2'b00};
      1: return {CHARGE, 2'b00};
      2: return {GAP, 2'b00};
      3: return {DISTRIBUTION, 2'b01};
      4: return {DISCHARGE, 2'b01};
      5: return {IDLE, 2'b00};
      6: return {IDLE, 2'b10};
      7: return {5'b01100, 2'b11};
      8: return {5'b00100, 2'b11};
      9: return {5'b00100, 2'b10};
      10: return {5'b00101, 2'b10};
      default: return {IDLE, 2'b10};
    endcase
  endfunction

  function automatic int ratio_length(input int index);
    case (index)
      0: return START_LATENCY + RESET_CYCLES;
      1, 7: return CHARGE_CYCLES;
      2, 8: return GAP_CYCLES;
      3, 9: return DISTRIBUTION_CYCLES;
      5: return 1;
      6: return RESET_CYCLES;
      default: return 0;
    endcase
  endfunction

  function automatic string ratio_name(input int index);
    case (index)
      0: return "reset";
      1: return "charge";
      2: return "gap";
      3: return "distribution";
      4: return "discharge";
      5: return "finish";
      6: return "reference_reset";
      7: return "reference_charge";
      8: return "reference_gap";
      9: return "reference_distribution";
      10: return "reference_discharge";
      default: return "divider";
    endcase
  endfunction

  // one ratiometric reading on the model: START at a falling edge, MODE held until BUSY; the
  // phase lines in order with their lengths, SEL and HOLD moving only with REF on, the result
  // settled before DONE; expected_ratio < 0 skips the RATIO check
  task automatic ratio_read(input string name, input real farads, input bit select, input int expected_ratio,
                            input int tolerance, input bit expected_rerr);
    logic [6:0] state, run_state[MAX_RUNS];
    logic [7:0] previous, now;
    int run_length[MAX_RUNS];
    int runs, sample, done_at, busy_low_at, changes, change_at, rises_before, unsafe_moves, wrong_input;
    logic [9:0] previous_code;
    logic previous_ovf;
    logic [12:0] previous_rcode;
    string order;
    bit ordered, lengths;

    if (select) cs2 = farads;
    else cs = farads;
    mode = {1'b1, select};
    check(ready && !busy, $sformatf("%s.ready_before_start", name),
          $sformatf("READY %b, BUSY %b before START", ready, busy));
    rises_before = conversions;
    previous_code = code;
    previous_ovf = ovf;
    previous_rcode = rcode;
    previous = {lines(), new_lines()};
    wrong_input = 0;
    runs = 0;
    done_at = 0;
    busy_low_at = 0;
    changes = 0;
    change_at = 0;
    unsafe_moves = 0;
    start = 1'b1;
    for (sample = 1; sample <= RATIO_BOUND && done_at == 0; sample++) begin
      @(negedge clk);
      state = ratio_lines();
      now = {lines(), new_lines()};
      if (sample > START_LATENCY && now[2] != select) wrong_input++;
      if (runs > 0 && state == run_state[runs-1]) run_length[runs-1]++;
      else if (runs < MAX_RUNS) begin
        run_state[runs] = state;
        run_length[runs] = 1;
        runs++;
      end
      // SEL and HOLD move only while REF is on, before and after the move
      if (now[2:1] != previous[2:1] && !(now[6] && previous[6])) unsafe_moves++;
      previous = now;
      if (sample == 2) start = 1'b0;
      if (sample == START_LATENCY)
        check(busy && !done, $sformatf("%s.busy_at_start", name),
              $sformatf("BUSY %b DONE %b %0d clocks after START", busy, done, START_LATENCY));
      if (sample == START_LATENCY + 1)
        check(!rerr, $sformatf("%s.rerr_cleared_by_start", name), "RERR high after START");
      if (done && sample >= START_LATENCY) done_at = sample;
      else if (!busy && busy_low_at == 0 && sample >= START_LATENCY) busy_low_at = sample;
      if (code !== previous_code || ovf !== previous_ovf || rcode !== previous_rcode) begin
        changes++;
        change_at = sample;
      end
      previous_code = code;
      previous_ovf = ovf;
      previous_rcode = rcode;
    end
    start = 1'b0;

    check(done_at != 0, $sformatf("%s.done", name),
          $sformatf("no DONE within %0d clocks of START, lines %b", RATIO_BOUND, ratio_lines()));
    check(busy_low_at == 0 && !busy, $sformatf("%s.busy_until_done", name),
          $sformatf("BUSY fell %0d clocks after START, or is high with DONE", busy_low_at));
    check(conversions == rises_before + 1, $sformatf("%s.one_reading", name),
          $sformatf("BUSY rose %0d times", conversions - rises_before));

    order = "";
    for (int i = 0; i < runs; i++) order = $sformatf("%s %b(%0d)", order, run_state[i], run_length[i]);
    ordered = done_at != 0 && runs == 12;
    for (int i = 0; i < 12 && ordered; i++) ordered = run_state[i] == ratio_state(i);
    check(ordered, $sformatf("%s.phase_order", name), order);
    lengths = ordered;
    for (int i = 0; i < 12 && ordered; i++)
      if (ratio_length(i) != 0 && run_length[i] != ratio_length(i)) begin
        lengths = 0;
        $display("%s: %s %0d clocks, expected %0d", name, ratio_name(i), run_length[i], ratio_length(i));
      end
    check(lengths, $sformatf("%s.phase_lengths", name), order);
    check(ordered && run_length[4] <= RATIO_DISCHARGE_MAX && run_length[10] <= RATIO_DISCHARGE_MAX
          && run_length[11] <= DIVIDER_MAX, $sformatf("%s.discharge_and_divider", name),
          $sformatf("sensor DISCHARGE, reference DISCHARGE and divider to DONE: %s", order));
    check(wrong_input == 0, $sformatf("%s.sel", name),
          $sformatf("SEL off input %0d at %0d samples after BUSY", select + 1, wrong_input));
    check(unsafe_moves == 0, $sformatf("%s.sel_hold_with_ref", name),
          $sformatf("SEL or HOLD moved with REF off at %0d samples", unsafe_moves));
    check(changes <= 1 && (changes == 0 || change_at < done_at), $sformatf("%s.result_settled", name),
          $sformatf("CODE, OVF and RCODE changed at %0d clocks, last %0d clocks after START, DONE at %0d",
                    changes, change_at, done_at));
    check(rerr === expected_rerr && (expected_ratio < 0 || (distance(code, expected_ratio) <= tolerance
          && !ovf)) && (!expected_rerr || (code == CODE_MAX && !ovf)), $sformatf("%s.ratio", name),
          $sformatf("RATIO %0d OVF %b RERR %b at %.3f pF, expected %0d within %0d and RERR %b", code, ovf, rerr,
                    farads * 1e12, expected_ratio, tolerance, expected_rerr));
    $display("%s: %.3f pF on input %0d, RREF %0d, gives RATIO %0d, OVF %b, RCODE %0d, RERR %b", name,
             farads * 1e12, select + 1, rref, code, ovf, rcode, rerr);
  endtask

  // a ratiometric reading at 6.4 pF on input 2 cut by PD when the sequencer reaches a phase of
  // one of its conversions (and, in the divider, a step), after a complete reading at 5.6 pF
  task automatic ratio_abort(input string name, input int phase, input bit in_reference, input int at_step,
                             input clock_t clock);
    logic [9:0] kept_code;
    logic kept_ovf;
    int sample = 0;
    bit reached = 0;
    ratio_read($sformatf("%s.before", name), 5.6e-12, 1'b1, -1, 0, 1'b0);
    kept_code = code;
    kept_ovf = ovf;
    cs2 = 6.4e-12;
    mode = 2'b11;
    start = 1'b1;
    while (!reached && sample < RATIO_BOUND && !(sample >= START_LATENCY && done)) begin
      @(negedge clk);
      sample++;
      if (sample == 2) start = 1'b0;
      reached = dut.u_seq.phase == phase && dut.u_seq.reference == in_reference
                && (at_step < 0 || dut.u_seq.step == at_step);
    end
    start = 1'b0;
    check(reached && busy && !done, $sformatf("%s.reached", name),
          $sformatf("phase %0d of the %s conversion not reached, BUSY %b DONE %b", phase,
                    pick(in_reference, "reference", "sensor"), busy, done));
    power_down(name, kept_code, kept_ovf, clock, 1'b0);
  endtask

  // The sequencer alone with CMP from the bench: the trip comes a set number of clocks after SINK
  // rises in each conversion, so each count is known exactly. A trip at s clocks reads the
  // absolute code ceil(s) - TRIP_COUNTS (the pedestal less the synchroniser's two clocks) and
  // the half-count A = ceil(2 s) - 2 TRIP_COUNTS + 2 (PEDESTAL - LATENCY); trips are placed a
  // quarter clock from any edge.
  localparam int TRIP_COUNTS = PEDESTAL - 2;
  localparam real NO_TRIP = 1.0e6;

  // its own clock, which runs on while the model's clock is stopped
  logic l_clk = 1'b0;
  always #(PERIOD / 2.0) l_clk = !l_clk;

  logic l_rst_n = 1'b0;
  logic l_pd = 1'b1;
  logic l_start = 1'b0;
  logic l_cmp = 1'b1;
  logic [1:0] l_mode = 2'b00;
  logic [12:0] l_rref = '0;
  logic l_pda, l_ref_on, l_drv, l_bot, l_sink, l_sel, l_hold, l_botr, l_ready, l_busy, l_done, l_ovf, l_rerr;
  logic [9:0] l_code;
  logic [12:0] l_rcode;
  real trip_sensor = NO_TRIP;
  real trip_reference = NO_TRIP;
  int trip_ticket = 0;
  int trip_fired = 0;

  seq #(.WAKE_CYCLES(WAKE_CYCLES)) logic_only (
      .clk(l_clk),
      .rst_n(l_rst_n),
      .pd(l_pd),
      .start(l_start),
      .cmp(l_cmp),
      .mode(l_mode),
      .rref(l_rref),
      .pda(l_pda),
      .ref_on(l_ref_on),
      .drv(l_drv),
      .bot(l_bot),
      .sink(l_sink),
      .sel(l_sel),
      .hold(l_hold),
      .botr(l_botr),
      .ready(l_ready),
      .busy(l_busy),
      .done(l_done),
      .code(l_code),
      .ovf(l_ovf),
      .rcode(l_rcode),
      .rerr(l_rerr)
  );

  // CMP high until the trip, and again when SINK falls
  always @(l_sink) begin
    real after;
    trip_ticket++;
    l_cmp = 1'b1;
    after = l_hold ? trip_reference : trip_sensor;
    if (l_sink && after < NO_TRIP) trip_fired <= #(after * PERIOD) trip_ticket;
  end

  always @(trip_fired) if (trip_fired == trip_ticket) l_cmp = 1'b0;

  // the trip time that gives a half-count reading
  function automatic real trip_for(input int half_count);
    if (half_count > HALF_MAX) return NO_TRIP;
    return (half_count + 2 * TRIP_COUNTS - 2 * RATIO_OFFSET - 0.5) / 2.0;
  endfunction

  function automatic int half_count_at(input real trip);
    int value;
    if (trip >= NO_TRIP) return HALF_MAX;
    value = int'($ceil(2.0 * trip)) - 2 * TRIP_COUNTS + 2 * RATIO_OFFSET;
    return value < 0 ? 0 : value > HALF_MAX ? HALF_MAX : value;
  endfunction

  // the specification of the result from the two counts and RREF, in real arithmetic
  task automatic expected_result(input int sensor, input int reference, input int word, output int ratio,
                                 output bit overflow, output bit error);
    real quotient;
    error = word == 0 || reference < 0.75 * word || reference > 1.25 * word;
    overflow = 1'b0;
    if (error) begin
      ratio = CODE_MAX;
      return;
    end
    quotient = $floor(real'(sensor) * real'(word) / (2.0 * real'(reference)) + 0.5) - RATIO_OFFSET;
    if (quotient < 0) ratio = 0;
    else if (quotient > CODE_MAX) begin
      ratio = CODE_MAX;
      overflow = 1'b1;
    end else ratio = int'(quotient);
  endtask

  // one reading of the sequencer alone, from START to DONE
  task automatic logic_read(input string name, input logic [1:0] reading, input real sensor_trip,
                            input real reference_trip, input int word, output bit finished);
    int sample = 0;
    trip_sensor = sensor_trip;
    trip_reference = reference_trip;
    l_rref = 13'(word);
    l_mode = reading;
    @(negedge l_clk) l_start = 1'b1;
    while (!l_busy && sample < 4) begin
      @(negedge l_clk);
      sample++;
    end
    l_start = 1'b0;
    sample = 0;
    while (!l_done && sample < RATIO_BOUND) begin
      @(negedge l_clk);
      sample++;
    end
    finished = l_done;
    check(finished, $sformatf("%s.done", name), $sformatf("no DONE within %0d clocks", RATIO_BOUND));
  endtask

  // a ratiometric reading of the sequencer alone against the exact result of its two counts
  int logic_misses = 0;
  int logic_readings = 0;
  task automatic logic_ratio(input string name, input int sensor, input int reference, input int word,
                             input bit listed);
    int ratio;
    bit overflow, error, finished;
    expected_result(sensor, reference, word, ratio, overflow, error);
    logic_read(name, 2'b10, trip_for(sensor), trip_for(reference), word, finished);
    logic_readings++;
    if (!finished) return;
    if (!(l_code == ratio && l_ovf == overflow && l_rerr == error && l_rcode == reference)) begin
      logic_misses++;
      if (listed || logic_misses <= 20)
        $display("FAIL %s: A_S %0d A_R %0d RREF %0d gives RATIO %0d OVF %b RERR %b RCODE %0d, expected %0d %b %b %0d",
                 name, sensor, reference, word, l_code, l_ovf, l_rerr, l_rcode, ratio, overflow, error, reference);
    end
    if (listed)
      check(l_code == ratio && l_ovf == overflow && l_rerr == error && l_rcode == reference, name,
            $sformatf("A_S %0d A_R %0d RREF %0d", sensor, reference, word));
  endtask

  // the sequencer alone: counts to half a clock, the divider over both counts' range, the range
  // check at both edges, and a division cut by PD
  task automatic logic_bench();
    int ratio, word, reference, sensor, seed, misses_before, readings_before, lowest, highest;
    bit overflow, error, finished, gaps;
    bit seen[CODE_MAX + 1];
    logic [9:0] kept_code;
    logic [12:0] kept_rcode;

    repeat (4) @(negedge l_clk);
    l_rst_n = 1'b1;
    repeat (4) @(negedge l_clk);
    l_pd = 1'b0;
    while (!l_ready) @(negedge l_clk);

    // half-count timing through RCODE, against the absolute code at the same trip
    for (int k = 0; k < 8; k++) begin
      real trip;
      int half, whole;
      trip = 40.25 + 0.5 * k + (k >= 4 ? 1000.0 : 0.0);
      logic_read($sformatf("half_count_%0d", k), 2'b10, 60.25, trip, 2 * half_count_at(trip), finished);
      half = l_rcode;
      logic_read($sformatf("whole_count_%0d", k), 2'b00, trip, NO_TRIP, 0, finished);
      whole = l_ovf ? CODE_MAX + 1 : l_code;
      check(half == half_count_at(trip) && (whole > CODE_MAX || half == 2 * whole + 2 * RATIO_OFFSET
            || half == 2 * whole + 2 * RATIO_OFFSET - 1), $sformatf("logic.half_count_%0d", k),
            $sformatf("trip %.2f clocks after SINK: A %0d (expected %0d), absolute CODE %0d", trip, half,
                      half_count_at(trip), whole));
    end

    // every RATIO code from an odd A_S, whose half rounds up, at A_R = RREF
    misses_before = logic_misses;
    foreach (seen[i]) seen[i] = 0;
    for (int c = 0; c <= CODE_MAX; c++) begin
      logic_ratio($sformatf("logic.every_code_%0d", c), 2 * (c + RATIO_OFFSET) - 1, 64, 64, 1'b0);
      if (!l_ovf && !l_rerr) seen[l_code] = 1;
    end
    lowest = 0;
    foreach (seen[i]) lowest += seen[i];
    check(logic_misses == misses_before, "logic.every_code_exact",
          $sformatf("%0d of 1024 readings off the exact quotient", logic_misses - misses_before));
    check(lowest == CODE_MAX + 1, "logic.every_code_reached", $sformatf("%0d of 1024 codes read", lowest));

    // a digital gain of 1.1 and 0.9: no code skipped over a window of the sensor count
    for (int g = 0; g < 2; g++) begin
      reference = g == 0 ? 91 : 111;
      misses_before = logic_misses;
      foreach (seen[i]) seen[i] = 0;
      lowest = CODE_MAX;
      highest = 0;
      for (sensor = 1000; sensor < 1100; sensor++) begin
        logic_ratio($sformatf("logic.gain_%0d_%0d", reference, sensor), sensor, reference, 100, 1'b0);
        seen[l_code] = 1;
        if (l_code < lowest) lowest = l_code;
        if (l_code > highest) highest = l_code;
      end
      gaps = 0;
      for (int c = lowest; c <= highest; c++) if (!seen[c]) gaps = 1;
      check(logic_misses == misses_before && !gaps && highest > lowest, $sformatf("logic.gain_a_r_%0d", reference),
            $sformatf("A_R %0d, RREF 100: codes %0d to %0d, %s, %0d readings off the exact quotient",
                      reference, lowest, highest, pick(gaps, "some skipped", "none skipped"),
                      logic_misses - misses_before));
    end

    // the range of both counts and of RREF, at random from a fixed seed
    misses_before = logic_misses;
    seed = 7;
    for (int i = 0; i < 60; i++) begin
      word = 4 + $urandom(seed) % 5457;
      seed = seed + 1;
      lowest = (3 * word + 3) / 4;
      highest = (5 * word) / 4 > HALF_MAX ? HALF_MAX : (5 * word) / 4;
      reference = lowest + $urandom(seed) % (highest - lowest + 1);
      seed = seed + 1;
      sensor = $urandom(seed) % (HALF_MAX + 1);
      seed = seed + 1;
      logic_ratio($sformatf("logic.random_%0d", i), sensor, reference, word, 1'b0);
    end
    check(logic_misses == misses_before, "logic.random_exact",
          $sformatf("%0d of 60 readings off the exact quotient", logic_misses - misses_before));

    // the ends of the quotient and of both counts
    logic_ratio("logic.below_zero", 45, 64, 64, 1'b1);
    logic_ratio("logic.zero", 0, 64, 64, 1'b1);
    logic_ratio("logic.top_without_ovf", 2094, 64, 64, 1'b1);
    logic_ratio("logic.top_with_ovf", 2095, 64, 64, 1'b1);
    logic_ratio("logic.both_full", HALF_MAX, HALF_MAX, 3300, 1'b1);
    logic_ratio("logic.reference_full_at_edge", 2000, HALF_MAX, 5460, 1'b1);
    logic_ratio("logic.sensor_past_1023", 2189, 1250, 1000, 1'b1);
    logic_ratio("logic.sensor_full", HALF_MAX, 1250, 1000, 1'b1);

    // A_R against RREF +-25 %, just in and just out, and RREF 0
    logic_ratio("logic.a_r_low_in", 1000, 750, 1000, 1'b1);
    logic_ratio("logic.a_r_low_out", 1000, 749, 1000, 1'b1);
    logic_ratio("logic.a_r_high_in", 1000, 1250, 1000, 1'b1);
    logic_ratio("logic.a_r_high_out", 1000, 1251, 1000, 1'b1);
    logic_ratio("logic.a_r_low_in_odd", 1000, 751, 1001, 1'b1);
    logic_ratio("logic.a_r_low_out_odd", 1000, 750, 1001, 1'b1);
    logic_ratio("logic.a_r_high_in_odd", 1000, 1251, 1001, 1'b1);
    logic_ratio("logic.a_r_high_out_odd", 1000, 1252, 1001, 1'b1);
    logic_ratio("logic.rref_zero", 1000, 0, 0, 1'b1);
    logic_ratio("logic.a_r_zero", 1000, 0, 1, 1'b1);
    logic_ratio("logic.after_rerr", 1000, 1000, 1000, 1'b1);

    // RERR cleared by an absolute reading's START
    logic_ratio("logic.rerr_before_absolute", 1000, 2000, 1000, 1'b1);
    logic_read("logic.absolute_after_rerr", 2'b00, 100.25, NO_TRIP, 1000, finished);
    check(!l_rerr && l_code == 71 && !l_ovf, "logic.absolute_after_rerr",
          $sformatf("RERR %b CODE %0d OVF %b after an absolute reading with its trip at 100.25 clocks", l_rerr,
                    l_code, l_ovf));

    // PD in the division: CODE and RCODE keep the last complete reading's
    logic_ratio("logic.before_cut", 1200, 1000, 1000, 1'b1);
    kept_code = l_code;
    kept_rcode = l_rcode;
    trip_sensor = trip_for(1600);
    trip_reference = trip_for(1100);
    l_mode = 2'b10;
    @(negedge l_clk) l_start = 1'b1;
    repeat (3) @(negedge l_clk);
    l_start = 1'b0;
    while (!(logic_only.phase == 7 && logic_only.step == 12) && !l_done) @(negedge l_clk);
    #2 l_pd = 1'b1;
    #2 check(!l_done && !l_busy && l_pda && l_code == kept_code && l_rcode == kept_rcode, "logic.cut_in_division",
             $sformatf("DONE %b BUSY %b PDA %b CODE %0d RCODE %0d at PD entry, kept %0d and %0d", l_done, l_busy,
                       l_pda, l_code, l_rcode, kept_code, kept_rcode));
    repeat (HOLD_CYCLES) @(negedge l_clk);
    check(!l_done && l_code == kept_code && l_rcode == kept_rcode, "logic.cut_in_division_held",
          $sformatf("DONE %b CODE %0d RCODE %0d after PD, kept %0d and %0d", l_done, l_code, l_rcode, kept_code,
                    kept_rcode));
    l_pd = 1'b0;
    while (!l_ready) @(negedge l_clk);
    logic_ratio("logic.after_cut", 1600, 1100, 1000, 1'b1);

    $display("logic: %0d ratiometric readings, %0d off the exact quotient", logic_readings, logic_misses);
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


    // every MODE, and MODE changed between readings: input 2 reads 6.4 pF, input 1 5.6 pF
    cs = 5.6e-12;
    input_select = 1'b1;
    convert("input_2", 6.4e-12, 700, 1'b0, 1'b0, 0, 0);
    absolute2 = code;
    input_select = 1'b0;
    convert("input_1", 5.6e-12, 300, 1'b0, 1'b0, 0, 0);
    absolute1 = code;
    // RREF from a first reading, as the production trim takes it
    rref = 13'd1000;
    ratio_read("ratio_first", 6.4e-12, 1'b1, -1, 0, 1'b0);
    rref = rcode;
    ratio_read("ratio_input_2", 6.4e-12, 1'b1, absolute2, RATIO_TOLERANCE, 1'b0);
    ratio_read("ratio_input_1", 5.6e-12, 1'b0, absolute1, RATIO_TOLERANCE, 1'b0);
    ratio_read("ratio_input_2_again", 6.4e-12, 1'b1, absolute2, RATIO_TOLERANCE, 1'b0);
    input_select = 1'b1;
    convert("input_2_after_ratio", 6.4e-12, 700, 1'b0, 1'b0, 0, 0);
    input_select = 1'b0;
    convert("input_1_after_ratio", 5.6e-12, 300, 1'b0, 1'b0, 0, 0);
    // MODE may change once BUSY is high
    fork
      convert("mode_changed_after_busy", 5.6e-12, 300, 1'b0, 1'b0, 0, 0);
      begin
        @(posedge busy);
        #1 mode = 2'b11;
      end
    join
    mode = 2'b00;

    // the reference count out of RREF +-25 %, then an absolute reading clears RERR
    kept_rref = rref;
    rref = 13'(2 * kept_rref);
    ratio_read("rerr_low_count", 6.4e-12, 1'b1, CODE_MAX, 0, 1'b1);
    rref = 13'(kept_rref / 2);
    ratio_read("rerr_high_count", 6.4e-12, 1'b1, CODE_MAX, 0, 1'b1);
    convert("rerr_then_absolute", 5.6e-12, 300, 1'b0, 1'b0, 0, 0);
    rref = kept_rref;
    ratio_read("rerr_then_ratio", 6.4e-12, 1'b1, absolute2, RATIO_TOLERANCE, 1'b0);

    // a sensor count past 1,023: 7.3 pF overflows the absolute code but not a ratiometric
    // reading's count; RREF at 0.8 A_R, the edge of its range, brings the ratio back on scale
    input_select = 1'b1;
    convert("sensor_late_absolute", 7.3e-12, CODE_MAX, 1'b1, 1'b0, 0, 0);
    input_select = 1'b0;
    rref = 13'((4 * kept_rref + 9) / 5);
    ratio_read("sensor_late_ratio", 7.3e-12, 1'b1, -1, 0, 1'b0);
    check(!ovf && code > 750 && code < CODE_MAX, "sensor_late_ratio.on_scale",
          $sformatf("RATIO %0d OVF %b at 7.3 pF with RREF %0d, about 0.8 of 1,150", code, ovf, rref));
    rref = kept_rref;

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


    // power-down in every phase of a ratiometric reading, with CLK running and stopped; in the
    // last FINISH clock the result is already stored, as in an absolute reading's
    for (int c = 0; c < 2; c++)
      for (int i = 0; i < 13; i++) begin
        clock_t clock;
        int phase, at_step;
        bit in_reference;
        string label;
        if (c == 0) clock = RUNNING;
        else if (i % 2 == 0) clock = STOPPED_LOW;
        else clock = STOPPED_HIGH;
        in_reference = i >= 6;
        at_step = -1;
        case (i)
          0, 6: phase = 1;
          1, 7: phase = 2;
          2, 8: phase = 3;
          3, 9: phase = 4;
          4, 10: phase = 5;
          5: phase = 6;
          default: begin
            phase = 7;
            at_step = i == 11 ? 5 : 20;
          end
        endcase
        if (i <= 10) label = ratio_name(i);
        else if (i == 11) label = "multiply";
        else label = "divide";
        ratio_abort($sformatf("%s_ratio_%s", pick(c == 0, "pd", "stopped"), label), phase, in_reference, at_step,
                    clock);
      end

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

    wait (logic_finished);
    report();
  end

  // the sequencer alone runs beside the model
  initial begin
    logic_bench();
    logic_finished = 1'b1;
  end

  initial begin
    repeat (WATCHDOG_CYCLES) @(posedge clk);
    check(1'b0, "watchdog", $sformatf("the bench ran %0d clocks", WATCHDOG_CYCLES));
    report();
  end

endmodule
