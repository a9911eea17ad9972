// Ditcap sequencer: power-down, wake-up count, conversion phases and the ramp counter.
`timescale 1ns / 1ps

module seq #(
    parameter int WAKE_CYCLES = 200,
    parameter int PEDESTAL = 32,
    parameter int RESET_CYCLES = 8,
    parameter int CHARGE_CYCLES = 32,
    parameter int DISTRIBUTION_CYCLES = 32
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       start,
    input  logic       cmp,
    output logic       pda,
    output logic       ref_on,
    output logic       drv,
    output logic       bot,
    output logic       sink,
    output logic       ready,
    output logic       busy,
    output logic       done,
    output logic [9:0] code,
    output logic       ovf
);

  typedef enum logic [2:0] {
    IDLE,
    RESET,
    CHARGE,
    GAP,
    DISTRIBUTION,
    DISCHARGE,
    FINISH
  } phase_t;

  localparam int CODE_MAX = 1023;

  phase_t phase;
  logic asleep;
  logic [1:0] pd_sync;
  logic [1:0] cmp_sync;
  logic [1:0] start_sync;
  logic start_q;
  logic start_edge;
  logic signed [11:0] count;
  logic awake;
  logic gate_enable;
  logic gclk;
  logic pda_q, ref_on_q, drv_q, bot_q, sink_q;
  logic ready_q, busy_q, done_q;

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

  // start: two-flop synchroniser, then a rising-edge request taken only while ready and not busy
  always_ff @(posedge gclk or negedge rst_n) begin
    if (!rst_n) begin
      start_sync <= 2'b00;
      start_q <= 1'b0;
    end else begin
      start_sync <= {start_sync[0], start};
      start_q <= start_sync[1];
    end
  end

  assign start_edge = start_sync[1] && !start_q;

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
    end else if (!awake) begin
      // a conversion under way is dropped and the last result kept
      phase <= IDLE;
      count <= '0;
      ready_q <= 1'b0;
      busy_q <= 1'b0;
      done_q <= 1'b0;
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
        if (!cmp_sync[1] || count == 12'(CODE_MAX)) begin
          phase <= FINISH;
          ovf <= cmp_sync[1];
          code <= count < 0 ? '0 : count[9:0];
          // the count holds on the edge that stores it, so CODE's inputs do not move with its clock
          count <= count;
        end
        // done follows the code by one clock, so the code is settled when done rises
        FINISH: begin
          phase <= IDLE;
          busy_q <= 1'b0;
          done_q <= 1'b1;
          count <= '0;
        end
        default: phase <= IDLE;
      endcase
    end
  end

  // phase lines, from flops; every line lags the phase by the same one clock
  always_ff @(posedge gclk or negedge rst_n) begin
    if (!rst_n) begin
      pda_q <= 1'b1;
      ref_on_q <= 1'b1;
      drv_q <= 1'b1;
      bot_q <= 1'b0;
      sink_q <= 1'b0;
    end else begin
      pda_q <= !awake;
      ref_on_q <= !awake || phase == IDLE || phase == RESET || phase == CHARGE || phase == FINISH;
      drv_q <= !awake || !(phase == CHARGE || phase == GAP);
      bot_q <= awake && (phase == DISTRIBUTION || phase == DISCHARGE);
      sink_q <= awake && phase == DISCHARGE;
    end
  end

  // outputs: the registers, forced to the power-down state while asleep
  assign pda = pda_q || asleep;
  assign ref_on = ref_on_q || asleep;
  assign drv = drv_q || asleep;
  assign bot = bot_q && !asleep;
  assign sink = sink_q && !asleep;
  assign ready = ready_q && !asleep;
  assign busy = busy_q && !asleep;
  assign done = done_q && !asleep;

endmodule
