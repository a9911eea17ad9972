* A stand-in for the routed sequencer with a known supply current for the conversion deck:
* READY high from the start, BUSY rising at clock period 5 and DONE at 123 (118 periods), 3 uA
* drawn from VDDD from BUSY to DONE and 50 nA otherwise; CODE reads 10 from DONE on.
.subckt seq_gates clk rst_n pd start cmp pda ref_on drv bot sink ready busy done ovf code9 code8
+ code7 code6 code5 code4 code3 code2 code1 code0 VDDD VSSD
ipd VDDD VSSD pwl(0 50n {5 * tclk} 50n {5 * tclk + 1n} 3u {123 * tclk} 3u {123 * tclk + 1n} 50n)
rpda pda VSSD 1k
rref ref_on VDDD 1k
rdrv drv VDDD 1k
rbot bot VSSD 1k
rsink sink VSSD 1k
rovf ovf VSSD 1k
vready ready VSSD {vddd}
vbusy busy VSSD pwl(0 0 {5 * tclk} 0 {5 * tclk + 1n} {vddd} {123 * tclk} {vddd} {123 * tclk + 1n} 0)
vdone done VSSD pwl(0 0 {123 * tclk} 0 {123 * tclk + 1n} {vddd})
rc9 code9 VSSD 1k
rc8 code8 VSSD 1k
rc7 code7 VSSD 1k
rc6 code6 VSSD 1k
rc5 code5 VSSD 1k
rc4 code4 VSSD 1k
vc3 code3 VSSD pwl(0 0 {123 * tclk} 0 {123 * tclk + 1n} {vddd})
rc2 code2 VSSD 1k
vc1 code1 VSSD pwl(0 0 {123 * tclk} 0 {123 * tclk + 1n} {vddd})
rc0 code0 VSSD 1k
.ends seq_gates
