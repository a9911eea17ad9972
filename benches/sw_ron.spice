sw on-resistance of S_ref, S_sink and the drive-plate driver where they conduct
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param ton=100n tedge=1n
.param dv=20m rtest=20k

vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}

* phase lines from the sequencer's supply through kit buffers
vpd pd0 0 pwl(0 {vddd} {ton} {vddd} {ton+tedge} 0)
vref ref0 0 pwl(0 0 {ton} 0 {ton+tedge} {vddd})
vdrv drv0 0 pwl(0 0 {ton} 0 {ton+tedge} {vddd})
vsink sink0 0 pwl(0 0 {ton} 0 {ton+tedge} {vddd})
vbot bot0 0 0
xbpd pd pd0 vddd 0 sg13g2_buf_1
xbref ref ref0 vddd 0 sg13g2_buf_1
xbdrv drv drv0 vddd 0 sg13g2_buf_1
xbsink sink sink0 vddd 0 sg13g2_buf_1
xbbot bot bot0 vddd 0 sg13g2_buf_1

* one switch network per level; VREFB from the buffer's 1 kOhm, test currents through rtest
.subckt point vdda vddd pd ref drv bot sink vop=0.8
vrefb vrefb1 0 {vop}
rrefb vrefb1 vrefb 1k
vtsns tsns 0 {vop+dv}
rtsns tsns sns {rtest}
vtsink tsink 0 {vop+dv}
rtsink tsink sinko {rtest}
vtdrv tdrv 0 {vop+dv}
rtdrv tdrv drvo {rtest}
xsw vdda 0 vddd 0 vrefb sns drvo sinko pd ref drv bot sink pda pdab dn dpb sw
* next stages: sensor and array on SNS, the sensor's drive plate, gates and bottom-plate drivers
csns sns 0 12.7p
cdrvo drvo 0 6p
csinko sinko 0 50f
cpda pda 0 100f
cpdab pdab 0 100f
cdn dn 0 200f
cdpb dpb 0 200f
.ends

xlow vdda vddd pd ref drv bot sink point vop=0.8
xmid vdda vddd pd ref drv bot sink point vop=0.925
xhigh vdda vddd pd ref drv bot sink point vop=1.05

* measurement checks: known 5 and 2 kOhm between two nodes of the same form
vchk chk1 0 0.9
rchk1 chk1 chk2 {rtest}
rchk2 chk2 chk3 5k
vchk3 chk3 0 0.88
vchkb chk4 0 0.9
rchk4 chk4 chk5 {rtest}
rchk5 chk5 chk6 2k
vchk6 chk6 0 0.88

.options method=gear reltol=1e-4
.tran 10n 4u 0 20n

.control
set num_threads=1
run
* S_ref carries the SNS and the SINKO test currents, S_sink only the latter
let r_ref_low = (v(xlow.sns) - v(xlow.vrefb)) / (-i(v.xlow.vtsns) - i(v.xlow.vtsink))
let r_ref_mid = (v(xmid.sns) - v(xmid.vrefb)) / (-i(v.xmid.vtsns) - i(v.xmid.vtsink))
let r_ref_high = (v(xhigh.sns) - v(xhigh.vrefb)) / (-i(v.xhigh.vtsns) - i(v.xhigh.vtsink))
let r_sink_low = (v(xlow.sinko) - v(xlow.sns)) / (-i(v.xlow.vtsink))
let r_sink_mid = (v(xmid.sinko) - v(xmid.sns)) / (-i(v.xmid.vtsink))
let r_sink_high = (v(xhigh.sinko) - v(xhigh.sns)) / (-i(v.xhigh.vtsink))
let r_drv_low = (v(xlow.drvo) - v(xlow.vrefb)) / (-i(v.xlow.vtdrv))
let r_drv_mid = (v(xmid.drvo) - v(xmid.vrefb)) / (-i(v.xmid.vtdrv))
let r_drv_high = (v(xhigh.drvo) - v(xhigh.vrefb)) / (-i(v.xhigh.vtdrv))
let r_chk = (v(chk2) - v(chk3)) / (-i(vchk))
let r_chkb = (v(chk5) - v(chk6)) / (-i(vchkb))
* settled values at the end of the run
let last = length(time) - 1
compose rref values r_ref_low[last] r_ref_mid[last] r_ref_high[last]
compose rsink values r_sink_low[last] r_sink_mid[last] r_sink_high[last]
compose rdrv values r_drv_low[last] r_drv_mid[last] r_drv_high[last]
let ron_ref = vecmax(rref) / 1k
let ron_sink = vecmax(rsink) / 1k
let ron_drv = vecmax(rdrv) / 1k
compose rall values ron_ref ron_sink ron_drv
let ron_max = vecmax(rall)
let ron_chk = r_chk[last] / 1k
* the worst is taken the same way with the larger value first and last
compose chkab values r_chk[last] r_chkb[last]
compose chkba values r_chkb[last] r_chk[last]
let ron_chk_ab = vecmax(chkab) / 1k
let ron_chk_ba = vecmax(chkba) / 1k
let vsns_low = v(xlow.sns)[last]
let vsns_high = v(xhigh.sns)[last]
echo ron_ref_kohm = $&ron_ref
echo ron_sink_kohm = $&ron_sink
echo ron_drv_kohm = $&ron_drv
echo ron_max_kohm = $&ron_max
echo ron_check_kohm = $&ron_chk
echo ron_check_worst_ab_kohm = $&ron_chk_ab
echo ron_check_worst_ba_kohm = $&ron_chk_ba
echo vsns_low_v = $&vsns_low
echo vsns_high_v = $&vsns_high
.endc
