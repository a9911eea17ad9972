Ditcap: the sequencer's supply current at transistor level, from its routed gate netlist

* The routed sequencer (make flow: build/flow/seq_gates.spice, kit standard cells) on its own
* VDDD branch, so that its current is read apart from the cells around it. Figures:
*   ivddd_pd_nA    power-down (PD high after reset), clock running: mean over 10 clock periods
*   ivddd_wake_uA  awake while the wake-up count runs (a counter stepping every clock, as the
*                  discharge counter does in a conversion): mean over 35 clock periods
* The run ends at 56 periods: longer runs, through a conversion, stopped on a too small time
* step (doc/failures.md), so the current over a whole conversion is not measured here.
* The sequencer's supply source feeds it alone; the bench's buffers have their own on VDDD.

.include $ROOT/build/flow/seq_gates.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param tclk={1/fclk}
.csparam tc={1/fclk}
.csparam vhalf={vddd/2}
* control times in clock periods; rising clock edges fall on whole periods, inputs move a
* quarter period after an edge. Reset ends at 0.2 us (2.7 periods); PD falls after 16 periods and
* the synchroniser releases at edge 18, so the wake-up count runs from edge 19 to the end. START
* and CMP stay where a conversion would take them (START at edge 221), after the run's end.
.param tpd={16.25 * tclk} tstart={220.25 * tclk} tcmp={594.25 * tclk} tstop={56 * tclk}
* one run is 56 clock periods of 3,400 PSP transistors, and its cost is in the device loads:
* about 65 accepted timepoints and 600 Newton iterations a period, about 15 CPU-seconds a period
* (rusage below). The time step is held to 5 ns: with 20 ns the Newton iteration stopped on a too
* small time step at edge 48, with 2 ns at the falling edge after 27 periods (doc/failures.md).
* KLU factors the 12,000 equations faster than the default solver. The run starts from zero node
* voltages with the supplies on (uic): reset holds every register.
.options method=gear reltol=1e-3 klu

* supplies on from the start (a ramp from zero stopped on a too small time step). The sequencer's
* own branch has no series resistance: through 1 Ohm, with or without 0.5 pF beside it, the
* Newton iteration stopped on a too small time step at node vddd_seq at the clock edge where the
* wake-up count starts (doc/failures.md). The bench's input and phase-line buffers sit behind
* the chip's supply network (1 Ohm).
vvseq vddd_seq 0 {vddd}
vvddd vddd_s 0 {vddd}
rvddd vddd_s vddd 1
vvssd vssd 0 0

* the clock: 13.56 MHz behind 50 Ohm, 1 ns edges
vclk clk_s vssd pulse(0 {vddd} 0 1n 1n {tclk / 2 - 1n} {tclk})
rclk clk_s clk 50

* controls through their source impedance with real edges, then kit buffers on VDDD, each
* loaded by its flop input and an estimated 5 fF of wire
vrst rst_s vssd pwl(0 0 200n 0 202n {vddd})
rrst rst_s rst_b 1k
vpd pd_s vssd pwl(0 {vddd} {tpd} {vddd} {tpd + 2n} 0)
rpd pd_s pd_b 1k
vstart start_s vssd pwl(0 0 {tstart} 0 {tstart + 2n} {vddd} {tstart + 3 * tclk} {vddd} {tstart + 3 * tclk + 2n} 0)
rstart start_s start_b 1k
* CMP high from the start (the sense node above the reference) until the trip
vcmp cmp_s vssd pwl(0 {vddd} {tcmp} {vddd} {tcmp + 2n} 0)
rcmp cmp_s cmp_b 1k
xirst rst_n rst_b vddd vssd sg13g2_buf_1
xipd pd pd_b vddd vssd sg13g2_buf_1
xistart start start_b vddd vssd sg13g2_buf_1
xicmp cmp cmp_b vddd vssd sg13g2_buf_1
xwrst rst_n vssd cparasitic c=5f
xwpd pd vssd cparasitic c=5f
xwstart start vssd cparasitic c=5f
xwcmp cmp vssd cparasitic c=5f

* the sequencer
xseq clk rst_n pd start cmp pda ref drv bot sink ready busy done ovf
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 vddd_seq vssd seq_gates

* phase lines: kit buffers on VDDD into the level shifters, each of those loaded by a level
* shifter's input (about 5 fF of gate) and an estimated 20 fF of wire to the analog blocks
xopd pdo pda vddd vssd sg13g2_buf_2
xoref refo ref vddd vssd sg13g2_buf_2
xodrv drvo drv vddd vssd sg13g2_buf_2
xobot boto bot vddd vssd sg13g2_buf_2
xosink sinko sink vddd vssd sg13g2_buf_2
xlpd pdo vssd cparasitic c=25f
xlref refo vssd cparasitic c=25f
xldrv drvo vssd cparasitic c=25f
xlbot boto vssd cparasitic c=25f
xlsink sinko vssd cparasitic c=25f

* flags and code leave the macro for the chip's registers: an estimated 15 fF each of wire and
* input
xlready ready vssd cparasitic c=15f
xlbusy busy vssd cparasitic c=15f
xldone done vssd cparasitic c=15f
xlovf ovf vssd cparasitic c=15f
xlc9 code9 vssd cparasitic c=15f
xlc8 code8 vssd cparasitic c=15f
xlc7 code7 vssd cparasitic c=15f
xlc6 code6 vssd cparasitic c=15f
xlc5 code5 vssd cparasitic c=15f
xlc4 code4 vssd cparasitic c=15f
xlc3 code3 vssd cparasitic c=15f
xlc2 code2 vssd cparasitic c=15f
xlc1 code1 vssd cparasitic c=15f
xlc0 code0 vssd cparasitic c=15f

.tran 5n {tstop} uic
.save i(vvseq) v(done) v(ready) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3)
+ v(code2) v(code1) v(code0)

.control
set num_threads=1
run
* power-down: PD high, reset released at 0.2 us, 10 periods before PD falls
let pd_from = 6 * tc
let pd_to = 16 * tc
meas tran i_pd avg i(vvseq) from=$&pd_from to=$&pd_to
* while the wake-up count runs (edges 21 to 55)
let wake_from = 20.75 * tc
let wake_to = 55.75 * tc
meas tran i_wake avg i(vvseq) from=$&wake_from to=$&wake_to
let ivddd_wake_ua = -i_wake * 1e6
print ivddd_wake_ua
let ivddd_pd_na = -i_pd * 1e9
print ivddd_pd_na
rusage all
.endc
.end
