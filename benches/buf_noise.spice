* buf output noise with the loop closed, lightest and heaviest load
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

VDD vdda 0 {vdd}
VSS vssa 0 0
VR vsrc 0 DC {vref} AC 1
XRR vsrc vref vssa rppd w=1u l=7.47u m=1 b=0
IBL ibl vssa 1u
IBH ibh vssa 1u

VPDIN pdin 0 {vdd}
XI1 pd pdin vdda vssa sg13g2_inv_1
XI2 pdb pd vdda vssa sg13g2_inv_1

* light: comparator input and wiring
XBL vdda vssa vref xl xl ibl pd pdb buf
XCL xl vssa cap_cmim w=18.2u l=18.2u m=1

* heavy: the sense node sits behind the 2 kOhm reset path and samples through it
XBH vdda vssa vref xh xh ibh pd pdb buf
XCH1 xh vssa cap_cmim w=36.5u l=36.5u m=1
XRH xh sh vssa rppd w=1u l=7.47u m=1 b=0
XCH2 sh vssa cap_cmim w=70.7u l=70.7u m=1
XCH3 sh vssa cap_cmim w=70.7u l=70.7u m=1

.control
* 1 kHz lower edge: slower drift is common to reset and compare
noise v(xl) vr dec 20 1k 100meg 1
setplot noise2
let noise_light_uv = onoise_total*1e6
echo "noise_light_uv = $&noise_light_uv"
noise v(sh) vr dec 20 1k 100meg 1
setplot noise4
let noise_heavy_uv = onoise_total*1e6
let noise_heavy_ff = noise_heavy_uv/63
echo "noise_heavy_uv = $&noise_heavy_uv"
echo "noise_heavy_ff = $&noise_heavy_ff"
* comparator bandwidth limits what it sees of the light-load output
noise v(xl) vr dec 20 1k 1meg 1
setplot noise6
let noise_light_1mhz_uv = onoise_total*1e6
echo "noise_light_1mhz_uv = $&noise_light_1mhz_uv"
.endc
.end
