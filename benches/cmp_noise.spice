cmp input-referred noise of the first stage over its bandwidth
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* both inputs at vrefb behind the source resistance; the noise is read across the first-stage
* outputs, integrated from 1 hz up to where the rc pole has removed it, and divided by the dc gain
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
vpdin pdin 0 {vdd}
xpd pd pdin vdda 0 sg13g2_inv_1
xpdb pdb pd vdda 0 sg13g2_inv_1
ibias ibias 0 1u
rbias ibias 0 100meg
vinp inp1 0 dc 0.8 ac 1
rinp inp1 inp 1k
vinn inn1 0 dc 0.8
rinn inn1 inn 1k
xcmp vdda 0 inp inn out ibias pd pdb cmp
xload q out vddd 0 sg13g2_buf_1

.control
op
ac dec 20 1 100meg
let vx = v(xcmp.x2)-v(xcmp.x1)
meas ac a1 find vm(vx) at=1
let a1lim = a1/sqrt(2)
meas ac f3 when vm(vx)=a1lim fall=1
set gain = $&a1
noise v(xcmp.x2,xcmp.x1) vinp dec 20 1 1g
setplot noise1
let en = onoise_spectrum/$gain
* spot densities at 1 khz and 100 khz (20 points a decade from 1 hz)
let en1k = en[60]*1e9
let en100k = en[100]*1e9
setplot noise2
let vn = onoise_total/$gain*1e6
let f3k = ac1.f3/1e3
echo a1 = $&ac1.a1
echo f3_khz = $&f3k
echo en_1khz_nv = $&noise1.en1k
echo en_100khz_nv = $&noise1.en100k
echo vn_uv = $&vn
.endc
