# Design failures

Each entry names the block, what failed, its cause and its fix. Figures are from schematic runs.
Entries before the unit-device sink and the thermometer array were run with the project's former
single-run wrapper; later ones with `signoff sim` unless an entry says otherwise.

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
- Noise over its share: the buffer gave 0.93 fF sampled on the sense node and 0.71 fF at the
  comparator's reference, and the converter's estimate was 1.30 fF against 1.0 fF. Tried first:
  11 to 13 pF of Miller capacitance (ss settling then took 2.5 us, over the 2.36 us of
  DISTRIBUTION), 20u/2u loads (phase margin fell to 62 deg), more tail current on the old bias
  (over the 20 uA line). Fix: input pair 40u/4u on a 9 uA tail, 40u/1u loads with 15 kOhm source
  resistors, the output sink on its own degenerated bias branch, 14 pF of Miller capacitance with
  15 kOhm in series. The estimate is now 0.89 fF at tt and 0.97 fF at ff; the buffer draws
  22.9 uA at tt (24.4 uA at ff).
- With the source-degenerated loads and the old 36u output PMOS the systematic offset was 2.7 mV
  at tt and 3.3 mV at ss, because the output device's gate voltage no longer matched the load's
  plus the resistor drop. Fix: output PMOS 16u.
- Output PMOS 12u with 9 kOhm in series with the Miller capacitor gave 57.5 deg at the heavy
  load at tt. Fix: about 15 kOhm.
- The doubled tail on the old one-unit bias diode slowed wake-up at ss to 11.2 to 11.5 us; a
  5 pF bias filter gave 11.0 us. Fix: a two-unit 1 uA diode and a separate sink bias; 8.3 us at
  ss.
- A 12 uA tail with 18 pF ran the pair out of headroom at ss (offset 3.75 mV, 0.79 MHz). Dropped.
- The systematic offset now spreads from -0.35 to +1.87 mV over the corners (about 0.1 V of
  drain-source voltage on the pair at ss). It enters as a gain term, which the trim removes.

- The noise estimate at ff read 0.965 fF with the sink's windowed term (see sink), against the
  0.9 fF project line; the buffer's sampled term was 0.643 fF against its 0.3 fF share. Part of it
  was counted twice: the sampled term's fixture puts the reset switch's own thermal noise (its
  2 kOhm on the sense-node capacitance) into the buffer's figure, and the kT/C term counts the
  same switch again when S_ref opens. tools/noise_bench.py now takes the switch's sources out of
  the sampled term (10.7 uV of 37.8 uV at the sense node, ff), 0.617 fF left. Of the rest the
  output stage (MP4 and RZ, above the loop's bandwidth) made a third, the input pair a quarter.
  Tried first, on the schematic at ff: 5 and 10 pF at VREFB (sampled term 0.594 and 0.577 fF,
  but the comparator-side term rose from 0.396 to 0.411 and 0.427 fF and the heavy-load phase
  margin fell to 61 and 56 deg); RZ at 7.5 kOhm (39 deg, 0.75 fF); RZ at 22.5 kOhm (0.60 fF, the
  drive-plate step then settled in 5.2 us). Fix: the integrated noise goes as kT over the Miller
  capacitance at a given unity-gain frequency, so CC is 21 pF (three squares) with the tail at
  26 units (13 uA), the loads 60 um wide on 10.5 kOhm (the same 70 mV drop). Extracted, the
  sampled term is 0.567 fF and the comparator-side term 0.370 fF at ff; the buffer draws
  27.5 uA at tt (22.9 before), the heavy-load margin is 73.7 deg at ff, the drive-plate step
  settles in 2.16 us at ss (1.78 us before, DISTRIBUTION is 2.36 us) and the wake-up settling
  takes 9.0 us at ss (8.3 before).
- At the ss, 1.08 V, 60 C crossing that buffer settles the drive-plate step to 3e-5 in 2.45 us
  (2.08 us before, schematic), beyond the 2.36 us of DISTRIBUTION, with 30 uV left at its end
  (buf_dc, extracted), about 0.1 count. Likely cause: the 21 pF Miller capacitance with RZ kept at
  15 kOhm puts the left-half-plane zero lower (0.5 against 0.76 MHz), nearer the unity-gain
  frequency, and its doublet settles slowly. A lower RZ moves it back but lowers the phase margin
  and raises the noise: RZ at 12.3 kOhm (46 um) settled in 2.12 us there, but the noise
  estimate at ff rose to 0.921 fF (phase margin 63 deg at ff), over the 0.9 fF line (schematic).
  Open (signoff/pending).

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
- Gate tunnelling into INP over 120 um2 of 2.2 nm oxide (40u/3u input pair): 10.4 pA at
  balance at ff, 60 C, 1.32 V, and 685 pA at 1.05 V, where the input device fell into triode
  under the large first-stage swing. Fix: a short, wide pair (60u/0.7u, 42 um2; the gate current
  of this device grows about as L squared at a given current) and a clamp pair that feeds X1 from
  X2 past about 0.1 V of overdrive, so the input device stays out of deep triode. Now -1.3 pA at
  0.8 V and 13 pA at 1.05 V at ff; offset sigma rose from 0.53 to 0.82 mV (40 seeds).
- A shorter input pair alone (40u/1u) gave 1.5 pA at balance but still 204 pA at 1.05 V, since
  the device still went into triode. Fixed by the clamp above.
- A clamp with its drain on the tail node leaked from its drain overlap into INP, about -3.5 pA
  per 10 um of width at ff. Fix: the drain is taken from X2.
- PMOS bleeds of 0.25 to 0.5 uA into the first-stage outputs brought 1.05 V down to 9 to 11 pA
  but pushed the balance current to -2.8 to -5 pA and the noise to 27.9 uV at ff. Rejected.
  Open: 13 pA at 1.05 V against the 5 pA sense-node line; the tail node rises to about 0.82 V at
  ff and leaves the input device 24 mV of drain-source voltage.
- A die's offset moved between the trim point (1.2 V, 27 C) and 1.08 V, 60 C by up to 1.2 mV at
  ff (sigma 0.50 mV over 30 seeds, benches/cmp_drift.spice on the schematic), about 9 counts,
  which the frozen trim cannot follow. At 0.8 V common mode the pair's tail sits near 0.65 V at
  ff, 60 C, while the 0.36 V load drop put X1 and X2 at 0.72 V at 1.08 V: the input pair ran at
  72 mV of drain-source voltage against 122 mV of saturation voltage, in triode, where the load
  resistors' mismatch sets its current. With the supply at 1.2 V alone the drift was 0.04 mV
  sigma, with 60 C alone 0.03 mV. Fix: load resistors 32 um in place of 39 um (0.3 V drop), so
  the pair keeps 127 mV and the second-stage input pair 182 mV there (165 mV at ss, 1.08 V,
  0 C), and the gate capacitors 20 um wide in place of 16 um, so that the first stage's pole
  stays near 0.5 MHz. Drift sigma 0.096 mV on the schematic and 0.124 mV extracted, mean +-
  3 sigma -0.36 to +0.38 mV (row cmp_offset_drift, ff, 30 seeds). Wider second-stage PMOS
  loads (8u and 16u) with 30 um resistors gave 0.062 mV on the schematic and were not taken,
  to keep the drawn rows. The extracted delay rose from 511 to 542 ns at tt (about 0.4 count of
  latency, which the offset trim takes up). The sense-node current at ff, 1.32 V, 60 C went
  from 13.7 to 10.6 pA at 1.05 V and from -1.0 to -3.6 pA at balance on the schematic (9.8 and
  -2.2 pA extracted).

- The comparator's term was 0.425 fF at ff. Its gate capacitors MC1 and MC2 (10 um long) made
  11 % of it through their channels' induced gate noise, and the input pair's channel noise
  40 %. Fix: the capacitors as 2 um fingers of the same area (0.407 fF on the schematic), and a
  tail of 16 units (5 uA) with the load resistors 22 um long, the same 0.3 V drop, and the gate
  capacitors 150 um wide, so the first stage's pole stays near 0.5 MHz: 0.359 fF at ff
  extracted. The comparator draws 8.9 uA at tt (7.2 before); its delay is 567 ns at tt (542
  before), 553 to 570 ns over the corners. The larger tail pulls the input device's drain lower
  at large overdrive, so the sense-node current at 1.05 V at ff went back from 9.8 to 12.8 pA
  (-1.6 pA at balance, extracted); the offset drift row reads -0.33 to +0.30 mV (sigma
  0.105 mV).
- Offset margin, recorded attempts on the schematic (30 seeds at tt unless stated):
  (1) the input pair twice as wide (120u/0.7u): comparator offset sigma 0.855 to 0.622 mV, but
  the sense-node current at ff, 1.32 V, 60 C rose from 13.7 to 21.3 pA at 1.05 V and from -2.9
  to -4.5 pA at balance, and the drift row's sigma from 0.083 to 0.099 mV. Not taken, as the
  sense-node line is already unmet.
  (2) the clamp pair MQ1, MQ2 twice as wide, to hold the input device's drain up at overdrive:
  11.9 pA at 1.05 V but -5.8 pA at balance, over the 5 pA line. Not taken.
  (3) the sink's output mirror as 20 units in series in place of 15 (see sink).
  The offset row reads 8.37 counts (30 seeds at tt, blocks extracted, offset_margin met), but on
  the same draw the comparator's sigma is 0.93 mV (8.2 counts) and the sink's 0.86 % (4.5
  counts), which add in power to 9.4 counts: the margin comes from this draw's correlation
  between the two, not from the design. The comparator's offset is unchanged by this work
  (0.855 mV before and 0.859 mV after the load change, schematic, 30 seeds), and each change of
  a drawn block's extraction draws every sample anew (10.89 counts before the comparator's
  first change, 8.75 after it, with the comparator's schematic offset the same).

### cmp layout (layout/cmp.tcl)

- With bottom gate contacts off, the kit's Magic generator put its tap ring too close to the
  gates (pSD.j). Fix: both gate contacts are drawn and only the top ones are wired.
- The generator's own vias broke metal2 spacing and minimum area (M2.b, M2.d) at l = 0.13 um.
  Fix: the generator draws no vias; the script places one via1 at each column foot and gate top,
  on a 0.3 um metal1 patch (388 V1.c1 errors came from the 0.16 um column metal1 alone).
- Gate pads fell under the metal1 minimum area (M1.d) at l <= 0.3 um. Fix: pads widened to the
  finger pitch less 0.2 um, and the 0.13 um devices drawn one finger to a cell.
- LVS found 22 NMOS against 20: end dummies with their gate on VSSA and drain equal to source are
  not dropped, only fully shorted devices are. Fix: each dummy's gate is tied to its own
  diffusion net. The clamp pair's dummies add about 11 fF on X1 beside 2.5 pF of gate capacitance.
- With every trunk at the right edge the wiring was 730 fF (57 fF on Y, 46 fF on Z, nodes driven
  by fractions of a microampere), and the extracted delay at tt was 702 ns against 396 ns on the
  schematic. Fix: each net's trunk at the median of its taps; 442 fF and 511 ns. The extra 115 ns
  is about 1.6 counts of latency, which the offset trim takes up.
- Four 1 um fingers in place of the 4 um bias diode MPB lowered the supply current to 6.52 uA
  against 7.16 uA, since the model treats narrow fingers differently and the mirror ratio moved.
  Fix: MPB drawn as one 4 um finger as in the schematic; 7.163 uA in both.
- Single-track trunks broke M4.d and lone-tap tracks M3.d. Fix: trunks at least 0.8 um and
  tracks at least 0.62 um long.

### sw layout (layout/sw.tcl)

- The level shifters' cross-coupled PMOS (0.3/0.5 um) left no room between their two gate
  contacts for the column via patch used elsewhere: 120 Magic errors (M1.d, M1.b), and with the
  bottom gate contacts off the tap ring fell within 0.3 um of the gate (pSD.i). Fix: both
  contacts drawn; under 0.5 um of width each column via sits on a 0.21 um metal1 strip beside
  the contact, and the gate pads are as wide as the generator's contact metal (l - 0.04 um).
- The level shifters' input NMOS have source and body on VSSD, so a substrate tied to VSSA alone
  fails LVS on their bodies. Fix: those five devices sit together in one DigiBnd area, which Magic
  extracts as a substrate of their own. The kit's KLayout LVS deck separates substrates at
  DigiSub instead, which Magic cannot draw, so that deck would see VSSA and VSSD joined; the two
  grounds meet through the substrate's resistance in silicon too.

### sink layout (layout/sink.tcl)

- Below 0.5 um the kit's Magic generator puts one source/drain contact at mid-finger between the
  two gate contacts and leaves no room for a via; at 0.25 um shared-diffusion fingers leave none
  between gate and column contacts. Fix: those devices one finger to a cell with ring metal on
  the sides only; gate pads run out over the ring for their via.
- Those single-contact columns were under the metal1 minimum area (1,248 Magic M1.d errors).
  Fix: a 0.2 um stub up the outer side of each column.
- At 0.15 and 0.25 um the generator's finger pitch is l + 0.44 um, not l + 0.38 um. Fix: the
  script checks each drawn cell's centre against its plan and stops on a difference.
- At ss, GTRIM 13, the extracted sink's operating point failed (gmin and source stepping), and
  ngspice's transient fallback read 9.3 nA against 21.5 nA (lsb_max 56.5 %). Fix: pivtol 1e-20
  and pivrel 1e-5 in benches/sink_dc.spice; every other code at every corner reads the same with
  and without them.
- The wiring is 4.44 pF, 1.73 pF of it on nref (estimated at 15 fF): every unit gate has its own
  riser to a track in each array channel. Its effect on wake-up is in the wake row.

- The 9:1 PMOS step-down and the 7:1 output mirror were drawn without a common centroid: MP2
  sat in the PMOS row beside the switches, away from MP1's row, and the mirror's rows started
  at the left edge, so MOUT's 15 fingers and MN1's 105 had centroids about 17 um apart in x. Fix: MP2's two
  fingers between MP1[1] and MP1[0] (nine fingers each) in one row, and every row of the 7:1
  mirror centred on one x, with MN1's rows three below and three above MOUT's (53 and 52
  units). DRC clean, LVS matched (signoff run signoff/sink.toml).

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

- The legs were stacks of 4 to 32 devices, three with lengths tuned to 9.955, 9.9 and 9.785 um
  to correct the stacking error at the typical schematic. That correction moves with corner,
  temperature and each stack's extracted diffusion, and legs of different devices cannot be drawn
  in common centroid. Fix: one unit device (sg13_lv_nmos 1.2/10 um) everywhere; four in series
  make a cell of 1/6 uA, the diode is 6 cells, the base 8, each bias leg 6, and GTRIM is an M-2M
  ladder of the same cells with a 2R terminator into the sum (smallest leg 5.2 nA).
- The first M-2M ladder's weights are not exactly binary: each bit weighs about 1 % more than
  twice the bit below, so the steps run 0.351 to 0.380 % at tt and up to 0.397 % at ss (largest
  at the carries into GTRIM3 and GTRIM4). Holding the dump node at 0.6, 0.8 or 1.2 V did not
  remove it, and two-cell stacks in every branch made it worse (0.400 % at ss, 0.416 % at ff).
  Open: the ss margin on the 0.4 % line is 0.003 %; the cause is not found.
- An NMOS cascode on the dump node, gated from IREF, made the steps non-monotonic (0.148 to
  0.426 %), because its current changes with the code and moves the dump level. Removed; the dump
  stays at VDDA through the power-down switch.
- sigma(I)/I over 30 seeds at tt is 1.02 % against the 1 % budget line (0.70 % in the first
  cut with about the same gate area). Not analysed yet; a unit of twice the width is the likely
  fix. The offset row it feeds is met (see the README).
- xschem stopped with exit code 10 and "Bus tap shorted" on the drawn sink, because bus taps
  named a net that the bus itself already carried. The netlist was right (netgen matched it with
  the intended circuit). Fix: the taps became plain net labels at the same points; the netlist
  is the same line for line.

- The noise estimate took the sink's density at 100 kHz times T/2 at mid-code (OTRIM 512, a
  767-count discharge at ff), which leaves out its 1/f part (corner near 500 Hz). Fix: the sink's
  spectrum from 1 Hz, about one reading a second, weighted by the discharge window
  |sin(pi f T)/(pi f)|^2, T the discharge at 6.0 pF at the frozen trim (531 counts at ff):
  0.342 fF at ff with the extracted sink, against 0.323 fF from the density alone
  (tools/noise_bench.py, noise bench).
- The third attempt for the offset margin: MOUT and MN1 as 20 units in series in place of 15.
  The sink's sigma(I)/I fell from 1.02 to 0.78 % and its windowed noise from 0.330 to 0.311 fF
  at ff (schematic), but at ff the output stack's drain sits at 0.39 V under its 0.46 V gate:
  the current fell 2.3 % (0.2 % at tt and ss) and the change over 0.75 to 1.05 V rose from 0.019
  to 0.040 % against the 0.05 % line. It needs the cascode bias redesigned with it; not taken.

## refarr

- Every unit cell its own instance (2,615 cap_cmim, each with an internal node behind 55 mOhm)
  left a floating node that ngspice could not converge: the code moved with the time-step pattern
  (495, 507, 511). Fix: each bit, thermometer element and the base is one cap_cmim whose w and l
  give the area and the perimeter of its N units, l = 1.2 um (N - sqrt(N^2 - N)) and
  w = 1.2 um (N + sqrt(N^2 - N)); its value is exact at every cap corner and the kit's area law
  gives it the mismatch of N units. Cr at OTRIM 512 is 4,948.6 fF at tt as before.
- The binary major carry reached 2.15 counts on some of 30 seeds at ss. Fix: OTRIM[9:6] drive
  15 thermometer elements of 64 units through a static decoder on VDDA (21 gates, NMOS 0.15/0.13,
  PMOS 0.15/0.5 for low leakage). Over 30 seeds the carry step is 1.49 counts at mean + 3 sigma
  at tt and 1.63 at ss (benches/refarr_ac.spice).
- In the first drawing five decoder gates had VDDA tied to VSSA, and DPB of bits 1 to 5 was
  joined to a neighbour's bottom plate, because supply and DPB labels on short stubs fell on
  each other's points. Fix: labels on the gate pins, drivers 400 apart, and every bottom plate
  named, so that a wrong join shows in the netlist.
- The converting current read 28 nA at tt because the average held the DN and DPB edges, whose
  charge into the decoder outputs returns at the opposite edge. Fix: average after the edges
  (0.26 nA).
- The reference bank (425 units, 1.0 pF) is carved from the base, which keeps 1,167 of its
  1,592 units, so that base and bank are the former base whenever BOTR follows BOT; the bank is
  one cap_cmim of its 425 units on its own driver (2/0.13 PMOS, 1/0.13 NMOS) for the reason of
  the first entry above.

## insel

- The bench's first operating point failed in every node (NaN after gmin and source stepping):
  the isolation bench's charge meter, a 1 pF integrator with 1e15 Ohm across it, turned the
  tens of pA that SNS draws at its operating point into hundreds of volts. Fix: 1 GOhm across the
  meter (1 ms, so it loses 1e-3 of a reading over the 0.5 us window); its check (8.0 fC through a
  known 10 fF, both signs) reads -7.996 and +8.000 fC.
- With 4/0.13 PMOS and 2/0.13 NMOS sense gates (S_ref's size), insel drew 44.5 pA from SNS at tt
  and 170 pA at ff, 60 C with an input selected and SNS at 1.05 V, against 3.1 and 10.7 pA with
  both pads off (benches/insel.spice, schematic). Cause: the closed gate's PMOS has its gate at
  VSSA under 0.8 to 1.05 V of channel, and the kit's PSP model gives it gate tunnelling current
  in proportion to its area: with a meter in series with each device, 44.3 pA of the 44.5 at tt
  enter that PMOS from SNS and under 2 pA leave it by its drain, while its well sits above the
  channel. The principle of the switches on SNS (gate reverse biased, at most 0.25 V) holds only
  for open switches; S_sink's 1/0.13 PMOS, closed through the discharge, has the same size and
  bias (not measured here). Fix, partial: 1/0.13 PMOS and 0.5/0.13 NMOS, a quarter of the area; 10.7 pA at tt and 40.9 pA at ff with an input selected,
  0.9 and 3.2 pA with both pads off, on-resistance 4.7 kOhm at tt. Both leakage rows stay
  unmet and pending.
- Input 1 against the converter before insel (trimmed bench at tt, frozen trim, 1.08 and
  1.32 V at 0 and 60 C, schematic): with the 4/0.13 gates the ramp read on pad 1 moved by -0.06
  to -0.28 count; with the 1/0.13 gates by +0.11 to +0.17 count, and three of the eight codes
  moved by one count (301 to 300 at 5.6 pF, 0 C, 1.32 V; 101 to 100 at 5.2 pF, 60 C, 1.08 V;
  300 to 299 at 5.6 pF, 60 C, 1.32 V). The ramp is read on pad 1, which the closed gate's
  on-resistance keeps a little above SNS while the comparator sees SNS, so the two move apart.
- Power-down current from VDDA at ff, 1.32 V, 60 C rose from 104.4 nA to 184.3 nA with insel
  and the bank's driver (powerdown bench, sw, buf, cmp and sink extracted, insel and refarr as
  schematics), inside the 200 nA line with 16 nA to spare. insel's share was not measured
  apart; its three level shifters and four break-before-make cells of sw (4/0.13 and 2/0.13
  output inverters) hold most of its off devices. Not yet fixed: smaller gate drivers for the
  static sense, hold and mux gates would cut it.

## sw

- The S_sink dummies were half size (PMOS 0.5u, NMOS 0.3u against a 1u/0.5u switch). A
  half-size dummy suits a switch that opens and splits its channel charge; S_sink closes and stays
  closed, so its whole channel charge is drawn from the sense node and a half-size dummy returns
  only half (about 0.2 count, static and trimmed). Fix: full-size dummies, PMOS 1u and NMOS 0.5u.

## Whole circuit

- The first conversion after power-down release read 290 at 5.6 pF against 299 for the next one
  (tt, mid-scale trims, with the earlier buffer and comparator), because the buffer's bias took
  8.4 us to settle; the lower-noise buffer brought it to 2 counts at tt. At ff the first cut still
  read 518 against 542 (24 counts). Cause: not a settling error but the unconverged whole circuit
  below (2,615 array instances on the floating sense node), which read each conversion
  differently. Fix: the array as one MIM a bit or element, and the wake bench compares the first
  code with the third. At ff it now reads 535 against 534 (wake, ff, schematic with cmp, sw and
  sink extracted).
- The whole circuit's operating point failed (every node NaN) whenever the sequencer's d_cosim
  outputs, which are low at time zero, left S_ref open: SNS then floats on femtoampere leakage.
  Fix: every whole-circuit bench powers up from zero (supplies, reference and trim ties ramp in
  100 ns), which is also how the chip starts.
- A conversion took about 30 minutes of simulation at tt, and the code moved with the time-step
  pattern (495, 507, 511), while the ff step from 5.6 to 6.0 pF read 231 to 255 counts where the
  transfer gives 202. Causes: 2,615 array instances with internal nodes on the floating sense
  node, and a kit buffer switching unloaded on the sequencer's clock input (5 to 35 ps edges,
  about 47 timepoints an edge, 92.5 % of the run). Fix: each bit or element one MIM with the area
  and perimeter of its units, the clock line straight into its bridge, the flags and code read at
  the bridges. A conversion at 6.0 pF then took 22,528 accepted timepoints and read 499 (tt,
  reltol 1e-4, 1 ns trapezoid clock), and the ff step from 5.6 to 6.0 pF 201 counts.
- That was still about 3.5 CPU-minutes a conversion on a loaded machine, and CI needs about 75
  conversions. Cause: the four breakpoints of every trapezoid clock period, each followed by
  about seven short steps. Fix: the bench clock is a crystal oscillator's 13.56 MHz sine (no
  breakpoints), and reltol is 1e-3: a conversion at 5.2 pF went from 12,328 timepoints and 212 s
  to 2,441 timepoints and 90 s (tt, schematic), with the same code under both clocks and at
  reltol 1e-3 to 1e-5 (doc/convergence.md). trtol 7 made no difference, since ngspice holds it
  at 1 with XSPICE devices present.
- The convert bench's charge audit first read the transfer with the wrong sign (-523 against a
  ramp of 523 counts), because the fixture's sink current enters its source's negative terminal.
  Fix: the magnitude of the fixture current. The audit then differs by -0.15 count at tt.
- With the sine clock and reltol 1e-3 the audit read -8.3 counts at tt, +1.6 at ss and -19.2 at
  ff in CI: the array fixture's charge, the integral of its source current over single 1 ns
  edges, came out 0.3 % low and moved with the time step (-2.6 counts at reltol 1e-4). Tried
  first: 200 ns edges (no change, -8.0). Fix, partial: the edges in 20 steps of 10 ns, each a
  breakpoint, which gives -1.2 counts at tt. Fix: the charge is read exactly, by a
  current-controlled source into 1 pF that the run integrates with its own formula on its own
  time points; the audit then read -0.24, -0.04 and -1.16 counts at tt, ss and ff.
- The noise bench's Cr at OTRIM 512 read 150 fF high, so the discharge came out 449 counts at tt
  against 524: the top plate's wire load sits on the array's VSSA, which the fixture drives. Fix:
  the wire load is taken off, as in the offset bench.

- The CI run on a clean clone took 332.9 CPU-minutes against the 200-minute budget. Causes,
  measured on single runs: (1) Magic's extraction writes every finger of a multi-finger device
  and every shorted dummy as its own instance, so the drawn sink simulated 478 transistors where
  its schematic has 252, and the kit's PSP model takes about 70 % of a conversion's time
  (perf); (2) every conversion began with its own 15.7 us wake-up, about 1,200 of a 5.2 pF
  conversion's 2,500 timepoints; (3) each offset sample solved six operating points, each
  reached only through gmin stepping (about 900 Newton iterations, 5 to 7 s). Fixes: the whole
  circuit simulates each drawn block from signoff's extraction with parallel fingers written as
  one instance and shorted dummies dropped (tools/merge_parallel.py; sink_dc gives the same
  steps to 5 digits, convert the same codes; a 6.0 pF convert run went from 657 to 538 CPU-s);
  conversions that share a corner and a supply run back to back from one wake-up
  (benches/chain.spice), the sensor and the trim pins stepping between them; the mid-scale
  conversion runs only at tt, where function_typical judges it; the offset bench takes buf's and
  the sink's figures from the comparator sweep's first point and scales the whole array from Cr
  at 512 by unit count, four operating points in place of six (30 s in place of 50 s a sample).
  The next CI run on a clean clone took 188.2 CPU-minutes and 2,157 s (commit d9f8fc8); the run
  after it, with the same benches and figures, took 210.0 (commit c061385): still open.
- Merging fingers raised offset_sigma from 9.04 to 10.89 counts (CI): the kit draws a device's
  width and length offsets once for all the fingers that m or ng joins, where Magic's separate
  fingers drew them apart. Not mended: the merged netlist draws as the schematic does, the
  figure errs high and stays within 12; tools/merge_parallel.py states it.
- The sink and buf circuit faults (a leg's switch on the wrong GTRIM line, RZ drawn 5.6 um long)
  patched only the schematics, while the whole circuit simulates the drawn blocks: the sink fault
  left the extraction unmatched and its bench without a value, so it was a listed miss. Fix: each
  patch makes the slip alike in the schematic and the layout script, and its build remakes the
  layout and the merged netlist; CI caught all four faults (sink_gain_step_min -101.7 %,
  buffer_pm_heavy 17.2 deg in the faulty copies, extracted).
- The audit still reads -1.16 counts at ff with the exact charge reading, against 0.5. Tried:
  the sink fixture's output held at the sense node's voltage by a controlled source, so that its
  current follows the ramp through the sink's output resistance as the macro's does: -1.25
  counts, no better, so the fixture at 0.8 V was kept. Analysis: at reltol 1e-4 (5,106 timepoints
  against 3,985) the audit reads -1.164 at ff and -0.269 at tt, against -1.162 and -0.270 at
  1e-3: the residual does not move with the solver, so it is no numerical error but a charge
  the transfer f Vref (Cs - Cr) / I leaves out (the switches' injection and the fixtures' bias
  conditions are the candidates). Open at ff after three attempts; tt and ss are within 0.5.

- A larger largest time step for the whole-circuit runs (.tran 20n 400u 0 50n, 100n, 300n), tried
  to cut their cost: the codes at 5.2 pF fell from 99 to 34 and 6 at tt, 1.08 V, 0 C, and at
  300 ns a measurement failed, because the sine clock's crossings into its bridge are only seen
  at time points, and steps longer than half a period lose clock edges. Rejected: the step stays
  at 20 ns (tstep), about 3.7 time points a period, and the cost stays as it was.

- The transistor linearity row first read 0.576 count at ff against 0.5 (0.365 at tt, 0.288 at
  ss): its 6.0 pF point was the convert chain's first conversion after wake-up. The same four
  conversions in another order at ff (5.05, 6.0, 6.95, then 5.05 pF, frozen trim, buf, cmp, sw
  and sink extracted) gave ramps of 47.156 and 46.854 clock periods for 5.05 pF first and last,
  and 522.12 for 6.0 pF after 5.05 pF against 522.52 as the first conversion: the first
  conversion after wake-up runs 0.3 to 0.4 count long, which the wake bench judges (first code
  against the third). Fix: the row's 6.0 pF point is a second 6.0 pF conversion after the 5.05
  and 6.95 pF ones; the row then reads 0.165 count at ff, close to the 0.17-count bend of the
  node's own ramps (benches/model_node.spice), which the model now carries; 0.046 at tt and
  0.020 at ss.

- The chain's fractional-ramp check failed the trim bench at every corner in the clean-clone CI
  run of commit 83aca40: the conversion at 5.2 pF with OTRIM 1023 reads 0, SNS starts below
  VREFB, so its falling crossing does not exist ("measure t_cross out of interval"), and a clipped
  code at 1,023 has none either. Fix: the chain measures a ramp only for a code from 1 to 1,022
  and says so for a clipped one; a bench that needs that ramp then lacks its figure and fails.

## buf layout (layout/buf.tcl)

- The schematic's Miller capacitor, one 97 x 97 um MIM (9,409 um2), cannot be drawn: the kit's
  deck allows at most 5,625 um2 in one MIM (MIM.g, among its extra rules). Found in the deck's
  rules before the first drawing. Fix: two 68.57 um squares in parallel (m = 2), 14.13 pF by the
  kit's area and perimeter terms as before; they share one bottom plate on VREFB, and their top
  plates are joined on TopMetal1.
- In the second row order the capacitors were drawn over the rhigh, rppd and PMOS rows: the
  script took their height from the last metal3 track it drew, whose variable it shared with the
  vertical plan. Seen in the layout plot; drc and lvs were not run on that drawing. Fix: the top
  of the rows is kept apart, and the strip under the capacitors starts there.

## model (model/ditcap_model.sv, tools/model_bench.py)

- In Icarus, a `case` on a string parameter name printed "VVP ERROR: %cmp/u operand width
  mismatch" at run time and the run went on. Fix: an if-else chain of string comparisons, tested
  by a conversion from a parameter file (tests/test_model.py).
- The model's first typical parameters read 13 and 19 counts high at 6.0 and 6.4 pF in the
  sequencer bench: the sink current was typed as 21.09 nA at GTRIM 14 against the 21.70 nA that
  2 fF a count needs. Fix: every typical value taken from the model bench's block runs at tt; the
  sequencer bench then reads 98, 300, 501 and 701 at 5.2, 5.6, 6.0 and 6.4 pF.
- benches/model_buf.spice read VREFB against VREF over +-50 mV as a gain of 1.073 at ss, 1.08 V,
  0 C, because the buffer's offset moves with its input level there. Fix: a +-10 mV step
  (1.048); the model's VREFB at 0.8 V is the same either way (801.534 mV at ss).
- benches/model_cmp.spice with three slopes and a 10 mV overdrive took 51 CPU-seconds a corner.
  Fix: two slopes at 4 mV overdrive, 17 s, with the delay within 0.02 ns (535.713 against
  535.697 ns at 0.8 times the slope).
- The model bench's block runs took about 115 CPU-seconds a corner, of which
  benches/noise.spice took 60: its eight operating points each go through gmin stepping (about
  6.3 s each). noopiter, itl1=20 and gminsteps=5 gave 19.4, 20.0 and 15.2 s against 20.6 s on a
  three-analysis cut; none was taken. Fix: every model run of the bench is noise-off, so its
  parameter file carries noise_ff = 0 with a note and the bench no longer runs the noise deck
  (80 CPU-seconds at tt on the last run that did, commit 5307665); the noise bench prints the
  noise.

- The model's transfer was linear by construction, its only bend the sink's output conductance,
  and its gain was 0.2 to 0.3 % high at ff: 952 at 6.9 pF where the transistors read 950. The
  charge audit's missing charge had no place in it. Fix: the node's block run ramps at 0.02, 1.0
  and 2.0 pF of signal, and the charge that each ramp shows beyond the shared charge, read
  through the model's own sink (its current and output conductance from the sink run), gives a
  quadratic q_inj + q_gain Q + q_bend Q^2 that the model adds as the sink connects. At ff:
  q_gain -1,779 ppm and a bend of -0.17 count at 1 pF; the model then reads 300 and 950 at 5.6
  and 6.9 pF, as the transistors do (model bench, ff).
- The model summed the sink's GTRIM legs independently, so its 15-to-16 step was 0.43 % where
  the sink bench gives at most 0.38 %. Fix: the sink's block run measures the current at all 32
  codes and the model takes the one at its code.
- The node run with 10 ns steps took 6,486 timepoints and 327 s at ff for a 37 us ramp. Fix: the
  two long ramps at 200 ns steps, which give the same ramp to 0.1 ns (36.892 us); the three ramps
  then take 3,179 timepoints and 98 to 109 s at ff.
- A circuit slip that moves the model's INL or DNL past its line was not found. The sink's
  output cascode with its gate on PDB (tests/faults/sink_cascode_wired_out.patch, schematic and
  layout alike) raises the sink's output conductance 40 times (0.0242 against 0.00061 per V at
  ff), and the model's INL goes from 0.18 to 0.53 count at ff (model_gain in the faulty copy,
  extracted sink), against 1.0. With the faulty sink's conductance alone put into the ff
  parameters the model reads 0.48, so by extrapolation INL reaches 1 count only near 0.07 per V.
  DNL stays at -0.005: the model's transfer is smooth (charge sharing, the sink's current against
  its output voltage, the comparator's delay against the slope), and only the sequencer's counter
  can skip a code. Both faults stay as listed misses on the short inl and dnl rows.

- The model bench's first run on the merged ratiometric circuit read 0 for every absolute
  transistor conversion and 1,023 with RERR for the ratiometric one (model bench at tt): the
  36-bit d_cosim output vector was wider than the simulator's Verilator shim reads (see Whole
  circuit: the ratiometric reading). With the 32-bit vector the same run reads 300 and 949 on
  input 1, 300 on input 2 and RATIO 300 at 5.6 pF, as the model does.
- RATIO at 7.0 pF with IREF 0.9 times read 997 against the row's 1,000 +- 2 with the trim
  table's placeholder RREF of 1,000, since the model's A_R at tt is 1,002 half-counts and RATIO
  scales as RREF / A_R. With the table's RREF of 1,003 from the ratiometric trim at tt it reads
  1,000 with OVF clear (model bench at tt). The row follows the table, so a stale RREF shows
  there first.

## seq: flow and transistor-level current (flow/, benches/seq_current.spice)

- Yosys and its slang front end refused the power-down synchroniser, whose flops had two
  asynchronous controls (reset and PD). Fix: one active-low set from pd_set_n = rst_n && !pd;
  the reset test, the sequencer bench and the whole-circuit codes are unchanged.
- The current bench's supply ramp from zero stopped on a too small time step at 27 ns (node
  vddd_seq). Fix: supplies on from the start with uic; reset holds every register.
- Through 1 Ohm the sequencer's own supply stopped the run at the first clock edge of the wake-up
  count; 0.5 pF beside it, reltol 1e-4, trap, itl4=100 and rshunt did not help. The sequencer's
  branch is fed from its source directly, the bench's buffers through 1 Ohm. Open.
- The time step gave out at clock edge 48 with a 20 ns step limit and after 27 periods with 2 ns;
  5 ns passed a 56-period run. Whether 5 ns holds for the 600 periods of a conversion is not
  known: at about 15 CPU-seconds a period, one run costs about 2.5 CPU-hours, so the converting
  current is not measured (signoff/pending).
- A run of the bench to 335 periods (through START and 40 discharge cycles) stopped on a too
  small time step at 6.05 us (node clk, 5 ns step limit). With an estimated 100 fF of clock
  wire on clk it stopped at 3.39 us at a node inside the routed gates; with the crystal's sine in
  place of the 1 ns pulse, at 50 ps on clk, also when the sine starts from 0 V. None was kept;
  the converting current stays open (signoff/pending). The bench now ends at 56 periods,
  where the 5 ns step limit holds: 29.6 uA in power-down and 32.8 uA while the wake-up count runs
  at ff.
- `>` in an ngspice control section is a redirect, and .param values are not vectors there:
  found on a small deck; the bench uses gt and .csparam.

### seq: sleep without a clock (rtl/seq.sv, benches/seq_pd_current.spice)

- PD reached PDA, the phase lines, READY and BUSY only at the next CLK edge, so with CLK
  stopped the analog stayed awake, and with CLK running the whole clock tree ran in power-down.
  Fix: PD sets the flop asleep through pd_set_n, and asleep forces the outputs with no edge; the
  abort and the kit's clock gate (sg13g2_lgcp_1) take PD through two flops without a set. The
  sequencer bench's new stopped-clock cases fail on the clocked entry (the fault
  pd_entry_clocked) and pass on the fix.
- A PD pulse shorter than the synchroniser, or one that falls before a stopped CLK restarts,
  would reach neither the state machine nor, after it fell, the outputs: the conversion went on
  with the analog reset under it. Fix: asleep holds until the synchronised copy and the
  registers behind the outputs show power-down, so every PD pulse ends in an abort and a full
  wake-up count (bench cases stopped_pulse_in_discharge, stopped_pulse_while_done).
- The stock clock tree put sg13g2_buf_4 roots and four delay buffers on the free-running clock
  to match the gated clock's latency. Its gate-level run stopped at 74 ns on a too small time
  step (node inside a NOR4 on the synchronised PD net) at reltol 1e-3, and passed at 1e-4 at
  three times the cost. Fix: CTS_ARGS without insertion delay and dummy loads, with buf_1 and
  buf_2 only; then the free-running net left to the port (-clk_nets gclk).
- Power-down current at ff, 1.32 V, 60 C, routed gates at transistor level (CI bench seq_pd),
  against the project rows 1 uA (CLK running) and 100 nA (CLK stopped). Three attempts:
  small clock buffers and no delay buffers, 3.80 uA and 1,208 nA; the free-running net without
  clock buffers, 3.39 uA and 1,183 nA; one counter for the wake-up count, the phase lengths and
  the ramp (61 flops to 46), 3.11 uA and 909 nA, kept (3.10 uA and 901 nA once the count holds
  on the edge that stores CODE). Analysis: one sg13g2_dfrbpq_1 leaks
  11.6 nA at ff, 60 C, and an inverter 0.6 to 1.9 nA (single-cell runs), so the eleven result
  bits that power-down must keep leak 128 nA alone; a dfrbpq_1 clocked at 13.56 MHz draws 468 nA
  with the bench's 1 ns clock edges and 258 nA with 0.2 ns, the clock gate 400 and 212 nA, so
  the three synchroniser flops and the gate draw about 1 uA on top of the leakage even with
  sharp edges. Neither row can be met by this logic in the kit's low-voltage cells; it needs the
  sequencer's logic switched off in sleep with only CODE and OVF kept (a supply switch and
  retention), which is a change of the architecture. Both rows stay unmet (signoff/pending).
- Runs through a conversion from reset stopped on a too small time step at 0.885 us (uic) and
  0.922 us (operating point first), where the synchronised PD net switches after release; the
  wake-up count's 200 clocks also cost 15 to 40 CPU-seconds a clock on this machine. The
  conversion run now starts from the registers' state after the wake-up count, held on each
  flop's latches by .ic (tools/seq_state.py) through an operating point: 130 clocks, and PD
  does not switch (with uic it stopped at its first time point, node vddd).
- From that start it still stopped on a too small time step during clock edges: at 0.922 us
  with second-order gear and reltol 1e-3, 0.553 us with trap, 0.295 us with reltol 1e-4,
  0.591 us with rshunt 1e12, and 0.185 us with the clock through a kit buffer, each time at the
  clock node or a NOR stack input. Fix: first-order gear (maxord=1), which passed the first 16
  periods where all of these stopped; second-order gear with abstol 1e-10 and vntol 1e-5 passed
  them as well and serves as the cross-check of the converged figure.
- First-order gear with the 5 ns step also stopped, at 8.92 us (edge 121, as the trip reaches
  the state machine); with itl4 100 at the same time and node, and with a 2.5 ns step at 6.82 us.
  With CMP falling 0.6 period after edge 118 instead of 0.25, the run completed (18,202
  timepoints, 33 CPU-minutes): 1.660 pC a clock, 22.5 uA at 13.56 MHz over the 117 clocks from
  BUSY to DONE. It read CODE 8 where the RTL and the routed gates in Icarus (kit cell models) give
  10 for that trip time, with DONE at the right clock: the count was cleared on the same edge
  that stored it in CODE, a hold race that the flow's timing passed by 0.12 ns without the wire
  loads that the transistor netlist lacks. Fix: the count holds on that edge (the bench's
  checks, reset test and flow unchanged).
  The same deck on the final netlist stopped on a too small time step at 0.185 us (a clock
  edge, node n__170_), so the converting charge is not yet measured on it (signoff/pending).

### seq: the ratiometric reading (rtl/seq.sv, tb/seq_tb.sv, flow/)

- Synthesis re-encoded the phase register one-hot when the divider's phase made eight states:
  eight flops where three serve, 102 flops in all. Fix: the phase keeps its binary encoding
  (fsm_encoding "none"), 97 flops; the flow still closes (setup slack 13.6 ns at the slow
  corner against 13.9 one-hot, hold 0.25 and 0.09 ns both ways).
- The divider and the second synchroniser take the sequencer from 46 to 97 flops (product 25,
  RCODE 12, step counter 5, MODE synchroniser 4, falling-edge CMP pair 2, the reading's flags
  and the new lines). A_R stays in the ramp counter and A_S in the product register, so no
  operand has a register of its own. Power-down current rose with it: 5.89 uA with CLK running
  and 3,689 nA stopped at ff, 1.32 V, 60 C (bench seq_pd, routed gates at transistor level),
  against 3.10 uA and 901 nA before; the difference is about 2.8 uA both ways, the leakage
  of the added flops (about 0.6 uA at 11.6 nA a flop) and of the divider's logic. Both rows stay
  unmet (signoff/pending).
- The first cut of the bench ran its sequencer-only cases beside the model's with one shared
  clock and timed their comparator trips in nanoseconds, so the model's stopped-clock cases
  moved 16 of the 1,024 every-code readings off their counts. Fix: the sequencer-only cases have
  a clock of their own.
- PD in the last clock of a ratiometric reading (FINISH, after the divider's last step) finds
  CODE and RCODE already stored and DONE not yet high, as PD in an absolute reading's FINISH
  does; the bench's abort cases cover every other phase of both conversions and the divider's
  multiplication and division steps, and leave that clock out.
- Icarus does not support a constant part-select inside always_comb (the clamp of the
  half-count reading) and warned that the process would follow every bit; the clamp is a
  continuous assignment.

## trim (tools/trim.py)

- The calibration conversions at ss and ff ran at the lock's corner supply and temperature
  (1.08 V and 0 C, 1.32 V and 60 C), since `signoff sim --corner` brings the corner's own, while
  the specification trims at 1.2 V and 27 C at every process corner. The trimmed rows at ff then
  held the trim point itself among their four extremes. Fix: the calibration passes vdd 1.2,
  vddd 1.2 and temp 27 (tools/trim.py, TRIM_POINT; the decks' header lines now read "run at ss,
  1.2 V, 27 C" and "run at ff, 1.2 V, 27 C"). The table moved from ss 338/15 and ff 728/18 to
  338/14 and 728/17 (tt 516/14 unchanged), and the trimmed rows then read 99 to 101 and 298 to
  301 at ss and 99 to 100 and 299 to 301 at ff (`signoff sim signoff/ditcap.toml trimmed
  --corner ss,ff`, extracted blocks, on the circuit of commit ad05361).

## Whole circuit: the ratiometric reading (benches/chain.spice, benches/seqio.spice)

- The first whole-circuit runs with the ratiometric sequencer read code 0 at 5.2 and 5.6 pF on
  input 1, and REF, DRV and BOT stayed low through the wake-up. Cause: the d_cosim output vector
  had grown to 36 bits, and ngspice's Verilator shim (verilator_shim.cpp, installed with
  ngspice) tests each bit with `1 << i` on a 32-bit int, so bits 32 to 35 (PDA, REF, DRV, BOT)
  read as bits 0 to 3 of RCODE. Fix: the output vector is 32 bits (tb/seq_cosim.v): the phase
  lines, READY, BUSY, CODE and RCODE[11:0]. DONE, OVF and RERR are judged by the sequencer bench
  and not bridged; RCODE[12] is always 0, since A_R saturates at 4,095. The chain now ends a
  reading on BUSY falling, the edge on which DONE rises. After the fix the trimcal deck at tt,
  1.2 V, 27 C read 101 and 300 at OTRIM/GTRIM 515/15, as before the second input, and RCODE
  1003 in each of its four ratiometric readings (`signoff sim trim/calibration.toml trimcal
  --corner tt ... --at readings=4`).

## CI processor time with the ratiometric reading

- The first clean-clone run with the ratiometric reading spent 38.0 CPU-minutes in `make trim`
  against 13.3 before: each of the twelve ratiometric readings of the second pass (four at each
  corner) costs about 2 CPU-minutes, since the reference conversion alone is about 600 clocks
  and the circuit with insel costs about 0.16 CPU-s a clock. Together with the new rows this
  put CI far over its 200 CPU-minutes (figures in the README).
- The model node deck (benches/model_node.spice) held its two long ramps to a 200 ns step. On
  the deck of commit 5307665 run by hand at tt, a 1 us step moved the ramps by 0.3 and 0.6 ns of
  36.9 and 73.7 us (0.004 and 0.008 count) and took 92 s against 163 s. The deck runs in the
  model and model_gain benches and in three faults, fifteen times in CI. Fix: 1 us.
- The model node deck's third capacitance point (both pads held off SNS, the reference
  conversion's node) failed its operating point at ss in the first clean-clone run with the
  ratiometric reading: dynamic and true gmin stepping and source stepping failed, so the model
  and model_gain benches failed at ss. With S_sink open in that point (SINK low) the deck ran at
  ss (c_fixed 8.659, c_fixed2 8.659 and c_fixed_ref 7.273 pF, the ss deck of that run by hand
  with the 1 us ramp step). The sink's output node, about 20 fF, is then left out of
  c_fixed_ref, which enters the model only through the reference conversion's slope.
- The first clean-clone run with the ratiometric reading (commit c718729, CI) also failed on:
  the convert bench at ff, whose new first conversion at 5.0 pF took 1,716 s of analysis,
  with SNS a few mV above VREFB at the frozen trim so that the comparator sat near balance, and
  the bench passed its 40-minute limit (fix: that conversion at 5.2 pF, as the trimmed bench's
  first); the wake bench, which still wrote pad 1's node cx_sns in place of the sense node
  xdut.sns (fix: xdut.sns); and the fault insel_sel_shifter_grounded, whose isolation run gave
  no figure, since input 2's conversion read input 1 at 5.0 pF, clipped at 0 with no ramp, and
  the ramp move failed the deck (fix: the ramp move only where both ramps exist; the code move
  is the row's figure). That run took 268.5 CPU-minutes and 4,853 s: make trim 38.0, ditcap
  209.6.
- The input-isolation fault first planted (pad 1's gate logic ignoring SEL, so pad 1's sense
  gate stays closed beside input 2's) could not be caught: pad 1's drive plate is held at VREFB,
  so its sensor starts and ends at VREFB and adds no charge; input 2's code read 300 with and
  without it (insel helper's scratch run at tt). It was replaced before it entered the
  configuration by SEL's level shifter on VSSD, which the CI run of commit 3721b19 caught
  (input_isolation 1,005 counts at ff).
- The clean-clone CI run of commit 29354a2 (the circuit and benches of 3721b19) failed on a
  machine whose cores are slower: the model bench at tt and ss passed its 20 minutes and the
  convert bench at ff its 40, so inl, dnl, model_agreement, model_agreement_6p9, the ratio model
  rows, function_corners and linearity_transistors had no figure at those corners; every other
  row read as in 3721b19. Each step took 1.6 to 2.4 times the processor time of that run (make
  trim 35.4 against 21.7 CPU-minutes, the flow 609 against about 330 CPU-s), 431.3 CPU-minutes
  and 6,408 s in all. Cause: the benches' cost, already over the budget (ci_cpu_budget), with
  no margin under the time-outs or CI's 2 hours on a slower machine. Not fixed: longer
  time-outs would not bring the run within CI's 2 hours; the costliest benches have to be cut or
  moved to make targets.
- The convert bench at ff timed out again in the clean-clone runs of 29354a2 and 4cfff49: its
  first conversion, at 5.2 pF, had not finished after 35 minutes. The same deck with the charge
  audit's block fixtures taken out (a sink at the frozen GTRIM into VREF and an array at the
  frozen OTRIM, 426 transistors beside the whole circuit) converted in 114 s of analysis, code
  100 (ngspice by hand, alone on the machine). Cause: the fixtures in the whole circuit's
  transient (the slow run's only warning, at its operating point, is a singular matrix at a
  node of the fixture sink). The earlier entry's cause for the slow conversion at
  5.0 pF at ff (the comparator near balance) is not borne out: at 5.2 pF it was as slow with
  the fixtures in. Fix: the fixtures run on their own (benches/audit.spice), over the window of
  the audited ramp that tools/linearity.py reads from the convert run. At tt, over the window
  of the CI run of 4cfff49, they give 21.69948 nA, as the fixture in the chain did, and an audit
  of -0.808 count against -0.808; the convert bench at ff then took 10.3 minutes with up to
  three other runs beside it (`signoff sim ... convert --corner ff`), with function_corners 502, linearity_transistors
  0.2025 and the audit -2.14 count (-2.14 in CI of 3721b19).
- The insel bench's transient carried its nine operating-point copies of insel and ran at ff as
  well, where it judges no transient row: 514 s of analysis at ss and 6.4 minutes at ff in the
  CI run of 4cfff49. Fix: the transients in a deck of their own (benches/insel_tran.spice, at
  ss): 218 s of analysis, with the same figures (settling 384.0 ns, isolation 0 counts, the checks
  87.85 ns, -8.00 and +8.00 fC).
- A 30 ns largest step in place of 20 ns (benches/chain.spice) took 15 to 21 % off the analysis
  time of the convert bench's conversions, with the same codes at ff (100, 502, 24, 980) and
  the ramps within 0.006 count; at tt the first conversion read 100 against 101, its ramp within
  0.002 count. Cause: a bridge sees an edge only at the next time point, so the step bounds the
  timing of every digital edge, and a larger step widens the window in which a trip near a
  clock edge moves the code. Not taken: the step stays 20 ns.
- tools/netlist wrote every cell's netlist anew on each make, so `make test` and `make trim`
  after `make all` extracted the four drawn blocks again. Fix: a netlist replaces the one built
  only where its text changed.
- The model bench at tt ran past its 20 minutes in `signoff sim` with at most three other runs
  beside it: the block runs took 5.5 minutes, the model's runs 7.8 (the ratiometric cases at tt
  6.6 of them), and the transistor chain had run 6.6 minutes when the bench was stopped; in the
  CI run of 4cfff49 the chain alone took 12.5 minutes at ff. Fix: 40 minutes for the model
  bench, and 20 for the short model bench, which took 8.4 minutes at ss in that run against its
  10. In the CI run of a4a98dd the model bench took 22.4, 18.2 and 17.3 minutes at tt, ss and
  ff.
- With these fixes the clean-clone CI run of commit a4a98dd on the slower machine exited 0 in
  5,100 s (ditcap OPEN, only pending rows failing) with the same codes, trim table and audit as
  before (-0.81, -0.33 and -2.14 counts at tt, ss and ff), but took 440.6 CPU-minutes: the model
  benches now run to their end, and 364.1 minutes went to ditcap. The 200-minute budget stays
  open (signoff/pending, ci_cpu_budget). The run of e63d4a1, the same benches, took 4,628 s and
  409.0 CPU-minutes with the same figures.
