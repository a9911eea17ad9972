// The sequencer as one d_cosim instance in ngspice: one input vector, one output vector,
// most significant bit first in the instance's bracket lists.
//
// The output vector is 32 bits wide, the widest that ngspice's Verilator shim reads correctly:
// it tests each bit of a port with a 32-bit int shift (1 << i), so bits 32 and up of a wider
// port read as bits 0 to 3. The vector carries what the analog and the benches use: the eight
// phase lines, READY and BUSY (the bench's controller, and BUSY falling as the end of a
// reading), CODE and RCODE[11:0]. DONE, OVF and RERR are judged in the sequencer bench
// (tb/seq_tb.sv) and at gate level, not in whole-circuit runs; RCODE[12] is always 0, since
// A_R saturates at 4,095, which the sequencer bench checks.
`timescale 1ns / 1ps

module seq_cosim (
    input  logic [19:0] in,
    output logic [31:0] out
);

  logic pda, ref_on, drv, bot, sink, sel, hold, botr, ready, busy;
  logic [9:0] code;
  logic [11:0] rcode_low;
  /* verilator lint_off UNUSEDSIGNAL */
  logic done, ovf, rerr, rcode_high;
  /* verilator lint_on UNUSEDSIGNAL */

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
      .rcode({rcode_high, rcode_low}),
      .rerr(rerr)
  );

  assign out = {pda, ref_on, drv, bot, sink, sel, hold, botr, ready, busy, code, rcode_low};

endmodule
