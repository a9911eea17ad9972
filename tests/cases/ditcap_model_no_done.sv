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
    input  real        cs,
    output logic       ready,
    output logic       busy,
    output logic       done,
    output logic       ovf,
    output logic [9:0] code
);

  logic pda, ref_on, drv, bot, sink, finished;

  seq u_seq (
      .clk,
      .rst_n,
      .pd,
      .start,
      .cmp(1'b1),
      .pda,
      .ref_on,
      .drv,
      .bot,
      .sink,
      .ready,
      .busy,
      .done(finished),
      .code,
      .ovf
  );

  assign done = 1'b0;

endmodule
