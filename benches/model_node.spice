Ditcap model parameters: sense-node capacitance and the ramps that give the charge the transfer leaves out

* The macro and its sensor with the phase lines driven as the sequencer drives them (kit buffers
* on VDDD, one clock apart as in a conversion), without the clock or the counter:
*   transient: CHARGE, then S_ref opens, DRV and BOT step (DISTRIBUTION) and after 32 clocks
*   the sink connects; the time for SNS to come back to VREFB is printed for a sensor 20 fF,
*   1.0 pF and 2.0 pF above Cr (ramps of about 10, 500 and 1,000 clocks). Against the sink and
*   array runs these give the charge that the transfer VREFB (Cs - Cr) leaves out, as a
*   quadratic in the shared charge (tools/model_bench.py).
*   ac: the node's capacitance in DISCHARGE, probed on SNS at 10 kHz, 20 mV above VREFB: with the
*   20 fF sensor on input 1, with the same sensor on input 2 selected, and with both pads held off
*   SNS as in the reference conversion (no sensor on the node).
* The deck that includes this sets otrim_frozen, gtrim_frozen and cr_frozen (F).
.include $ROOT/netlist/ditcap.spice
.include $ROOT/benches/sensor.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param tclk={1 / fclk} tref=0.3u tedge=100p
.param tdist={tref + tclk} tsink={tref + 33 * tclk}
.param cs={cr_frozen + 20f} cs_large={cr_frozen + 1p} cs_full={cr_frozen + 2p}
.func bit(code, n) {floor(code / 2^n) - 2 * floor(code / 2^(n + 1))}

vvdda vdda_s 0 {vdd}
rvdda vdda_s vdda 1
vvddd vddd_s 0 {vddd}
rvddd vddd_s vddd 1
vvssa vssa 0 0
vvssd vssd 0 0

vvref vref_s vssa {vref}
rvref vref_s vref 1k
iiref vdda iref 1u
rirefp vdda iref 100meg

* phase lines: PD low, REF falls, then DRV and BOT rise, then SINK rises
vpd pd_l vssd 0
vref ref_l vssd pwl(0 {vddd} {tref} {vddd} {tref + tedge} 0)
vdrv drv_l vssd pwl(0 0 {tdist} 0 {tdist + tedge} {vddd})
vbot bot_l vssd pwl(0 0 {tdist} 0 {tdist + tedge} {vddd})
vsink sink_l vssd pwl(0 0 {tsink} 0 {tsink + tedge} {vddd})
vsel sel_l vssd 0
vhold hold_l vssd 0
vbotr botr_l vssd pwl(0 0 {tdist} 0 {tdist + tedge} {vddd})
xopd pda pd_l vddd vssd sg13g2_buf_2
xoref ref ref_l vddd vssd sg13g2_buf_2
xodrv drv drv_l vddd vssd sg13g2_buf_2
xobot bot bot_l vddd vssd sg13g2_buf_2
xosink sink sink_l vddd vssd sg13g2_buf_2
xosel sel sel_l vddd vssd sg13g2_buf_2
xohold hold hold_l vddd vssd sg13g2_buf_2
xobotr botr botr_l vddd vssd sg13g2_buf_2

rotrimh9 vdda otrim9 {1e4 + 1e15 * (1 - bit(otrim_frozen, 9))}
rotriml9 otrim9 vssa {1e4 + 1e15 * bit(otrim_frozen, 9)}
rotrimh8 vdda otrim8 {1e4 + 1e15 * (1 - bit(otrim_frozen, 8))}
rotriml8 otrim8 vssa {1e4 + 1e15 * bit(otrim_frozen, 8)}
rotrimh7 vdda otrim7 {1e4 + 1e15 * (1 - bit(otrim_frozen, 7))}
rotriml7 otrim7 vssa {1e4 + 1e15 * bit(otrim_frozen, 7)}
rotrimh6 vdda otrim6 {1e4 + 1e15 * (1 - bit(otrim_frozen, 6))}
rotriml6 otrim6 vssa {1e4 + 1e15 * bit(otrim_frozen, 6)}
rotrimh5 vdda otrim5 {1e4 + 1e15 * (1 - bit(otrim_frozen, 5))}
rotriml5 otrim5 vssa {1e4 + 1e15 * bit(otrim_frozen, 5)}
rotrimh4 vdda otrim4 {1e4 + 1e15 * (1 - bit(otrim_frozen, 4))}
rotriml4 otrim4 vssa {1e4 + 1e15 * bit(otrim_frozen, 4)}
rotrimh3 vdda otrim3 {1e4 + 1e15 * (1 - bit(otrim_frozen, 3))}
rotriml3 otrim3 vssa {1e4 + 1e15 * bit(otrim_frozen, 3)}
rotrimh2 vdda otrim2 {1e4 + 1e15 * (1 - bit(otrim_frozen, 2))}
rotriml2 otrim2 vssa {1e4 + 1e15 * bit(otrim_frozen, 2)}
rotrimh1 vdda otrim1 {1e4 + 1e15 * (1 - bit(otrim_frozen, 1))}
rotriml1 otrim1 vssa {1e4 + 1e15 * bit(otrim_frozen, 1)}
rotrimh0 vdda otrim0 {1e4 + 1e15 * (1 - bit(otrim_frozen, 0))}
rotriml0 otrim0 vssa {1e4 + 1e15 * bit(otrim_frozen, 0)}
rgtrimh4 vdda gtrim4 {1e4 + 1e15 * (1 - bit(gtrim_frozen, 4))}
rgtriml4 gtrim4 vssa {1e4 + 1e15 * bit(gtrim_frozen, 4)}
rgtrimh3 vdda gtrim3 {1e4 + 1e15 * (1 - bit(gtrim_frozen, 3))}
rgtriml3 gtrim3 vssa {1e4 + 1e15 * bit(gtrim_frozen, 3)}
rgtrimh2 vdda gtrim2 {1e4 + 1e15 * (1 - bit(gtrim_frozen, 2))}
rgtriml2 gtrim2 vssa {1e4 + 1e15 * bit(gtrim_frozen, 2)}
rgtrimh1 vdda gtrim1 {1e4 + 1e15 * (1 - bit(gtrim_frozen, 1))}
rgtriml1 gtrim1 vssa {1e4 + 1e15 * bit(gtrim_frozen, 1)}
rgtrimh0 vdda gtrim0 {1e4 + 1e15 * (1 - bit(gtrim_frozen, 0))}
rgtriml0 gtrim0 vssa {1e4 + 1e15 * bit(gtrim_frozen, 0)}

xdut vdda vssa vddd vssd vref iref cx_drv cx_sns cx2_drv cx2_sns pda ref drv bot sink
+ sel hold botr otrim9 otrim8 otrim7 otrim6 otrim5 otrim4 otrim3 otrim2 otrim1 otrim0
+ gtrim4 gtrim3 gtrim2 gtrim1 gtrim0 cmp ditcap
xsensor cx_drv cx_sns vdda vssa sensor cs={cs}
xsensor2 cx2_drv cx2_sns vdda vssa sensor cs={cs}
* CMP's load: one standard-cell input and its wire, as in the whole circuit
xcmpl cmpq cmp vddd vssd sg13g2_buf_1

* capacitance probe on SNS, open (1 POhm) during the transient
vprobe probe vssa dc {vref + 0.02} ac 1
rprobe probe xdut.sns 1e15

.csparam vhalf={vddd / 2}
.csparam tsink_v={tsink}
.csparam tstop={tsink + 1.5u}
.csparam tstop_large={tsink + 45u}
.csparam cs_large_v={cs_large}
.csparam tstop_full={tsink + 85u}
.csparam cs_full_v={cs_full}
.csparam cs_v={cs}
.csparam cr_v={cr_frozen}
.csparam vddd_v={vddd}

.options method=gear reltol=1e-3 abstol=1e-15 chgtol=1e-18
.control
set num_threads=1
save v(xdut.sns) v(xdut.vrefb) v(sink_l) vprobe#branch
tran 2n $&tstop 0 10n
meas tran t_edge when v(sink_l)=$&vhalf rise=1
meas tran t_back when v(xdut.sns)=v(xdut.vrefb) fall=1 td=$&tsink_v
meas tran vrefb_ramp avg v(xdut.vrefb) from=$&t_edge to=$&t_back
let t_ramp = t_back - t_edge
set t_ramp = "$&t_ramp"
set vrefb_ramp = "$&vrefb_ramp"

* the larger sensors: the same phases, ramps as long as conversions at 6.0 and 7.0 pF; the
* ramp is smooth, so the step is held to 1 us: against 200 ns the ramps moved by 0.3 and 0.6 ns
* (0.004 and 0.008 count) and the deck took 43 % less time (doc/failures.md, model)
alter @c.xsensor.cm[capacitance] = $&cs_large_v
tran 2n $&tstop_large 0 1u
let t_back = 0
meas tran t_edge when v(sink_l)=$&vhalf rise=1
meas tran t_back when v(xdut.sns)=v(xdut.vrefb) fall=1 td=$&tsink_v
if t_back le t_edge
  echo "Error: SNS does not come back to VREFB with the 1 pF signal"
end
meas tran vrefb_large avg v(xdut.vrefb) from=$&t_edge to=$&t_back
let t_large = t_back - t_edge
set t_large = "$&t_large"
set vrefb_large = "$&vrefb_large"

alter @c.xsensor.cm[capacitance] = $&cs_full_v
tran 2n $&tstop_full 0 1u
let t_back = 0
meas tran t_edge when v(sink_l)=$&vhalf rise=1
meas tran t_back when v(xdut.sns)=v(xdut.vrefb) fall=1 td=$&tsink_v
if t_back le t_edge
  echo "Error: SNS does not come back to VREFB with the 2 pF signal"
end
meas tran vrefb_full avg v(xdut.vrefb) from=$&t_edge to=$&t_back
let t_full = t_back - t_edge
set t_full = "$&t_full"
set vrefb_full = "$&vrefb_full"
alter @c.xsensor.cm[capacitance] = $&cs_v

* DISCHARGE held still for the capacitance
alter @vref[pwl] = [ 0 0 1 0 ]
alter @vdrv[pwl] = [ 0 $&vddd_v 1 $&vddd_v ]
alter @vbot[pwl] = [ 0 $&vddd_v 1 $&vddd_v ]
alter @vsink[pwl] = [ 0 $&vddd_v 1 $&vddd_v ]
alter @vbotr[pwl] = [ 0 $&vddd_v 1 $&vddd_v ]
alter @rprobe[resistance] = 1
ac lin 1 10k 10k
let ctot = mag(vprobe#branch) / (2 * pi * 10e3)
set ctot = "$&ctot"

* input 2 selected
alter vsel dc = $&vddd_v
ac lin 1 10k 10k
let ctot2 = mag(vprobe#branch) / (2 * pi * 10e3)
set ctot2 = "$&ctot2"

* both pads held off SNS, as in the reference conversion: drive plates, BOT and BOTR at VREFB.
* S_sink is open here: with it closed the operating point did not converge at ss (dynamic and
* true gmin stepping and source stepping failed, doc/failures.md, model), so the sink's
* output node (about 20 fF of wire and junctions) is left out of c_fixed_ref
alter vsel dc = 0
alter vhold dc = $&vddd_v
alter @vbot[pwl] = [ 0 0 1 0 ]
alter @vbotr[pwl] = [ 0 0 1 0 ]
alter @vsink[pwl] = [ 0 0 1 0 ]
ac lin 1 10k 10k
let ctot_ref = mag(vprobe#branch) / (2 * pi * 10e3)
let ctot = $ctot
let ctot_pf = ctot * 1e12
let c_fixed_pf = (ctot - cs_v) * 1e12
let c_fixed2_pf = ($ctot2 - cs_v) * 1e12
let c_fixed_ref_pf = ctot_ref * 1e12
let cs_pf = cs_v * 1e12
let t_ramp_ns = $t_ramp * 1e9
let vrefb_mv = $vrefb_ramp * 1e3
echo "cs_node_pf = $&cs_pf"
echo "ctot_pf = $&ctot_pf"
echo "c_fixed_pf = $&c_fixed_pf"
echo "c_fixed2_pf = $&c_fixed2_pf"
echo "c_fixed_ref_pf = $&c_fixed_ref_pf"
echo "t_ramp_ns = $&t_ramp_ns"
echo "vrefb_node_mv = $&vrefb_mv"
let cs_large_pf = cs_large_v * 1e12
let cs_full_pf = cs_full_v * 1e12
let t_large_us = $t_large * 1e6
let t_full_us = $t_full * 1e6
let vrefb_large_mv = $vrefb_large * 1e3
let vrefb_full_mv = $vrefb_full * 1e3
echo "cs_large_pf = $&cs_large_pf"
echo "t_large_us = $&t_large_us"
echo "vrefb_large_mv = $&vrefb_large_mv"
echo "cs_full_pf = $&cs_full_pf"
echo "t_full_us = $&t_full_us"
echo "vrefb_full_mv = $&vrefb_full_mv"
rusage all
.endc
.end
