Ditcap: conversions at 5.2 and 5.6 pF with the process corner's frozen production trim

.param cs=5.2p otrim={otrim_frozen} gtrim={gtrim_frozen}
.csparam otrim_f={otrim_frozen}
.csparam gtrim_f={gtrim_frozen}

.control
set runs = ( 1 2 )
set names = ( code_5p2 code_5p6 )
set caps = ( 5.2p 5.6p )
set otrims = ( $&otrim_f $&otrim_f )
set gtrims = ( $&gtrim_f $&gtrim_f )
.endc

.include $ROOT/benches/chain.spice
.end
