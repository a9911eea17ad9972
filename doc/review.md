# Design review table

Findings of the design reviews (R1 to R10 on the plan, R11 to R21 on the first cut, R22 to R32 on
the landed converter, and S1 to S5 of the review of sleep and the ratiometric input), the test or run
that answers each, and its state. Figures are from runs with buf, cmp, sw and sink
extracted from their layouts and refarr as its schematic, unless a line says otherwise; "model"
marks a figure of the real-number model. "CI" is `signoff run signoff/ditcap.toml` in .ci/run on a
clean clone of commit 7b82864; other runs are `signoff sim` on the named bench and corner, or the
named make target.

| finding | answered by | state |
|---|---|---|
| R1 trim from mid-scale is off scale at ss | `make trim` (tools/trim.py) from the preset OTRIM_CAL 321, refusing a code of 0 or 1,023; its tests (tests/test_trim.py: known answers, swapped, clipped and garbled inputs); the trim and trimmed rows at ss | built: the preset codes are on scale at every corner (327/526 at tt, 121/321 at ss, 539/740 at ff, `make trim`); trim and trimmed rows met at every corner (CI) |
| R2 lowest codes lost to the latency | counter pedestal K = 32 (rtl/seq.sv); comparator delay against initial overdrive (`make cmp-delay`, and the cmp configuration's delay_spread row, extracted); the model's inl and dnl rows | pedestal built; the delay spreads 0.06 ns at tt, 0.13 ns at ss and 0.04 ns at ff on the extracted comparator against 22 ns; the convert bench gives code - ramp = -22.8 counts at tt, so L is about 9 cycles with the extracted comparator; met on the model: inl 0.0098, 0.0105 and 0.0105 counts, lowest DNL -0.0037, -0.0017 and -0.0011 at tt, ss and ff (model bench, CI), and model and transistors both read 300 at 5.6 pF at every corner; the sequencer bench (tb/seq_tb.sv, model) checks that the discharge lasts code + 33 clocks |
| R3 power-down kept the reference current | benches/powerdown.spice, whose IREF source is drawn from VDDA and sleeps with the macro | met: 184.3 nA at ff, 1.32 V, 60 C (CI of 3721b19, with insel and the reference bank) |
| R4 trim unit too large for the 2-count step | unit cell 2.352 fF; benches/offset.spice prints each seed's major-carry step; the carry_step_3sigma row; the trim_step row | met: trim_step 1, 1 and 1 counts at tt, ss and ff (CI); see R14 |
| R5 trimmed-error budget once trim errors count | base, bits and elements from one unit cell (each simulated as one MIM with the area and perimeter of its units); trimmed rows at every supply and temperature; make trim prints the residual after its first solve | the codes after the first solve are within 2 counts of 100 and 300 at every corner (`make trim`); trimmed_5p2 98 to 100 and trimmed_5p6 298 to 301 over every corner, supply and temperature (CI) |
| R6 node capacitance understated | offset and noise benches refer through the measured Ctot (14.2 pF at tt with the sensor's parasitics) | met: offset sigma 10.89 counts over 30 seeds at tt (CI); noise 0.89 fF at tt, 0.98 fF at ff (CI) |
| R7 wake count | WAKE_CYCLES = 200 with a two-flop PD synchroniser; benches/wake.spice | met: READY 14.90 to 14.91 us after release at tt, ss and ff (CI); the sequencer bench sees READY 202 clocks after PD falls or reset ends, within 200 to 266 (model, Icarus) |
| R8 comparator gate current on SNS | benches/cmp_leak.spice (`make leakage`), ff 1.32 V 60 C against tt 27 C | met at balance, open at large overdrive: sense node -0.33 pA at 0.8 V and 12.8 pA at 1.05 V at ff (comparator 12.0, ESD 0.8) against the 5 pA line; 0.8 and 6.8 pA at tt (cmp_leak) |
| R9 driver and switch leakage in power-down | every branch cut on its PMOS side; level shifters on every sequencer line; the array's decoder in long-channel PMOS | met: 184.3 nA at ff with VDDD at 1.32 V (CI of 3721b19) and at 1.08 V (pd_current_vddd_low, clean-clone CI run of commit 29354a2, the same circuit) |
| R10 sink shot-noise floor | output device in strong inversion, gm/Id 7.0 at tt (sink_dc); noise bench | sink term 0.27 fF at tt, 0.20 at ss and 0.32 fF at ff (noise, CI) |
| R11 whole-circuit code not converged | the convergence table (doc/convergence.md, `make convergence`): tt and ff, 5.2 and 6.0 pF, reltol 1e-3 to 1e-5 and a 1 ns trapezoid clock; the convert bench's charge audit | met: no code moves at tt or ff, 5.2 or 6.0 pF (doc/convergence.md); the audit, with the array fixture's charge read exactly (a current-controlled source into 1 pF integrated by the run's own formula) and the fixtures run on their own over the ramp's window (benches/audit.spice), differs by -0.81, -0.33 and -2.14 counts at tt, ss and ff (CI of a4a98dd) against 0.5: met at ss, open at tt and ff (signoff/pending, doc/failures.md); the ff step from 5.6 to 6.0 pF is 201 counts against 202 from the transfer, so the first cut's 231 to 255 was numerical |
| R12 a conversion costs 16 CPU-minutes | clock from a 50 Ohm line into its bridge, flags read at the bridges, the array as one MIM a bit or element; a sine clock and reltol 1e-3, both shown converged (R11); drawn blocks simulated with parallel fingers merged (tools/merge_parallel.py); conversions at one corner and supply back to back from one wake-up (benches/chain.spice); the convert bench prints its timepoints | a conversion's cost met: the wake-up and first conversion take 2,479 accepted timepoints at tt in the convert bench (CI of a4a98dd; 79,186 in the first cut); CI's processor time open (signoff/pending, ci_cpu_budget): 409.0 CPU-minutes and 4,628 s in the clean-clone run of e63d4a1 on slower cores (440.6 in that of a4a98dd), 256.6 in that of 3721b19, against the 200-minute budget that the runs before the ratiometric reading met (146.5 in that of 7b82864; README) |
| R13 neither compared conversion shown settled | the wake bench compares the first code with the third | met: first and third code within 0 counts at tt and ss and 1 at ff (CI) |
| R14 binary major carry exceeds 2 counts on some dice | OTRIM[9:6] as 15 thermometer elements of 64 units behind a static decoder on VDDA; benches/refarr_ac.spice; the carry_step_3sigma row (offset bench, 30 seeds, tt and ss) | met: mean + 3 sigma of the carry step 1.55 counts at tt and 1.70 at ss (carry_step_3sigma, CI); 1.49 and 1.63 from the array alone (refarr_ac, 30 seeds) |
| R15 sink legs not unit devices | one unit device (1.2/10 um) for diode, base, bias legs and an M-2M GTRIM ladder; sink_dc prints all 31 steps; rows sink_gain_step_max and sink_gain_step_min; the sink's common-centroid layout | steps 0.351 to 0.380 % at tt, up to 0.397 % at ss and 0.384 % at ff on the extracted sink (CI); sigma(I)/I 1.02 % over 30 seeds at tt against the 1 % budget line; the sink drawn with its units in common centroid, DRC clean and LVS matched (signoff/sink.toml) |
| R16 noise bench blind to bias-chain noise | buf and cmp fixtures biased from the IB_BUF and IB_CMP legs of a sink; the discharge length from the transfer with the measured Cr and sink current | met: 0.89 fF at tt, 0.88 at ss, 0.98 fF at ff against 1.0 fF (CI); the 0.8 fF stretch row is missed |
| R17 schematics do not read as circuits | every leaf cell redrawn in xschem with wires; doc/sch_*.png from tools/schematic_png (`make schematic-pngs`) | done for buf, cmp, sw, ls, nol, sink and refarr |
| R18 a runner of the project's own | tools/sim and its tests removed; every bench runs through `signoff sim` | done |
| R19 ESD diodes left out of the SNS leakage | the sense pad's ESD diodes in benches/cmp_leak.spice | done; see R8 |
| R20 buffer_ac loads that never occur | light load as in DISCHARGE at 5.0 pF (0.5 pF and 3 pF behind the DRV gate), heavy as in CHARGE (15 pF behind the S_ref devices) | met: 101.7 and 73.1 deg at tt, 108.2 and 80.3 at ss, 92.5 and 65.9 at ff (CI) |
| R21 S_sink dummy half size | full-size dummies (PMOS 1u, NMOS 0.5u) in sw | built; its injection is inside the charge audit of R11; S_ref opening and S_sink closing together leave -0.008, -0.026 and -0.053 count at tt, ss and ff (benches/model_node.spice, model bench) |
| R22 power-down needs a clock edge; the clock tree is the sleep current | PD sets the flop asleep through pd_set_n and asleep forces PDA, REF, DRV, BOT, SINK, READY, BUSY and DONE with no edge; the kit's clock gate sg13g2_lgcp_1 on every register but the three PD and asleep flops (rtl/seq.sv); seq_tb cases with CLK stopped (low and high) before PD in every phase, while DONE is high, and a PD pulse that ends before CLK restarts; the fault pd_entry_clocked; rows seq_pd_current and seq_pd_current_stopped (bench seq_pd, routed gates at transistor level, ff, 1.32 V, 60 C) | built: seq_tb 3,031 checks, 0 failures, and the fault is caught (CI of 3721b19); VDDD in power-down 5.89 uA with CLK running and 3,689 nA with CLK stopped on the 97-flop sequencer (CI of 3721b19), against 1 uA and 100 nA: both unmet after three recorded attempts, since one kit flop leaks 11.6 nA there and the 24 result flops alone about 280 nA (signoff/pending, doc/failures.md, seq) |
| R23 noise row reads the sink at the floor of its spectrum | noise bench as a command bench (tools/noise_bench.py) at the frozen trim: the sink's spectrum from 1 Hz weighted by the discharge window; buffer with 21 pF Miller capacitance and a 13 uA tail, comparator with a 5 uA tail; project row noise_margin (0.9 fF) | met: see the noise and noise_margin rows (CI); the reset switch's own noise is taken out of the buffer's sampled term, since kT/C at S_ref opening counts it (doc/failures.md, buf); the 0.8 fF stretch row is still missed |
| R24 INL and DNL rows cannot fail; model gain high at ff | project rows linearity_transistors (fractional ramps at 5.05, 6.0 and 6.95 pF against the line through the ends, tools/linearity.py) and model_agreement_6p9; the model's missing charge as a quadratic in the shared charge from three node ramps (benches/model_node.spice); the faults sink_cascode_wired_out_inl and _dnl on rows inl_short and dnl_short | rows met (CI of 3721b19); both faults are listed misses: the cascode wired out raises the sink's output conductance 40 times but moves the model's INL at ff only from 0.28 to 0.60 count and leaves its DNL at -0.062 (CI of 3721b19; signoff/pending, doc/failures.md, model) |
| R25 START unsynchronised | two-flop synchroniser on START (rtl/seq.sv); seq_tb's START cases; datasheet section 3 gives START's minimum high and low times | built: BUSY rises at the third CLK edge after START (seq_tb, Icarus) |
| R26 no accuracy stated for IREF | datasheet section 4, "Bias, reference and clock" | done: IREF within 2 % at the trim point, and its drift within 0.3 % (one count at 5.6 pF) or 0.1 % (one count at 7.0 pF) |
| R27 sink step-down and output mirror not in common centroid | layout/sink.tcl: the 9:1 step-down between the two series levels of its partner, every row of the 7:1 mirror centred on one axis | done: signoff/sink.toml DRC clean and LVS match (CI) |
| R28 offset_sigma has no margin | comparator load and tail changed for headroom and noise (R31, R23); three recorded attempts on the comparator's pair and the sink's mirror (doc/failures.md, cmp and sink); project row offset_margin (sigma at most 9.4 over 30 seeds) | met on this draw (CI); the comparator's own offset did not change (0.855 to 0.859 mV, schematic), so part of the drop from 10.89 is the new extraction redrawing the samples (doc/failures.md, cmp) |
| R29 trim averaging not stated | datasheet section 4 | done: 16 conversions a point in production |
| R30 model sums the GTRIM legs independently | benches/model_sink.spice measures the sink at all 32 GTRIM codes, and the model takes the current at its code | built; gain_trim_step_min met, and the fault sink_leg_miswired_model is still caught (CI) |
| R31 mismatched dice leave the window at ff, 1.08 V, 60 C | comparator load resistors 39 to 32 um, so the input pair keeps about 127 mV of drain-source voltage there (it was in triode at 72 mV); project row cmp_offset_drift (benches/cmp_drift.spice, 30 seeds at ff, the offset's change from 1.2 V, 27 C to 1.08 V, 60 C, mean +- 3 sigma within 0.45 mV); `make trim-dice` (tools/trim_dice.py, doc/dice.md) | built: cmp_offset_drift met (CI); trim-dice on eight dice a corner before the fix read 94 to 105 and 295 to 306 at worst (ff, 1.08 V, 60 C), with no die outside the windows; after the fix the same 24 dice read 98 to 101 and 298 to 303 at every extreme, 98 to 100 and 299 to 302 at ff, 1.08 V, 60 C (`make trim-dice` on commit 3f13d14, doc/dice.md) |
| R32 trim taken at the corner's supply and temperature | tools/trim.py passes vdd 1.2, vddd 1.2 and temp 27 to every calibration run (TRIM_POINT, tested in tests/test_trim.py); the calibration decks' header lines read "run at ss, 1.2 V, 27 C" and "run at ff, 1.2 V, 27 C" | done: trim/codes.csv rebuilt there by `make trim` and compared by sign-off's [[rebuilt]] entry (CI) |
| S1 a whole-count reading scaled by RREF / A_R skips codes | both counts of a ratiometric reading in half-counts, from CMP synchronised on both clock edges (rtl/seq.sv); the divider rounds half up; seq_tb's stand-alone sequencer checks every RATIO code 0 to 1,023 reached and exact and digital gains of 0.9 and 1.1 with no skipped code; the model rows ratio_dnl and ratio_inl (sweep at A_R = RREF - 1 and at IREF 0.9 and 1.1 times, model bench at tt); fault divider_truncates | built: see the ratio rows in the README (CI); seq_tb 3,031 checks, 0 failures (`make seq-tb`); ratio_inl 0.51 and ratio_dnl -0.50 count, the worst of the three sweeps (model bench at tt, commit cb1fdbf) |
| S2 the reference count carries the comparator's offset on a node that holds the sensor | both pads off SNS in the reference conversion (insel, HOLD), so the node there does not depend on Cs; CREF 1.0 pF; the model row ratio_cmp_offset (comparator offset at +-3 sigma, RATIO against the absolute code at 5.2 and 7.0 pF); input_isolation (input 2's code as input 1's sensor steps 5.0 to 7.0 pF, transistors, ff) and insel's isolation row | built: input_isolation 0 counts at ff (`signoff sim ... isolation --corner ff`, extracted, insel and refarr schematic); ratio_cmp_offset in the README (CI); 0 count at +-3 x 0.93 mV, the offset bench's comparator sigma (model bench at tt, commit cb1fdbf) |
| S3 the sensor count stops at 1,023 | both conversions count to 4,095 half-counts and OVF comes from the clamped quotient only (rtl/seq.sv); seq_tb's case with the comparator tripping past 1,023 in the sensor conversion; the model rows ratio_top and ratio_top_ovf (7.0 pF with IREF 0.9 times) | built: seq_tb (above); ratio_top in the README (CI); RATIO 1,000 with OVF clear where input 2's absolute code overflows (model bench at tt, commit cb1fdbf) |
| S4 asynchronous entry leaves DONE high and races the clock gate | the unclocked path drives only the outputs (DONE among them); the state machine's abort and the gate's enable take asleep through two flops without a set; seq_tb checks DONE low and CODE unchanged at PD in every phase, with CLK running and stopped, and counts the gated clock's edges at entry | built: seq_tb 666 checks, 0 failures (CI) |
| S5 the ratiometric rows' cost | only RATIO at 5.6 pF (three corners, in the model bench's transistor chain beside the agreement conversions), the IREF case (tt), input 2's absolute code at 5.6 pF, the isolation case (ff) and the noise estimate run on transistors; VREF, fclk, DNL and INL, the 7.0 pF case and the offset case run on the model; make trim's readings share its second pass's chain; CPU taken out first: KLU in the harness, a short first conversion in the convert bench in place of a second one at 6.0 pF, the model bench without its noise run, the model sweep at 2 fF steps, the flow bench on make's routed design | CI's `ci: cpu time` lines, in the README; the model bench at tt took 557 CPU-seconds before (commit 5307665) and 1,024 after (commit cb1fdbf): its ratiometric model readings 201 s (three sweeps of about 5,000 readings, 57 to 73 s each), its transistor chain 456 s |
| (insel) a closed sense gate's gate current on SNS | sense gates 1/0.13 um PMOS and 0.5/0.13 um NMOS, a quarter of the first size; rows insel_on_leakage and insel_off_leakage (benches/insel.spice, ff) | unmet and pending: 40.9 pA with an input selected and 3.2 pA with both pads off at ff, 60 C (insel bench, schematic) |
