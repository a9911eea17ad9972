Ditcap: the sequencer's supply current at transistor level, from its routed gate netlist

* The routed sequencer (make flow: build/flow/seq_gates.spice, kit standard cells) on its own
* VDDD branch, so that its current is read apart from the cells around it. Figures:
*   ivddd_pd_nA    power-down (PD high after reset), clock running: mean over 10 clock periods
*   ivddd_conv_uA  one conversion, from the clock edge that takes START to DONE: mean
*   conv_code      the code that conversion gives (270 by the RTL's cycle count: CMP falls
*                  after 300 discharge cycles, less the pedestal of 32, plus the synchroniser's
*                  two cycles)
* The sequencer's supply source feeds it alone; the bench's buffers have their own on VDDD.

.include $ROOT/build/flow/seq_gates.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param tclk={1/fclk}
.csparam tc={1/fclk}
.csparam vhalf={vddd/2}
* control times in clock periods; rising clock edges fall on whole periods, inputs move a
* quarter period after an edge. Reset ends at 0.2 us (2.7 periods); PD falls after 16 periods,
* the synchroniser releases at edge 18, READY rises at edge 218 (WAKE_CYCLES 200), START is
* taken at edge 221, DISCHARGE starts at edge 294, CMP falls 300 periods later, the code is
* taken at edge 597 and DONE rises at edge 598.
.param tpd={16.25 * tclk} tstart={220.25 * tclk} tcmp={594.25 * tclk} tstop={600 * tclk}
* one run is 600 clock periods of 3,400 PSP transistors, and its cost is in the device loads:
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
* the conversion: from a quarter period before the edge that takes START to a quarter period
* after DONE rises
let conv_from = 220.75 * tc
meas tran t_done when v(done)=$&vhalf rise=1
let conv_to = t_done + tc / 4
meas tran i_conv avg i(vvseq) from=$&conv_from to=$&conv_to
let t_code = t_done + tc / 2
meas tran c9 find v(code9) at=$&t_code
meas tran c8 find v(code8) at=$&t_code
meas tran c7 find v(code7) at=$&t_code
meas tran c6 find v(code6) at=$&t_code
meas tran c5 find v(code5) at=$&t_code
meas tran c4 find v(code4) at=$&t_code
meas tran c3 find v(code3) at=$&t_code
meas tran c2 find v(code2) at=$&t_code
meas tran c1 find v(code1) at=$&t_code
meas tran c0 find v(code0) at=$&t_code
let conv_code = 512 * (c9 gt vhalf) + 256 * (c8 gt vhalf) + 128 * (c7 gt vhalf) + 64 * (c6 gt vhalf) + 32 * (c5 gt vhalf) + 16 * (c4 gt vhalf) + 8 * (c3 gt vhalf) + 4 * (c2 gt vhalf) + 2 * (c1 gt vhalf) + (c0 gt vhalf)
let ivddd_pd_na = -i_pd * 1e9
let ivddd_conv_ua = -i_conv * 1e6
let conv_cycles = (t_done - conv_from) / tc
print ivddd_pd_na
print ivddd_conv_ua
print conv_code
print conv_cycles
rusage all
.endc
.end
