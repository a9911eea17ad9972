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
