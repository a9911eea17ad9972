# Ditcap

Ditcap is a 10-bit capacitance-to-digital converter hard macro in IHP SG13G2 (sg13_lv devices,
1.2 V) for the pressure channel of an implantable chip. It reads a two-plate absolute-pressure
sensor of 5.0 to 7.0 pF at 2 fF a count, so the code is (Cs - 5.0 pF) / 2 fF, and it sleeps
between readings. A second sensor input can be read as an absolute code or ratiometrically
against an on-chip reference capacitor, which cancels the drift of the bias current, the
reference and the clock. Its datasheet is doc/datasheet.md.

The sense node SNS is reset to VREFB (0.8 V, a unity-gain copy of the bench's reference), the
sensor and a MIM reference array share charge so that SNS rises by 0.8 V (Cs - Cr) / Ctot, and a
21.7 nA sink brings SNS back to VREFB while a counter runs at 13.56 MHz. Every other capacitance
on SNS starts and ends at VREFB, so it carries no net charge: the code depends on Cs - Cr, the
reference, the clock and the sink current alone. The counter starts at -32 (the pedestal), so the
latency of the comparator and the synchroniser never costs a code.

```
 VREF --[buf]-- VREFB ---------+--------------+--------------- cmp INN
                  |  S_ref (sw) |  S_dump (sw)  |
                                |               |               cmp INP = SNS
 CX_DRV  --[ Cs ]-- CX_SNS  --[S_in1]--+ SNS +==[ refarr: Cr, OTRIM | CREF on BOTR ]
 CX2_DRV --[ Cs2]-- CX2_SNS --[S_in2]--+     |                     |
   |  a pad off SNS, and its drive plate,    +-- S_sink (sw) --[ sink, GTRIM ]
   |  held at VREFB (insel)                      IREF 1 uA --> sink --> bias of buf and cmp
   +-- drive bus from sw (VREFB or VSSA) --> drive mux (insel) --> the selected drive plate
                                                                   CMP --> seq
 seq (SystemVerilog, VDDD): PD REF DRV BOT SINK --> level shifters in sw --> VDDA domain
                            SEL HOLD BOTR       --> level shifters in insel
 MODE[1:0] with START: MODE[0] the input, MODE[1] a ratiometric reading (sensor conversion,
 reference conversion on CREF with both pads off SNS, then RATIO = A_S RREF / (2 A_R) - 24)
```

## Results

Every figure is from `signoff run signoff/ditcap.toml` in a CI run on a clean clone (.ci/run, commit
1e60dcd, the circuit before the input select cell insel, the reference bank and the ratiometric
divider), except in rows marked "CI of 3721b19" or "CI of a4a98dd", which are from the clean-clone
CI runs of those commits, both of the circuit as it is now. In every whole-circuit run buf, cmp, sw
and sink are extracted from their layouts (signoff's extraction, parallel fingers merged) and refarr
is its schematic with estimated wire loads; signoff labels such rows "schematic" because refarr and
the kit cells have no layout. The block rows (offset, noise, buffer_ac, powerdown, sink_dc) run on
the same netlists. The trimmed rows give the range over 1.08 and 1.32 V and 0 and 60 C at each
process corner. The inl, dnl and model_agreement rows judge the real-number model (model/), whose
parameters the model bench takes from block runs at each corner; the logic rows are Icarus runs; the
flow rows come from the stock OpenROAD flow on the sequencer (flow/run).

| row | tt 1.2 V 27 C | ss 1.08 V 0 C | ff 1.32 V 60 C | unit | limit |
|---|---|---|---|---|---|
| function_typical | 501 |  |  | count | 450 to 550 at tt |
| function_corners | 501 | 504 | 501 | count | 460 to 540 |
| trimmed_5p2 | 101 | 100 | 100 | count | 92 to 108 |
| trimmed_5p6 | 300 to 301 | 299 to 302 | 299 to 300 | count | 292 to 308 |
| offset_sigma (30 seeds) | 8.37 |  |  | count | <= 12 |
| trim_step | 1 | 1 | 1 | count | <= 2 |
| trim_spare_low | 100 | 100 | 100 | count | >= 60 |
| trim_spare_high | 606 | 437 | 777 | count | >= 60 |
| noise | 0.824 | 0.815 | 0.896 | fF rms | <= 1.0 (stretch 0.8) |
| noise_stretch | 0.824 | 0.815 | 0.896 | fF rms | <= 0.8, stretch: missed at every corner |
| wake_ready | 14.98 | 14.97 | 14.98 | us | <= 20 |
| wake_first_code | 0 | 0 | 0 | count | <= 2 |
| pd_current (CI of 3721b19) |  |  | 184.3 | nA | <= 200 at ff |
| active_current | 37.87 |  |  | uA | <= 50 at tt |
| buffer_pm_light | 112.7 | 120.6 | 100.9 | deg | >= 45 |
| buffer_pm_heavy | 82.6 | 90.3 | 73.7 | deg | >= 45 |
| inl (model; CI of a4a98dd) | 0.095 | 0.050 | 0.280 | count | <= 1.0 (stretch 0.5) |
| dnl (model; CI of a4a98dd) | -0.0007 | -0.054 | -0.057 | count | >= -0.9 |
| model_agreement (model against transistors, 5.6 pF) | 1 | 0 | 1 | count | <= 3 |
| logic_reset | 0 |  |  | count | 0 |
| logic_bench_failures | 0 |  |  | count | 0 |
| logic_bench_checks | 666 |  |  | count | >= 1 |
| flow_setup_slow | 50.25 |  |  | ns | >= 0 |
| flow_hold_slow | 0.252 |  |  | ns | >= 0 |
| flow_setup_fast | 51.03 |  |  | ns | >= 0 |
| flow_hold_fast | 0.088 |  |  | ns | >= 0 |
| flow_violations | 0 |  |  | count | 0 |
| pd_current_vddd_low (the clean-clone CI run of commit 29354a2, the same circuit as 3721b19) |  |  | 184.3 | nA | <= 200 at ff (project row) |
| carry_step_3sigma: mean - 3 sigma to mean + 3 sigma over 30 seeds | 0.88 to 1.48 | 0.96 to 1.61 |  | count | <= 2 (project row) |
| sink_gain_step_max | 0.3799 | 0.3973 | 0.3843 | % | <= 0.4 (project row) |
| sink_gain_step_min | 0.3508 | 0.3515 | 0.3464 | % | >= 0 (project row) |
| array_step_min | 2.351 | 2.567 | 2.137 | fF | >= 0 (project row) |
| gain_trim_step_min (model) | 3 | 3 | 3 | count | >= 0 (project row) |
| noise_margin | 0.824 | 0.815 | 0.896 | fF rms | <= 0.9 (project row) |
| offset_margin (30 seeds) | 8.37 |  |  | count | <= 9.4 (project row) |
| cmp_offset_drift: mean - 3 sigma to mean + 3 sigma over 30 seeds |  |  | -0.327 to 0.301 | mV | within 0.45 (project row) |
| linearity_transistors (CI of a4a98dd) | 0.058 | 0.018 | 0.202 | count | <= 0.5 (project row) |
| model_agreement_6p9 (model against transistors; CI of a4a98dd) | 0 | 0 | 0 | count | <= 3 (project row) |
| inl_short, dnl_short (model, the short model bench; CI of a4a98dd) | 0.095, -0.0007 | 0.050, -0.054 | 0.280, -0.057 | count | <= 1.0, >= -0.9 (project rows) |
| seq_pd_current (routed gates, CLK running; CI of 3721b19) |  |  | 5.89 | uA | <= 1 (project row): unmet, pending |
| seq_pd_current_stopped (routed gates, CLK stopped; CI of 3721b19) |  |  | 3,689 | nA | <= 100 (project row): unmet, pending |

Rows of the second input and the ratiometric reading, from the clean-clone CI run of commit
3721b19 (buf, cmp, sw and sink extracted; insel and refarr schematic; "model" marks the
real-number model). In that run the rows above read within the same limits: function_corners 500
to 503, trimmed_5p2 99 to 101, trimmed_5p6 299 to 302, wake_first_code 0 to 1, logic_bench_checks
3,031, flow setup 13.60 / 14.27 ns and hold 0.253 / 0.088 ns; its pd_current, inl, dnl and
seq_pd rows are in the table above.

| row | tt | ss | ff | unit | limit |
|---|---|---|---|---|---|
| ratio_5p6 (input 2, transistors) | 300 | 300 | 300 | count | 292 to 308 |
| ratio_model_agreement (model against transistors) | 0 | 0 | 1 | count | <= 3 |
| input_match (input 2's code at 5.6 pF against input 1's) | 0 | 0 | 0 | count | <= 2 |
| ratio_iref (RATIO at 6.0 pF, IREF 0.9 and 1.1 times; absolute ramp +57.2 and -46.9 counts) | 0 | | | count | <= 2 |
| input_isolation | | | 0 | count | <= 1 |
| ratio_noise (estimate) | 0.980 | 0.951 | 1.081 | fF rms | <= 1.2 |
| ratio_inl, ratio_dnl (model) | 0.494, -0.500 | | | count | <= 1, >= -0.9 |
| ratio_top (7.0 pF, IREF 0.9 times; OVF clear) (model) | 0 | | | count | <= 2 |
| ratio_vref, ratio_fclk, ratio_cmp_offset (model) | 0, 0, 0 | | | count | <= 2, <= 2, <= 1 |
| insel_ron_in, insel_ron_mux | | 6.06, 1.28 | | kOhm | <= 8, <= 1.5 |
| insel_settle | | 384 | | ns | <= 590 |
| insel_on_leakage, insel_off_leakage | | | 40.9, 3.23 | pA | <= 5, <= 2.5: unmet, pending |

Faults caught in that run besides those below: divider_truncates (logic_bench_failures 8) and
insel_sel_shifter_grounded (input_isolation 1,005 counts at ff).

The flow rows sit at tt by the lock; the flow times the kit's slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) Liberty corners with a 5 % derate, routed with no DRC marker, antenna violation
or unrouted net.

noise is the estimate of the noise bench (tools/noise_bench.py) at the frozen trim: .noise of
buf, cmp and sink, the sink's spectrum from 1 Hz weighted by the discharge window, plus kT/C at
S_ref opening. At ff its terms are 0.567 fF for the buffer while sampling, 0.370 while comparing,
0.359 for the comparator, 0.342 for the sink and 0.313 for kT/C. offset_sigma fell from 10.89
counts as the comparator and buffer were redrawn; the comparator's own offset sigma did not
change (0.855 and 0.859 mV, schematic), so part of the fall is the new extraction drawing new
samples (doc/failures.md, cmp). linearity_transistors takes the fractional ramps of conversions
at 5.05, 6.95 and 6.0 pF, the 6.0 pF one after the other two, since the first conversion after
wake-up runs about 0.4 count long at ff (wake_first_code judges that).

The conversions of the trimmed, trim, wake and convert benches run back to back from one
wake-up at each corner and supply (benches/chain.spice): the chip's controller starts each one as
the previous ends, and the sensor's membrane and the trim pins step between them, as a pressure
step and a trim-register write would. wake_first_code compares the first code after wake-up
with the third.

Planted faults (signoff/ditcap.toml [[fault]], each a patch applied to a copy), caught in the CI
run above: code_not_reset (logic_reset 10), pd_entry_clocked (the sleep flop without its
asynchronous set: logic_bench_failures 86 in the stopped-clock cases), start_while_busy (START
restarts a conversion while BUSY: logic_bench_failures 6), buf_zero_resistor_short (buffer_pm_heavy
5.9 deg at ff), refarr_element_as_bit5 (array_step_min -79.6 fF at ss), sink_leg_miswired
(sink_gain_step_min -101.5 % at ff, and through the model's sink run gain_trim_step_min -143
counts at tt); cmp_layout_swapped_finger is caught by LVS in signoff/cmp.toml. Two are listed
misses in signoff/pending: sink_cascode_wired_out_inl and _dnl, the sink's output cascode wired
out, which raises its output conductance 40 times but moves the model's INL at ff only from 0.28
to 0.60 count and leaves its DNL at -0.062 (CI of 3721b19).

Block figures behind the rows:

| figure | tt | ss | ff | run |
|---|---|---|---|---|
| comparator delay spread over initial overdrive 4 to 250 mV (line 22 ns) | at most 0.15 ns at every corner | | | cmp configuration, extracted, with the 32 um loads and 5 uA tail |
| sense-node current at 0.8 V and 1.05 V, comparator and ESD (line 5 pA) | not rerun | | -1.6 and 12.8 pA | `make leakage` at ff, comparator extracted (tt not rerun after the comparator change) |
| sink GTRIM steps (line 0.4 %) | 0.351 to 0.380 % | 0.351 to 0.397 % | 0.346 to 0.384 % | sink configuration, extracted |
| switch on-resistance, worst (line 8 kOhm) | 4.66 kOhm | 5.96 kOhm | 3.35 kOhm | sw configuration, extracted |
| array major-carry step, mean + 3 sigma over 30 seeds | 1.49 counts | 1.63 counts | | benches/refarr_ac.spice, schematic |

![One conversion at 6.0 pF, tt](doc/convert_tt.png)

The plot is made by `make doc/convert_tt.png` from the convert bench's first conversion, at the
frozen trim (tools/plot_convert.py); the committed PNG is from the CI run above.

### Cost of a conversion

| run | accepted timepoints | CPU time |
|---|---|---|
| first cut: convert at 6.0 pF, tt | 79,186 | about 16 min |
| array one MIM a bit, clock line into its bridge, flags at the bridges (reltol 1e-4, 1 ns trapezoid clock) | 22,528 at 6.0 pF | 220 s |
| the same at 5.2 pF | 12,328 | 212 s |
| sine clock, reltol 1e-3 (the benches' setting), 5.2 pF | 2,441 | 90 s |
| convert at 6.0 pF in CI, tt | 4,027 | |
| convert bench at tt (two conversions at 6.0 pF and the audit's sink and array fixtures), drawn blocks as Magic extracts them, buf schematic | 4,146 in the first conversion | 657 s |
| the same with parallel fingers merged and shorted dummies dropped (tools/merge_parallel.py) | 3,993 | 538 s |
| trimmed at tt, 1.08 V, 0 C: 5.2 and 5.6 pF back to back from one wake-up, buf, cmp, sw and sink extracted and merged | 2,483 in the wake-up and first conversion | 199 s |
| the same run, alone on the machine (`signoff sim`, commit fd3b258): 4,710 accepted timepoints in all, 25,466 Newton iterations, 70 of its 84 s in device loads | 4,710 | 92 s |

The CPU times are single runs on this 8-core machine while at most a few other simulations ran;
the timepoint counts are exact. Merging the fingers gives the same sink steps to five digits and
the same codes. Six copies of the last run side by side took 105 to 111 CPU-seconds each against
92 s alone, so running many at once costs about 15 % more processor time.

CI's processor time is in its log (`ci: cpu time`, after each step):

| CI run on a clean clone | wall | CPU | make trim | ditcap | other configurations |
|---|---|---|---|---|---|
| commit d9f8fc8 | 2,157 s | 188.2 min | | | |
| commit c061385, the same benches | 2,336 s | 210.0 min | | | |
| commit a49ab65, the same benches, CPU printed after each step | 1,512 s | 122.2 min | 13.2 min | 98.3 min | 9.9 min |
| commit 7b82864, with the model, seq_tb and flow benches and two more faults | 1,801 s | 146.5 min | 17.6 min | 118.7 min | 9.0 min |
| commit 82d11e4, the same benches, the same figures | 1,616 s | 125.5 min | 11.6 min | 105.8 min | 7.3 min |
| commit 83aca40, with the linearity, model 6.9 pF, noise-margin, offset-margin, drift and sequencer power-down rows and three more faults; a 4-core trim-dice run beside it for its first 37 minutes; the trim bench failed (doc/failures.md, whole circuit) | 2,394 s | 179.3 min | 13.1 min | 153.7 min | 10.1 min |
| commit 1e60dcd, the trim bench mended; one niced model run (the linearity plot) beside it for about 20 minutes | 2,466 s | 196.4 min | 13.3 min | 170.7 min | 9.8 min |
| commit c718729, with the second input and the ratiometric rows; failed (convert at ff over its 40 minutes, the model benches at ss, wake's probe, the isolation fault: doc/failures.md), alone on the machine | 4,853 s | 268.5 min | 38.0 min | 209.6 min | 9.9 min |
| commit 3721b19, the fixes of that run and one ratiometric reading a corner in make trim; exit 0, ditcap OPEN (only pending rows fail); over the 200-minute budget | 3,948 s | 256.6 min | 21.7 min | 217.1 min | 8.6 min |
| commit 29354a2, the same circuit and benches, on a machine whose cores are slower (the flow 609 CPU-s against about 330); failed: the model bench at tt and ss past its 20 minutes and convert at ff past its 40 (doc/failures.md) | 6,408 s | 431.3 min | 35.4 min | 361.6 min | 16.5 min |
| commit a4a98dd, the same circuit on the slower machine: the audit's fixtures and the insel transients in decks of their own, longer time-outs for the model benches, make trim beside the tests and the blocks' sign-off; exit 0, ditcap OPEN (only pending rows fail); over the 200-minute budget | 5,100 s | 440.6 min | 38.9 min | 364.1 min | 20.6 min |
| commit e63d4a1, the same benches and figures | 4,628 s | 409.0 min | 33.5 min | 343.6 min | 17.4 min |

The first two runs printed only their totals, so where their extra 60 to 90 minutes went is not
known; the runs since print each step. The run of commit 1e60dcd was within the 200-minute
budget by 3.6 minutes; the runs with the ratiometric reading are over it (signoff/pending,
ci_cpu_budget). Where the time went in the ditcap step of the run of 1e60dcd, summed from the
ngspice runs' own rusage lines in its folders over three corners (the scripts around them
are not counted): convert 29 CPU-minutes (five conversions at tt and four at ss and ff, with the
audit's fixtures), trimmed 20, model 19, trim 13, wake 9, and the short model bench 9 for the row
and about 9 again for each of the three faults aimed at it, two of them listed misses. In the
run of a4a98dd, summed the same way: trimmed 52, model 49, convert 33, trim 28, wake 18, the short
model bench 14 and about 13 again for each of the three faults aimed at it, ratio_iref 13, seq_pd
7 and insel 3; the rest of its 364 CPU-minutes went to runs that print no analysis time (operating
points, the model's Icarus runs, the sequencer bench) and to the scripts. In that run `make trim`
ran beside the tests and the blocks' sign-off; CI's processor time counts a step once it has
waited for it, so its 38.9 minutes are printed after the blocks'.

### Convergence

The codes do not move across reltol 1e-3, 1e-4 and 1e-5 or with a 1 ns trapezoid clock in place
of the sine (doc/convergence.md, `make convergence`). The convert bench's charge audit compares
the ramp from the SINK edge to the trip with f Vref (Cs - Cr) / I from block fixtures that run
on their own over the ramp's window (benches/audit.spice), the array's charge read exactly by a
current-controlled source into 1 pF that the run integrates with its own formula: it differs by
-0.81, -0.33 and -2.14 counts at tt, ss and ff (CI of 3721b19, the fixtures then in the
conversion's own run) against its 0.5-count line, met at ss only, so it stays open in
signoff/pending.

### Layout

| block | area | wiring | state |
|---|---|---|---|
| cmp | 7,000 um2 | not re-read | drawn, loads 32 um for the input pair's headroom; DRC clean, LVS match (signoff/cmp.toml) |
| sw | 7,351 um2 | 668 fF | drawn; DRC clean, LVS match (signoff/sw.toml) |
| sink | 49,394 um2 | not re-read | drawn, unit devices, the 9:1 step-down and the 7:1 output mirror in common centroid; DRC clean, LVS match (signoff/sink.toml) |
| buf | 32,374 um2 | not re-read | drawn, input and load pairs interdigitated with dummies, 21 pF Miller capacitance in three MIM squares; DRC clean, LVS match (signoff/buf.toml) |
| refarr | | | not drawn; 2,615 unit cells of 1.44 um2 MIM are about 3,800 um2 of capacitor before spacing |

The macro's area is estimated at about 0.21 mm2: 96,100 um2 of drawn blocks (buf's is mostly
the three MIM squares of its 21 pF Miller capacitor and its 2.5 pF filter capacitor), about
10,500 um2 for refarr (2,615 unit cells at a 1.8 um pitch with their drivers and decoder), the
sequencer's 64,820 um2 die from the flow (17,516 um2 of cells at 37 % core utilisation, `make
flow` on the sources of commit 3721b19), and 20 % for the wiring between blocks; insel, not
drawn, is not counted. Only the drawn blocks' areas are measured (signoff's CELL.area_um2, CI).
Layout PNGs: doc/layout_buf.png, doc/layout_cmp.png, doc/layout_sw.png, doc/layout_sink.png;
schematics: doc/sch_*.png (`make schematic-pngs`, which needs Debian's xvfb).

What is not met stands in signoff/pending with its reason: the sense node's leakage at 1.05 V at
ff; the charge audit at tt and ff; the sequencer's VDDD current in power-down (rows seq_pd_current
and seq_pd_current_stopped above: leakage of the kit's low-voltage cells, 97 flops and about
1,360 logic cells, and about 2.2 uA more with CLK running); its charge per clock while
converting, 1.66 pC (22.5 uA at 13.56 MHz), measured only on the 46-flop sequencer before the
divider (`make seq-current`); the buffer's drive-plate settling at the ss, 1.08 V, 60 C
crossing; and the two cascode faults that the model's INL and DNL rows do not catch.

## Interface

The macro (netlist/ditcap.spice) and its sequencer (rtl/seq.sv):

| pin | direction | description |
|---|---|---|
| VDDA, VSSA | supply | analog supply, 1.08 to 1.32 V |
| VDDD, VSSD | supply | the sequencer's supply; the level shifters in sw take its lines to VDDA |
| VREF | in | 0.8 V reference from the chip, buffered to VREFB inside |
| IREF | in | 1 uA bias from the chip's bias generator, drawn from VDDA; it sleeps with the macro |
| CX_DRV, CX_SNS | analog | the sensor's drive and sense pads |
| PD, REF, DRV, BOT, SINK | in (VDDD) | power-down and phase lines from the sequencer |
| OTRIM9 to OTRIM0 | in (VDDA) | offset trim, static, from a trim store on VDDA; OTRIM9 to OTRIM6 select 0 to 15 thermometer elements of 64 unit cells, OTRIM5 to OTRIM0 binary bits |
| GTRIM4 to GTRIM0 | in (VDDA) | gain trim, static, from a trim store on VDDA |
| CMP | out (VDDA) | high while SNS is above VREFB; drives one standard-cell input |

| sequencer signal | description |
|---|---|
| CLK, RST_N | 13.56 MHz clock; asynchronous reset, active low |
| PD | power-down request; the analog lines, READY, BUSY and DONE take their power-down states at once with no clock edge, CLK may then stop, and READY rises WAKE_CYCLES (200) clocks after the synchronised release |
| START | rising-edge request through a two-flop synchroniser, taken only while READY is high and BUSY low; at least 2 clocks high and 2 low |
| READY, BUSY, DONE | awake; converting; CODE and OVF valid (DONE rises one clock after CODE and stays until the next START or PD) |
| CODE[9:0], OVF | the result, clamped at 0 and at 1,023 with OVF |

A conversion is RESET (8 clocks), CHARGE (32), a one-clock gap, DISTRIBUTION (32) and
DISCHARGE, where the counter starts at -32 and stops at the synchronised comparator trip. PD
during a conversion aborts it and keeps the last CODE. In power-down only the PD synchroniser and
the kit's clock gate (sg13g2_lgcp_1) see CLK; every other register runs on the gated clock.

## Production trim

The offset trim OTRIM and the gain trim GTRIM are set once in production from two conversions at
5.2 and 5.6 pF, at 1.2 V and 27 C. The first pair is taken at the preset OTRIM 321 (Cr about 4.5
pF at typical), so both codes are on scale at every cap corner. The slope gives the gain step,
and the code at 5.2 pF with the array's unit count gives the offset; only ratios that the process
does not move enter (unit cells, one GTRIM step of 0.36 % of the sink current). A second pair at
the solved codes is solved again, and the result is frozen. A code of 0 or 1,023 is refused.
`make trim` does this at each process corner with transistor conversions and writes
build/trim/codes.csv; trim/codes.csv is that table, committed, and sign-off checks that the two
agree.

| process | preset codes (5.2 / 5.6 pF) | first solve | its codes | frozen OTRIM / GTRIM |
|---|---|---|---|---|
| tt | 327 / 526 | 516 / 15 | 99 / 299 | 515 / 15 |
| ss | 122 / 320 | 339 / 13 | 100 / 300 | 339 / 13 |
| ff | 538 / 739 | 729 / 17 | 99 / 300 | 728 / 18 |

(`make trim` at 1.2 V, VDDD 1.2 V and 27 C at each process corner, on commit 83aca40; buf, cmp,
sw and sink extracted, refarr schematic.)

## Commands

The main job, whole-circuit conversions at 6.0 pF at typical with mid-scale and frozen trims
(transistors, with the sequencer in ngspice through d_cosim and Verilator; a few minutes):

    make convert

The project's tests, which CI runs:

    make test

## Sign-off

The project needs `signoff`, the machine's tested sign-off command, beside ngspice, xschem,
Magic, KLayout, Verilator, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts ($FLOW_HOME),
Yosys and the IHP SG13G2 kit under PDK_ROOT. `signoff run signoff/ditcap.toml`
runs every bench at the corners of the locked limits (signoff/ditcap.limits.toml, an unchanged
copy of the specification's lock) and prints a verdict as its last line. Only SIGNOFF PASS is
signed off; SIGNOFF OPEN means every failure is on the pending list. `.ci/run` builds everything
from source and runs `make test`, and then `signoff run` on each configuration in signoff/: the
drawn blocks' buf.toml, cmp.toml, sw.toml and sink.toml, each of kind analog with DRC, LVS and one
row on the block extracted, and then ditcap.toml (every row of the specification), which compares
the trim table with the committed one; `make trim` runs beside the tests and the blocks.

## Layout of the repository

| folder | contents |
|---|---|
| cells/NAME | leaf cells as xschem schematics and symbols: buf, cmp, sink, sw (with its level shifter ls and break-before-make nol), refarr |
| netlist | ditcap.spice, the converter above the leaf cells |
| rtl, tb | the sequencer in SystemVerilog, its d_cosim wrapper, its reset test, its self-checking bench seq_tb and the model bench's driver |
| model | the real-number SystemVerilog model of the macro |
| flow | the sequencer's stock OpenROAD flow: configuration, constraints, hooks and flow/run |
| benches | ngspice decks, the sensor model and the whole-circuit harness |
| layout | Magic Tcl scripts of the drawn blocks (buf, cmp, sw, sink) and the KLayout scripts that write their kit PCells |
| trim | the production trim table and its calibration configuration |
| tools | the netlister, the trim tool and its frozen-code command bench, the model bench, the gate-netlist converter, plot and PNG scripts |
| signoff | the sign-off configurations, the locked limits and the pending list |
| doc | failures, the review tables, the convergence table, schematic and layout PNGs, plots |

The schematics are xschem sources, drawn as circuits; their first cuts were typed through short
placement scripts that are not kept.
