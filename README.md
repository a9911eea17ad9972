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

## Results

Figures at the typical corner (tt, 1.2 V, 27 C) unless the row says otherwise. Every figure is
from the schematic (no layout is drawn yet), simulated in ngspice with the kit's models.

| row | figure | limit | run |
|---|---|---|---|
| function_typical: code at 6.0 pF, mid-scale trims | CODE_MID | 450 to 550 | benches/convert.spice, tools/sim, tt |
| active_current: VDDA current over a conversion | IVDDA_CONV uA | <= 50 uA | benches/convert.spice, tt |
| pd_current: VDDA current in power-down, ff 1.32 V 60 C | 89.5 nA | <= 200 nA | benches/powerdown.spice, ff |
| the same with VDDD at 1.08 V (a project row) | 89.5 nA | <= 200 nA | benches/powerdown.spice, ff, vddd 1.08 |
| VDDD current in power-down, ff (reported) | 395 nA | none | benches/powerdown.spice, ff |
| buffer phase margin, light and heavy load | 96.4 and 69.9 deg (ss 99.9 and 72.9, ff 92.8 and 66.8) | >= 45 deg | benches/buffer_ac.spice |
| offset_sigma: offset at 6.0 pF before trim, 30 seeds | 5.78 counts | <= 12 counts | benches/offset.spice, tt, seeds 1 to 30 |
| major-carry step (OTRIM 511 to 512), 30 seeds | 0.42 to 1.85 counts | trim_step: <= 2 counts | benches/offset.spice |
| noise at 6.0 pF (an estimate from .noise) | 1.30 fF, unmet | <= 1.0 fF | benches/noise.spice, tt |
| wake_ready and wake_first_code | WAKE | <= 20 us, <= 2 counts | benches/wake.spice, tt |
| logic_reset: unknown outputs after reset (Icarus) | 0 | 0 | `make seq-reset` |
| comparator delay against initial overdrive, 4 to 250 mV | spread 0.14 ns (ss 0.11, ff 0.07); delay 444 ns | within 22 ns | `make cmp-delay` |
| comparator gate current into SNS at 0.8 V | 10.4 pA at ff 1.32 V 60 C, 3.3 pA at tt; unmet | 5 pA for the whole node | `make leakage` |

What is not built or not met stands in signoff/pending with its reason: the production trim and
every row that rests on it (function_corners, trimmed, trim), the real-number model and its rows
(inl, dnl, model_agreement), the sequencer's self-checking bench and its flow, the layouts and
the planted faults they carry, the noise row and the comparator's gate current.

## Commands

The main job, one whole-circuit conversion at 6.0 pF at typical (transistors, with the sequencer
in ngspice through d_cosim and Verilator; about 15 minutes):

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
