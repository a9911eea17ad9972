* registers as tools/gates_to_spice.py writes them from synthesis: a two-bit register reset to
* 0, one with an enable, and one reset to 1 (a reset flop between inverters)
.subckt seq_gates clk d VDDD VSSD
xcount_0___DFF_PN0_ n_count0 clk n__001_ n_net1 VDDD VSSD sg13g2_dfrbpq_1
xcount_1___DFF_PN0_ n_count1 clk n__002_ n_net1 VDDD VSSD sg13g2_dfrbpq_1
xready_q__DFFE_PN0P_ n_ready_q clk n__003_ n_net1 VDDD VSSD sg13g2_dfrbpq_1
xpda_q__DFF_PN1_ n__004_ clk n__005_ n_net1 VDDD VSSD sg13g2_dfrbpq_1
x_10_ n__004_ n_pda VDDD VSSD sg13g2_inv_1
.ends seq_gates
