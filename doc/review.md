# Design review table

Findings of the first design review of the plan (R1 to R10), the test or run that answers each,
and its state. "Not built" means the run does not exist yet, and the item stands in
signoff/pending. Every figure is from the schematic; tools/sim runs are single runs outside
sign-off, the others are `signoff run signoff/ditcap.toml` in CI.

| finding | answered by | state |
|---|---|---|
| R1 trim from mid-scale is off scale at ss | `make trim` from the preset OTRIM_CAL, the trim tool's tests, the trim and trimmed rows at ss | not built: the trim tool, its tests and the trim and trimmed benches are pending |
| R2 lowest codes lost to the latency | counter pedestal K = 32 (rtl/seq.sv); comparator delay against initial overdrive, 4 to 250 mV (`make cmp-delay`); the model's inl and dnl rows | pedestal built; delay spread 0.11 ns at tt, 0.08 ns at ss, 0.10 ns at ff against 22 ns (comparator bench); the model rows and a conversion a few fF above 5.0 pF are not built |
| R3 power-down kept the reference current | benches/powerdown.spice: the IREF source is drawn from VDDA and sleeps with the macro; sink opens IREF and grounds its mirror gates | met: 91.7 nA at ff, 1.32 V, 60 C (tools/sim); the row pd_current in CI |
| R4 trim unit too large for the 2-count step | unit cell 1.2 x 1.2 um (2.35 fF), one instance a unit; benches/offset.spice prints each seed's major-carry step | built; over 30 seeds at tt the step is 0.60 to 1.96 counts (tools/sim), close to the 2-count line; trim_step at the corners waits for the trim bench |
| R5 trimmed-error budget once trim errors count | base and bits from one unit cell (cells/refarr); trimmed rows at every V and T; residual printed by `make trim` | array built; trim and trimmed runs not built |
| R6 node capacitance understated | benches/offset.spice refers through Ctot measured from the array (14.2 pF with the sensor's parasitics); benches/noise.spice | offset sigma 8.6 counts over 30 seeds at tt (tools/sim); noise estimate 0.89 fF at tt, 0.90 fF at ss, 0.97 fF at ff (tools/sim) |
| R7 wake count | WAKE_CYCLES = 200 with a two-flop PD synchroniser (rtl/seq.sv); benches/wake.spice | READY 14.9 us after release at tt, ss and ff (CI); first code after wake-up 2, 0 and 24 counts from the next, so open at ff |
| R8 comparator gate current on SNS | benches/cmp_leak.spice (`make leakage`), ff 1.32 V 60 C against tt 27 C | met at balance, open at large overdrive: -1.3 pA at 0.8 V and 13 pA at 1.05 V at ff (0.5 and 6.2 pA at tt) against the 5 pA line |
| R9 driver and switch leakage in power-down | every branch cut on its PMOS side in buf, cmp and sink; level shifters on every sequencer line; powerdown rows | met: 91.7 nA at ff with VDDD at 1.32 V and at 1.08 V (tools/sim) |
| R10 sink shot-noise floor | output device in strong inversion, gm/Id 7.0 at tt (benches/sink_dc.spice); noise bench | sink term 0.27 fF at 6.0 pF (benches/noise.spice, tt) |
