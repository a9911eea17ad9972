Ditcap: the sequencer's VDDD current in power-down at transistor level, from its routed gates

* The routed sequencer (make all: build/flow/seq_gates.spice, kit standard cells) on its own VDDD
* branch, held in power-down: reset ends at 0.2 us with PD high, the clock runs for 12 periods
* and then stops low. Figures:
*   ivddd_pd_uA       clock running, mean over clock periods 5 to 12 (the clock gate is shut)
*   ivddd_stopped_nA  clock stopped, mean over periods 14 to 20
* Run by tools/seq_current.py as a command bench, which puts signoff's header ahead of this.

.include $ROOT/build/flow/seq_gates.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param tclk={1/fclk}
.csparam tc={1/fclk}
.csparam vhalf={vddd/2}
.param tstop={20 * tclk}

* supplies on from the start with uic: reset holds every register. The sequencer's own branch is
* fed from its source, the bench's buffers behind 1 Ohm.
.options method=gear reltol=1e-3 klu
vvseq vddd_seq 0 {vddd}
vvddd vddd_s 0 {vddd}
rvddd vddd_s vddd 1
vvssd vssd 0 0

* the clock: 13.56 MHz behind 50 Ohm, 1 ns edges, 12 periods, then low
vclk clk_s vssd pulse(0 {vddd} 0 1n 1n {tclk / 2 - 1n} {tclk} 12)
rclk clk_s clk 50

* controls through their source impedance with real edges, then kit buffers on VDDD, each loaded
* by its flop input and an estimated 5 fF of wire; PD high throughout, START low, CMP high
vrst rst_s vssd pwl(0 0 200n 0 202n {vddd})
rrst rst_s rst_b 1k
vpd pd_s vssd {vddd}
rpd pd_s pd_b 1k
vstart start_s vssd 0
rstart start_s start_b 1k
vcmp cmp_s vssd {vddd}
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

* phase lines: kit buffers on VDDD into the level shifters, each loaded by a level shifter's
* input (about 5 fF of gate) and an estimated 20 fF of wire to the analog blocks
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

.tran 5n {tstop} uic
.save i(vvseq) v(clk) v(pdo) v(sinko) v(ready) v(busy) v(done) v(xseq.n_gclk)

.control
set num_threads=1
run
* power-down held: PDA high and SINK low at the end of each window
let pd_from = 5 * tc
let pd_to = 12 * tc
let stop_from = 14 * tc
let stop_to = 20 * tc
let look_at = 20 * tc - 1n
meas tran i_pd avg i(vvseq) from=$&pd_from to=$&pd_to
meas tran i_stopped avg i(vvseq) from=$&stop_from to=$&stop_to
meas tran pda_pd find v(pdo) at=$&pd_to
meas tran sink_pd find v(sinko) at=$&pd_to
meas tran pda_stopped find v(pdo) at=$&look_at
meas tran sink_stopped find v(sinko) at=$&look_at
let ivddd_pd_ua = -i_pd * 1e6
let ivddd_stopped_na = -i_stopped * 1e9
let pda_high = (pda_pd gt vhalf) * (pda_stopped gt vhalf)
let sink_low = (sink_pd lt vhalf) * (sink_stopped lt vhalf)
print ivddd_pd_ua ivddd_stopped_na pda_high sink_low
rusage all
.endc
.end
