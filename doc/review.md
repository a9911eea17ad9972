# Design review table

Findings of the first design review of the plan (R1 to R10), the test or run that answers each,
and its state. A state of "open" means the run exists and the figure is not yet met; "not built"
means the run does not exist yet, and the item stands in signoff/pending.

| finding | answered by | state |
|---|---|---|
| R1 trim from mid-scale is off scale at ss | `make trim` from the preset OTRIM_CAL, the trim tool's tests, the trim and trimmed rows at ss | not built: the trim tool, its tests and the trim and trimmed benches are pending |
| R2 lowest codes lost to the latency | counter pedestal K = 32 in rtl/seq.sv; benches/cmp_delay.spice (`make cmp-delay`, delay against initial overdrive from 4 to 250 mV); model inl and dnl rows | pedestal built; comparator delay spread 0.14 ns at tt, 0.11 ns at ss, 0.07 ns at ff (schematic, `make cmp-delay`); the model rows and a conversion a few fF above 5.0 pF are not built |
| R3 power-down kept the reference current | IREF source in every whole-circuit bench is drawn from VDDA and off while PD is high; sink opens IREF and grounds its mirror gates | circuit built; the powerdown bench is pending |
| R4 trim unit too large for the 2-count step | unit cell 1.2 x 1.2 um (2.35 fF), one instance per unit so each draws its own mismatch; offset bench printing each seed's major-carry step; trim_step row | array built; the offset and trim benches are pending |
| R5 trimmed-error budget once trim errors count | base and bits built from one unit cell (cells/refarr); trimmed rows at every V and T; residual printed by `make trim` | array built; trim and trimmed runs pending |
| R6 node capacitance understated | offset bench referring through the measured Ctot; noise bench | both pending |
| R7 wake count | WAKE_CYCLES = 200 with a two-flop PD synchroniser (rtl/seq.sv); wake row at ss | logic built; wake bench pending |
| R8 comparator gate current on SNS | benches/cmp_leak.spice (`make leakage`), ff 1.32 V 60 C against tt 27 C | met at balance, open at large overdrive: -1.3 pA at 0.8 V and 13 pA at 1.05 V at ff (0.5 and 6.2 pA at tt), against the 5 pA line (schematic, `make leakage`) |
| R9 driver and switch leakage in power-down | every branch cut on its PMOS side in buf, cmp and sink; powerdown row | block runs: buf 6.0 nA, cmp 5.6 nA, sink 1.15 nA at ff, 1.32 V, 60 C (schematic, block benches); whole-circuit powerdown bench pending |
| R10 sink shot-noise floor | output device in strong inversion, gm/Id 7.0 at tt (benches/sink_dc.spice); noise bench | sink noise 0.27 fF at tt (benches/sink_noise.spice); the noise bench is pending |
