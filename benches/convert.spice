Ditcap: whole-circuit conversions at 6.0 pF at mid-scale and frozen trims, a charge audit and the linearity points

.param cs=6p otrim={otrim_frozen} gtrim={gtrim_frozen}
.csparam otrim_f={otrim_frozen}
.csparam gtrim_f={gtrim_frozen}
.csparam vref_fixture={vref}
.csparam process_typical_v={process_typical}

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
* the bottoms stepped once each, with 10 ns edges; the reference bank's bottoms with the base's,
* as in a sensor conversion
vdpbf dpbf vssa pwl(0 0 5.0u 0 5.01u {vdd})
vdnf dnf vssa pwl(0 0 5.3u 0 5.31u {vdd})
xarrf vddaf vssa topf refbf dnf dpbf dnf dpbf otrim9 otrim8 otrim7 otrim6 otrim5 otrim4 otrim3 otrim2 otrim1
+ otrim0 refarr
* the charge into the array's top, integrated by the run's own integration formula on the run's
* own time points: a current-controlled source into 1 pF holds the charge that the circuit's
* capacitors took, whatever the time step (1 V is 1 pC); 1 TOhm gives the node a DC path
fqtop qtop 0 vtopf 1
cqtop qtop 0 1p
rqtop qtop 0 1e12
.save i(vtopf) i(vsoutf) v(qtop)

.control
* a short conversion at 5.2 pF first, since the first conversion after wake-up reads its ramp
* about 0.4 count longer at ff (the wake bench judges that); at 5.0 pF, where SNS starts a few
* mV above VREFB at the frozen trim, the comparator sat near balance and the run at ff took
* 29 CPU-minutes for that conversion (doc/failures.md); then the frozen trim at every corner,
* with the charge audit, the supply current and the waveforms; then 5.05 and 6.95 pF at the frozen
* trim, which with the 6.0 pF conversion give the transfer's linearity (tools/linearity.py); and
* at the typical process mid-scale trims, which only function_typical judges
set runs = ( 1 2 3 4 5 )
if process_typical_v = 0
  set runs = ( 1 2 3 4 )
end
set names = ( code_warmup code_6p0_trim code_5p05 code_6p95 code_6p0_mid )
set caps = ( 5.2p 6p 5.05p 6.95p 6p )
set otrims = ( $&otrim_f $&otrim_f $&otrim_f $&otrim_f 512 )
set gtrims = ( $&gtrim_f $&gtrim_f $&gtrim_f $&gtrim_f 16 )
set audit_run = 2
set current_run = 2
set waves
.endc

.include $ROOT/benches/chain.spice
.end
