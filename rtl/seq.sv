// Ditcap sequencer: power-down, wake-up count, conversion phases, the ramp counter and the
// ratiometric reading's divider.
`timescale 1ns / 1ps

module seq #(
    parameter int WAKE_CYCLES = 200,
    parameter int PEDESTAL = 32,
    parameter int RESET_CYCLES = 8,
    parameter int CHARGE_CYCLES = 32,
    parameter int DISTRIBUTION_CYCLES = 32,
    parameter int LATENCY = 8
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        pd,
    input  logic        start,
    input  logic        cmp,
    input  logic [1:0]  mode,
    input  logic [12:0] rref,
    output logic        pda,
    output logic        ref_on,
    output logic        drv,
    output logic        bot,
    output logic        sink,
    output logic        sel,
    output logic        hold,
    output logic        botr,
    output logic        ready,
    output logic        busy,
    output logic        done,
    output logic [9:0]  code,
    output logic        ovf,
    output logic [12:0] rcode,
    output logic        rerr
);

  typedef enum logic [2:0] {
    IDLE,
    RESET,
    CHARGE,
    GAP,
    DISTRIBUTION,
    DISCHARGE,
    FINISH,
    DIVIDE
  } phase_t;

  localparam int CODE_MAX = 1023;
  localparam int HALF_MAX = 4095;
  // a half-count reading starts at -2 PEDESTAL and is taken less the design latency
  localparam int HALF_OFFSET = 2 * (PEDESTAL - LATENCY);
  // the ramp stops once 2 count + HALF_OFFSET passes HALF_MAX
  localparam int COUNT_LAST = (HALF_MAX - HALF_OFFSET) / 2 + 1;
  localparam int RATIO_OFFSET = PEDESTAL - LATENCY;
  localparam int QUOTIENT_BITS = 12;
  // divider steps: the range check, the multiplication, the division, the clamp
  localparam int STEP_MULTIPLY = 1;
  localparam int STEP_DIVIDE = STEP_MULTIPLY + QUOTIENT_BITS;
  localparam int STEP_STORE = STEP_DIVIDE + QUOTIENT_BITS;

  // binary state: synthesis would otherwise take eight flops for a one-hot phase
  (* fsm_encoding = "none" *) phase_t phase;
  logic asleep;
  logic [1:0] pd_sync;
  logic [1:0] cmp_sync;
  logic [1:0] cmp_fall_sync;
  logic [1:0] start_sync;
  logic [3:0] mode_sync;
  logic start_q;
  logic start_edge;
  logic signed [11:0] count;
  logic awake;
  logic gate_enable;
  logic gclk;
  logic pda_q, ref_on_q, drv_q, bot_q, sink_q, sel_q, hold_q, botr_q;
  logic ready_q, busy_q, done_q;

  // reading state: the input, ratiometric or not, and the reference conversion under way
  logic input2, ratiometric, reference;

  // The division works in one 25-bit register: A_S in its low 12 bits through the reference
  // conversion, then A_S x RREF + A_R by shift and add, then remainder and quotient by restoring
  // division. A_R stays in the ramp counter and the steps get a counter of their own, so the
  // divider adds 30 flops to the sequencer rather than a multiplier and three operand registers.
  // RCODE takes A_R only with CODE, so a reading cut by PD leaves both at the last complete one.
  // A never passes 4,095, so RCODE's top bit is a constant.
  logic [24:0] product;
  logic [4:0] step;
  logic [11:0] rcode_q;
  logic rerr_q;

  // Power-down entry is the only unclocked path: pd_set_n (reset and PD in one set, since a flop
  // takes one asynchronous control) sets asleep, which forces the outputs with no clock edge.
  // asleep clears only once PD is low and the registers behind the outputs show power-down, so a
  // PD pulse while CLK is stopped still ends in an abort and a full wake-up count.
  logic pd_set_n;
  assign pd_set_n = rst_n && !pd;

  always_ff @(posedge clk or negedge pd_set_n) begin
    if (!pd_set_n) asleep <= 1'b1;
    else asleep <= asleep && !(pd_sync[1] && pda_q);
  end

  // the state machine and the clock gate see asleep only through these two flops
  always_ff @(posedge clk) pd_sync <= {pd_sync[0], asleep};

  assign awake = !pd_sync[1];

  // clock gate: open while awake, and for the one edge that stores the abort
  assign gate_enable = awake || !pda_q;

`ifdef SYNTHESIS
  sg13g2_lgcp_1 clock_gate (
      .CLK (clk),
      .GATE(gate_enable),
      .GCLK(gclk)
  );
`else
  // the kit cell's function: a latch open while CLK is low, then an AND
  logic gate_latched;
  always_latch if (!clk) gate_latched = gate_enable;
  assign gclk = clk && gate_latched;
`endif

  always_ff @(posedge gclk or negedge rst_n) begin
    if (!rst_n) cmp_sync <= 2'b00;
    else cmp_sync <= {cmp_sync[0], cmp};
  end

  // CMP again on the falling edge: a trip that this pair shows one rising edge ahead of cmp_sync
  // came in the first half of its clock, which times it to half a clock
  always_ff @(negedge gclk or negedge rst_n) begin
    if (!rst_n) cmp_fall_sync <= 2'b00;
    else cmp_fall_sync <= {cmp_fall_sync[0], cmp};
  end

  // start and mode: two-flop synchronisers, then a rising-edge request taken only while ready
  // and not busy, with the mode beside it
  always_ff @(posedge gclk or negedge rst_n) begin
    if (!rst_n) begin
      start_sync <= 2'b00;
      start_q <= 1'b0;
      mode_sync <= 4'b0000;
    end else begin
      start_sync <= {start_sync[0], start};
      start_q <= start_sync[1];
      mode_sync <= {mode_sync[1:0], mode};
    end
  end

  assign start_edge = start_sync[1] && !start_q;

  // half-count reading at the trip, less the design latency, held to 0 to HALF_MAX
  logic trip_half;
  logic tripped;
  logic signed [13:0] half_count;
  logic [11:0] half_reading;

  assign trip_half = cmp_sync[1];
  assign tripped = ratiometric ? !(cmp_sync[1] && cmp_fall_sync[1]) : !cmp_sync[1];
  assign half_count = 14'(2 * 32'(count)) + 14'(HALF_OFFSET) + 14'(tripped && trip_half);
  assign half_reading = half_count < 0 ? '0 : half_count > 14'(HALF_MAX) ? 12'(HALF_MAX) : half_count[11:0];

  // divider: A_R within RREF +-25 %, a shift-and-add step and a restoring step
  logic [11:0] ref_reading;
  logic ref_in_range;
  logic [13:0] partial_sum;
  logic [13:0] trial;
  logic [11:0] quotient;

  assign ref_reading = count[11:0];
  assign ref_in_range = rref != 0 && 16'({ref_reading, 2'b00}) >= 16'(3 * 32'(rref))
                        && 16'({ref_reading, 2'b00}) <= 16'(5 * 32'(rref));
  assign partial_sum = {1'b0, product[24:12]} + (product[0] ? {1'b0, rref} : 14'd0);
  assign trial = {product[24:12], product[11]} - {1'b0, ref_reading, 1'b0};
  assign quotient = product[11:0];

  // one counter for the wake-up count, the phase lengths and the ramp
  always_ff @(posedge gclk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= IDLE;
      count <= '0;
      ready_q <= 1'b0;
      busy_q <= 1'b0;
      done_q <= 1'b0;
      code <= '0;
      ovf <= 1'b0;
      input2 <= 1'b0;
      ratiometric <= 1'b0;
      reference <= 1'b0;
      product <= '0;
      step <= '0;
      rcode_q <= '0;
      rerr_q <= 1'b0;
    end else if (!awake) begin
      // a conversion under way is dropped and the last result kept
      phase <= IDLE;
      count <= '0;
      ready_q <= 1'b0;
      busy_q <= 1'b0;
      done_q <= 1'b0;
      reference <= 1'b0;
      step <= '0;
    end else begin
      count <= count + 1'b1;
      case (phase)
        IDLE: begin
          if (!ready_q) begin
            if (count == 12'(WAKE_CYCLES - 1)) begin
              ready_q <= 1'b1;
              count <= '0;
            end
          end else begin
            count <= '0;
            if (start_edge && !busy_q) begin
              phase <= RESET;
              busy_q <= 1'b1;
              done_q <= 1'b0;
              input2 <= mode_sync[2];
              ratiometric <= mode_sync[3];
              reference <= 1'b0;
              rerr_q <= 1'b0;
            end
          end
        end
        RESET:
        if (count == 12'(RESET_CYCLES - 1)) begin
          phase <= CHARGE;
          count <= '0;
        end
        CHARGE:
        if (count == 12'(CHARGE_CYCLES - 1)) begin
          phase <= GAP;
          count <= '0;
        end
        GAP: begin
          phase <= DISTRIBUTION;
          count <= '0;
        end
        DISTRIBUTION:
        if (count == 12'(DISTRIBUTION_CYCLES - 1)) begin
          phase <= DISCHARGE;
          count <= -12'(PEDESTAL);
        end
        DISCHARGE:
        if (!ratiometric) begin
          if (!cmp_sync[1] || count == 12'(CODE_MAX)) begin
            phase <= FINISH;
            ovf <= cmp_sync[1];
            code <= count < 0 ? '0 : count[9:0];
            // the count holds on the edge that stores it, so CODE's inputs do not move with its clock
            count <= count;
          end
        end else if (tripped || count == 12'(COUNT_LAST)) begin
          // A_S goes to the divider's register, A_R stays in the counter
          if (reference) begin
            phase <= DIVIDE;
            count <= 12'(half_reading);
            step <= '0;
          end else begin
            phase <= FINISH;
            product <= {13'd0, half_reading};
          end
        end
        // a ratiometric reading's reference conversion follows its sensor conversion
        FINISH:
        if (ratiometric && !reference) begin
          phase <= RESET;
          reference <= 1'b1;
          count <= '0;
        end else begin
          // done follows the code by one clock, so the code is settled when done rises
          phase <= IDLE;
          busy_q <= 1'b0;
          done_q <= 1'b1;
          reference <= 1'b0;
          count <= '0;
        end
        DIVIDE: begin
          count <= count;
          step <= step + 1'b1;
          if (step == 0) begin
            if (ref_in_range) product[24:12] <= {1'b0, ref_reading};
            else begin
              // the count is not divided: CODE reads full scale with RERR and no OVF
              phase <= FINISH;
              code <= 10'(CODE_MAX);
              ovf <= 1'b0;
              rerr_q <= 1'b1;
              rcode_q <= ref_reading;
            end
          end else if (step < 5'(STEP_DIVIDE)) begin
            product <= {partial_sum, product[11:1]};
          end else if (step < 5'(STEP_STORE)) begin
            if (!trial[13]) product <= {trial[12:0], product[10:0], 1'b1};
            else product <= {product[23:12], product[11], product[10:0], 1'b0};
          end else begin
            phase <= FINISH;
            if (quotient < 12'(RATIO_OFFSET)) begin
              code <= '0;
              ovf <= 1'b0;
            end else if (quotient > 12'(CODE_MAX + RATIO_OFFSET)) begin
              code <= 10'(CODE_MAX);
              ovf <= 1'b1;
            end else begin
              code <= 10'(quotient - 12'(RATIO_OFFSET));
              ovf <= 1'b0;
            end
            rcode_q <= ref_reading;
          end
        end
        default: phase <= IDLE;
      endcase
    end
  end

  // phase lines, from flops; every line lags the phase by the same one clock. In the reference
  // conversion both pads are off SNS, the drive plates stay at VREFB and the bank takes their
  // place; HOLD rises and falls only in phases with REF on.
  logic charging, sharing;
  assign charging = phase == CHARGE || phase == GAP;
  assign sharing = phase == DISTRIBUTION || phase == DISCHARGE;

  always_ff @(posedge gclk or negedge rst_n) begin
    if (!rst_n) begin
      pda_q <= 1'b1;
      ref_on_q <= 1'b1;
      drv_q <= 1'b1;
      bot_q <= 1'b0;
      sink_q <= 1'b0;
      sel_q <= 1'b0;
      hold_q <= 1'b0;
      botr_q <= 1'b0;
    end else begin
      pda_q <= !awake;
      ref_on_q <= !awake || phase == IDLE || phase == RESET || phase == CHARGE || phase == FINISH
                  || phase == DIVIDE;
      drv_q <= !awake || reference || !charging;
      bot_q <= awake && !reference && sharing;
      sink_q <= awake && phase == DISCHARGE;
      sel_q <= awake && input2;
      hold_q <= awake && reference;
      botr_q <= awake && (reference ? charging : sharing);
    end
  end

  // outputs: the registers, forced to the power-down state while asleep
  assign pda = pda_q || asleep;
  assign ref_on = ref_on_q || asleep;
  assign drv = drv_q || asleep;
  assign bot = bot_q && !asleep;
  assign sink = sink_q && !asleep;
  assign sel = sel_q && !asleep;
  assign hold = hold_q && !asleep;
  assign botr = botr_q && !asleep;
  assign ready = ready_q && !asleep;
  assign busy = busy_q && !asleep;
  assign done = done_q && !asleep;
  assign rcode = {1'b0, rcode_q};
  assign rerr = rerr_q;

endmodule
