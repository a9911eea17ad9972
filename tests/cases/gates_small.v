// A small routed netlist in the form OpenROAD's write_verilog gives: a bus port, an escaped
// register name, a tie cell, a filler, an antenna diode and a flop whose Q_N is left open.
module seq (clk,
    d,
    q);
 input clk;
 input d;
 output [1:0] q;

 wire _000_;
 wire \count[1] ;
 wire net1;

 sg13g2_tiehi _10_ (.L_HI(net1));
 sg13g2_inv_1 _11_ (.A(d),
    .Y(_000_));
 sg13g2_dfrbp_1 \count[1]$_DFF_PN0_  (.CLK(clk),
    .D(_000_),
    .RESET_B(net1),
    .Q(\count[1] ));
 sg13g2_buf_1 output1 (.A(\count[1] ),
    .X(q[1]));
 sg13g2_buf_1 output2 (.A(_000_),
    .X(q[0]));
 sg13g2_antennanp ANTENNA_1 (.A(d));
 sg13g2_fill_2 FILLER_0_0 ();
endmodule
