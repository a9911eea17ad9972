* A stand-in for the routed sequencer with a known supply current for the power-down deck:
* 2 uA from VDDD until 12.5 clock periods, then 50 nA; PDA high and SINK low throughout.
.subckt seq_gates clk rst_n pd start cmp pda ref_on drv bot sink ready busy done ovf code9 code8
+ code7 code6 code5 code4 code3 code2 code1 code0 VDDD VSSD
ipd VDDD VSSD pwl(0 2u {12.5 * tclk} 2u {12.6 * tclk} 50n)
rpda pda VDDD 1k
rref ref_on VDDD 1k
rdrv drv VDDD 1k
rbot bot VSSD 1k
rsink sink VSSD 1k
rovf ovf VSSD 1k
rready ready VSSD 1k
rbusy busy VSSD 1k
rdone done VSSD 1k
rc9 code9 VSSD 1k
rc8 code8 VSSD 1k
rc7 code7 VSSD 1k
rc6 code6 VSSD 1k
rc5 code5 VSSD 1k
rc4 code4 VSSD 1k
rc3 code3 VSSD 1k
rc2 code2 VSSD 1k
rc1 code1 VSSD 1k
rc0 code0 VSSD 1k
.ends seq_gates
