Ditcap: ratiometric readings on input 2 at 6.0 pF with IREF at 1.0, 0.9 and 1.1 times, frozen trim

* A short absolute conversion first (the first reading after wake-up runs long), then RATIO at
* nominal IREF and with IREF 0.9 and 1.1 times its value, the bias moved between two readings as
* a drifting reference current would move it. ratio_iref_err_counts is the larger move of RATIO
* against nominal; abs_move_* is the absolute code's move over the same bias steps, from the
* sensor conversions' ramps (clock periods, fractional). A RATIO clipped at 0 or 1,023 (RERR
* gives 1,023) measures nothing and fails the run.
.param cs=5.6p otrim={otrim_frozen} gtrim={gtrim_frozen}
.csparam otrim_f={otrim_frozen}
.csparam gtrim_f={gtrim_frozen}
.csparam rref_f={rref_frozen}

.control
set runs = ( 1 2 3 4 )
set names = ( code2_warmup ratio_iref1p0 ratio_iref0p9 ratio_iref1p1 )
set caps = ( 5.6p 5.6p 5.6p 5.6p )
set caps2 = ( 5.0p 6p 6p 6p )
set modes = ( 1 3 3 3 )
set irefs = ( 1 1 0.9 1.1 )
set otrims = ( $&otrim_f $&otrim_f $&otrim_f $&otrim_f )
set gtrims = ( $&gtrim_f $&gtrim_f $&gtrim_f $&gtrim_f )
set rref = $&rref_f
.endc

.include $ROOT/benches/chain.spice

.control
let lowest = $ratio_iref1p0
let highest = $ratio_iref1p0
foreach value $ratio_iref0p9 $ratio_iref1p1
  let lowest = lowest * (lowest le $value) + $value * ($value lt lowest)
  let highest = highest * (highest ge $value) + $value * ($value gt highest)
end
if (lowest le 0) or (highest ge 1023)
  echo "Error: a RATIO is clipped, so the reading measures nothing"
end
let move_low = abs($ratio_iref0p9 - $ratio_iref1p0)
let move_high = abs($ratio_iref1p1 - $ratio_iref1p0)
let ratio_iref_err_counts = move_low * (move_low ge move_high) + move_high * (move_high gt move_low)
let ratio_iref0p9_move = $ratio_iref0p9 - $ratio_iref1p0
let ratio_iref1p1_move = $ratio_iref1p1 - $ratio_iref1p0
let abs_move_iref0p9_counts = $ramp_ratio_iref0p9 - $ramp_ratio_iref1p0
let abs_move_iref1p1_counts = $ramp_ratio_iref1p1 - $ramp_ratio_iref1p0
print ratio_iref_err_counts
print ratio_iref0p9_move
print ratio_iref1p1_move
print abs_move_iref0p9_counts
print abs_move_iref1p1_counts
.endc
.end
