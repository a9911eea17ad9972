Ditcap: the sequencer's supply current at transistor level through a conversion, from its routed gates

* The routed sequencer (make all: build/flow/seq_gates.spice, kit standard cells) on its own
* VDDD branch through one short conversion whose comparator input trips 10 counts past the
* pedestal. The run starts with the registers where the wake-up count leaves them (awake, READY
* high, idle), set on each flop's latches by build/flow/seq_awake.ic (tools/seq_state.py): the
* 200 clocks of the wake-up at transistor level would cost hours. Figures:
*   qclk_convert_pc    charge per clock while converting, from BUSY rising to DONE rising, pC
*   ivddd_convert_ua   that charge per clock at fclk (13.56 MHz), uA
*   convert_clocks     clock periods from BUSY rising to DONE rising
*   code_read          CODE when DONE rose
*   ready_start        READY before START (1: the registers started awake)
* The sequencer's supply source feeds it alone; the bench's buffers have their own on VDDD.

.include $ROOT/build/flow/seq_gates.spice
.include $ROOT/build/flow/seq_awake.ic
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param tclk={1/fclk}
.csparam tc={1/fclk}
.csparam vhalf={vddd/2}
.csparam tstart_look={2 * tclk}
* control times in clock periods: the clock stays low for the first period while the gates
* settle, then rises on whole periods; inputs move a quarter period after an edge. START rises
* at 2.25 and is held 4 periods; BUSY follows at edge 5, SINK at edge 79, and CMP falls after
* edge 118, so CODE is 10 by the RTL and the gate-level logic (Icarus); DONE rises at edge 122.
.param tstart={2.25 * tclk} tcmp={118.6 * tclk} tstop={126 * tclk}
* first-order gear: at second order the run stopped on a too small time step at a clock edge
.options method=gear maxord=1 reltol=1e-3 klu

* an operating point with the registers held at their initial conditions, then the transient. The
* sequencer's own branch is fed from its source, the bench's buffers behind 1 Ohm.
vvseq vddd_seq 0 {vddd}
vvddd vddd_s 0 {vddd}
rvddd vddd_s vddd 1
vvssd vssd 0 0

* the clock: 13.56 MHz behind 50 Ohm, 1 ns edges, first rising after one period
vclk clk_s vssd pulse(0 {vddd} {tclk} 1n 1n {tclk / 2 - 1n} {tclk})
rclk clk_s clk 50

* controls through their source impedance with real edges, then kit buffers on VDDD, each
* loaded by its flop input and an estimated 5 fF of wire
vrst rst_s vssd {vddd}
rrst rst_s rst_b 1k
vpd pd_s vssd 0
rpd pd_s pd_b 1k
vstart start_s vssd pwl(0 0 {tstart} 0 {tstart + 2n} {vddd} {tstart + 4 * tclk} {vddd} {tstart + 4 * tclk + 2n} 0)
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

* the sequencer, reading input 1 in absolute readings: MODE and the static RREF word tied low
xseq clk rst_n pd start cmp vssd vssd vssd vssd vssd vssd vssd vssd vssd vssd vssd vssd vssd
+ vssd vssd pda ref drv bot sink sel hold botr ready busy done ovf rerr
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ rcode12 rcode11 rcode10 rcode9 rcode8 rcode7 rcode6 rcode5 rcode4 rcode3 rcode2 rcode1 rcode0
+ vddd_seq vssd seq_gates

* phase lines: kit buffers on VDDD into the level shifters, each of those loaded by a level
* shifter's input (about 5 fF of gate) and an estimated 20 fF of wire to the analog blocks
xopd pdo pda vddd vssd sg13g2_buf_2
xoref refo ref vddd vssd sg13g2_buf_2
xodrv drvo drv vddd vssd sg13g2_buf_2
xobot boto bot vddd vssd sg13g2_buf_2
xosink sinko sink vddd vssd sg13g2_buf_2
xosel selo sel vddd vssd sg13g2_buf_2
xohold holdo hold vddd vssd sg13g2_buf_2
xobotr botro botr vddd vssd sg13g2_buf_2
xlpd pdo vssd cparasitic c=25f
xlref refo vssd cparasitic c=25f
xldrv drvo vssd cparasitic c=25f
xlbot boto vssd cparasitic c=25f
xlsink sinko vssd cparasitic c=25f
xlsel selo vssd cparasitic c=25f
xlhold holdo vssd cparasitic c=25f
xlbotr botro vssd cparasitic c=25f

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
xlrerr rerr vssd cparasitic c=15f
xlrc12 rcode12 vssd cparasitic c=15f
xlrc11 rcode11 vssd cparasitic c=15f
xlrc10 rcode10 vssd cparasitic c=15f
xlrc9 rcode9 vssd cparasitic c=15f
xlrc8 rcode8 vssd cparasitic c=15f
xlrc7 rcode7 vssd cparasitic c=15f
xlrc6 rcode6 vssd cparasitic c=15f
xlrc5 rcode5 vssd cparasitic c=15f
xlrc4 rcode4 vssd cparasitic c=15f
xlrc3 rcode3 vssd cparasitic c=15f
xlrc2 rcode2 vssd cparasitic c=15f
xlrc1 rcode1 vssd cparasitic c=15f
xlrc0 rcode0 vssd cparasitic c=15f

.tran 5n {tstop}
.save i(vvseq) v(ready) v(busy) v(done) v(ovf) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4)
+ v(code3) v(code2) v(code1) v(code0) v(sinko)

.control
set num_threads=1
run
* the conversion: BUSY and DONE crossings, the charge between them over whole clock periods
meas tran ready_at find v(ready) at=$&tstart_look
meas tran t_busy when v(busy)=$&vhalf rise=1
meas tran t_done when v(done)=$&vhalf rise=1
meas tran q_convert integ i(vvseq) from=$&t_busy to=$&t_done
let convert_clocks = floor((t_done - t_busy) / tc + 0.5)
let qclk_convert_pc = -q_convert / convert_clocks * 1e12
let ivddd_convert_ua = qclk_convert_pc * 1e-12 / tc * 1e6
let ready_start = ready_at gt vhalf
let look = t_done + 10n
meas tran b9 find v(code9) at=$&look
meas tran b8 find v(code8) at=$&look
meas tran b7 find v(code7) at=$&look
meas tran b6 find v(code6) at=$&look
meas tran b5 find v(code5) at=$&look
meas tran b4 find v(code4) at=$&look
meas tran b3 find v(code3) at=$&look
meas tran b2 find v(code2) at=$&look
meas tran b1 find v(code1) at=$&look
meas tran b0 find v(code0) at=$&look
let code_read = 512 * (b9 gt vhalf) + 256 * (b8 gt vhalf) + 128 * (b7 gt vhalf) + 64 * (b6 gt vhalf)
let code_read = code_read + 32 * (b5 gt vhalf) + 16 * (b4 gt vhalf) + 8 * (b3 gt vhalf) + 4 * (b2 gt vhalf)
let code_read = code_read + 2 * (b1 gt vhalf) + (b0 gt vhalf)
print qclk_convert_pc ivddd_convert_ua convert_clocks code_read ready_start
rusage all
.endc
.end
