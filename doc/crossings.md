# Blocks at the crossings of the ranges

Each block's shortest bench was run once, outside CI, at the crossings of the specification's
ranges beyond the three sign-off corners: slow and cold (ss, 1.08 V, 0 C, the sign-off ss
corner), fast and hot at low supply (ff_low: ff, 1.08 V, 60 C), the passives against the
transistors (ss_bcs: ss devices with bcs resistors and capacitors, 1.08 V, 0 C; ff_wcs: ff
devices with wcs passives, 1.32 V, 60 C) and slow and hot (ss_hot: ss, 1.08 V, 60 C). The run is
`make crossings` (benches/design.toml through signoff sim), on the schematic with cmp, sw and
sink extracted. The sw block has no bench of its own in that configuration; its on-resistance
row runs at the sign-off corners in signoff/sw.toml, and the power-down bench covers its
leakage.

| block, figure | ss | ff_low | ss_bcs | ff_wcs | ss_hot | line |
|---|---|---|---|---|---|---|
| buf, phase margin light / heavy (deg) | 109.1 / 80.9 | 92.0 / 66.7 | 96.6 / 71.4 | 107.6 / 76.3 | 99.7 / 77.2 | >= 45 |
| buf, drive-plate step settled (us) | 1.78 | 1.09 | 1.12 | 1.59 | 2.08 | 2.36 (DISTRIBUTION) |
| buf, offset (mV, a gain term) | 1.87 | 0.38 | 0.21 | 1.08 | 2.45 | |
| cmp, delay spread over 4 to 250 mV overdrive (ns) | 0.13 | 0.03 | 0.12 | 0.04 | 0.09 | 22 |
| sink, current at GTRIM 16 (nA) | 21.78 | 21.42 | 21.78 | 21.49 | 21.87 | |
| sink, GTRIM steps (%) | 0.351 to 0.397 | 0.348 to 0.385 | 0.351 to 0.397 | 0.346 to 0.384 | 0.353 to 0.382 | 0 to 0.4 |
| refarr, step at the major carry (fF) | 2.568 | 2.141 | 2.135 | 2.575 | 2.568 | 4 (2 counts) |
| macro, VDDA current in power-down (nA) | 7.5 | 80.3 | 7.4 | 104.1 | 9.6 | 200 |

Every block works at every crossing and no line is missed, so no case is kept as a row of its
own. The buffer's settling at ss_hot (2.08 us) is the closest to its line.
