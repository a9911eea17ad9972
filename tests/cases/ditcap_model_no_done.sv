// A macro whose DONE never rises and whose comparator never trips, for the sequencer bench's
// bounded waits: every conversion must run out its bound and count as failed.
`timescale 1ns / 1ps

module ditcap_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       start,
    input  logic [9:0] otrim,
    input  logic [4:0] gtrim,
    input  logic [1:0] mode,
    input  logic [12:0] rref,
    input  real        cs,
    input  real        cs2,
    output logic       ready,
    output logic       busy,
    output logic       done,
    output logic       ovf,
    output logic [9:0] code,
    output logic [12:0] rcode,
    output logic       rerr
);

  logic pda, ref_on, drv, bot, sink, sel, hold, botr, finished;

  seq u_seq (
      .clk,
      .rst_n,
      .pd,
      .start,
      .cmp(1'b1),
      .mode,
      .rref,
      .pda,
      .ref_on,
      .drv,
      .bot,
      .sink,
      .sel,
      .hold,
      .botr,
      .ready,
      .busy,
      .done(finished),
      .code,
      .ovf,
      .rcode,
      .rerr
  );

  assign done = 1'b0;

endmodule
