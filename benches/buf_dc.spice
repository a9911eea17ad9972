* buf settling after the drive-plate step, supply current, power-down current
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.options method=gear reltol=1e-5 vntol=1e-7 abstol=1e-13

VDD vdda 0 {vdd}
VSS vssa 0 0
VDRV vddd 0 {vdd}
VBUF vdda vdda_buf 0
VR vsrc 0 {vref}
XRR vsrc vref vssa rppd w=1u l=7.47u m=1 b=0

* power-down until 5 us
VPDS pds 0 PWL(0 {vdd} 5u {vdd} 5.002u 0)
XI0 pdn pds vddd vssa sg13g2_inv_1
XI1 pd pdn vddd vssa sg13g2_inv_1
XI2 pdb pd vddd vssa sg13g2_inv_1

* bias sink stand-in: 1 uA restarting with a 1 us edge, mirror gates to vssa in power-down
IREF vddd ibn PWL(0 0 5u 0 6u 1u)
XMB0 ibn ibn vssa vssa sg13_lv_nmos w=1u l=4u ng=1 m=1
XMB1 ibm ibn vssa vssa sg13_lv_nmos w=1u l=4u ng=1 m=1
XMBP ibn pd vssa vssa sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
VIB ibias ibm 0

XB vdda_buf vssa vref vrefb vrefb ibias pd pdb buf
XCL vrefb vssa cap_cmim w=18.2u l=18.2u m=1

* drive plate 6 pF: low switch opens at 20 us, transmission gate to vrefb closes 5 ns later
VLO los 0 PWL(0 0 20u 0 20.002u {vdd})
VHI his 0 PWL(0 {vdd} 20.005u {vdd} 20.007u 0)
XIL lo los vddd vssa sg13g2_inv_1
XIH hi_n his vddd vssa sg13g2_inv_1
XIHB hi hi_n vddd vssa sg13g2_inv_1
XSL dp lo vssa vssa sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XSN vrefb hi_n dp vssa sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XSP vrefb hi dp vdda sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XCD dp vssa cap_cmim w=63.2u l=63.2u m=1

.control
save vrefb vref dp vbuf#branch vib#branch
tran 2n 27u

meas tran ipd avg vbuf#branch from=3u to=5u
meas tran iconv avg vbuf#branch from=15u to=19.9u
meas tran ibias avg vib#branch from=15u to=19.9u
let vdiff = v(vrefb)-v(vref)
meas tran voffset avg vdiff from=19u to=19.9u
meas tran vfinal avg v(vrefb) from=26.5u to=27u
meas tran tready when v(vrefb)=0.799 rise=1
meas tran vsteady avg v(vrefb) from=19.5u to=19.9u
let werr = abs(v(vrefb)-vsteady)
meas tran twake when werr=24e-6 fall=LAST from=5u to=19.5u

* settling to 3e-5 of 0.8 V
let aerr = abs(v(vrefb)-vfinal)
meas tran tlast when aerr=24e-6 fall=LAST
let settle_us = (tlast-20.005e-6)*1e6
let ivdda_ua = iconv*1e6
let ivdda_pd_na = ipd*1e9
let ibias_ua = ibias*1e6
let offset_mv = voffset*1e3
let wake_us = (tready-5e-6)*1e6
let wake_settle_us = (twake-5e-6)*1e6
echo "settle_us = $&settle_us"
echo "ivdda_ua = $&ivdda_ua"
echo "ivdda_pd_na = $&ivdda_pd_na"
echo "ibias_ua = $&ibias_ua"
echo "offset_mv = $&offset_mv"
echo "wake_us = $&wake_us"
echo "wake_settle_us = $&wake_settle_us"
.endc
.end
