Ditcap: one conversion at 5.6 pF with the process corner's frozen production trim, against the model

.param cs=5.6p otrim={otrim_frozen} gtrim={gtrim_frozen}
.csparam otrim_f={otrim_frozen}
.csparam gtrim_f={gtrim_frozen}

.control
set runs = ( 1 )
set names = ( code_5p6_transistor )
set caps = ( 5.6p )
set otrims = ( $&otrim_f )
set gtrims = ( $&gtrim_f )
.endc

.include $ROOT/benches/chain.spice
.end
