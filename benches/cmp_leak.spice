Sense-node leakage: comparator gate current and the sense pad's ESD diodes, and cmp supply current in power-down
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* converting: inp held by an ideal source so that its current is the comparator's own
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
vpdin pdin 0 {vdd}
xpd pd pdin vdda 0 sg13g2_inv_1
xpdb pdb pd vdda 0 sg13g2_inv_1
ibias ibias 0 1u
rbias ibias 0 100meg
vinp inp 0 dc 0.8
vinn inn1 0 dc 0.8
rinn inn1 inn 1k
xcmp vdda 0 inp inn out ibias pd pdb cmp
xload q out vddd 0 sg13g2_buf_1

* the sense pad's ESD diodes, as in benches/sensor.spice, held at the same voltage as inp
epad pad 0 inp 0 1
xesu vdda pad 0 diodevdd_2kv
xesd vdda pad 0 diodevss_2kv

* power-down from a transient: pd rises at 2 us through kit inverters, and the bias sink
* stops with it
vsup2 vdda2 0 {vdd}
vpdin2 pdin2 0 pwl(0 0 2u 0 2.002u {vdd})
xpd2 pdb2 pdin2 vdda2 0 sg13g2_inv_1
xpd2b pd2 pdb2 vdda2 0 sg13g2_inv_1
ibias2 ibias2 0 pwl(0 1u 2u 1u 2.1u 0)
rbias2 ibias2 0 100meg
vinp2 inp2a 0 dc 0.81
rinp2 inp2a inp2 1k
vinn2 inn2a 0 dc 0.8
rinn2 inn2a inn2 1k
vcmp2 vdda2 vcmp2 0
xcmp2 vcmp2 0 inp2 inn2 out2 ibias2 pd2 pdb2 cmp
xload2 q2 out2 vddd 0 sg13g2_buf_1

.options method=gear reltol=1e-4
.control
dc vinp 0.8 1.05 0.01
let iin = -i(vinp)*1e12
let iesd = -i(epad)*1e12
let isns = iin + iesd
meas dc i0v8 find iin at=0.8
meas dc i1v05 find iin at=1.05
meas dc e0v8 find iesd at=0.8
meas dc e1v05 find iesd at=1.05
meas dc s0v8 find isns at=0.8
meas dc s1v05 find isns at=1.05
let iabs = abs(isns)
let imax = vecmax(iabs)
echo iinp_0v8_pa = $&i0v8
echo iinp_1v05_pa = $&i1v05
echo iesd_0v8_pa = $&e0v8
echo iesd_1v05_pa = $&e1v05
echo isns_0v8_pa = $&s0v8
echo isns_1v05_pa = $&s1v05
echo isns_max_pa = $&imax
tran 10n 40u
meas tran iact avg i(vcmp2) from=1u to=2u
meas tran ipd avg i(vcmp2) from=30u to=40u
meas tran voutpd find v(out2) at=40u
meas tran voutact find v(out2) at=1.9u
let ia = iact*1e6
let ip = ipd*1e9
echo ivdda_active_ua = $&ia
echo ivdda_pd_na = $&ip
echo vout_active_v = $&voutact
echo vout_pd_v = $&voutpd
.endc
