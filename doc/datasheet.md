# Ditcap datasheet

10-bit capacitance-to-digital converter hard macro, IHP SG13G2, sg13_lv devices, 1.2 V.

Every figure below names where it comes from: **extracted** (whole circuit or block with buf,
cmp, sw and sink extracted from their layouts, parallel fingers merged, and refarr, and insel
where the circuit has it, as schematics with estimated wire loads), **schematic**, **model** (the
real-number SystemVerilog model with parameters from block runs at the corner), or **flow** (the
stock OpenROAD flow on the sequencer). Unless a line says otherwise, figures are from the
clean-clone CI run of `signoff run signoff/ditcap.toml` on commit 1e60dcd (.ci/run), which is
the circuit before the input select cell insel, the reference bank and the ratiometric divider
(section 10); "CI" below means that run. "CI of 3721b19" and "CI of a4a98dd" mark figures from
the clean-clone CI runs of commits 3721b19 and a4a98dd, both of the circuit as it is now (a4a98dd
runs the charge audit's fixtures and the insel transients in decks of their own).

## 1. What it is

Ditcap reads a two-plate absolute-pressure sensor of 5.0 to 7.0 pF for the pressure channel of
an implantable chip and gives

    code = (Cs - 5.0 pF) / 2 fF,  0 to 1,023, clamped at 0, and at 1,023 with OVF

one count per clock of 13.56 MHz. It sleeps between readings (power-down), wakes in a fixed
number of clocks, and is trimmed once in production at two capacitances.

Principle: the sense node SNS is reset to VREFB (a unity-gain copy of the 0.8 V reference), the
sensor and a MIM reference array Cr share charge, so that SNS rises by Vref (Cs - Cr) / Ctot, and
a 21.7 nA current sink brings SNS back to VREFB while a counter runs. The count is
N = f Vref (Cs - Cr) / I, i.e. (Cs - Cr) / 2 fF. Every other capacitance on SNS (pads, ESD,
comparator, junctions) starts and ends at VREFB and carries no net charge, so the code depends
on Cs - Cr, Vref, f and I alone. The counter starts at -32 (the pedestal), so the comparator and
synchroniser latency never costs a code.

Blocks: buf (two-stage Miller buffer VREF to VREFB), cmp (two-stage comparator SNS against
VREFB), sw (transmission-gate switches with break-before-make and level shifters), refarr (MIM
array: base plus OTRIM[9:0], from one 2.352 fF unit cell), sink (wide-swing cascode sink with
GTRIM[4:0] legs), seq (SystemVerilog sequencer on VDDD). The block diagram is in the README.

## 2. Pins

| pin | direction | description |
|---|---|---|
| VDDA, VSSA | supply | analog supply, 1.08 to 1.32 V |
| VDDD, VSSD | supply | the sequencer's supply, within 0.24 V of VDDA |
| VREF | in | 0.8 V reference from the chip (the benches drive it through 1 kOhm) |
| IREF | in | 1 uA bias from the chip's bias generator, drawn from VDDA; it sleeps with the macro |
| CX_DRV, CX_SNS | analog | input 1: the sensor's drive and sense pads |
| CX2_DRV, CX2_SNS | analog | input 2: a second sensor of the same kind and range (section 10) |
| OTRIM[9:0] | in (VDDA) | offset trim, static from the trim store: OTRIM[9:6] select 0 to 15 thermometer elements of 64 unit cells, OTRIM[5:0] binary |
| GTRIM[4:0] | in (VDDA) | gain trim, static from the trim store; one step is 0.36 % of the sink current |
| CLK | in (VDDD) | 13.56 MHz |
| RST_N | in (VDDD) | asynchronous reset, active low |
| PD | in (VDDD) | power-down request |
| START | in (VDDD) | conversion request, rising edge |
| MODE[1:0] | in (VDDD) | taken with START: MODE[0] selects the input (0: input 1, 1: input 2), MODE[1] asks for a ratiometric reading (section 10); hold from before START until BUSY rises |
| RREF[12:0] | in (VDDD) | static, from the trim store: the reference count A_R at the trim point, in half-counts (section 10) |
| READY, BUSY, DONE | out (VDDD) | awake; converting; CODE and OVF valid |
| CODE[9:0], OVF | out (VDDD) | the result: the code, or RATIO in a ratiometric reading |
| RCODE[12:0], RERR | out (VDDD) | A_R of the last ratiometric reading (half-counts), which the production trim reads; RERR: that A_R was outside RREF +-25 %, CODE then reads 1,023 with OVF clear |

## 3. Interface timing

All in clocks of CLK (73.75 ns).

- RST_N low or PD high: PDA, REF and DRV go high, BOT and SINK low, and READY, BUSY and DONE low
  at once, with no clock edge (the analog sleeps). CLK may stop while PD is high, before or after
  PD rises; in power-down only the two PD synchroniser flops, the flop that holds the sleep state
  and the clock gate's latch see CLK, and every other register sits behind the kit's clock gate
  (sg13g2_lgcp_1).
- PD falls: the release passes a two-flop synchroniser, and READY rises WAKE_CYCLES (200) clocks
  later: 203 clocks after PD falls with CLK running in the sequencer bench (model), 14.9 us in the
  wake bench (extracted, CI). A PD pulse of any length, also one that ends while CLK is stopped,
  aborts a conversion and is followed by a whole wake-up count once CLK runs (206 to 207 clocks
  after CLK restarts in the sequencer bench).
- START: passes a two-flop synchroniser on CLK, so the chip's controller may drive it from
  another clock domain. It must stay high for at least 2 CLK periods and low for at least 2
  periods before each rise. Its rise is taken while READY = 1 and BUSY = 0; it is ignored before
  READY and while BUSY, and a START held high gives one conversion. BUSY rises at the third rising
  CLK edge after START rises (sequencer bench, model).
- Conversion: RESET 8, CHARGE 32, a one-clock gap, DISTRIBUTION 32, then DISCHARGE, where the
  counter runs from -32 until the synchronised comparator trip. The phase lines lag the phase by
  one clock. The discharge lasts code + 33 clocks (sequencer bench). CODE and OVF change together;
  DONE rises one clock after them and stays until the next START or PD.
- Conversion time: START's synchroniser (2 clocks) and 73 + 33 + code clocks, about 45 us at
  6.0 pF (code 501), at most 1,131 clocks (83.4 us) at full scale.
- PD during a conversion aborts it: no DONE, CODE and OVF keep the last complete result, and the
  macro wakes again after WAKE_CYCLES. Checked in every phase, with CLK running and with CLK
  stopped, by the sequencer bench (model).

![Wake-up and the first conversion at 5.6 pF, tt](wake_tt.png)

Wake-up from power-down at tt and the first conversion at 5.6 pF, mid-scale trims (extracted;
`make doc/wake_tt.png`, tools/plot_wake.py, from the wake bench at tt on the sources of commit
7b82864). VREFB settles in about 5 us as the buffer slews its load from 0 V; READY rises
at 14.9 us; the spikes on VREFB are the array's bottom plates and the sensor's drive plate
switching at the start of CHARGE and DISTRIBUTION, which the buffer settles within the phase.

![One conversion at 6.0 pF, tt](convert_tt.png)

One conversion at 6.0 pF at the frozen production trim at tt (extracted; `make
doc/convert_tt.png`, tools/plot_convert.py): SNS rises at DISTRIBUTION and the sink brings it
back to VREFB; CMP falls at the trip, and DONE follows.

## 4. Transfer and the production trim

With Cr = Cu (BASE + OTRIM) and the sink current I(GTRIM), the code is

    code = f Vref (Cs - Cr) / I + L - K

where K = 32 is the pedestal and L the trip latency (comparator delay and two synchroniser
flops). The offset trim moves Cr in steps of one unit cell (2.352 fF at typical, 1.18 counts);
the gain trim moves I in steps of 0.36 %.

Production trim, at each die, at 1.2 V and 27 C (`make trim`, tools/trim.py):

1. Set OTRIM to the preset 321 (Cr about 4.5 pF at typical) and GTRIM to 16, so that both
   calibration points are on scale at every cap corner.
2. Convert 5.2 pF and 5.6 pF. A code of 0 or 1,023 is refused.
3. Solve the gain from the two codes' difference against the 200 counts it should be, and the
   offset from the code at 5.2 pF against 100, using only ratios that the process does not
   move: the array's unit cells against its base (1,592 units) and one GTRIM step against the
   sink's mid-code current.
4. Convert 5.2 and 5.6 pF again at the solved codes, solve once more, and write OTRIM and GTRIM
   to the trim store.
5. In the same chain, take four ratiometric readings on input 2 and write the mean of their
   RCODE, carried to the frozen GTRIM, to the trim store as RREF (section 10). `make trim`
   takes one reading: see section 10.

| process | preset codes (5.2 / 5.6 pF) | first solve | its codes | RCODE of the four readings | frozen OTRIM / GTRIM | RREF |
|---|---|---|---|---|---|---|
| tt | 327 / 526 | 516 / 15 | 99 / 299 | 1003, 1003, 1002, 1003 | 515 / 15 | 1003 |
| ss | 121 / 319 | 339 / 13 | 100 / 300 | 1100 (each) | 339 / 13 | 1100 |
| ff | 538 / 738 | 732 / 16 | 97 / 297 | 915 (each) | 729 / 16 | 915 |

(extracted, insel and refarr schematic; `make trim` at 1.2 V, VDDD 1.2 V and 27 C at each
process corner, on the circuit of commit 9163ccf. RREF follows the bank's capacitance: the cap
corners are x1.1 at ss and x0.9 at ff.)

Each calibration point in production is the mean of 16 conversions. One conversion carries
about 0.45 count rms of noise (the noise row's 0.9 fF against 2 fF a count), which would leave
about 0.45 count rms in the offset trim and 0.3 % rms in the gain (0.64 count over the 200-count
span); the mean of 16 brings these to 0.11 count and 0.08 %, below the solve's integer rounding.
At 5.2 and 5.6 pF a conversion is 200 to 400 clocks, so the 64 conversions of the two passes take
about 2 ms a die. `make trim` takes one conversion a point, since the transistors are silent in
a transient simulation.

### Bias, reference and clock

The trim removes IREF, VREF and fclk as they are at the trim point. Their drift after it moves
the code by (code + 24) times the relative change of f Vref / IREF, so 0.1 % is one count at
7.0 pF and 0.3 count at 5.6 pF. The gain trim spans -5.8 to +5.4 % of the sink current, the
process corners use GTRIM 14 to 17 of it, and the sink's own mismatch takes up to 3 % (3 sigma),
which sets the absolute accuracy below.

| quantity | at the trim point (1.2 V, 27 C) | drift from the trim point over 1.08 to 1.32 V and 0 to 60 C |
|---|---|---|
| IREF | 1 uA within 2 % | within 0.3 %, about 90 ppm/K over the 33 K from 27 C to either end, for one count at 5.6 pF; within 0.1 % (30 ppm/K) for one count at 7.0 pF |
| VREF | 0.8 V within 2 % | as IREF, and in the same sense: the code follows VREF / IREF |
| fclk | 13.56 MHz within 2 % | as IREF (a crystal clock meets it) |

The trimmed rows are simulated with ideal IREF, VREF and fclk, so none of this drift is in their
figures. The ratiometric reading on input 2 (section 10) cancels f Vref / IREF.

## 5. Results

Corners: tt 1.2 V 27 C; ss 1.08 V 0 C with wcs passives; ff 1.32 V 60 C with bcs passives. The
trimmed rows give the range over 1.08 and 1.32 V and 0 and 60 C at each process corner, with the
corner's frozen trim. Limits are the specification's; "project row" marks a row the design
adds.

| row | tt | ss | ff | unit | limit | source |
|---|---|---|---|---|---|---|
| function_typical (6.0 pF, mid-scale trims) | 501 | | | count | 450 to 550 | extracted |
| function_corners (6.0 pF, frozen trim) | 501 | 504 | 501 | count | 460 to 540 | extracted |
| trimmed_5p2 | 101 | 100 | 100 | count | 92 to 108 | extracted |
| trimmed_5p6 | 300 to 301 | 299 to 302 | 299 to 300 | count | 292 to 308 | extracted |
| offset_sigma (30 seeds, before trim) | 8.37 | | | count | <= 12 | extracted blocks' mismatch benches |
| trim_step | 1 | 1 | 1 | count | <= 2 | extracted |
| trim_spare_low | 100 | 100 | 100 | count | >= 60 | extracted |
| trim_spare_high | 606 | 437 | 777 | count | >= 60 | extracted |
| noise (input-referred at 6.0 pF) | 0.824 | 0.815 | 0.896 | fF rms | <= 1.0 (stretch 0.8, missed) | estimate from .noise and kT/C |
| inl (CI of a4a98dd) | 0.095 | 0.050 | 0.280 | count | <= 1.0 (stretch 0.5) | model |
| dnl (CI of a4a98dd) | -0.0007 | -0.054 | -0.057 | count | >= -0.9 | model |
| model_agreement (5.6 pF) | 1 | 0 | 1 | count | <= 3 | model against extracted |
| wake_ready | 14.98 | 14.97 | 14.98 | us | <= 20 | extracted |
| wake_first_code (first against third) | 0 | 0 | 0 | count | <= 2 | extracted |
| pd_current (VDDA; CI of 3721b19) | | | 184.3 | nA | <= 200 | extracted |
| pd_current_vddd_low (VDDD 1.08 V; the clean-clone CI run of commit 29354a2, the same circuit as 3721b19) | | | 184.3 | nA | <= 200 (project row) | extracted |
| active_current (VDDA, converting) | 37.87 | | | uA | <= 50 | extracted |
| buffer_pm_light | 112.7 | 120.6 | 100.9 | deg | >= 45 | extracted |
| buffer_pm_heavy | 82.6 | 90.3 | 73.7 | deg | >= 45 | extracted |
| carry_step_3sigma (mean + 3 sigma, 30 seeds) | 1.48 | 1.61 | | count | <= 2 (project row) | extracted |
| sink_gain_step_max | 0.380 | 0.397 | 0.384 | % | <= 0.4 (project row) | extracted |
| sink_gain_step_min | 0.351 | 0.351 | 0.346 | % | >= 0 (project row) | extracted |
| gain_trim_step_min (code at 6.8 pF per GTRIM step) | 3 | 3 | 3 | count | >= 0 (project row) | model |
| array_step_min | 2.35 | 2.57 | 2.14 | fF | >= 0 (project row) | schematic |
| noise_margin | 0.824 | 0.815 | 0.896 | fF rms | <= 0.9 (project row) | estimate |
| offset_margin (sigma, 30 seeds) | 8.37 | | | count | <= 9.4 (project row) | extracted |
| cmp_offset_drift (1.2 V, 27 C to 1.08 V, 60 C, mean +- 3 sigma, 30 seeds) | | | -0.33 to 0.30 | mV | within 0.45 (project row) | extracted |
| linearity_transistors (5.05, 6.0, 6.95 pF; CI of a4a98dd) | 0.058 | 0.018 | 0.202 | count | <= 0.5 (project row) | extracted |
| model_agreement_6p9 (CI of a4a98dd) | 0 | 0 | 0 | count | <= 3 (project row) | model against extracted |
| seq_pd_current (VDDD, CLK running; 97-flop sequencer, CI of 3721b19) | | | 5.89 | uA | <= 1 (project row), unmet | routed gates, transistors |
| seq_pd_current_stopped (VDDD, CLK stopped; CI of 3721b19) | | | 3,689 | nA | <= 100 (project row), unmet | routed gates, transistors |
| logic_reset | 0 | | | count | 0 | Icarus |
| logic_bench_failures / checks | 0 / 666 | | | count | 0 / >= 1 | Icarus, model |
| flow_setup_slow / flow_hold_slow | 50.25 / 0.252 | | | ns | >= 0 | flow |
| flow_setup_fast / flow_hold_fast | 51.03 / 0.088 | | | ns | >= 0 | flow |
| flow_violations | 0 | | | count | 0 | flow |

The flow's slow corner is the kit's 1.08 V, 125 C Liberty and its fast corner 1.32 V, -40 C,
both with a 5 % derate.

Open (signoff/pending): the sense node takes 12.8 pA at 1.05 V at ff, 1.32 V, 60 C against its
5 pA line (`make leakage`, comparator extracted); the convert bench's charge audit differs by
-0.81 and -2.14 counts at tt and ff against its 0.5-count line (CI of a4a98dd), a charge the
model now carries as a term of its own (section 9); the sequencer's power-down current, both
rows unmet, and its current while converting, measured only on the 46-flop sequencer before the
divider (section 7); the buffer settles the drive-plate step in 2.45 us at the ss, 1.08 V, 60 C
crossing, beyond the 2.36 us of DISTRIBUTION (about 0.1 count left, outside the sign-off
corners).

Mismatched dice: eight dice a process corner, each trimmed as in section 4 and converted at the
four supply and temperature extremes, read 98 to 101 at 5.2 pF and 298 to 303 at 5.6 pF
(`make trim-dice`, extracted, doc/dice.md).

## 6. Linearity

![Model INL and DNL, tt](linearity_tt.png)

INL and DNL of the model at tt at the frozen trim, against the end-point line over 5.0 to
7.0 pF (model, block parameters from buf, cmp, sw and sink extracted; `make
doc/linearity_tt.png`, tools/plot_linearity.py, from the model bench at tt on the sources
of commit 1e60dcd, the circuit before insel: inl 0.0507, lowest DNL -0.0004). Each code
transition is found by bisection to 1/128 fF, 0.004 count: the saw-tooth of that size is the
search's resolution, and the bow of 0.05 count is the node's charge term.

The model carries the charge that the node loses or gains as the shared charge grows, as a
quadratic taken from three ramps of the node's block run. On the circuit as it is now, its INL
is 0.095, 0.050 and 0.280 count at tt, ss and ff and its lowest DNL -0.0007, -0.054 and -0.057
count (model, CI of a4a98dd). On the transistors, the fractional ramps at 5.05, 6.0 and 6.95 pF
deviate from the line through the ends by 0.058, 0.018 and 0.202 count at tt, ss and ff
(linearity_transistors, extracted, CI of a4a98dd), and the model's code at 6.9 pF equals the
transistors' at every corner (model_agreement_6p9, CI of a4a98dd).

## 7. Noise and current budgets

Noise, input-referred at 6.0 pF, fF rms (noise bench, extracted blocks; an estimate from .noise
of each block and kT/C of each sampling phase):

| term | tt | ss | ff | design allocation |
|---|---|---|---|---|
| buf while sampling | 0.499 | 0.488 | 0.567 | 0.3 (buf in all) |
| buf while comparing | 0.335 | 0.353 | 0.370 | |
| cmp | 0.334 | 0.323 | 0.359 | 0.45 |
| sink, windowed over the discharge at the frozen trim | 0.337 | 0.331 | 0.342 | 0.35 |
| kT/C at S_ref opening | 0.303 | 0.295 | 0.313 | 0.30 |
| total (root sum of squares) | 0.824 | 0.815 | 0.896 | 0.71 |

The sink's term is its output current spectrum from 1 Hz, 1/f part included, weighted by the
window of the discharge (522, 517 and 531 clocks at tt, ss and ff at the frozen trim). The reset
switch's own noise is counted once, in the kT/C term. The buffer (21 pF Miller capacitance, 13 uA
tail) still exceeds its allocation, which is why the 0.8 fF stretch row is missed.

Supply current:

| condition | figure | source |
|---|---|---|
| VDDA converting, tt | 37.9 uA (limit 50) | extracted, CI (buf 27.5 and cmp 8.9 uA of it, block runs at tt) |
| VDDA power-down, ff 1.32 V 60 C | 184.3 nA (limit 200) | extracted, CI of 3721b19 |
| sequencer (routed gates) in power-down, CLK running, ff | 5.89 uA (project line 1 uA) | transistor level, bench seq_pd, CI of 3721b19: the leakage of the stopped case below, and about 2.2 uA in the three flops and the clock gate that CLK still reaches |
| sequencer in power-down, CLK stopped, ff | 3,689 nA (project line 100 nA) | the same bench, CI of 3721b19: leakage of the kit's low-voltage cells, the 97 flops and about 1,360 logic cells |
| sequencer converting, ff | 1.66 pC a clock, 22.5 uA at 13.56 MHz | transistor level, benches/seq_current.spice (`make seq-current`), on the 46-flop sequencer before the divider, in its netlist before the count held on the edge that stores CODE; not rerun on the final netlist (signoff/pending) |

Power-down needs no clock: CLK may stop while PD is high, and the sequencer then draws only its
cells' leakage. With CLK running, only the PD synchroniser and the clock gate see it, and they
add about 2.2 uA to that leakage. Neither project line for the sequencer is met with the kit's
low-voltage cells: the 24 result flops (CODE, OVF, RCODE and RERR) alone leak about 280 nA, so
meeting the lines needs the logic switched off in sleep with only the results kept, which this
macro does not have.

## 8. Area and layout

| block | area | source |
|---|---|---|
| buf | 32,374 um2 | layout (signoff/buf.toml: DRC clean, LVS match) |
| cmp | 7,000 um2 | layout (signoff/cmp.toml) |
| sw | 7,351 um2 | layout (signoff/sw.toml) |
| sink | 49,394 um2 | layout (signoff/sink.toml) |
| refarr | about 10,500 um2 | estimate: 2,615 unit cells at a 1.8 um pitch with drivers and decoder; not drawn |
| sequencer | 64,820 um2 (254.6 x 254.6 um), 17,516 um2 of cells at 37 % core utilisation | flow (`make flow` on the sources of commit 3721b19: the floorplan's die and the routed design's cell area in its logs) |
| macro | about 0.21 mm2 | estimate: the drawn blocks (96,100 um2), refarr and the sequencer's die, plus 20 % for wiring (0.13 mm2 without the sequencer); insel, not drawn, is not counted |

Layouts: ![buf](layout_buf.png) ![cmp](layout_cmp.png) ![sw](layout_sw.png)
![sink](layout_sink.png)

## 9. Using the model

model/ditcap_model.sv has the macro's digital ports, OTRIM and GTRIM, and the sensor's
capacitance as a real input `cs` in farad. It runs the sequencer's own RTL and models the analog
core as the transfer above: charge sharing at DISTRIBUTION through the buffer's gain and offset,
the charge the node loses as a quadratic in the shared charge (from the node's block ramps), the
discharge by the sink current measured at each GTRIM code with its output resistance, the
comparator's offset and its delay against the ramp's slope, charge injection, and input-referred
noise from a seeded generator. Its built-in parameters are the typical corner's;
`+ditcap_params=FILE` loads another corner's (the model bench writes ditcap_params.txt in its
run folder at each corner), `+ditcap_seed=N` seeds the noise and `+ditcap_noise=0` turns it off.

## 10. Ratiometric reading on input 2

### What it does and when to use it

The absolute code of section 4 is f Vref (Cs - Cr) / I: it follows IREF, VREF and the clock,
and no trim removes their drift after the trim point (0.1 % of IREF is one count at 7.0 pF). A
ratiometric reading converts the selected sensor and then an on-chip reference capacitor CREF
through the same node, sink, comparator and clock, and divides the two counts, so f Vref / I
cancels. Use it where the bias, the reference or the clock drifts more than the absolute code
allows (section 4's table), at the cost of about twice the conversion time and charge. Use the
absolute reading where they are held, or where the shortest reading matters. Both modes work on
either input; input 1 keeps every row of the specification in the absolute mode.

![RATIO and the absolute code at 6.0 pF against IREF, model, tt](ratio_iref_tt.png)

RATIO and the absolute code of input 2 at 6.0 pF against IREF's scale (model, tt, block
parameters from the model bench at tt on commit cb1fdbf; `make doc/ratio_iref_tt.png`,
tools/plot_ratio.py). Over 0.85 to 1.15 times IREF the absolute code moves from 592 to 432 and
RATIO stays within one count of 500. On transistors, the ratio_iref bench reads RATIO 500, 500
and 499 at IREF 1.0, 0.9 and 1.1 times, while the sensor conversion's ramp moves by +57.1 and
-46.9 counts (tt, extracted, insel and refarr schematic; `signoff sim signoff/ditcap.toml
ratio_iref --corner tt` on the sources of commit 7f679d2, with the first insel, before its sense
gates shrank, and RREF 1003).

### Circuit

- insel (new leaf cell, schematic, not drawn yet): each sense pad reaches SNS through its own
  transmission gate; a pad off SNS is held at VREFB, and the drive plate of the input not
  selected is held at VREFB through the drive mux, so that sensor has no voltage across it and
  adds neither charge nor capacitance to SNS. SEL, HOLD and BOTR reach the analog through level
  shifters in insel, so sw's drawn layout is unchanged; sw's drive output is the drive bus.
- CREF, about 1.0 pF (425 unit cells), is carved from the array's base (base + bank is the old
  base, so Cr is unchanged) and has its own bottom-plate driver on BOTR. In a sensor conversion
  BOTR follows BOT and the bank is part of the base. In the reference conversion both pads are
  off SNS, the drive plates and the array's bottoms stay at VREFB, and the bank's bottoms step
  from VSSA (CHARGE) to VREFB (DISTRIBUTION), so the bank acts as the drive plate.

### Counts and the division

With g = f Vref / (I x 2 fF), L0 = 8 clocks (the design trip latency) and K = 32 (the pedestal),
the comparator is synchronised on both clock edges in a ratiometric reading, and each count is
taken in half-counts from the start of the discharge less the design latency:

    A_S = 2 g (Cs - Cr) (sensor),  A_R = 2 g CREF (reference),  each up to 4,095
    RATIO = round(A_S x RREF / (2 A_R)) - (K - L0),  clamped to 0, and to 1,023 with OVF

RREF is A_R at the production trim point, so RATIO equals the trimmed absolute code there and
follows neither g nor its drift elsewhere. A_R outside RREF +-25 % (a broken bank or driver)
gives CODE 1,023 with RERR set and OVF clear; the divider never divides by an unchecked count.
The counts carry one bit more than RATIO, so a digital gain near 1 skips no code (design review 4,
S1); both conversions count to 4,095 half-counts, so a sensor count past 1,023 (7.0 pF with IREF
0.9 times) is still divided (S3).

Half-count timing was chosen over a half-current sink: it gives the same bit at no cost in
conversion time. The clock's duty cycle sets the weight of a half-count: keep it within 45 to
55 %, which holds that error under 0.05 count.

### Timing

- MODE is taken with START, through START's synchroniser. Set it before START rises and hold it
  until BUSY rises.
- A ratiometric reading is the sensor conversion (RESET 8, CHARGE 32, gap 1, DISTRIBUTION 32,
  DISCHARGE), one clock, the reference conversion (the same phases), the division (26 clocks),
  one clock, then DONE with CODE, OVF, RCODE and RERR. At 6.0 pF that is about 1,220 clocks:
  89.9 us from START rising to BUSY falling in the ratio_iref bench at tt (extracted, insel and
  refarr schematic). A reading that ends with RERR skips the division.
- PD aborts a reading in any phase of either conversion or the division, as in section 3: no
  DONE, and CODE, OVF, RCODE and RERR keep the last complete reading (sequencer bench, model).

### Production trim

After OTRIM and GTRIM are solved on input 1 (section 4), the same chain of the second pass goes
on with four ratiometric readings on input 2 at 1.2 V and 27 C. RREF is the mean of their RCODE
in half-counts, carried from the second pass's GTRIM to the frozen one (a GTRIM step moves the
count by 0.36 %), and is written to the trim store beside OTRIM and GTRIM (trim/codes.csv,
`make trim`). Input 2 uses input 1's OTRIM and GTRIM. In production the four readings average the
reading's noise. A transient simulation is silent: with four readings, `make trim` read RCODE
1003, 1003, 1002 and 1003 at tt and the same count four times at ss and ff (section 4's table),
so it now takes one reading a corner, which saves about 19 of CI's processor minutes (each
reading is about 2 CPU-minutes); `--at readings=4` on the trimcal bench still takes four.

### Rows

The ratiometric and input-2 rows, and their figures from the clean-clone CI run of commit
3721b19, are in the README's results (transistor rows with buf, cmp, sw and sink extracted and
insel and refarr schematic; the model rows on the real-number model at tt).
