Ditcap model parameters: comparator static offset and delay against the ramp's slope

* the cmp_delay fixture with the comparator biased from the sink's IB_CMP leg as in the macro:
* INP steps 4 mV above INN = VREF, then falls through it at the ramp's slope. Slopes are 0.8 and
* 1.25 times 21.7 nA on 12.7 pF; the ramp in a conversion is I(GTRIM) / Ctot(Cs), inside
* that span. The deck that includes this sets gtrim_frozen.
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param slope_mid=1.709e3
.param tstep=0.5u tramp=2u tedge=100n od=4m vunder=4m

vvddd vddd 0 {vddd}
vvdda vdda 0 {vdd}
vpdin pdin 0 {vdd}
xpd pd pdin vdda 0 sg13g2_inv_1
xpdb pdb pd vdda 0 sg13g2_inv_1
vgtrim gt 0 {vdd}

.subckt chan inp0 inn0 out pd pdb vdda vddd gt params: slope=1.709e3 ramp=1
vsup vdda vs 0
vinp inp1 0 pwl(0 {vref} {tstep} {vref} {tstep+tedge} {vref+od} {tramp} {vref+od}
+ {tramp+(od+vunder)/slope} {vref-vunder})
rinp inp1 inp 1k
vinn inn1 0 {vref}
rinn inn1 inn 1k
* bias from the sink's IB_CMP leg; its output into the dump level, its IB_BUF leg into a diode
iref vs iref 1u
rref vs iref 100meg
xsink vs 0 iref sout ibb ibc g4 g3 g2 g1 g0 pd pdb sink
rg4 gt g4 {1e4 + 1e15 * (1 - (floor(gtrim_frozen / 16) - 2 * floor(gtrim_frozen / 32)))}
rg3 gt g3 {1e4 + 1e15 * (1 - (floor(gtrim_frozen / 8) - 2 * floor(gtrim_frozen / 16)))}
rg2 gt g2 {1e4 + 1e15 * (1 - (floor(gtrim_frozen / 4) - 2 * floor(gtrim_frozen / 8)))}
rg1 gt g1 {1e4 + 1e15 * (1 - (floor(gtrim_frozen / 2) - 2 * floor(gtrim_frozen / 4)))}
rg0 gt g0 {1e4 + 1e15 * (1 - (gtrim_frozen - 2 * floor(gtrim_frozen / 2)))}
rg4l g4 0 {1e4 + 1e15 * (floor(gtrim_frozen / 16) - 2 * floor(gtrim_frozen / 32))}
rg3l g3 0 {1e4 + 1e15 * (floor(gtrim_frozen / 8) - 2 * floor(gtrim_frozen / 16))}
rg2l g2 0 {1e4 + 1e15 * (floor(gtrim_frozen / 4) - 2 * floor(gtrim_frozen / 8))}
rg1l g1 0 {1e4 + 1e15 * (floor(gtrim_frozen / 2) - 2 * floor(gtrim_frozen / 4))}
rg0l g0 0 {1e4 + 1e15 * (gtrim_frozen - 2 * floor(gtrim_frozen / 2))}
vsout sout 0 {vref}
xlb ibb ibb vs vs sg13_lv_pmos w=2u l=2u ng=1 m=1
xcmp vs 0 inp inn out ibc pd pdb cmp
* CMP's load: one standard-cell input and its wire
xload q out vddd 0 sg13g2_buf_1
xw out 0 cparasitic c=15f
.ends

xlow inpl innl outl pd pdb vdda vddd gt chan slope={0.8 * slope_mid}
xhigh inph innh outh pd pdb vdda vddd gt chan slope={1.25 * slope_mid}

.csparam vhalf={vddd / 2}
.csparam tfrom={tstep + tedge}
.csparam tstop={tramp + (od + vunder) / (0.8 * slope_mid) + 2u}
.csparam slope_v={slope_mid}
.csparam vref_v={vref}

.options method=gear reltol=1e-4
.control
set num_threads=1

* static trip level: INP swept through INN on one channel's source
let low = vref_v - 0.002
let high = vref_v + 0.002
dc v.xlow.vinp $&low $&high 20u
meas dc vtrip when v(outl)=$&vhalf cross=1
let offset = vtrip - vref_v
set offset = "$&offset"

* from the crossing at the pins to CMP falling, at each slope; the model's delay runs from the
* static trip level, reached offset / slope earlier on a falling ramp
tran 10n $&tstop 0 10n
meas tran txl when v(xlow.inp)=v(xlow.inn) fall=1 td=$&tfrom
meas tran toutl when v(outl)=$&vhalf fall=1 td=$&tfrom
meas tran txh when v(xhigh.inp)=v(xhigh.inn) fall=1 td=$&tfrom
meas tran touth when v(outh)=$&vhalf fall=1 td=$&tfrom

let slope_low = 0.8 * slope_v
let slope_high = 1.25 * slope_v
let cmp_offset_mv = $offset * 1e3
let delay_low_ns = (toutl - txl + $offset / slope_low) * 1e9
let delay_high_ns = (touth - txh + $offset / slope_high) * 1e9
echo "cmp_offset_mv = $&cmp_offset_mv"
echo "slope_low_v_per_s = $&slope_low"
echo "slope_high_v_per_s = $&slope_high"
echo "delay_low_ns = $&delay_low_ns"
echo "delay_high_ns = $&delay_high_ns"
rusage all
.endc
.end
