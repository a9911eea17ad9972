Ditcap: input-referred noise at 6.0 pF, an estimate from .noise of buf, cmp and sink plus kT/C

* ngspice has no periodic noise analysis and its devices are silent in transient, so this is an
* estimate: each block's noise from .noise in its own fixture, referred to the sensor as
* capacitance, added in power with the kT/C of the sense node when S_ref opens.
*   voltage on the sense node:  dC = v * Ctot / vref
*   charge removed by the sink: dC = q / vref, q the sink's current noise integrated over the
*   discharge window T at the frozen trim, 1/f part included (tools/noise_bench.py)
* The buffer counts twice: sampled on the sense node through the reset switch (heavy load, to
* 100 MHz) and again at the comparator's reference input at the trip (light load, to the
* comparator's 1 MHz). Nothing is credited for the correlation between the two, so the sum is on
* the high side. The reset switch's own noise is the kT/C term, so tools/noise_bench.py takes it
* out of the sampled buffer term. Run through tools/noise_bench.py, which sets the frozen codes.
* A ratiometric reading adds the reference conversion: both pads off SNS, so its node is the array
* and cpar_ref, and the sink runs for the bank's discharge window; tools/noise_bench.py refers its
* terms the same way and weights them by the counts' ratio.
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param cs=6p cpar=1.9p cpar_ref=0.45p wiretop=150f
* cpar: sense pad 240 fF, sensor electrode to case 1 pF, ESD diodes about 0.2 pF, comparator
* input about 0.3 pF and wiring 0.15 pF; the array is measured below
* cpar_ref: the comparator input and wiring alone, with both pads held off SNS
.csparam cs_v={cs}
.csparam cpar_v={cpar}
.csparam cpar_ref_v={cpar_ref}
.csparam vref_v={vref}
.csparam fclk_v={fclk}
.csparam wire_v={wiretop}

vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
vpdin pdin 0 {vdd}
xpd pd pdin vdda 0 sg13g2_inv_1
xpdb pdb pd vdda 0 sg13g2_inv_1

* array capacitance on the sense node, every bottom plate held at VREFB
vtop top 0 dc 0.8 ac 1
vrefb_a refb_a 0 0.8
vlow low 0 0
xarr vdda 0 top refb_a low low low low low low low low low low low low low low refarr

* Cr at the frozen OTRIM: the charge that the selected bottoms move, driven from the driver's VSSA
vtopr topr 0 0.8
vrefb_r refb_r 0 0.8
vdriver drvss 0 dc 0 ac 1
vhigh high 0 {vdd}
vo9 o9 0 {vdd * (floor(otrim_frozen / 512) - 2 * floor(otrim_frozen / 1024))}
vo8 o8 0 {vdd * (floor(otrim_frozen / 256) - 2 * floor(otrim_frozen / 512))}
vo7 o7 0 {vdd * (floor(otrim_frozen / 128) - 2 * floor(otrim_frozen / 256))}
vo6 o6 0 {vdd * (floor(otrim_frozen / 64) - 2 * floor(otrim_frozen / 128))}
vo5 o5 0 {vdd * (floor(otrim_frozen / 32) - 2 * floor(otrim_frozen / 64))}
vo4 o4 0 {vdd * (floor(otrim_frozen / 16) - 2 * floor(otrim_frozen / 32))}
vo3 o3 0 {vdd * (floor(otrim_frozen / 8) - 2 * floor(otrim_frozen / 16))}
vo2 o2 0 {vdd * (floor(otrim_frozen / 4) - 2 * floor(otrim_frozen / 8))}
vo1 o1 0 {vdd * (floor(otrim_frozen / 2) - 2 * floor(otrim_frozen / 4))}
vo0 o0 0 {vdd * (otrim_frozen - 2 * floor(otrim_frozen / 2))}
xarrr vdda drvss topr refb_r high high high high o9 o8 o7 o6 o5 o4 o3 o2 o1 o0 refarr

* the reference bank alone, driven from its driver's VSSA with the rest of the array at VREFB
vtopb topb 0 0.8
vrefb_b refb_b 0 0.8
vdriverb drvssb 0 dc 0 ac 1
xarrb vdda drvssb topb refb_b low low high high low low low low low low low low low low refarr

* bias as in the macro: buf and cmp from the legs of a sink at the frozen GTRIM, so that the
* bias chain's noise is counted; the light buffer from a second sink
iref vdda iref dc 1u
rref vdda iref 100meg
vg4 g4 0 {vdd * (floor(gtrim_frozen / 16) - 2 * floor(gtrim_frozen / 32))}
vg3 g3 0 {vdd * (floor(gtrim_frozen / 8) - 2 * floor(gtrim_frozen / 16))}
vg2 g2 0 {vdd * (floor(gtrim_frozen / 4) - 2 * floor(gtrim_frozen / 8))}
vg1 g1 0 {vdd * (floor(gtrim_frozen / 2) - 2 * floor(gtrim_frozen / 4))}
vg0 g0 0 {vdd * (gtrim_frozen - 2 * floor(gtrim_frozen / 2))}
xsink vdda 0 iref sout ibh ibc g4 g3 g2 g1 g0 pd pdb sink
iref2 vdda iref2 dc 1u
rref2 vdda iref2 100meg
xsink2 vdda 0 iref2 sout2 ibl sib2 vdda low low low low pd pdb sink
xlb2 sib2 sib2 vdda vdda sg13_lv_pmos w=2u l=2u ng=1 m=1
vsout2 sout2 0 0.8

* buf, heavy: the sense node behind the 2 kOhm reset path
vbr bsrc 0 dc {vref} ac 1
xbr bsrc bref 0 rppd w=1u l=7.47u m=1 b=0
xbh vdda 0 bref xh xh ibh pd pdb buf
xch1 xh 0 cap_cmim w=36.5u l=36.5u m=1
xrh xh sh 0 rppd w=1u l=7.47u m=1 b=0
xch2 sh 0 cap_cmim w=70.7u l=70.7u m=1
xch3 sh 0 cap_cmim w=70.7u l=70.7u m=1

* buf, light: the comparator's reference input
vbl blsrc 0 dc {vref}
xbl blsrc blref 0 rppd w=1u l=7.47u m=1 b=0
xbl2 vdda 0 blref xl xl ibl pd pdb buf
xcl xl 0 cap_cmim w=18.2u l=18.2u m=1

* cmp: both inputs at 0.8 V behind 1 kOhm, noise read across the first stage and divided by its gain
vinp inp1 0 dc 0.8 ac 1
rinp inp1 inp 1k
vinn inn1 0 dc 0.8
rinn inn1 inn 1k
xcmp vdda 0 inp inn cout ibc pd pdb cmp
xcload cq cout vddd 0 sg13g2_buf_1

* the first sink's output held at 0.8 V and sensed as 1 V/A
vsout soutn 0 0.8
vsense sout soutn 0
hsense isense 0 vsense 1

* a 1 kOhm resistor gives kT at the corner's temperature
ikt 0 nkt dc 0 ac 1
rkt nkt 0 1k

.control
* analyses make plots in this order: op1, ac1, ac2, noise1 to noise10 (spectrum, then total)
op
let i_sink = -i(vsout)
set i_sink = "$&i_sink"
ac lin 1 10k 10k
let c_array = mag(i(vtop)) / (2 * pi * 10e3)
set c_array = "$&c_array"
* the top plate's wire load sits on the driven VSSA here, so it is taken off
let c_ref = mag(i(vtopr)) / (2 * pi * 10e3) - wire_v
set c_ref = "$&c_ref"
let c_bank = mag(i(vtopb)) / (2 * pi * 10e3) - wire_v
set c_bank = "$&c_bank"

ac dec 20 1 100meg
let vx = v(xcmp.x2) - v(xcmp.x1)
meas ac cmp_gain find vm(vx) at=1
set cmp_gain = "$&cmp_gain"

* each noise run leaves its integrated totals as the current plot; a 1 kHz band gives a density
noise v(sh) vbr dec 20 1k 100meg 1
let total = onoise_total
set buf_sample = "$&total"
print all > buf_sample_noise.txt
noise v(xl) vbr dec 20 1k 1meg 1
let total = onoise_total
set buf_compare = "$&total"
noise v(xcmp.x2,xcmp.x1) vinp dec 20 1 1g 1
let total = onoise_total
set cmp_total = "$&total"
* the sink's spectrum from 1 Hz, about one reading a second, for the windowed integral
noise v(isense) vinp dec 50 1 100meg
setplot previous
wrdata sink_spectrum.txt onoise_spectrum
noise v(nkt) vinp lin 2 1k 2k
let total = onoise_total
set kt_band = "$&total"

* the discharge at 6.0 pF from the transfer at the frozen codes, N = f vref (Cs - Cr) / I
let ctot = cs_v + cpar_v + $c_array
let tdis_v = vref_v * (cs_v - $c_ref) / $i_sink
let discharge_counts = tdis_v * fclk_v
let tdis_us = tdis_v * 1e6
let fF_per_uv = 1e-6 * ctot / vref_v * 1e15
let buf_sample_uv = $buf_sample * 1e6
let buf_compare_ff = $buf_compare * 1e6 * fF_per_uv
let cmp_ff = $cmp_total / $cmp_gain * 1e6 * fF_per_uv
let kt = $kt_band^2 / 1e3 / (4 * 1e3)
let ktc_ff = sqrt(kt * ctot) / vref_v * 1e15
let ctot_pf = ctot * 1e12

* the reference conversion: the bank's charge VREF CREF on the array and cpar_ref
let ctot_ref = cpar_ref_v + $c_array
let tdis_ref = vref_v * $c_bank / $i_sink
let ref_counts = tdis_ref * fclk_v
let tdis_ref_us = tdis_ref * 1e6
let ctot_ref_pf = ctot_ref * 1e12
let cref_pf = $c_bank * 1e12
let kt_zj = kt * 1e21
let i_sink_na = $i_sink * 1e9
print kt_zj
print ctot_pf
print i_sink_na
print discharge_counts
print tdis_us
print fF_per_uv
print buf_sample_uv
print buf_compare_ff
print cmp_ff
print ktc_ff
print ctot_ref_pf
print cref_pf
print ref_counts
print tdis_ref_us
.endc
.end
