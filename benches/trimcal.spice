Ditcap: conversions at 5.2 and 5.6 pF for the production trim, then its ratiometric readings

* readings = 1 (make trim's second pass) or 4 (production's count): the chain goes on with that
* many ratiometric readings on input 2, whose reference counts (RCODE, half-counts) give RREF;
* input 2's sensor sits at 5.05 pF, near the bottom of the range, so that each reading's sensor
* conversion is short.
* RREF is 0 on the ties, so each reading ends with RERR set and RCODE still A_R.
.param cs=5.2p otrim=321 gtrim=16 readings=0

.control
set runs = ( 1 2 )
set names = ( code_5p2 code_5p6 )
set caps = ( 5.2p 5.6p )
set otrims = ( $&otrim_v $&otrim_v )
set gtrims = ( $&gtrim_v $&gtrim_v )
set modes = ( 0 0 )
set caps2 = ( 5.05p 5.05p )
if readings_v = 1
  set runs = ( 1 2 3 )
  set names = ( code_5p2 code_5p6 r1 )
  set caps = ( 5.2p 5.6p 5.6p )
  set otrims = ( $&otrim_v $&otrim_v $&otrim_v )
  set gtrims = ( $&gtrim_v $&gtrim_v $&gtrim_v )
  set modes = ( 0 0 3 )
  set caps2 = ( 5.05p 5.05p 5.05p )
end
if readings_v = 4
  set runs = ( 1 2 3 4 5 6 )
  set names = ( code_5p2 code_5p6 r1 r2 r3 r4 )
  set caps = ( 5.2p 5.6p 5.6p 5.6p 5.6p 5.6p )
  set otrims = ( $&otrim_v $&otrim_v $&otrim_v $&otrim_v $&otrim_v $&otrim_v )
  set gtrims = ( $&gtrim_v $&gtrim_v $&gtrim_v $&gtrim_v $&gtrim_v $&gtrim_v )
  set modes = ( 0 0 3 3 3 3 )
  set caps2 = ( 5.05p 5.05p 5.05p 5.05p 5.05p 5.05p )
end
if (readings_v <> 0) and (readings_v <> 1) and (readings_v <> 4)
  echo "Error: readings is $&readings_v; the trim takes 0, 1 or 4"
end
.endc

.csparam otrim_v={otrim}
.csparam gtrim_v={gtrim}
.csparam readings_v={readings}
.include $ROOT/benches/chain.spice
.end
