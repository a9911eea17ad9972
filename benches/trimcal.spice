Ditcap: conversions at 5.2 and 5.6 pF for the production trim, at the calibration preset

.param cs=5.2p otrim=321 gtrim=16

.control
set runs = ( 1 2 )
set names = ( code_5p2 code_5p6 )
set caps = ( 5.2p 5.6p )
set otrims = ( $&otrim_v $&otrim_v )
set gtrims = ( $&gtrim_v $&gtrim_v )
.endc

.csparam otrim_v={otrim}
.csparam gtrim_v={gtrim}
.include $ROOT/benches/chain.spice
.end
