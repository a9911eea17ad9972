insel block bench: on-resistance of the sense gates and the drive mux, leakage onto SNS, sense-gate settling of a DISTRIBUTION step, and the charge an off pad's step couples onto SNS

* SEL, HOLD and BOTR come from the sequencer's supply through kit buffers. Each test instance
* loads insel with its next stages: the sensors of benches/sensor.spice on both inputs, and in
* the transients sw (S_ref and the drive-plate driver) and refarr (the array on SNS, the bank on
* DNR and DPBR). VREFB is 0.8 V behind 1 kOhm throughout.
.include $ROOT/benches/sensor.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param dv=20m rtest=20k
* CHARGE is 32 clocks (2.36 us) from 0.1 us, the gap one clock, then DISTRIBUTION at tdist
.param tdist=2.534u tstep=0.05u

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

* ---- settling and isolation: sw, insel, refarr and both sensors, one conversion's start ----
* RESET with the drive at VREFB, CHARGE with it at VSSA, the gap, then DISTRIBUTION: the drive
* back to VREFB and the bottoms to VSSA on one edge (BOTR follows BOT). SINK stays low.
vref ref0 0 pwl(0 {vddd} 2.46u {vddd} 2.461u 0)
vdrv drv0 0 pwl(0 {vddd} 0.1u {vddd} 0.101u 0 {tdist} 0 {tdist + 1n} {vddd})
vbot bot0 0 pwl(0 0 {tdist} 0 {tdist + 1n} {vddd})
xbref ref ref0 vddd 0 sg13g2_buf_1
xbdrv drv drv0 vddd 0 sg13g2_buf_1
xbbot bot bot0 vddd 0 sg13g2_buf_1

.subckt conv vdda vddd sel hold ref drv bot lo
vrefb vrefb1 0 0.8
xrb vrefb1 vrefb 0 rppd w=1u l=7.47u m=1 b=0
xsw vdda 0 vddd 0 vrefb sns drvb sinko lo ref drv bot lo pda pdab dn dpb sw
xin vdda 0 vddd 0 vrefb sns pad1 pad2 drvb drv1 drv2 sel hold bot dnr dpbr insel
xarr vdda 0 sns vrefb dn dpb dnr dpbr o9 o8 o7 o6 o5 o4 o3 o2 o1 o0 refarr
* OTRIM 512 from the trim store through 10 kOhm
ro9 vdda o9 10k
ro8 o8 0 10k
ro7 o7 0 10k
ro6 o6 0 10k
ro5 o5 0 10k
ro4 o4 0 10k
ro3 o3 0 10k
ro2 o2 0 10k
ro1 o1 0 10k
ro0 o0 0 10k
* the largest sensors, the slowest to settle
xs1 drv1 pad1 vdda 0 sensor cs=7p
xs2 drv2 pad2 vdda 0 sensor cs=7p
* comparator input and the SNS wiring; the sink's output node
xwsns sns 0 cparasitic c=100f
xwsinko sinko 0 cparasitic c=50f
xwdnr dnr 0 cparasitic c=20f
xwdpbr dpbr 0 cparasitic c=20f
.ends
xc1 vdda vddd lo lo ref drv bot lo conv
xc2 vdda vddd hi lo ref drv bot lo conv

* isolation: input 1 selected, SNS held at VREFB's level by a charge meter, and 1.0 pF on the
* off pad 2 stepped by 0.8 V (up at tstep, down 0.5 us later) through 50 Ohm with 1 ns edges
.subckt isopt vdda vddd sel hold botr qm
vrefb vrefb1 0 0.8
rrefb vrefb1 vrefb 1k
vdb db1 0 0.8
rdb db1 drvb 300
vsns sns 0 0.8
fq qm 0 vsns 1
cq qm 0 1p
rq qm 0 1e9
xin vdda 0 vddd 0 vrefb sns pad1 pad2 drvb drv1 drv2 sel hold botr dnr dpbr insel
xs1 drv1 pad1 vdda 0 sensor cs=7p
xs2 drv2 pad2 vdda 0 sensor cs=7p
vst st1 0 pwl(0 0 {tstep} 0 {tstep + 1n} 0.8 {tstep + 0.5u} 0.8 {tstep + 0.501u} 0)
rst st1 st 50
xcst st pad2 cap_cmim w=25.8u l=25.8u m=1
xwdnr dnr 0 cparasitic c=20f
xwdpbr dpbr 0 cparasitic c=20f
.ends
xi1 vdda vddd lo lo lo qmi isopt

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
* settling: a 0.1 V step through 10 kOhm into 1 pF at tdist, tau 10 ns: 15 uV after
* tau ln(0.1 / 15u) = 88.0 ns
vchks chks1 0 pwl(0 0 {tdist} 0 {tdist + 1p} 0.1)
rchks chks1 chks2 10k
cchks chks2 0 1p
* isolation: a 10 fF capacitor stepped by 0.8 V into the same charge meter, 8.0 fC
vchki chki1 0 pwl(0 0 {tstep} 0 {tstep + 1n} 0.8 {tstep + 0.5u} 0.8 {tstep + 0.501u} 0)
cchki chki1 chki2 10f
vchki2 chki2 0 0
fchki qmc 0 vchki2 1
cchkq qmc 0 1p
rchkq qmc 0 1e9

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

* ---- the transients ----
save v(xc1.pad1) v(xc1.sns) v(xc2.pad2) v(xc2.sns) v(xc1.drv1) v(xc2.drv2) v(qmi) v(qmc)
+ v(chks1) v(chks2) v(xc1.pad2) v(xc2.pad1)
tran 0.5n 3.25u 0 1n
let tdist_v = 2.534e-6
* settling: |pad - SNS| under 15 uV for good, about 0.08 count of charge on the pad's 8.5 pF
let d1 = abs(v(xc1.pad1) - v(xc1.sns))
let d2 = abs(v(xc2.pad2) - v(xc2.sns))
let dc = abs(v(chks1) - v(chks2))
meas tran t1 when d1=15u fall=last
meas tran t2 when d2=15u fall=last
meas tran tc when dc=15u fall=last
let settle1_ns = (t1 - tdist_v) * 1e9
let settle2_ns = (t2 - tdist_v) * 1e9
compose st values settle1_ns settle2_ns
let settle_ns = vecmax(st)
let check_settle_ns = (tc - tdist_v) * 1e9
meas tran dsns1 find v(xc1.sns) at=3.2u
meas tran dsns2 find v(xc2.sns) at=3.2u
let sns1_dist_v = dsns1
let sns2_dist_v = dsns2
* isolation: charge into the meter, in fC (1 V of the meter is 1 pC; its 1 GOhm leaks 1e-3 of
* a reading over the 0.5 us after a step, and keeps its operating point near zero)
meas tran q0 find v(qmi) at=0.04u
meas tran q1 find v(qmi) at=0.54u
meas tran q2 find v(qmi) at=1.04u
meas tran c0 find v(qmc) at=0.04u
meas tran c1 find v(qmc) at=0.54u
meas tran c2 find v(qmc) at=1.04u
let qi = (v(qmi) - q0) * 1e3
let iso_peak_fc = vecmax(abs(qi))
let iso_rise_fc = (q1 - q0) * 1e3
let iso_fall_fc = (q2 - q1) * 1e3
compose iso values iso_rise_fc iso_fall_fc
let iso_counts = vecmax(abs(iso)) / 1.6
let check_iso_rise_fc = (c1 - c0) * 1e3
let check_iso_fall_fc = (c2 - c1) * 1e3
echo settle_in1_ns = $&settle1_ns
echo settle_in2_ns = $&settle2_ns
echo settle_ns = $&settle_ns
echo check_settle_ns = $&check_settle_ns
echo sns_dist_in1_v = $&sns1_dist_v
echo sns_dist_in2_v = $&sns2_dist_v
echo iso_rise_fc = $&iso_rise_fc
echo iso_fall_fc = $&iso_fall_fc
echo iso_peak_fc = $&iso_peak_fc
echo iso_counts = $&iso_counts
echo check_iso_rise_fc = $&check_iso_rise_fc
echo check_iso_fall_fc = $&check_iso_fall_fc
rusage all
.endc

.end
