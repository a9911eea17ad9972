# Ditcap

Ditcap is a 10-bit capacitance-to-digital converter hard macro in IHP SG13G2 (sg13_lv devices,
1.2 V) for the pressure channel of an implantable chip. It reads a two-plate absolute-pressure
sensor of 5.0 to 7.0 pF at 2 fF a count, so the code is (Cs - 5.0 pF) / 2 fF, and it sleeps
between readings.

The sense node SNS is reset to VREFB (0.8 V, a unity-gain copy of the bench's reference), the
sensor and a MIM reference array share charge so that SNS rises by 0.8 V (Cs - Cr) / Ctot, and a
21.7 nA sink brings SNS back to VREFB while a counter runs at 13.56 MHz. Every other capacitance
on SNS starts and ends at VREFB, so it carries no net charge: the code depends on Cs - Cr, the
reference, the clock and the sink current alone. The counter starts at -32 (the pedestal), so the
latency of the comparator and the synchroniser never costs a code.

```
 VREF --[buf]-- VREFB ---------+--------------+--------------- cmp INN
                  |  S_ref (sw) |  S_dump (sw)  |
 CX_DRV --[ Cs ]-- CX_SNS = SNS +==[ refarr: Cr, OTRIM ]        cmp INP = SNS
   |  drive plate (sw)          |                                  |
   +-- VREFB or VSSA            +-- S_sink (sw) --[ sink, GTRIM ]  +--> CMP --> seq
                                     IREF 1 uA --> sink --> bias of buf and cmp
 seq (SystemVerilog, VDDD): PD REF DRV BOT SINK --> level shifters in sw --> VDDA domain
```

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
| OTRIM9 to OTRIM0 | in (VDDA) | offset trim, static, from a trim store on VDDA |
| GTRIM4 to GTRIM0 | in (VDDA) | gain trim, static, from a trim store on VDDA |
| CMP | out (VDDA) | high while SNS is above VREFB; drives one standard-cell input |

| sequencer signal | description |
|---|---|
| CLK, RST_N | 13.56 MHz clock; asynchronous reset, active low |
| PD | power-down request; the analog sleeps at once and READY rises WAKE_CYCLES (200) clocks after release |
| START | rising-edge request, taken only while READY is high and BUSY low; raise it after READY |
| READY, BUSY, DONE | awake; converting; CODE and OVF valid (DONE rises one clock after CODE and stays until the next START or PD) |
| CODE[9:0], OVF | the result, clamped at 0 and at 1,023 with OVF |

A conversion is RESET (8 clocks), CHARGE (32), a one-clock gap, DISTRIBUTION (32) and
DISCHARGE, where the counter starts at -32 and stops at the synchronised comparator trip. PD
during a conversion aborts it and keeps the last CODE.

## Results

Every figure is from the schematic (no layout is drawn yet), simulated in ngspice with the kit's
models. "CI" is `signoff run signoff/ditcap.toml` in .ci/run; "tools/sim" is a single run of the
deck at that corner outside sign-off.

| row | tt 1.2 V 27 C | ss 1.08 V 0 C | ff 1.32 V 60 C | limit | run |
|---|---|---|---|---|---|
| function_typical: code at 6.0 pF, mid-scale trims | 495 | 282 | 773 | 450 to 550 at tt | benches/convert.spice, CI |
| active_current: VDDA current over a conversion | 30.8 uA | 29.1 uA | 32.8 uA | <= 50 uA at tt | benches/convert.spice, CI |
| pd_current: VDDA current in power-down | | | 91.7 nA | <= 200 nA at ff | benches/powerdown.spice, CI |
| pd_current_vddd_low (project row): the same, VDDD 1.08 V | | | 91.7 nA | <= 200 nA | benches/powerdown.spice, CI |
| buffer_pm_light and buffer_pm_heavy | 115.7 and 75.5 deg | 121.3 and 82.0 deg | 104.6 and 68.5 deg | >= 45 deg | benches/buffer_ac.spice, CI |
| noise at 6.0 pF, an estimate from .noise | 0.89 fF | 0.90 fF | 0.97 fF | <= 1.0 fF (stretch 0.8) | benches/noise.spice, CI |
| offset_sigma at 6.0 pF before trim, 30 seeds | 8.6 counts | | | <= 12 counts | benches/offset.spice, CI (30 samples) |
| major-carry step over the same 30 seeds | 0.60 to 1.96 counts | | | trim_step: <= 2 counts | benches/offset.spice, CI |
| wake_ready: PD release to READY | 14.9 us | 14.9 us | 14.9 us | <= 20 us | benches/wake.spice, CI |
| wake_first_code: first code against the next at 5.6 pF | 2 (293 and 295) | 0 (78 and 78) | 24 (518 and 542), unmet | <= 2 counts | benches/wake.spice, CI |
| logic_reset: unknown outputs after reset (Icarus) | 0 | | | 0 | `make seq-reset`, CI |

Block figures behind the rows, from the blocks' own benches (schematic, tools/sim):

| figure | tt | ss | ff | run |
|---|---|---|---|---|
| comparator delay spread over initial overdrive 4 to 250 mV (limit 22 ns) | 0.11 ns | 0.08 ns | 0.10 ns | `make cmp-delay` |
| comparator gate current into SNS at 0.8 V and 1.05 V (line 5 pA) | 0.5 and 6.2 pA | | -1.3 and 13 pA | `make leakage` |
| sink current at GTRIM 0, 16 and 31 | 20.48, 21.80, 23.05 nA | 20.44, 21.78, 23.03 nA | 20.20, 21.50, 22.71 nA | benches/sink_dc.spice |
| buffer settling of the drive-plate step to 24 uV (limit 2.36 us) | 1.31 us | 1.78 us | 1.04 us | benches/buf_dc.spice |

![One conversion at 6.0 pF, tt, schematic](doc/convert_tt.png)

The plot is made by `make doc/convert_tt.png` (benches/plot_convert.spice and
tools/plot_convert.py).

What is not built or not met stands in signoff/pending with its reason: the production trim and
every row that rests on it (function_corners, trimmed, trim), the real-number model and its rows
(inl, dnl, model_agreement), the sequencer's self-checking bench and its flow, the layouts and
the planted faults they carry, the second trim pass, the comparator's gate current at large
overdrive and the first code after wake-up at ff.

## Commands

The main job, one whole-circuit conversion at 6.0 pF at typical (transistors, with the sequencer
in ngspice through d_cosim and Verilator; about 25 minutes):

    make convert

The project's tests, which CI runs:

    make test

## Sign-off

The project needs `signoff`, the machine's tested sign-off command, beside ngspice, xschem,
Verilator, Icarus Verilog and the IHP SG13G2 kit under PDK_ROOT. `signoff run signoff/ditcap.toml`
runs every bench at the corners of the locked limits (signoff/ditcap.limits.toml, an unchanged
copy of the specification's lock) and prints a verdict as its last line. Only SIGNOFF PASS is
signed off; SIGNOFF OPEN means every failure is on the pending list. `.ci/run` builds everything
from source, runs `make test` and then `signoff run` on each configuration in signoff/.

## Layout of the repository

| folder | contents |
|---|---|
| cells/NAME | leaf cells as xschem schematics and symbols: buf, cmp, sink, sw (with its level shifter ls and break-before-make nol), refarr |
| netlist | ditcap.spice, the converter above the leaf cells |
| rtl, tb | the sequencer in SystemVerilog, its d_cosim wrapper and its reset test |
| benches | ngspice decks, the sensor model and the whole-circuit harness |
| tools | the netlister, the single-run simulator wrapper and the plot script |
| signoff | the sign-off configuration, the locked limits and the pending list |
| doc | failures, the review tables and plots |

The first cut of each schematic was placed by a short script from a device list; the schematics
are kept as xschem sources from then on.
