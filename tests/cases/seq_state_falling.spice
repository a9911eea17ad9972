* registers as tools/gates_to_spice.py writes them from synthesis: a two-bit register clocked on
* the falling edge (a reset flop behind a clock inverter) beside one on the rising edge
.subckt seq_gates clk d VDDD VSSD
x_20_ clk n_clk_b VDDD VSSD sg13g2_inv_1
xcmp_fall_sync_0___DFF_NN0_ n_fall0 n_clk_b n__001_ n_net1 VDDD VSSD sg13g2_dfrbpq_1
xcmp_fall_sync_1___DFF_NN0_ n_fall1 n_clk_b n_fall0 n_net1 VDDD VSSD sg13g2_dfrbpq_1
xcmp_sync_0___DFF_PN0_ n_sync0 clk n__001_ n_net1 VDDD VSSD sg13g2_dfrbpq_1
.ends seq_gates
