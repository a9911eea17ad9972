* A stand-in for the routed sequencer with a known supply current for the conversion deck:
* READY high from the start, BUSY rising at clock period 5 and DONE at 123 (118 periods), 3 uA
* drawn from VDDD from BUSY to DONE and 50 nA otherwise; CODE reads 10 from DONE on.
.subckt seq_gates clk rst_n pd start cmp mode1 mode0 rref12 rref11 rref10 rref9 rref8 rref7 rref6
+ rref5 rref4 rref3 rref2 rref1 rref0 pda ref_on drv bot sink sel hold botr ready busy done ovf
+ rerr code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 rcode12 rcode11 rcode10 rcode9
+ rcode8 rcode7 rcode6 rcode5 rcode4 rcode3 rcode2 rcode1 rcode0 VDDD VSSD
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
rsel sel VSSD 1k
rhold hold VSSD 1k
rbotr botr VSSD 1k
rrerr rerr VSSD 1k
rrcode12 rcode12 VSSD 1k
rrcode11 rcode11 VSSD 1k
rrcode10 rcode10 VSSD 1k
rrcode9 rcode9 VSSD 1k
rrcode8 rcode8 VSSD 1k
rrcode7 rcode7 VSSD 1k
rrcode6 rcode6 VSSD 1k
rrcode5 rcode5 VSSD 1k
rrcode4 rcode4 VSSD 1k
rrcode3 rcode3 VSSD 1k
rrcode2 rcode2 VSSD 1k
rrcode1 rcode1 VSSD 1k
rrcode0 rcode0 VSSD 1k
.ends seq_gates
