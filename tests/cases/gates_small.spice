* seq_gates: routed gate netlist of module seq, written by tools/gates_to_spice.py
* 7 instances of the kit's standard cells; supplies VDDD and VSSD
* cells: sg13g2_antennanp 1, sg13g2_buf_1 2, sg13g2_dfrbp_1 1, sg13g2_fill_2 1, sg13g2_inv_1 1, sg13g2_tiehi 1
.subckt seq_gates clk d q1 q0 VDDD VSSD
x_10_ n_net1 VDDD VSSD sg13g2_tiehi
x_11_ n__000_ d VDDD VSSD sg13g2_inv_1
xcount_1___DFF_PN0_ n_count1 n_open_count_1___DFF_PN0__Q_N clk n__000_ n_net1 VDDD VSSD sg13g2_dfrbp_1
xoutput1 q1 n_count1 VDDD VSSD sg13g2_buf_1
xoutput2 q0 n__000_ VDDD VSSD sg13g2_buf_1
xANTENNA_1 d VDDD VSSD sg13g2_antennanp
xFILLER_0_0 VDDD VSSD sg13g2_fill_2
.ends seq_gates
