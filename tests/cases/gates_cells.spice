* The subcircuit lines of the cells that gates_small.v and the clock-gate test use, with the pin order of the kit's
* standard-cell SPICE library (sg13g2_stdcell); bodies left out.
.subckt sg13g2_antennanp A VDD VSS
.ends
.subckt sg13g2_buf_1 X A VDD VSS
.ends
.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
.ends
.subckt sg13g2_fill_2 VDD VSS
.ends
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_lgcp_1 GCLK CLK GATE VDD VSS
.ends
.subckt sg13g2_tiehi L_HI VDD VSS
.ends
