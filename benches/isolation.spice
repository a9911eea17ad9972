Ditcap: input 2's code at 5.2 pF as input 1's sensor steps from 5.0 to 7.0 pF, frozen trim

* A short conversion first (the first reading after wake-up runs long), then input 2 at 5.2 pF
* with input 1's sensor at 5.0 pF and again at 7.0 pF. input_isolation_counts is the move of
* input 2's code; isolation_ramp_counts the move of its ramp (clock periods, fractional).
.param cs=5p otrim={otrim_frozen} gtrim={gtrim_frozen}
.csparam otrim_f={otrim_frozen}
.csparam gtrim_f={gtrim_frozen}

.control
set runs = ( 1 2 3 )
set names = ( code2_warmup code2_cs1_5p0 code2_cs1_7p0 )
set caps = ( 5p 5p 7p )
set caps2 = ( 5.0p 5.2p 5.2p )
set modes = ( 1 1 1 )
set otrims = ( $&otrim_f $&otrim_f $&otrim_f )
set gtrims = ( $&gtrim_f $&gtrim_f $&gtrim_f )
.endc

.include $ROOT/benches/chain.spice

.control
let input_isolation_counts = abs($code2_cs1_7p0 - $code2_cs1_5p0)
print input_isolation_counts
* the ramps' move where both conversions are on scale (a clipped code has no ramp)
if $?ramp_code2_cs1_7p0 and $?ramp_code2_cs1_5p0
  let isolation_ramp_counts = $ramp_code2_cs1_7p0 - $ramp_code2_cs1_5p0
  print isolation_ramp_counts
else
  echo "input 2's conversion clipped: no ramp move"
end
.endc
.end
