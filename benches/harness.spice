* Whole-circuit harness: supplies, reference, bias, clock and controls through real source
* impedances, static trim ties, the macro, its sensor and its sequencer. The deck that includes
* it sets cs, otrim, gtrim and tpd (power-down release), and drives the node start itself.

.include $ROOT/netlist/ditcap.spice
.include $ROOT/benches/sensor.spice
.include $ROOT/benches/seqio.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param tclk={1/fclk} tramp=100n
.csparam vhalf={vddd/2}
.func bit(code, n) {floor(code / 2^n) - 2 * floor(code / 2^(n + 1))}
* reltol 1e-3: no code moves from 1e-3 to 1e-5 or under another time-step pattern (doc/convergence.md)
.options method=gear reltol=1e-3

* supplies behind the chip's supply network, powering up from zero so that every node
* starts defined (a floating sense node makes ngspice's operating point fail)
vvdda vdda_s 0 pwl(0 0 {tramp} {vdd})
rvdda vdda_s vdda 1
vvddd vddd_s 0 pwl(0 0 {tramp} {vddd})
rvddd vddd_s vddd 1
vvssa vssa 0 0
vvssd vssd 0 0

* reference voltage and bias current, both asleep while PD is high
vvref vref_s vssa pwl(0 0 {tramp} {vref})
rvref vref_s vref 1k
iiref vdda iref pwl(0 0 {tpd} 0 {tpd + 1u} 1u)
rirefp vdda iref 100meg

* the clock is the sine of a 13.56 MHz crystal oscillator behind 50 Ohm, 51 V/us at the logic
* threshold. A 1 ns trapezoid gives the same codes (doc/convergence.md) but puts four breakpoints
* in every clock period, which doubles the cost of a conversion.
vclk clk_s vssd sin({vddd / 2} {vddd / 2} {fclk})
rclk clk_s clk 50

* controls through their source impedance, with real edges
vrst rst_s vssd pwl(0 0 200n 0 202n {vddd})
rrst rst_s rst_n 1k
vpd pd_s vssd pwl(0 0 {tramp} {vddd} {tpd} {vddd} {tpd + 2n} 0)
rpd pd_s pd 1k

* static trim pins, tied to VDDA or VSSA through 10 kOhm as the trim store would hold them
rotrimh9 vdda otrim9 {1e4 + 1e15 * (1 - bit(otrim, 9))}
rotriml9 otrim9 vssa {1e4 + 1e15 * bit(otrim, 9)}
rotrimh8 vdda otrim8 {1e4 + 1e15 * (1 - bit(otrim, 8))}
rotriml8 otrim8 vssa {1e4 + 1e15 * bit(otrim, 8)}
rotrimh7 vdda otrim7 {1e4 + 1e15 * (1 - bit(otrim, 7))}
rotriml7 otrim7 vssa {1e4 + 1e15 * bit(otrim, 7)}
rotrimh6 vdda otrim6 {1e4 + 1e15 * (1 - bit(otrim, 6))}
rotriml6 otrim6 vssa {1e4 + 1e15 * bit(otrim, 6)}
rotrimh5 vdda otrim5 {1e4 + 1e15 * (1 - bit(otrim, 5))}
rotriml5 otrim5 vssa {1e4 + 1e15 * bit(otrim, 5)}
rotrimh4 vdda otrim4 {1e4 + 1e15 * (1 - bit(otrim, 4))}
rotriml4 otrim4 vssa {1e4 + 1e15 * bit(otrim, 4)}
rotrimh3 vdda otrim3 {1e4 + 1e15 * (1 - bit(otrim, 3))}
rotriml3 otrim3 vssa {1e4 + 1e15 * bit(otrim, 3)}
rotrimh2 vdda otrim2 {1e4 + 1e15 * (1 - bit(otrim, 2))}
rotriml2 otrim2 vssa {1e4 + 1e15 * bit(otrim, 2)}
rotrimh1 vdda otrim1 {1e4 + 1e15 * (1 - bit(otrim, 1))}
rotriml1 otrim1 vssa {1e4 + 1e15 * bit(otrim, 1)}
rotrimh0 vdda otrim0 {1e4 + 1e15 * (1 - bit(otrim, 0))}
rotriml0 otrim0 vssa {1e4 + 1e15 * bit(otrim, 0)}
rgtrimh4 vdda gtrim4 {1e4 + 1e15 * (1 - bit(gtrim, 4))}
rgtriml4 gtrim4 vssa {1e4 + 1e15 * bit(gtrim, 4)}
rgtrimh3 vdda gtrim3 {1e4 + 1e15 * (1 - bit(gtrim, 3))}
rgtriml3 gtrim3 vssa {1e4 + 1e15 * bit(gtrim, 3)}
rgtrimh2 vdda gtrim2 {1e4 + 1e15 * (1 - bit(gtrim, 2))}
rgtriml2 gtrim2 vssa {1e4 + 1e15 * bit(gtrim, 2)}
rgtrimh1 vdda gtrim1 {1e4 + 1e15 * (1 - bit(gtrim, 1))}
rgtriml1 gtrim1 vssa {1e4 + 1e15 * bit(gtrim, 1)}
rgtrimh0 vdda gtrim0 {1e4 + 1e15 * (1 - bit(gtrim, 0))}
rgtriml0 gtrim0 vssa {1e4 + 1e15 * bit(gtrim, 0)}

* the macro, its sensor and its sequencer
xdut vdda vssa vddd vssd vref iref cx_drv cx_sns cx2_drv cx2_sns pda ref drv bot sink
+ sel hold bot otrim9 otrim8 otrim7 otrim6 otrim5 otrim4 otrim3 otrim2 otrim1 otrim0
+ gtrim4 gtrim3 gtrim2 gtrim1 gtrim0 cmp ditcap
* until the sequencer drives SEL, HOLD and BOTR: SEL and HOLD held low through 1 kOhm (input 1,
* absolute readings only) and BOTR on the BOT line's net, so the reference bank follows the base
rsel sel vssd 1k
rhold hold vssd 1k
xsensor cx_drv cx_sns vdda vssa sensor cs={cs}
* the second sensor, 6.0 pF unless a deck sets cs2 after including this file or with
* alterparam (the last .param of a name wins)
.param cs2=6p
xsensor2 cx2_drv cx2_sns vdda vssa sensor cs={cs2}
xseq vddd vssd clk rst_n pd start cmp pda ref drv bot sink ready busy done ovf
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 seqio
