insel block bench, operating points: on-resistance of the sense gates and the drive mux, and leakage onto SNS

* SEL, HOLD and BOTR come from the sequencer's supply through kit buffers. Each test instance
* loads insel with its next stages: the sensors of benches/sensor.spice on both inputs. VREFB is
* 0.8 V behind 1 kOhm throughout. The transients are benches/insel_tran.spice, so that their time
* points do not carry this deck's nine copies of insel.
.include $ROOT/benches/sensor.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param dv=20m rtest=20k

vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}

* static lines through kit buffers
vlo lo0 0 0
vhi hi0 0 {vddd}
xblo lo lo0 vddd 0 sg13g2_buf_1
xbhi hi hi0 vddd 0 sg13g2_buf_1

* ---- on-resistance: test currents through rtest, read as in the sw bench ----
* the selected pad and drive plate at the level under test, the other pad and plate held at VREFB
.subckt ronpt vdda vddd sel hold botr vop=0.8 vdb=0 vp1=0.8 vp2=0.8 vd1=0 vd2=0.8
vrefb vrefb1 0 0.8
rrefb vrefb1 vrefb 1k
* SNS on its level through S_ref and the buffer
vsns sns1 0 {vop}
rsns sns1 sns 1k
* the drive bus at the level under test through sw's driver
vdb db1 0 {vdb}
rdb db1 drvb 300
vtp1 tp1 0 {vp1 + dv}
rtp1 tp1 pad1 {rtest}
vtp2 tp2 0 {vp2 + dv}
rtp2 tp2 pad2 {rtest}
vtd1 td1 0 {vd1 + dv}
rtd1 td1 drv1 {rtest}
vtd2 td2 0 {vd2 + dv}
rtd2 td2 drv2 {rtest}
xin vdda 0 vddd 0 vrefb sns pad1 pad2 drvb drv1 drv2 sel hold botr dnr dpbr insel
* the bank driver's gates and their wiring
xwdnr dnr 0 cparasitic c=20f
xwdpbr dpbr 0 cparasitic c=20f
.ends

* input 1 selected: pad 1 and the bus at the level, pad 2 and plate 2 held
xr10 vdda vddd lo lo lo ronpt vop=0.8 vdb=0 vp1=0.8 vd1=0
xr11 vdda vddd lo lo lo ronpt vop=0.925 vdb=0.4 vp1=0.925 vd1=0.4
xr12 vdda vddd lo lo lo ronpt vop=1.05 vdb=0.8 vp1=1.05 vd1=0.8
* input 2 selected
xr20 vdda vddd hi lo lo ronpt vop=0.8 vdb=0 vp2=0.8 vd2=0 vd1=0.8
xr21 vdda vddd hi lo lo ronpt vop=0.925 vdb=0.4 vp2=0.925 vd2=0.4 vd1=0.8
xr22 vdda vddd hi lo lo ronpt vop=1.05 vdb=0.8 vp2=1.05 vd2=0.8 vd1=0.8

* ---- leakage onto SNS: SNS forced by an ideal source, whose current is insel's ----
* both pads carry their sensors (ESD diodes included); the drive bus at VREFB as in DISCHARGE
.subckt leakpt vdda vddd sel hold botr sns
vrefb vrefb1 0 0.8
rrefb vrefb1 vrefb 1k
vdb db1 0 0.8
rdb db1 drvb 300
xin vdda 0 vddd 0 vrefb sns pad1 pad2 drvb drv1 drv2 sel hold botr dnr dpbr insel
* the sensors' own currents (ESD diodes, membrane and case leakage) read apart
vm1 pad1 pad1s 0
vm2 pad2 pad2s 0
xs1 drv1 pad1s vdda 0 sensor cs=7p
xs2 drv2 pad2s vdda 0 sensor cs=7p
xwdnr dnr 0 cparasitic c=20f
xwdpbr dpbr 0 cparasitic c=20f
.ends
* both pads held off SNS (the reference conversion), then each input selected
vlh lsh 0 0.8
xlh vdda vddd lo hi lo lsh leakpt
vl1 ls1 0 0.8
xl1 vdda vddd lo lo lo ls1 leakpt
vl2 ls2 0 0.8
xl2 vdda vddd hi lo lo ls2 leakpt

* ---- checks of the measurements, with known answers ----
* resistance: 5 and 2 kOhm between two forced nodes, read by the same formula
vchk chk1 0 0.9
rchk1 chk1 chk2 {rtest}
rchk2 chk2 chk3 5k
vchk3 chk3 0 0.88
vchkb chk4 0 0.9
rchkb4 chk4 chk5 {rtest}
rchkb5 chk5 chk6 2k
vchk6 chk6 0 0.88
* leakage: 1 TOhm across 0.25 V from a forced node, 0.25 pA
vchkl chkl 0 1.05
rchkl chkl chkl0 1t
vchkl0 chkl0 0 0.8
.options method=gear reltol=1e-4 abstol=1e-15 chgtol=1e-18
.control
set num_threads=1

* ---- on-resistance and leakage at the operating point ----
op
let rin = vector(6)
let rmux = vector(6)
let rhold = vector(6)
let rplate = vector(6)
let rin[0] = (v(xr10.pad1) - v(xr10.sns)) / (-i(v.xr10.vtp1))
let rin[1] = (v(xr11.pad1) - v(xr11.sns)) / (-i(v.xr11.vtp1))
let rin[2] = (v(xr12.pad1) - v(xr12.sns)) / (-i(v.xr12.vtp1))
let rin[3] = (v(xr20.pad2) - v(xr20.sns)) / (-i(v.xr20.vtp2))
let rin[4] = (v(xr21.pad2) - v(xr21.sns)) / (-i(v.xr21.vtp2))
let rin[5] = (v(xr22.pad2) - v(xr22.sns)) / (-i(v.xr22.vtp2))
let rmux[0] = (v(xr10.drv1) - v(xr10.drvb)) / (-i(v.xr10.vtd1))
let rmux[1] = (v(xr11.drv1) - v(xr11.drvb)) / (-i(v.xr11.vtd1))
let rmux[2] = (v(xr12.drv1) - v(xr12.drvb)) / (-i(v.xr12.vtd1))
let rmux[3] = (v(xr20.drv2) - v(xr20.drvb)) / (-i(v.xr20.vtd2))
let rmux[4] = (v(xr21.drv2) - v(xr21.drvb)) / (-i(v.xr21.vtd2))
let rmux[5] = (v(xr22.drv2) - v(xr22.drvb)) / (-i(v.xr22.vtd2))
let rhold[0] = (v(xr10.pad2) - v(xr10.vrefb)) / (-i(v.xr10.vtp2))
let rhold[1] = (v(xr11.pad2) - v(xr11.vrefb)) / (-i(v.xr11.vtp2))
let rhold[2] = (v(xr12.pad2) - v(xr12.vrefb)) / (-i(v.xr12.vtp2))
let rhold[3] = (v(xr20.pad1) - v(xr20.vrefb)) / (-i(v.xr20.vtp1))
let rhold[4] = (v(xr21.pad1) - v(xr21.vrefb)) / (-i(v.xr21.vtp1))
let rhold[5] = (v(xr22.pad1) - v(xr22.vrefb)) / (-i(v.xr22.vtp1))
let rplate[0] = (v(xr10.drv2) - v(xr10.vrefb)) / (-i(v.xr10.vtd2))
let rplate[1] = (v(xr11.drv2) - v(xr11.vrefb)) / (-i(v.xr11.vtd2))
let rplate[2] = (v(xr12.drv2) - v(xr12.vrefb)) / (-i(v.xr12.vtd2))
let rplate[3] = (v(xr20.drv1) - v(xr20.vrefb)) / (-i(v.xr20.vtd1))
let rplate[4] = (v(xr21.drv1) - v(xr21.vrefb)) / (-i(v.xr21.vtd1))
let rplate[5] = (v(xr22.drv1) - v(xr22.vrefb)) / (-i(v.xr22.vtd1))
let rin_k = rin / 1k
let rmux_k = rmux / 1k
let rhold_k = rhold / 1k
let rplate_k = rplate / 1k
print rin_k rmux_k rhold_k rplate_k
let ron_in_kohm = vecmax(rin) / 1k
let ron_mux_kohm = vecmax(rmux) / 1k
let ron_hold_kohm = vecmax(rhold) / 1k
let ron_plate_kohm = vecmax(rplate) / 1k
let ron_in_min_kohm = vecmin(rin) / 1k
let rchk_a = (v(chk2) - v(chk3)) / (-i(vchk))
let rchk_b = (v(chk5) - v(chk6)) / (-i(vchkb))
compose chkab values rchk_a rchk_b
compose chkba values rchk_b rchk_a
let check_ron_kohm = rchk_a / 1k
let check_ron_worst_ab_kohm = vecmax(chkab) / 1k
let check_ron_worst_ba_kohm = vecmax(chkba) / 1k
echo ron_in_kohm = $&ron_in_kohm
echo ron_in_min_kohm = $&ron_in_min_kohm
echo ron_mux_kohm = $&ron_mux_kohm
echo ron_hold_kohm = $&ron_hold_kohm
echo ron_plate_kohm = $&ron_plate_kohm
echo check_ron_kohm = $&check_ron_kohm
echo check_ron_worst_ab_kohm = $&check_ron_worst_ab_kohm
echo check_ron_worst_ba_kohm = $&check_ron_worst_ba_kohm
destroy all

* leakage out of SNS into insel (positive) at SNS = VREFB and VREFB + 0.25 V, the sensor on the
* selected pad read apart; the largest magnitude of each is taken
alter vlh dc = 0.8
alter vl1 dc = 0.8
alter vl2 dc = 0.8
alter vchkl dc = 0.8
op
let x = -i(vlh) * 1e12
set lh0 = "$&x"
let x = (-i(vl1) - i(v.xl1.vm1)) * 1e12
set l10 = "$&x"
let x = (-i(vl2) - i(v.xl2.vm2)) * 1e12
set l20 = "$&x"
let x = i(v.xl1.vm1) * 1e12
set s10 = "$&x"
destroy all
alter vlh dc = 1.05
alter vl1 dc = 1.05
alter vl2 dc = 1.05
alter vchkl dc = 1.05
op
let lh1 = -i(vlh) * 1e12
let l11 = (-i(vl1) - i(v.xl1.vm1)) * 1e12
let l21 = (-i(vl2) - i(v.xl2.vm2)) * 1e12
let s11 = i(v.xl1.vm1) * 1e12
let check_leak_pa = -i(vchkl) * 1e12
let lh0 = $lh0
let l10 = $l10
let l20 = $l20
let s10 = $s10
compose lkh values lh0 lh1
compose lk1 values l10 l11
compose lk2 values l20 l21
compose ls1 values s10 s11
let leak_hold_pa = vecmax(abs(lkh))
let leak_sel1_pa = vecmax(abs(lk1))
let leak_sel2_pa = vecmax(abs(lk2))
let leak_sensor_pa = vecmax(abs(ls1))
compose lkall values leak_hold_pa leak_sel1_pa leak_sel2_pa
let leak_max_pa = vecmax(lkall)
print lkh lk1 lk2 ls1
echo leak_hold_1v05_pa = $&lh1
echo leak_hold_0v8_pa = $&lh0
echo leak_hold_pa = $&leak_hold_pa
echo leak_sel1_pa = $&leak_sel1_pa
echo leak_sel2_pa = $&leak_sel2_pa
echo leak_max_pa = $&leak_max_pa
echo leak_sensor_pa = $&leak_sensor_pa
echo check_leak_pa = $&check_leak_pa
destroy all

.endc

.end
