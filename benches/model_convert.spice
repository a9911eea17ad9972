Ditcap: conversions at 5.6 and 6.9 pF with the process corner's frozen production trim, input 2 absolute and ratiometric at 5.6 pF, against the model

* input 1 at 5.6 and 6.9 pF (the model agreement rows), then input 2 at 5.6 pF as an absolute
* conversion (against input 1's code: input_match) and as a ratiometric reading with the table's
* RREF (ratio_5p6, and against the model's RATIO: ratio_model_agreement)
.param cs=5.6p otrim={otrim_frozen} gtrim={gtrim_frozen}
.csparam otrim_f={otrim_frozen}
.csparam gtrim_f={gtrim_frozen}
.csparam rref_f={rref_frozen}

.control
set runs = ( 1 2 3 4 )
set names = ( code_5p6_transistor code_6p9_transistor code2_5p6_transistor ratio_5p6_transistor )
set caps = ( 5.6p 6.9p 6.9p 6.9p )
set caps2 = ( 5.6p 5.6p 5.6p 5.6p )
set modes = ( 0 0 1 3 )
set otrims = ( $&otrim_f $&otrim_f $&otrim_f $&otrim_f )
set gtrims = ( $&gtrim_f $&gtrim_f $&gtrim_f $&gtrim_f )
set rref = $&rref_f
.endc

.include $ROOT/benches/chain.spice
.end
