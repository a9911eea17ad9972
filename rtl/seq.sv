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
  logic [1:0] pd_sync;
  logic [1:0] cmp_sync;
  logic start_q;
  logic start_edge;
  logic [8:0] wake_count;
  logic [5:0] phase_count;
  logic signed [11:0] count;
  logic awake;

  // power-down request: asserted at once, released through two flops. Reset and PD meet in one
  // active-low set, since a flop has one asynchronous control and synthesis takes no more.
  logic pd_set_n;
  assign pd_set_n = rst_n && !pd;

  always_ff @(posedge clk or negedge pd_set_n) begin
    if (!pd_set_n) pd_sync <= 2'b11;
    else pd_sync <= {pd_sync[0], 1'b0};
  end

  assign awake = !pd_sync[1];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) cmp_sync <= 2'b00;
    else cmp_sync <= {cmp_sync[0], cmp};
  end

  // start is a rising-edge request, taken only while ready and not busy
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) start_q <= 1'b0;
    else start_q <= start;
  end

  assign start_edge = start && !start_q;

  // wake-up count
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      wake_count <= '0;
      ready <= 1'b0;
    end else if (!awake) begin
      wake_count <= '0;
      ready <= 1'b0;
    end else if (!ready) begin
      if (wake_count == 9'(WAKE_CYCLES - 1)) ready <= 1'b1;
      else wake_count <= wake_count + 1'b1;
    end
  end

  // conversion
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= IDLE;
      phase_count <= '0;
      count <= '0;
      busy <= 1'b0;
      done <= 1'b0;
      code <= '0;
      ovf <= 1'b0;
    end else if (!awake) begin
      // a conversion under way is dropped and the last result kept
      phase <= IDLE;
      phase_count <= '0;
      busy <= 1'b0;
      done <= 1'b0;
    end else begin
      phase_count <= phase_count + 1'b1;
      case (phase)
        IDLE: begin
          phase_count <= '0;
          if (start_edge && ready && !busy) begin
            phase <= RESET;
            busy <= 1'b1;
            done <= 1'b0;
          end
        end
        RESET:
        if (phase_count == 6'(RESET_CYCLES - 1)) begin
          phase <= CHARGE;
          phase_count <= '0;
        end
        CHARGE:
        if (phase_count == 6'(CHARGE_CYCLES - 1)) begin
          phase <= GAP;
          phase_count <= '0;
        end
        GAP: begin
          phase <= DISTRIBUTION;
          phase_count <= '0;
        end
        DISTRIBUTION:
        if (phase_count == 6'(DISTRIBUTION_CYCLES - 1)) begin
          phase <= DISCHARGE;
          phase_count <= '0;
          count <= -12'(PEDESTAL);
        end
        DISCHARGE: begin
          phase_count <= '0;
          if (!cmp_sync[1] || count == 12'(CODE_MAX)) begin
            phase <= FINISH;
            ovf <= cmp_sync[1];
            code <= count < 0 ? '0 : count[9:0];
          end else begin
            count <= count + 1'b1;
          end
        end
        // done follows the code by one clock, so the code is settled when done rises
        FINISH: begin
          phase <= IDLE;
          busy <= 1'b0;
          done <= 1'b1;
        end
        default: phase <= IDLE;
      endcase
    end
  end

  // phase lines, from flops; every line lags the phase by the same one clock
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pda <= 1'b1;
      ref_on <= 1'b1;
      drv <= 1'b1;
      bot <= 1'b0;
      sink <= 1'b0;
    end else begin
      pda <= !awake;
      ref_on <= !awake || phase == IDLE || phase == RESET || phase == CHARGE || phase == FINISH;
      drv <= !awake || !(phase == CHARGE || phase == GAP);
      bot <= awake && (phase == DISTRIBUTION || phase == DISCHARGE);
      sink <= awake && phase == DISCHARGE;
    end
  end

endmodule
