* Whole-circuit harness: supplies, reference, bias, clock and controls through real source
* impedances, static trim ties, the macro, its sensors and its sequencer. The deck that includes
* it sets cs, otrim, gtrim and tpd (power-down release), and drives the node start itself.
* Bench parameters with defaults here, which signoff's --at sets: cs2 (input 2's sensor), mode
* (MODE[1:0]), rref (the static RREF word) and iref_scale (IREF against its 1 uA). A deck must
* not set these four with .param, since this file's defaults come after it; a chain writes its
* own values on the ties (benches/chain.spice).

.include $ROOT/netlist/ditcap.spice
.include $ROOT/benches/sensor.spice
.include $ROOT/benches/seqio.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param cs2=5.6p mode=0 rref=0 iref_scale=1
.param tclk={1/fclk} tramp=100n
.csparam vhalf={vddd/2}
.func bit(code, n) {floor(code / 2^n) - 2 * floor(code / 2^(n + 1))}
* reltol 1e-3: no code moves from 1e-3 to 1e-5 or under another time-step pattern (doc/convergence.md);
* KLU factors the matrix in a third of the time of the default sparse solver, which takes about
* a sixth off a conversion, with the same codes and ramps within 0.001 count (doc/convergence.md)
.options method=gear reltol=1e-3 klu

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
iiref vdda iref pwl(0 0 {tpd} 0 {tpd + 1u} {1u * iref_scale})
rirefp vdda iref 100meg
* the bias's move between two readings of a chain, written by the chain (0 otherwise)
iirefx vdda iref dc 0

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

* MODE[1:0] as the chip's controller holds it, through 10 kOhm to VDDD or VSSD
rmodeh1 vddd mode1 {1e4 + 1e15 * (1 - bit(mode, 1))}
rmodel1 mode1 vssd {1e4 + 1e15 * bit(mode, 1)}
rmodeh0 vddd mode0 {1e4 + 1e15 * (1 - bit(mode, 0))}
rmodel0 mode0 vssd {1e4 + 1e15 * bit(mode, 0)}

* the static RREF word from the trim store, tied to VDDD or VSSD through 10 kOhm
rrrefh12 vddd rref12 {1e4 + 1e15 * (1 - bit(rref, 12))}
rrrefl12 rref12 vssd {1e4 + 1e15 * bit(rref, 12)}
rrrefh11 vddd rref11 {1e4 + 1e15 * (1 - bit(rref, 11))}
rrrefl11 rref11 vssd {1e4 + 1e15 * bit(rref, 11)}
rrrefh10 vddd rref10 {1e4 + 1e15 * (1 - bit(rref, 10))}
rrrefl10 rref10 vssd {1e4 + 1e15 * bit(rref, 10)}
rrrefh9 vddd rref9 {1e4 + 1e15 * (1 - bit(rref, 9))}
rrrefl9 rref9 vssd {1e4 + 1e15 * bit(rref, 9)}
rrrefh8 vddd rref8 {1e4 + 1e15 * (1 - bit(rref, 8))}
rrrefl8 rref8 vssd {1e4 + 1e15 * bit(rref, 8)}
rrrefh7 vddd rref7 {1e4 + 1e15 * (1 - bit(rref, 7))}
rrrefl7 rref7 vssd {1e4 + 1e15 * bit(rref, 7)}
rrrefh6 vddd rref6 {1e4 + 1e15 * (1 - bit(rref, 6))}
rrrefl6 rref6 vssd {1e4 + 1e15 * bit(rref, 6)}
rrrefh5 vddd rref5 {1e4 + 1e15 * (1 - bit(rref, 5))}
rrrefl5 rref5 vssd {1e4 + 1e15 * bit(rref, 5)}
rrrefh4 vddd rref4 {1e4 + 1e15 * (1 - bit(rref, 4))}
rrrefl4 rref4 vssd {1e4 + 1e15 * bit(rref, 4)}
rrrefh3 vddd rref3 {1e4 + 1e15 * (1 - bit(rref, 3))}
rrrefl3 rref3 vssd {1e4 + 1e15 * bit(rref, 3)}
rrrefh2 vddd rref2 {1e4 + 1e15 * (1 - bit(rref, 2))}
rrrefl2 rref2 vssd {1e4 + 1e15 * bit(rref, 2)}
rrrefh1 vddd rref1 {1e4 + 1e15 * (1 - bit(rref, 1))}
rrrefl1 rref1 vssd {1e4 + 1e15 * bit(rref, 1)}
rrrefh0 vddd rref0 {1e4 + 1e15 * (1 - bit(rref, 0))}
rrrefl0 rref0 vssd {1e4 + 1e15 * bit(rref, 0)}

* the macro, its two sensors and its sequencer
xdut vdda vssa vddd vssd vref iref cx_drv cx_sns cx2_drv cx2_sns pda ref drv bot sink
+ sel hold botr otrim9 otrim8 otrim7 otrim6 otrim5 otrim4 otrim3 otrim2 otrim1 otrim0
+ gtrim4 gtrim3 gtrim2 gtrim1 gtrim0 cmp ditcap
xsensor cx_drv cx_sns vdda vssa sensor cs={cs}
xsensor2 cx2_drv cx2_sns vdda vssa sensor cs={cs2}
xseq vddd vssd clk rst_n pd start cmp mode1 mode0
+ rref12 rref11 rref10 rref9 rref8 rref7 rref6 rref5 rref4 rref3 rref2 rref1 rref0
+ pda ref drv bot sink sel hold botr ready busy
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ rcode11 rcode10 rcode9 rcode8 rcode7 rcode6 rcode5 rcode4 rcode3 rcode2 rcode1 rcode0 seqio
