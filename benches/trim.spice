Ditcap: reach and step of the offset trim at the frozen gain trim

.param cs=5.2p otrim=0 gtrim={gtrim_frozen}
* 5.2 pF at both ends of OTRIM: a clipped code understates the spare, never overstates it.
* The major carry (OTRIM 511 to 512) at 6.0 pF, where the code is mid-scale at every cap corner.

.csparam gtrim_f={gtrim_frozen}

.control
set runs = ( 1 2 3 4 )
set names = ( code_5p2_otrim0 code_5p2_otrim1023 code_6p0_otrim511 code_6p0_otrim512 )
set caps = ( 5.2p 5.2p 6p 6p )
set otrims = ( 0 1023 511 512 )
set gtrims = ( $&gtrim_f $&gtrim_f $&gtrim_f $&gtrim_f )
.endc

.include $ROOT/benches/chain.spice

.control
let spare_low_counts = 100 - $code_5p2_otrim1023
let spare_high_counts = $code_5p2_otrim0 - 100
let step_counts = abs($code_6p0_otrim512 - $code_6p0_otrim511)
print spare_low_counts
print spare_high_counts
print step_counts
.endc
.end
