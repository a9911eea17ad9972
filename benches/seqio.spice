* Sequencer for whole-circuit runs: the SystemVerilog through d_cosim (Verilator), behind kit
* standard cells on VDDD where its lines meet the analog. The clock's line feeds its bridge
* directly and the flags and codes are read at the bridges: a kit cell switching unloaded there
* costs about 47 timepoints an edge and models nothing the macro sees. RREF is a static word
* from the trim store, so its bits are bridged directly, each with its wire. The output vector
* is 32 bits, the widest ngspice's Verilator shim reads (tb/seq_cosim.v): DONE, OVF, RERR and
* RCODE[12] are not bridged, and a bench takes BUSY falling as the end of a reading.

.subckt seqio VDDD VSSD CLK RST_N PD START CMP MODE1 MODE0 RREF12 RREF11 RREF10 RREF9 RREF8 RREF7
+ RREF6 RREF5 RREF4 RREF3 RREF2 RREF1 RREF0 PDO REFO DRVO BOTO SINKO SELO HOLDO BOTRO READY BUSY
+ CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 RCODE11 RCODE10
+ RCODE9 RCODE8 RCODE7 RCODE6 RCODE5 RCODE4 RCODE3 RCODE2 RCODE1 RCODE0

* input cells, each loaded by a flop pin and its wire
xirst rst_i RST_N VDDD VSSD sg13g2_buf_1
xipd pd_i PD VDDD VSSD sg13g2_buf_1
xistart start_i START VDDD VSSD sg13g2_buf_1
xicmp cmp_i CMP VDDD VSSD sg13g2_buf_1
ximode1 mode1_i MODE1 VDDD VSSD sg13g2_buf_1
ximode0 mode0_i MODE0 VDDD VSSD sg13g2_buf_1
xwrst rst_i VSSD cparasitic c=5f
xwpd pd_i VSSD cparasitic c=5f
xwstart start_i VSSD cparasitic c=5f
xwcmp cmp_i VSSD cparasitic c=5f
xwmode1 mode1_i VSSD cparasitic c=5f
xwmode0 mode0_i VSSD cparasitic c=5f

* trim-store word
xwrref12 RREF12 VSSD cparasitic c=5f
xwrref11 RREF11 VSSD cparasitic c=5f
xwrref10 RREF10 VSSD cparasitic c=5f
xwrref9 RREF9 VSSD cparasitic c=5f
xwrref8 RREF8 VSSD cparasitic c=5f
xwrref7 RREF7 VSSD cparasitic c=5f
xwrref6 RREF6 VSSD cparasitic c=5f
xwrref5 RREF5 VSSD cparasitic c=5f
xwrref4 RREF4 VSSD cparasitic c=5f
xwrref3 RREF3 VSSD cparasitic c=5f
xwrref2 RREF2 VSSD cparasitic c=5f
xwrref1 RREF1 VSSD cparasitic c=5f
xwrref0 RREF0 VSSD cparasitic c=5f

* logic, most significant bit first in each list
ain [CLK rst_i pd_i start_i cmp_i mode1_i mode0_i RREF12 RREF11 RREF10 RREF9 RREF8 RREF7 RREF6
+ RREF5 RREF4 RREF3 RREF2 RREF1 RREF0] [d_clk d_rst d_pd d_start d_cmp d_m1 d_m0 d_rr12 d_rr11
+ d_rr10 d_rr9 d_rr8 d_rr7 d_rr6 d_rr5 d_rr4 d_rr3 d_rr2 d_rr1 d_rr0] seq_in
aseq [d_clk d_rst d_pd d_start d_cmp d_m1 d_m0 d_rr12 d_rr11 d_rr10 d_rr9 d_rr8 d_rr7 d_rr6 d_rr5
+ d_rr4 d_rr3 d_rr2 d_rr1 d_rr0] [d_pda d_ref d_drv d_bot d_sink d_sel d_hold d_botr d_ready
+ d_busy d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_rc11 d_rc10
+ d_rc9 d_rc8 d_rc7 d_rc6 d_rc5 d_rc4 d_rc3 d_rc2 d_rc1 d_rc0] seq_logic
aout [d_pda d_ref d_drv d_bot d_sink d_sel d_hold d_botr d_ready d_busy d_c9
+ d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_rc11 d_rc10 d_rc9 d_rc8 d_rc7 d_rc6 d_rc5
+ d_rc4 d_rc3 d_rc2 d_rc1 d_rc0] [pda_l ref_l drv_l bot_l sink_l sel_l hold_l botr_l READY BUSY
+ CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 RCODE11 RCODE10
+ RCODE9 RCODE8 RCODE7 RCODE6 RCODE5 RCODE4 RCODE3 RCODE2 RCODE1 RCODE0] seq_out
.model seq_in adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p)
.model seq_logic d_cosim simulation="$ROOT/build/cosim/seq_cosim.so"
.model seq_out dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} input_load=1f t_rise=100p t_fall=100p)

* phase line drivers into the level shifters
xopd PDO pda_l VDDD VSSD sg13g2_buf_2
xoref REFO ref_l VDDD VSSD sg13g2_buf_2
xodrv DRVO drv_l VDDD VSSD sg13g2_buf_2
xobot BOTO bot_l VDDD VSSD sg13g2_buf_2
xosink SINKO sink_l VDDD VSSD sg13g2_buf_2
xosel SELO sel_l VDDD VSSD sg13g2_buf_2
xohold HOLDO hold_l VDDD VSSD sg13g2_buf_2
xobotr BOTRO botr_l VDDD VSSD sg13g2_buf_2
.ends seqio
