* A stand-in for the routed sequencer with a known supply current for the power-down deck:
* 2 uA from VDDD until 12.5 clock periods, then 50 nA; PDA high and SINK low throughout.
.subckt seq_gates clk rst_n pd start cmp mode1 mode0 rref12 rref11 rref10 rref9 rref8 rref7 rref6
+ rref5 rref4 rref3 rref2 rref1 rref0 pda ref_on drv bot sink sel hold botr ready busy done ovf
+ rerr code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 rcode12 rcode11 rcode10 rcode9
+ rcode8 rcode7 rcode6 rcode5 rcode4 rcode3 rcode2 rcode1 rcode0 VDDD VSSD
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
