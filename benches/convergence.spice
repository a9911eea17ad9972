Ditcap: the whole-circuit code at mid-scale trims across solver settings

.param cs=6p otrim=512 gtrim=16
.csparam cs_v={cs}

* the benches' setting (gear, reltol 1e-3, sine clock), a ten and a hundred times tighter
* tolerance, and another time-step pattern from a 1 ns trapezoid clock
.control
set runs = ( 1 2 3 4 )
set names = ( code_gear_1e3 code_gear_1e4 code_gear_1e5 code_edge_1e3 )
set caps = ( $&cs_v $&cs_v $&cs_v $&cs_v )
set otrims = ( 512 512 512 512 )
set gtrims = ( 16 16 16 16 )
set reltols = ( 1e-3 1e-4 1e-5 1e-3 )
set methods = ( gear gear gear gear )
set edges = ( 0 0 0 1 )
.endc

.include $ROOT/benches/conversions.spice
.end
