# Convergence of the whole-circuit code

The code of one conversion at mid-scale trims (OTRIM 512, GTRIM 16), whole circuit with the
comparator, the switch network and the sink extracted and the buffer and the array as
schematics, under four solver settings. Made by `make convergence` (benches/convergence.spice
through signoff sim) and written by tools/convergence_table.py from its output. A whole code
that does not move bounds the change below one count; the charge audit of the convert bench
compares the ramp's length in fractions of a count.

| corner | sensor | reltol 1e-3, sine clock (the benches' setting) | reltol 1e-4 | reltol 1e-5 | reltol 1e-3, 1 ns trapezoid clock | spread |
|---|---|---|---|---|---|---|
| ff | 5.2 pF | 333 | 333 | 333 | 333 | 0 |
| ff | 6 pF | 736 | 736 | 736 | 736 | 0 |
| tt | 5.2 pF | 103 | 103 | 103 | 103 | 0 |
| tt | 6 pF | 501 | 501 | 501 | 501 | 0 |

## Linear solver: KLU against the default sparse solver

The harness (benches/harness.spice) factors the matrix with KLU. One conversion at 5.2 pF
from wake-up, frozen trim, buf, cmp, sw and sink extracted, the trimmed bench's deck of commit
5307665 run twice by hand with ngspice, once with each solver:

| corner | solver | code | ramp (clock periods) | ngspice analysis time |
|---|---|---|---|---|
| tt, 1.08 V, 60 C | sparse | 101 | 122.53250 | 62.6 s |
| tt, 1.08 V, 60 C | KLU | 101 | 122.53345 | 52.1 s |
| ff, 1.32 V, 60 C | sparse | 100 | 122.11811 | 93.7 s |
| ff, 1.32 V, 60 C | KLU | 100 | 122.11838 | 79.6 s |

The codes are equal and the ramps agree within 0.001 count; the accepted timepoints and
iterations are the same within 0.1 %. The matrix factors in a third of the time (10.4 s against
3.2 s at tt), which takes about a sixth off a conversion. Each pair ran side by side on the same
machine. KLU is not used in .noise decks (kit notes).
