# Design review table

Findings of the two design reviews (R1 to R10 on the plan, R11 to R21 on the first cut), the test
or run that answers each, and its state. Figures are from runs with buf, cmp, sw and sink
extracted from their layouts and refarr as its schematic, unless a line says otherwise; "model"
marks a figure of the real-number model. "CI" is `signoff run signoff/ditcap.toml` in .ci/run on a
clean clone of commit 7b82864; other runs are `signoff sim` on the named bench and corner, or the
named make target.

| finding | answered by | state |
|---|---|---|
| R1 trim from mid-scale is off scale at ss | `make trim` (tools/trim.py) from the preset OTRIM_CAL 321, refusing a code of 0 or 1,023; its tests (tests/test_trim.py: known answers, swapped, clipped and garbled inputs); the trim and trimmed rows at ss | built: the preset codes are on scale at every corner (327/526 at tt, 121/321 at ss, 539/740 at ff, `make trim`); trim and trimmed rows met at every corner (CI) |
| R2 lowest codes lost to the latency | counter pedestal K = 32 (rtl/seq.sv); comparator delay against initial overdrive (`make cmp-delay`, and the cmp configuration's delay_spread row, extracted); the model's inl and dnl rows | pedestal built; the delay spreads 0.06 ns at tt, 0.13 ns at ss and 0.04 ns at ff on the extracted comparator against 22 ns; the convert bench gives code - ramp = -22.8 counts at tt, so L is about 9 cycles with the extracted comparator; met on the model: inl 0.0098, 0.0105 and 0.0105 counts, lowest DNL -0.0037, -0.0017 and -0.0011 at tt, ss and ff (model bench, CI), and model and transistors both read 300 at 5.6 pF at every corner; the sequencer bench (tb/seq_tb.sv, model) checks that the discharge lasts code + 33 clocks |
| R3 power-down kept the reference current | benches/powerdown.spice, whose IREF source is drawn from VDDA and sleeps with the macro | met: 103.8 nA at ff, 1.32 V, 60 C (CI) |
| R4 trim unit too large for the 2-count step | unit cell 2.352 fF; benches/offset.spice prints each seed's major-carry step; the carry_step_3sigma row; the trim_step row | met: trim_step 1, 1 and 1 counts at tt, ss and ff (CI); see R14 |
| R5 trimmed-error budget once trim errors count | base, bits and elements from one unit cell (each simulated as one MIM with the area and perimeter of its units); trimmed rows at every supply and temperature; make trim prints the residual after its first solve | the codes after the first solve are within 2 counts of 100 and 300 at every corner (`make trim`); trimmed_5p2 98 to 100 and trimmed_5p6 298 to 301 over every corner, supply and temperature (CI) |
| R6 node capacitance understated | offset and noise benches refer through the measured Ctot (14.2 pF at tt with the sensor's parasitics) | met: offset sigma 10.89 counts over 30 seeds at tt (CI); noise 0.89 fF at tt, 0.98 fF at ff (CI) |
| R7 wake count | WAKE_CYCLES = 200 with a two-flop PD synchroniser; benches/wake.spice | met: READY 14.90 to 14.91 us after release at tt, ss and ff (CI); the sequencer bench sees READY 202 clocks after PD falls or reset ends, within 200 to 266 (model, Icarus) |
| R8 comparator gate current on SNS | benches/cmp_leak.spice (`make leakage`), ff 1.32 V 60 C against tt 27 C | met at balance, open at large overdrive: sense node -0.33 pA at 0.8 V and 12.8 pA at 1.05 V at ff (comparator 12.0, ESD 0.8) against the 5 pA line; 0.8 and 6.8 pA at tt (cmp_leak) |
| R9 driver and switch leakage in power-down | every branch cut on its PMOS side; level shifters on every sequencer line; the array's decoder in long-channel PMOS | met: 103.8 nA at ff with VDDD at 1.32 V and at 1.08 V (CI) |
| R10 sink shot-noise floor | output device in strong inversion, gm/Id 7.0 at tt (sink_dc); noise bench | sink term 0.27 fF at tt, 0.20 at ss and 0.32 fF at ff (noise, CI) |
| R11 whole-circuit code not converged | the convergence table (doc/convergence.md, `make convergence`): tt and ff, 5.2 and 6.0 pF, reltol 1e-3 to 1e-5 and a 1 ns trapezoid clock; the convert bench's charge audit | met: no code moves at tt or ff, 5.2 or 6.0 pF (doc/convergence.md); the audit, with the array fixture's charge now read exactly (a current-controlled source into 1 pF integrated by the run's own formula), differs by -0.27, -0.04 and -1.16 counts at tt, ss and ff (CI) against 0.5: met at tt and ss, open at ff (signoff/pending, doc/failures.md); the ff step from 5.6 to 6.0 pF is 201 counts against 202 from the transfer, so the first cut's 231 to 255 was numerical |
| R12 a conversion costs 16 CPU-minutes | clock from a 50 Ohm line into its bridge, flags read at the bridges, the array as one MIM a bit or element; a sine clock and reltol 1e-3, both shown converged (R11); drawn blocks simulated with parallel fingers merged (tools/merge_parallel.py); conversions at one corner and supply back to back from one wake-up (benches/chain.spice); the convert bench prints its timepoints | met: convert at 6.0 pF takes 3,984 accepted timepoints (wake-up and first conversion) at tt in CI (79,186 in the first cut); CI on a clean clone took 146.5 CPU-minutes and 1,801 s on 8 cores with the model, sequencer-bench and flow benches (commit 7b82864), and 122.2 CPU-minutes without them (commit a49ab65), within the 200-minute budget; two earlier runs of the same benches printed 188.2 and 210.0 CPU-minutes as totals only (README) |
| R13 neither compared conversion shown settled | the wake bench compares the first code with the third | met: first and third code within 0 counts at tt and ss and 1 at ff (CI) |
| R14 binary major carry exceeds 2 counts on some dice | OTRIM[9:6] as 15 thermometer elements of 64 units behind a static decoder on VDDA; benches/refarr_ac.spice; the carry_step_3sigma row (offset bench, 30 seeds, tt and ss) | met: mean + 3 sigma of the carry step 1.55 counts at tt and 1.70 at ss (carry_step_3sigma, CI); 1.49 and 1.63 from the array alone (refarr_ac, 30 seeds) |
| R15 sink legs not unit devices | one unit device (1.2/10 um) for diode, base, bias legs and an M-2M GTRIM ladder; sink_dc prints all 31 steps; rows sink_gain_step_max and sink_gain_step_min; the sink's common-centroid layout | steps 0.351 to 0.380 % at tt, up to 0.397 % at ss and 0.384 % at ff on the extracted sink (CI); sigma(I)/I 1.02 % over 30 seeds at tt against the 1 % budget line; the sink drawn with its units in common centroid, DRC clean and LVS matched (signoff/sink.toml) |
| R16 noise bench blind to bias-chain noise | buf and cmp fixtures biased from the IB_BUF and IB_CMP legs of a sink; the discharge length from the transfer with the measured Cr and sink current | met: 0.89 fF at tt, 0.88 at ss, 0.98 fF at ff against 1.0 fF (CI); the 0.8 fF stretch row is missed |
| R17 schematics do not read as circuits | every leaf cell redrawn in xschem with wires; doc/sch_*.png from tools/schematic_png (`make schematic-pngs`) | done for buf, cmp, sw, ls, nol, sink and refarr |
| R18 a runner of the project's own | tools/sim and its tests removed; every bench runs through `signoff sim` | done |
| R19 ESD diodes left out of the SNS leakage | the sense pad's ESD diodes in benches/cmp_leak.spice | done; see R8 |
| R20 buffer_ac loads that never occur | light load as in DISCHARGE at 5.0 pF (0.5 pF and 3 pF behind the DRV gate), heavy as in CHARGE (15 pF behind the S_ref devices) | met: 101.7 and 73.1 deg at tt, 108.2 and 80.3 at ss, 92.5 and 65.9 at ff (CI) |
| R21 S_sink dummy half size | full-size dummies (PMOS 1u, NMOS 0.5u) in sw | built; its injection is inside the charge audit of R11; S_ref opening and S_sink closing together leave -0.008, -0.026 and -0.053 count at tt, ss and ff (benches/model_node.spice, model bench) |
