insel block bench, transients: sense-gate settling of a DISTRIBUTION step, and the charge an off pad's step couples onto SNS

* SEL, HOLD and BOTR come from the sequencer's supply through kit buffers. Each test instance
* loads insel with its next stages: the sensors of benches/sensor.spice on both inputs, sw (S_ref
* and the drive-plate driver) and refarr (the array on SNS, the bank on DNR and DPBR). VREFB is
* 0.8 V behind 1 kOhm throughout. The operating points are benches/insel.spice.
.include $ROOT/benches/sensor.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* CHARGE is 32 clocks (2.36 us) from 0.1 us, the gap one clock, then DISTRIBUTION at tdist
.param tdist=2.534u tstep=0.05u

vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}

* static lines through kit buffers
vlo lo0 0 0
vhi hi0 0 {vddd}
xblo lo lo0 vddd 0 sg13g2_buf_1
xbhi hi hi0 vddd 0 sg13g2_buf_1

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
