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
* slow edges in 20 steps: each corner is a breakpoint, so the charge they move is integrated in
* short steps whatever the time step of the rest of the run
vdpbf dpbf vssa pwl(0 0 5.0u 0 5.01u {vdd*1/20} 5.02u {vdd*2/20} 5.03u {vdd*3/20} 5.04u {vdd*4/20} 5.05u {vdd*5/20} 5.06u {vdd*6/20} 5.07u {vdd*7/20} 5.08u {vdd*8/20} 5.09u {vdd*9/20} 5.10u {vdd*10/20} 5.11u {vdd*11/20} 5.12u {vdd*12/20} 5.13u {vdd*13/20} 5.14u {vdd*14/20} 5.15u {vdd*15/20} 5.16u {vdd*16/20} 5.17u {vdd*17/20} 5.18u {vdd*18/20} 5.19u {vdd*19/20} 5.20u {vdd*20/20})
vdnf dnf vssa pwl(0 0 5.3u 0 5.31u {vdd*1/20} 5.32u {vdd*2/20} 5.33u {vdd*3/20} 5.34u {vdd*4/20} 5.35u {vdd*5/20} 5.36u {vdd*6/20} 5.37u {vdd*7/20} 5.38u {vdd*8/20} 5.39u {vdd*9/20} 5.40u {vdd*10/20} 5.41u {vdd*11/20} 5.42u {vdd*12/20} 5.43u {vdd*13/20} 5.44u {vdd*14/20} 5.45u {vdd*15/20} 5.46u {vdd*16/20} 5.47u {vdd*17/20} 5.48u {vdd*18/20} 5.49u {vdd*19/20} 5.50u {vdd*20/20})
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
