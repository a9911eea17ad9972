* Sequencer for whole-circuit runs: the SystemVerilog through d_cosim (Verilator), behind kit
* standard cells on VDDD where its lines meet the analog. The clock's line feeds its bridge
* directly and the flags and code are read at the bridges: a kit cell switching unloaded there
* costs about 47 timepoints an edge and models nothing the macro sees.

.subckt seqio VDDD VSSD CLK RST_N PD START CMP PDO REFO DRVO BOTO SINKO READY BUSY DONE OVF
+ CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0

* input cells, each loaded by a flop pin and its wire
xirst rst_i RST_N VDDD VSSD sg13g2_buf_1
xipd pd_i PD VDDD VSSD sg13g2_buf_1
xistart start_i START VDDD VSSD sg13g2_buf_1
xicmp cmp_i CMP VDDD VSSD sg13g2_buf_1
xwrst rst_i VSSD cparasitic c=5f
xwpd pd_i VSSD cparasitic c=5f
xwstart start_i VSSD cparasitic c=5f
xwcmp cmp_i VSSD cparasitic c=5f

* logic, most significant bit first in each list
ain [CLK rst_i pd_i start_i cmp_i] [d_clk d_rst d_pd d_start d_cmp] seq_in
aseq [d_clk d_rst d_pd d_start d_cmp] [d_pda d_ref d_drv d_bot d_sink d_ready d_busy d_done d_ovf
+ d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0] seq_logic
aout [d_pda d_ref d_drv d_bot d_sink d_ready d_busy d_done d_ovf d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3
+ d_c2 d_c1 d_c0] [pda_l ref_l drv_l bot_l sink_l READY BUSY DONE OVF CODE9 CODE8 CODE7 CODE6
+ CODE5 CODE4 CODE3 CODE2 CODE1 CODE0] seq_out
.model seq_in adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p)
.model seq_logic d_cosim simulation="$ROOT/build/cosim/seq_cosim.so"
.model seq_out dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} input_load=1f t_rise=100p t_fall=100p)

* phase line drivers into the level shifters
xopd PDO pda_l VDDD VSSD sg13g2_buf_2
xoref REFO ref_l VDDD VSSD sg13g2_buf_2
xodrv DRVO drv_l VDDD VSSD sg13g2_buf_2
xobot BOTO bot_l VDDD VSSD sg13g2_buf_2
xosink SINKO sink_l VDDD VSSD sg13g2_buf_2
.ends seqio
