Ditcap: offset at 6.0 pF before trim, from the block mismatch runs referred through Ctot

* One mismatch sample a run. Each block sits in its own fixture:
*   buf     VREFB - VREF, a gain term: counts scale with (vref + vos_buf)
*   cmp     the input difference at which OUT falls, so the ramp stops that much early
*   sink    its current at mid-code with the output at 0.85 V
*   refarr  Cr at OTRIM 512 and the array's total, from the charge a 1 V step of the
*           selected bottoms moves (AC at 10 kHz, the driver's VSSA as the source)
* counts_6p0 = fclk (vref + vos_buf)(cs - Cr) / I - vos_cmp Ctot fclk / I: the ramp's counts at
* 6.0 pF, whose spread over the samples is the offset. Charge injection is not a mismatch run
* and is not counted here.
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param cs=6p cpar=1.9p wiretop=150f
.csparam cs_v={cs}
.csparam cpar_v={cpar}
.csparam wire_v={wiretop}
* the array's base in unit cells, always on the top plate (refarr)
.csparam base_units=1592
.csparam vref_v={vref}
.csparam fclk_v={fclk}
.csparam vhalf={vdd/2}
.csparam vdd_v={vdd}

vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
vpdin pdin 0 {vdd}
xpd pd pdin vdda 0 sg13g2_inv_1
xpdb pdb pd vdda 0 sg13g2_inv_1
vlow low 0 0

* buf, loop closed, VREF behind 1 kOhm, its comparator load
vbr bsrc 0 {vref}
xbr bsrc bref 0 rppd w=1u l=7.47u m=1 b=0
ibb ibb 0 1u
xbuf vdda 0 bref bout bout ibb pd pdb buf
xbl bout 0 cap_cmim w=18.2u l=18.2u m=1

* cmp, INP swept about INN
vinn inn1 0 0.8
rinn inn1 inn 1k
vdiff inp1 inn1 0
rinp inp1 inp 1k
ibc ibc 0 1u
xcmp vdda 0 inp inn cout ibc pd pdb cmp
xcload cq cout vddd 0 sg13g2_buf_1

* sink at mid-code, its bias outputs on diode loads
iref vdda iref 1u
rref vdda iref 100meg
xsink vdda 0 iref sout sib1 sib2 vdda low low low low pd pdb sink
xlb1 sib1 sib1 vdda vdda sg13_lv_pmos w=2u l=2u ng=1 m=1
xlb2 sib2 sib2 vdda vdda sg13_lv_pmos w=2u l=2u ng=1 m=1
vsout sout 0 0.85

* refarr: top held at 0.8 V, selected bottoms pulled to the driven VSSA, others at VREFB
vtop top 0 0.8
vrefb arefb 0 0.8
vdrive avss 0 dc 0 ac 1
vdn adn 0 {vdd}
vdpb adpb 0 {vdd}
vo9 ao9 0 {vdd}
vo8 ao8 0 0
vo7 ao7 0 0
vo6 ao6 0 0
vo5 ao5 0 0
vo4 ao4 0 0
vo3 ao3 0 0
vo2 ao2 0 0
vo1 ao1 0 0
vo0 ao0 0 0
xarr vdda avss top arefb adn adpb adn adpb ao9 ao8 ao7 ao6 ao5 ao4 ao3 ao2 ao1 ao0 refarr

.control
* each analysis below starts from its own operating point, which Newton reaches only through
* gmin stepping; noopiter goes there at once
option noopiter

* the trip point found in 250 uV steps over +-5 mV, then in 5 uV steps over +-300 uV about it;
* buf and sink do not move with the comparator's input, so the first point gives their figures
dc vdiff -5m 5m 250u
let vos_buf = v(bout)[0] - v(bref)[0]
let i_sink = -i(vsout)[0]
set vos_buf = "$&vos_buf"
set i_sink = "$&i_sink"
meas dc vos_coarse when v(cout)=$&vhalf cross=1
let lo = vos_coarse - 300u
let hi = vos_coarse + 300u
dc vdiff $&lo $&hi 5u
meas dc vos_cmp when v(cout)=$&vhalf cross=1
set vos_cmp = "$&vos_cmp"

* Cr at OTRIM 512, then 511 for the major carry. The whole array at OTRIM 1023 (base and 1023
* units) is Cr at 512 scaled by its unit count, to within the units' mismatch: a few fF of
* Ctot's 14 pF, which moves counts_6p0 by under 0.01 count through the comparator term
ac lin 1 10k 10k
let c = mag(i(vtop)) / (2 * pi * 10e3)
set c512 = "$&c"
alter vo9 dc=0
foreach bit 8 7 6 5 4 3 2 1 0
  alter vo$bit dc=$&vdd_v
end
ac lin 1 10k 10k
let c = mag(i(vtop)) / (2 * pi * 10e3)
set c511 = "$&c"
let c = ($c512 - wire_v) * (base_units + 1023) / (base_units + 512) + wire_v
set c1023 = "$&c"

let cr = $c512 - wire_v
let ctot = cs_v + cpar_v + $c1023
let counts_per_farad = fclk_v * vref_v / $i_sink
let counts_6p0 = fclk_v * (vref_v + $vos_buf) * (cs_v - cr) / $i_sink - $vos_cmp * ctot * fclk_v / $i_sink
let carry_step_counts = ($c512 - $c511) * counts_per_farad
let vos_buf_mv = $vos_buf * 1e3
let vos_cmp_mv = $vos_cmp * 1e3
let i_sink_na = $i_sink * 1e9
let cr_pf = cr * 1e12
let ctot_pf = ctot * 1e12
print vos_buf_mv
print vos_cmp_mv
print i_sink_na
print cr_pf
print ctot_pf
print carry_step_counts
print counts_6p0
.endc
.end
