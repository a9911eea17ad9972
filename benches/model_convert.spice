Ditcap: conversions at 5.6 and 6.9 pF with the process corner's frozen production trim, against the model

.param cs=5.6p otrim={otrim_frozen} gtrim={gtrim_frozen}
.csparam otrim_f={otrim_frozen}
.csparam gtrim_f={gtrim_frozen}

.control
set runs = ( 1 2 )
set names = ( code_5p6_transistor code_6p9_transistor )
set caps = ( 5.6p 6.9p )
set otrims = ( $&otrim_f $&otrim_f )
set gtrims = ( $&gtrim_f $&gtrim_f )
.endc

.include $ROOT/benches/chain.spice
.end
