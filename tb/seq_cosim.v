// The sequencer as one d_cosim instance in ngspice: one input vector, one output vector,
// most significant bit first in the instance's bracket lists.
`timescale 1ns / 1ps

module seq_cosim (
    input  logic [4:0]  in,
    output logic [18:0] out
);

  logic pda, ref_on, drv, bot, sink, ready, busy, done, ovf;
  logic [9:0] code;

  seq sequencer (
      .clk(in[4]),
      .rst_n(in[3]),
      .pd(in[2]),
      .start(in[1]),
      .cmp(in[0]),
      .pda(pda),
      .ref_on(ref_on),
      .drv(drv),
      .bot(bot),
      .sink(sink),
      .ready(ready),
      .busy(busy),
      .done(done),
      .code(code),
      .ovf(ovf)
  );

  assign out = {pda, ref_on, drv, bot, sink, ready, busy, done, ovf, code};

endmodule
