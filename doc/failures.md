# Design failures

Each entry names the block, what failed, its cause and its fix. Figures are from schematic runs
with `tools/sim` unless an entry says otherwise.

## buf

- One 44 um wide PMOS finger carried 2.7 uA instead of about 44 uA. The model's single finger
  was far outside its fitted width. Fix: fingers of at most 5 um through `ng`.
- The IBIAS cut switch starved at ss, because its gate drive is only the bias node (about 0.55 V
  with a 2u/4u diode). Fix: bias diode 4u/2u and switch 2u/0.3u.
- NMOS mirror units at L = 2 um ran 25 % high at a 0.8 V drain, over the current budget. Fix:
  L = 4 um units.
- VREFB railed to VDDA at wake-up while IBIAS was still ramping. Fix: the second-stage input is
  held at VDDA in power-down. That opened a 21 nA leakage path through the tail, closed by a
  tail cut switch (6 nA left at ff, 60 C).
- Bias-chain noise, mirrored 16 times into the output sink, gave 50 of 71 uV at the sense node.
  Fix: an RC filter on the sink gate. A 5 pF filter slowed wake-up to 13.6 us at ss, so it is
  2.5 pF (10.5 us, same noise).
- Noise is still over its budget line (0.83 fF at tt against 0.3 fF). Tried: 11 to 13 pF of
  Miller capacitance (ss settling then took 2.5 us, over the 2.36 us of DISTRIBUTION), 20u/2u
  loads (phase margin fell to 62 deg), more tail current (over the 20 uA line). Open.

## cmp

- A PMOS-mirror first stage could not hold a 0.8 V input common mode at 1.08 V, ss, 0 C, and its
  load noise doubled the input noise. Fix: poly resistor loads.
- A built-in offset of -1.1 mV (about 0.65 us of delay) came from the output gate tripping away
  from the level where the second stage balances. Fix: a small output stage matched in current
  density to the second stage's mirror.
- The second stage's output swung rail to rail and recovered slowly: 0.9 us of delay drifting
  50 ns. Fix: a clamp on that node, a smaller output device and a 1:2 mirror; 0.44 us with 10 ns
  of drift over the corners.
- The tail current was 12 % high (8.9 uA at ff) because the bias mirrors ran at other drain
  voltages than their diodes. Fix: the tail was cut to 11 units.
- Gate tunnelling into INP over 120 um2 of 2.2 nm oxide: 3.3 pA at balance at tt and 10.4 pA at
  ff, 60 C, 1.32 V, and up to 0.69 nA at 1.05 V, where the input device falls into triode under
  the large first-stage swing. Open: it breaks the 5 pA sense-node leakage line.

## sink

- Off trim switches leaked into the sum: about 0.9 nA at ff, 60 C, 17 % of the smallest leg.
  Fix: every leg is steered between the sum (NMOS) and a dump (PMOS), so the off switch is
  reverse biased.
- The sum cascode took its gate from a bias derived from the sum itself, so zero current was a
  stable state, and at ss the sink stayed off. Fix: the gate comes from the level shift in the
  IREF path.
- Deep stacks in the small legs gave 0.6 to 3 % less than their ratio, and carry steps reached
  0.404 %. Fix: a cascode holds every leg's drain at the diode's drain voltage, and the segment
  lengths of GTRIM2 to GTRIM0 were trimmed by 0.45, 1 and 2.2 %.
- Output mismatch was 0.93 % with a 0.15 um wide output device (the model's fixed width term).
  Fix: 0.25/150 um, 0.70 % over 30 seeds.
- The output moved 0.49 % over 1.08 to 1.32 V because the step-down PMOS mirror's drain voltage
  followed VDDA. Fix: a PMOS cascode; 0.32 % left.
