* buf loop gain at its lightest and heaviest load in any phase, Tian probe with the loop closed
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.options method=gear reltol=1e-4

VDD vdda 0 {vdd}
VSS vssa 0 0
VR vsrc 0 {vref}
XRR vsrc vref vssa rppd w=1u l=7.47u m=1 b=0

* bias sink stand-in, one per buffer
IBL ibl vssa 1u
IBH ibh vssa 1u
IBD ibd vssa 1u

* pd low, pdb high through kit inverters
VPDIN pdin 0 {vdd}
XI1 pd pdin vdda vssa sg13g2_inv_1
XI2 pdb pd vdda vssa sg13g2_inv_1

* light, as in DISCHARGE at 5.0 pF: comparator input and wiring, 0.5 pF, and the drive pad
* with the sensor in series with the rest of the sense node, 3 pF, behind the DRV gate
XBL vdda vssa vref xl fbl ibl pd pdb buf
XCL xl vssa cap_cmim w=18.2u l=18.2u m=1
XTLN xl pdb lp vssa sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XTLP xl pd lp vdda sg13_lv_pmos w=8u l=0.13u ng=2 m=1
XCL2 lp vssa cap_cmim w=44.5u l=44.5u m=1
VIL fbl xl DC 0 AC 1
IIL 0 xl DC 0 AC 0

* heavy, as in CHARGE: 2 pF on the node, and 15 pF (sensor, pads and array) behind S_ref,
* whose on-resistance is lowest at ff
XBH vdda vssa vref xh fbh ibh pd pdb buf
XCH1 xh vssa cap_cmim w=36.5u l=36.5u m=1
XTHN xh pdb sh vssa sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XTHP xh pd sh vdda sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XCH2 sh vssa cap_cmim w=70.7u l=70.7u m=1
XCH3 sh vssa cap_cmim w=70.7u l=70.7u m=1
VIH fbh xh DC 0 AC 1
IIH 0 xh DC 0 AC 0

* distribution: the 6 pF drive plate alone behind the DRV gate, plus 0.5 pF
XBD vdda vssa vref xd fbd ibd pd pdb buf
XCD1 xd vssa cap_cmim w=18.2u l=18.2u m=1
XTN xd pdb dp vssa sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XTP xd pd dp vdda sg13_lv_pmos w=8u l=0.13u ng=2 m=1
XCD2 dp vssa cap_cmim w=63.2u l=63.2u m=1
VID fbd xd DC 0 AC 1
IID 0 xd DC 0 AC 0

.control
save xl fbl xh fbh xd fbd vil#branch vih#branch vid#branch

* run 1 voltage injection, run 2 current injection
ac dec 40 10 1g
alter @vil[acmag]=0
alter @vih[acmag]=0
alter @vid[acmag]=0
alter @iil[acmag]=1
alter @iih[acmag]=1
alter @iid[acmag]=1
ac dec 40 10 1g

* T = (Tv Ti - 1)/(Tv + Ti + 2)
let tvl = -ac1.v(xl)/ac1.v(fbl)
let til = -(1+ac2.i(vil))/ac2.i(vil)
let tl = (tvl*til-1)/(tvl+til+2)
let tvh = -ac1.v(xh)/ac1.v(fbh)
let tih = -(1+ac2.i(vih))/ac2.i(vih)
let th = (tvh*tih-1)/(tvh+tih+2)
let tvd = -ac1.v(xd)/ac1.v(fbd)
let tid = -(1+ac2.i(vid))/ac2.i(vid)
let td = (tvd*tid-1)/(tvd+tid+2)
let gl = db(tl)
let gh = db(th)
let gd = db(td)
let pl = 180/pi*cph(tl)
let ph = 180/pi*cph(th)
let pdr = 180/pi*cph(td)

meas ac dc_gain_db find gl at=10
meas ac ugf_light_hz when gl=0
meas ac phase_light find pl when gl=0
meas ac ugf_heavy_hz when gh=0
meas ac phase_heavy find ph when gh=0
meas ac ugf_drive_hz when gd=0
meas ac phase_drive find pdr when gd=0

* no second crossing above the first
let fmin_l = 2*ugf_light_hz
let fmin_h = 2*ugf_heavy_hz
meas ac gain_after_light_db max gl from=$&fmin_l to=1e9
meas ac gain_after_heavy_db max gh from=$&fmin_h to=1e9

let pm_light_deg = 180+phase_light
let pm_heavy_deg = 180+phase_heavy
let pm_drive_deg = 180+phase_drive
echo "pm_light_deg = $&pm_light_deg"
echo "pm_heavy_deg = $&pm_heavy_deg"
echo "pm_drive_deg = $&pm_drive_deg"
.endc
.end
