// The sequencer as one d_cosim instance in ngspice: one input vector, one output vector,
// most significant bit first in the instance's bracket lists.
`timescale 1ns / 1ps

module seq_cosim (
    input  logic [19:0] in,
    output logic [35:0] out
);

  logic pda, ref_on, drv, bot, sink, sel, hold, botr, ready, busy, done, ovf, rerr;
  logic [9:0] code;
  logic [12:0] rcode;

  seq sequencer (
      .clk(in[19]),
      .rst_n(in[18]),
      .pd(in[17]),
      .start(in[16]),
      .cmp(in[15]),
      .mode(in[14:13]),
      .rref(in[12:0]),
      .pda(pda),
      .ref_on(ref_on),
      .drv(drv),
      .bot(bot),
      .sink(sink),
      .sel(sel),
      .hold(hold),
      .botr(botr),
      .ready(ready),
      .busy(busy),
      .done(done),
      .code(code),
      .ovf(ovf),
      .rcode(rcode),
      .rerr(rerr)
  );

  assign out = {pda, ref_on, drv, bot, sink, sel, hold, botr, ready, busy, done, ovf, rerr, code, rcode};

endmodule
