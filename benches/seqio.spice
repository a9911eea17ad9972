* Sequencer for whole-circuit runs: the SystemVerilog through d_cosim (Verilator), behind kit
* standard cells on VDDD. The bridges stand for the logic's own pins; every line that reaches the
* analog passes a kit driver, and CMP lands on a kit cell input.

.subckt seqio VDDD VSSD CLK RST_N PD START CMP PDO REFO DRVO BOTO SINKO READY BUSY DONE OVF
+ CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0

* input cells
xiclk clk_i CLK VDDD VSSD sg13g2_buf_1
xirst rst_i RST_N VDDD VSSD sg13g2_buf_1
xipd pd_i PD VDDD VSSD sg13g2_buf_1
xistart start_i START VDDD VSSD sg13g2_buf_1
xicmp cmp_i CMP VDDD VSSD sg13g2_buf_1

* logic, most significant bit first in each list
ain [clk_i rst_i pd_i start_i cmp_i] [d_clk d_rst d_pd d_start d_cmp] seq_in
aseq [d_clk d_rst d_pd d_start d_cmp] [d_pda d_ref d_drv d_bot d_sink d_ready d_busy d_done d_ovf
+ d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0] seq_logic
aout [d_pda d_ref d_drv d_bot d_sink d_ready d_busy d_done d_ovf d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3
+ d_c2 d_c1 d_c0] [pda_l ref_l drv_l bot_l sink_l ready_l busy_l done_l ovf_l c9_l c8_l c7_l c6_l
+ c5_l c4_l c3_l c2_l c1_l c0_l] seq_out
.model seq_in adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p)
.model seq_logic d_cosim simulation="$ROOT/build/cosim/seq_cosim.so"
.model seq_out dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} input_load=1f t_rise=100p t_fall=100p)

* output drivers: phase lines to the macro, flags and code to the bench
xopd PDO pda_l VDDD VSSD sg13g2_buf_2
xoref REFO ref_l VDDD VSSD sg13g2_buf_2
xodrv DRVO drv_l VDDD VSSD sg13g2_buf_2
xobot BOTO bot_l VDDD VSSD sg13g2_buf_2
xosink SINKO sink_l VDDD VSSD sg13g2_buf_2
xoready READY ready_l VDDD VSSD sg13g2_buf_1
xobusy BUSY busy_l VDDD VSSD sg13g2_buf_1
xodone DONE done_l VDDD VSSD sg13g2_buf_1
xoovf OVF ovf_l VDDD VSSD sg13g2_buf_1
xoc9 CODE9 c9_l VDDD VSSD sg13g2_buf_1
xoc8 CODE8 c8_l VDDD VSSD sg13g2_buf_1
xoc7 CODE7 c7_l VDDD VSSD sg13g2_buf_1
xoc6 CODE6 c6_l VDDD VSSD sg13g2_buf_1
xoc5 CODE5 c5_l VDDD VSSD sg13g2_buf_1
xoc4 CODE4 c4_l VDDD VSSD sg13g2_buf_1
xoc3 CODE3 c3_l VDDD VSSD sg13g2_buf_1
xoc2 CODE2 c2_l VDDD VSSD sg13g2_buf_1
xoc1 CODE1 c1_l VDDD VSSD sg13g2_buf_1
xoc0 CODE0 c0_l VDDD VSSD sg13g2_buf_1
.ends seqio
