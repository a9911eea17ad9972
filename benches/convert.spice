Ditcap: whole-circuit conversions at 6.0 pF at mid-scale and frozen trims, a charge audit and the linearity points

.param cs=6p otrim={otrim_frozen} gtrim={gtrim_frozen}
.csparam otrim_f={otrim_frozen}
.csparam gtrim_f={gtrim_frozen}
.csparam process_typical_v={process_typical}

* the charge audit's block fixtures run on their own over the audited ramp's window
* (benches/audit.spice, tools/linearity.py)

.control
* a short conversion at 5.2 pF first, since the first conversion after wake-up reads its ramp
* about 0.4 count longer at ff (the wake bench judges that); then the frozen trim at every
* corner, with the charge audit's ramp, the supply current and the waveforms; then 5.05 and
* 6.95 pF at the frozen trim, which with the 6.0 pF conversion give the transfer's linearity
* (tools/linearity.py); and at the typical process mid-scale trims, which only
* function_typical judges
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
