Ditcap: whole-circuit conversions at 6.0 pF, mid-scale and frozen trims, with a charge audit

.param cs=6p otrim=512 gtrim=16
.csparam otrim_f={otrim_frozen}
.csparam gtrim_f={gtrim_frozen}
.csparam vref_fixture={vref}

* charge audit fixtures on their own supply: the sink at the same GTRIM into 0.8 V, and the
* array at the same OTRIM with its top held and its bottoms stepped once
vvddaf vddaf vssa {vdd}
iireff vddaf ireff pwl(0 0 {tpd} 0 {tpd + 1u} 1u)
rireff vddaf ireff 100meg
vpdf pdf vssa 0
vpdbf pdbf vssa {vdd}
xsinkf vddaf vssa ireff soutf sib1f sib2f gtrim4 gtrim3 gtrim2 gtrim1 gtrim0 pdf pdbf sink
xlb1f sib1f sib1f vddaf vddaf sg13_lv_pmos w=2u l=2u ng=1 m=1
xlb2f sib2f sib2f vddaf vddaf sg13_lv_pmos w=2u l=2u ng=1 m=1
vsoutf soutf vssa {vref}
vtopf topf vssa {vref}
vrefbf refbf vssa {vref}
* slow edges, so that the charge they move is resolved at any time step of the whole run
vdpbf dpbf vssa pwl(0 0 5u 0 5.2u {vdd})
vdnf dnf vssa pwl(0 0 5.3u 0 5.5u {vdd})
xarrf vddaf vssa topf refbf dnf dpbf otrim9 otrim8 otrim7 otrim6 otrim5 otrim4 otrim3 otrim2 otrim1
+ otrim0 refarr
.save i(vtopf) i(vsoutf)

.control
set runs = ( 1 2 )
set names = ( code_6p0_mid code_6p0_trim )
set caps = ( 6p 6p )
set otrims = ( 512 $&otrim_f )
set gtrims = ( 16 $&gtrim_f )
set audit
set waves
.endc

.include $ROOT/benches/conversions.spice
.end
