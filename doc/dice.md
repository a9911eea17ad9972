# Production trim on mismatched dice

The production trim was run on dice with device mismatch, to show that the codes stay within
the specification's windows (92 to 108 at 5.2 pF, 292 to 308 at 5.6 pF) over supply and
temperature on dice that are not nominal. The trimmed rows of sign-off run on nominal dice only.

## Procedure

`make trim-dice` (tools/trim_dice.py) runs the bench `dice` of benches/design.toml through
`signoff sim --samples 8 --seed 1` at each process corner, so the dice are the mismatch seeds
10001 to 10008 at tt, ss and ff. A seed draws the same mismatch at every supply, temperature and
trim code, so each die keeps its devices through its trim and its conversions. The whole circuit
is converted with buf, cmp, sw and sink extracted (merged fingers) and refarr as a schematic.

Each die is trimmed as in production, with the solve of tools/trim.py:

1. 5.2 and 5.6 pF converted from the calibration preset (OTRIM 321, GTRIM 16) at VDDA 1.2 V,
   VDDD 1.2 V and 27 C;
2. the codes solved, both points converted again at the solved codes, and solved once more;
3. the second solve frozen, and the die converted at 5.2 and 5.6 pF at VDDA 1.08 and 1.32 V and
   0 and 60 C, with VDDD at the process corner's own value, as in the trimmed rows.

Each step is one chained run (benches/trimmed.spice) of about 90 to 200 CPU-seconds on the
loaded build machine, 144 runs in all, three at a time. The command is not part of CI.

## First run

Run once on the circuit of commit 949914a, with the comparator before its headroom fix (design
review 3, R31): 144 runs in 109 minutes, none failed, and no die read outside either window at
any point. The rows below are codes at 5.2 pF / 5.6 pF (transistors, whole circuit, extracted
buf, cmp, sw and sink).

Trim at 1.2 V and 27 C (each pass converts both points):

| process | die | codes at the preset | first solve, OTRIM / GTRIM | codes there | frozen OTRIM / GTRIM |
|---|---|---|---|---|---|
| ff | 10001 | 539 / 741 | 727 / 19 | 102 / 301 | 729 / 18 |
| ff | 10002 | 539 / 739 | 733 / 16 | 99 / 299 | 732 / 16 |
| ff | 10003 | 542 / 743 | 734 / 17 | 98 / 298 | 732 / 17 |
| ff | 10004 | 534 / 735 | 724 / 17 | 102 / 302 | 726 / 17 |
| ff | 10005 | 532 / 732 | 725 / 16 | 98 / 298 | 723 / 16 |
| ff | 10006 | 545 / 751 | 721 / 24 | 103 / 302 | 724 / 23 |
| ff | 10007 | 543 / 745 | 731 / 19 | 98 / 298 | 729 / 19 |
| ff | 10008 | 556 / 759 | 743 / 20 | 99 / 298 | 743 / 19 |
| ss | 10001 | 123 / 321 | 340 / 13 | 100 / 301 | 340 / 14 |
| ss | 10002 | 125 / 323 | 342 / 13 | 100 / 300 | 342 / 13 |
| ss | 10003 | 125 / 323 | 342 / 13 | 100 / 300 | 342 / 13 |
| ss | 10004 | 120 / 317 | 338 / 12 | 100 / 300 | 338 / 12 |
| ss | 10005 | 114 / 311 | 334 / 12 | 99 / 299 | 333 / 12 |
| ss | 10006 | 120 / 321 | 336 / 17 | 100 / 300 | 336 / 17 |
| ss | 10007 | 123 / 322 | 339 / 15 | 100 / 300 | 339 / 15 |
| ss | 10008 | 139 / 339 | 352 / 16 | 99 / 299 | 351 / 16 |
| tt | 10001 | 329 / 528 | 518 / 15 | 98 / 298 | 516 / 15 |
| tt | 10002 | 330 / 529 | 519 / 15 | 99 / 298 | 519 / 14 |
| tt | 10003 | 331 / 530 | 519 / 15 | 100 / 299 | 520 / 14 |
| tt | 10004 | 325 / 523 | 516 / 13 | 98 / 299 | 514 / 14 |
| tt | 10005 | 320 / 518 | 511 / 13 | 99 / 300 | 510 / 14 |
| tt | 10006 | 329 / 532 | 511 / 20 | 101 / 300 | 512 / 19 |
| tt | 10007 | 330 / 530 | 517 / 16 | 99 / 299 | 516 / 16 |
| tt | 10008 | 345 / 546 | 529 / 17 | 100 / 300 | 529 / 17 |

Frozen codes at the supply and temperature extremes:

| process | die | 1.08 V, 0 C | 1.32 V, 0 C | 1.08 V, 60 C | 1.32 V, 60 C |
|---|---|---|---|---|---|
| ff | 10001 | 100 / 300 | 100 / 300 | 96 / 297 | 100 / 300 |
| ff | 10002 | 100 / 300 | 100 / 300 | 100 / 302 | 100 / 301 |
| ff | 10003 | 100 / 300 | 100 / 300 | 94 / 295 | 100 / 301 |
| ff | 10004 | 100 / 300 | 100 / 300 | 97 / 297 | 100 / 300 |
| ff | 10005 | 100 / 301 | 100 / 300 | 97 / 298 | 100 / 301 |
| ff | 10006 | 101 / 301 | 101 / 300 | 98 / 299 | 101 / 301 |
| ff | 10007 | 100 / 301 | 100 / 300 | 102 / 303 | 101 / 301 |
| ff | 10008 | 99 / 300 | 99 / 299 | 105 / 306 | 100 / 300 |
| ss | 10001 | 100 / 302 | 100 / 300 | 98 / 298 | 99 / 298 |
| ss | 10002 | 101 / 303 | 100 / 300 | 100 / 300 | 100 / 299 |
| ss | 10003 | 101 / 303 | 101 / 301 | 98 / 298 | 100 / 299 |
| ss | 10004 | 101 / 303 | 101 / 301 | 99 / 299 | 99 / 299 |
| ss | 10005 | 101 / 303 | 101 / 301 | 100 / 300 | 100 / 299 |
| ss | 10006 | 101 / 303 | 101 / 302 | 99 / 299 | 99 / 298 |
| ss | 10007 | 101 / 302 | 100 / 301 | 100 / 299 | 100 / 299 |
| ss | 10008 | 101 / 303 | 100 / 301 | 100 / 301 | 100 / 299 |
| tt | 10001 | 101 / 302 | 101 / 301 | 98 / 298 | 101 / 299 |
| tt | 10002 | 100 / 301 | 100 / 300 | 99 / 299 | 100 / 299 |
| tt | 10003 | 99 / 300 | 100 / 300 | 95 / 296 | 99 / 299 |
| tt | 10004 | 101 / 301 | 101 / 301 | 98 / 298 | 100 / 299 |
| tt | 10005 | 100 / 301 | 100 / 300 | 98 / 297 | 100 / 299 |
| tt | 10006 | 101 / 302 | 101 / 301 | 98 / 298 | 100 / 299 |
| tt | 10007 | 101 / 301 | 100 / 301 | 100 / 300 | 100 / 299 |
| tt | 10008 | 100 / 301 | 100 / 300 | 101 / 301 | 100 / 299 |

Misses outside 92 to 108 or 292 to 308: none. The drift from the trim point is largest at
1.08 V and 60 C, where the ff dice spread from 94 to 105 and 295 to 306 and the tt dice from 95
to 101 and 296 to 301; at 0 C and at 1.32 V every die stays within 3 counts of 100 and 300. This
is the pattern that design review 3 found (R31), but none of these eight ff dice reaches its
108 / 309: the closest is die 10008 at 105 / 306. Eight dice a corner cannot bound the tail, and
the margin at ff, 1.08 V, 60 C is 3 counts on this sample.

## After the comparator's headroom fix

Run again on commit 3f13d14, with the comparator's load resistors at 32 um, its 5 uA tail and
the buffer of the noise margin (the same seeds, trim point and extremes): 144 runs, none failed,
and no die outside either window.

Trim at 1.2 V and 27 C:

| process | die | codes at the preset | first solve, OTRIM / GTRIM | codes there | frozen OTRIM / GTRIM |
|---|---|---|---|---|---|
| ff | 10001 | 532 / 732 | 725 / 16 | 99 / 299 | 724 / 16 |
| ff | 10002 | 533 / 734 | 723 / 17 | 99 / 300 | 722 / 18 |
| ff | 10003 | 534 / 734 | 728 / 16 | 98 / 298 | 726 / 16 |
| ff | 10004 | 533 / 731 | 733 / 13 | 97 / 298 | 730 / 14 |
| ff | 10005 | 533 / 735 | 720 / 19 | 100 / 300 | 720 / 19 |
| ff | 10006 | 544 / 748 | 726 / 22 | 99 / 299 | 725 / 22 |
| ff | 10007 | 561 / 764 | 749 / 20 | 96 / 296 | 745 / 20 |
| ff | 10008 | 551 / 753 | 740 / 19 | 100 / 299 | 741 / 18 |
| ss | 10001 | 115 / 312 | 334 / 12 | 100 / 300 | 334 / 12 |
| ss | 10002 | 113 / 312 | 332 / 15 | 100 / 299 | 332 / 14 |
| ss | 10003 | 118 / 315 | 337 / 12 | 99 / 299 | 336 / 12 |
| ss | 10004 | 121 / 317 | 340 / 10 | 100 / 300 | 340 / 10 |
| ss | 10005 | 114 / 312 | 333 / 13 | 100 / 300 | 333 / 13 |
| ss | 10006 | 120 / 321 | 336 / 17 | 100 / 301 | 336 / 18 |
| ss | 10007 | 142 / 343 | 353 / 17 | 101 / 301 | 354 / 17 |
| ss | 10008 | 136 / 335 | 350 / 15 | 100 / 299 | 350 / 14 |
| tt | 10001 | 321 / 518 | 513 / 12 | 99 / 299 | 512 / 12 |
| tt | 10002 | 320 / 519 | 509 / 15 | 100 / 300 | 509 / 15 |
| tt | 10003 | 323 / 521 | 514 / 13 | 100 / 300 | 514 / 13 |
| tt | 10004 | 324 / 521 | 516 / 12 | 101 / 300 | 517 / 11 |
| tt | 10005 | 321 / 520 | 510 / 15 | 99 / 299 | 509 / 15 |
| tt | 10006 | 330 / 532 | 514 / 19 | 99 / 298 | 514 / 18 |
| tt | 10007 | 349 / 551 | 531 / 19 | 99 / 299 | 530 / 19 |
| tt | 10008 | 341 / 541 | 527 / 16 | 100 / 299 | 528 / 15 |

Frozen codes at the supply and temperature extremes:

| process | die | 1.08 V, 0 C | 1.32 V, 0 C | 1.08 V, 60 C | 1.32 V, 60 C |
|---|---|---|---|---|---|
| ff | 10001 | 100 / 300 | 100 / 300 | 100 / 301 | 100 / 301 |
| ff | 10002 | 99 / 299 | 100 / 299 | 100 / 301 | 101 / 301 |
| ff | 10003 | 100 / 301 | 100 / 301 | 100 / 301 | 100 / 301 |
| ff | 10004 | 100 / 300 | 100 / 300 | 99 / 300 | 100 / 300 |
| ff | 10005 | 101 / 301 | 101 / 300 | 100 / 300 | 100 / 300 |
| ff | 10006 | 101 / 301 | 101 / 301 | 99 / 300 | 100 / 301 |
| ff | 10007 | 100 / 301 | 100 / 300 | 100 / 302 | 100 / 301 |
| ff | 10008 | 99 / 299 | 99 / 299 | 98 / 299 | 99 / 299 |
| ss | 10001 | 100 / 302 | 100 / 300 | 100 / 300 | 100 / 299 |
| ss | 10002 | 100 / 301 | 100 / 300 | 100 / 300 | 100 / 299 |
| ss | 10003 | 101 / 303 | 101 / 301 | 100 / 300 | 100 / 299 |
| ss | 10004 | 101 / 301 | 101 / 301 | 100 / 300 | 100 / 299 |
| ss | 10005 | 101 / 303 | 101 / 302 | 99 / 299 | 99 / 299 |
| ss | 10006 | 100 / 302 | 101 / 301 | 99 / 299 | 100 / 298 |
| ss | 10007 | 100 / 301 | 100 / 300 | 99 / 299 | 99 / 298 |
| ss | 10008 | 101 / 302 | 101 / 301 | 100 / 300 | 100 / 299 |
| tt | 10001 | 100 / 302 | 100 / 301 | 100 / 300 | 100 / 300 |
| tt | 10002 | 100 / 301 | 100 / 300 | 100 / 300 | 101 / 300 |
| tt | 10003 | 100 / 301 | 100 / 300 | 99 / 299 | 99 / 299 |
| tt | 10004 | 100 / 301 | 101 / 301 | 100 / 300 | 100 / 300 |
| tt | 10005 | 100 / 301 | 101 / 301 | 99 / 299 | 99 / 299 |
| tt | 10006 | 99 / 301 | 100 / 301 | 98 / 298 | 99 / 298 |
| tt | 10007 | 101 / 301 | 101 / 300 | 101 / 300 | 101 / 299 |
| tt | 10008 | 100 / 301 | 100 / 300 | 99 / 299 | 99 / 299 |

Misses outside 92 to 108 or 292 to 308: none. Every die now stays within 3 counts of 100 and
300 at every extreme: 98 to 101 and 298 to 303 over all 24 dice, and at ff, 1.08 V, 60 C 98 to
100 and 299 to 302, where the first run spread from 94 to 105 and 295 to 306. The comparator's
offset no longer moves with the supply and temperature there (cmp_offset_drift, signoff/ditcap.toml).

## Rerun

After a change of the comparator (or any block), `make trim-dice` is run again on the rebuilt
cells and drawn blocks (`make all` first) and this page is updated from build/dice/dice.md. It
takes about 110 minutes at three runs at a time on a shared 8-core machine, and about 4 to 6
CPU-hours in all.
