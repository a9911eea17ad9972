Ditcap model parameters: buffer output VREFB against its input VREF

* buf in its unity-gain loop, biased from the sink's IB_BUF leg as in the macro, VREF behind
* 1 kOhm. The deck that includes this sets gtrim_frozen.
xbuf vdda 0 vref vrefb vrefb ib_buf pd pdb buf
xsink vdda 0 iref sout ib_buf ib_cmp g4 g3 g2 g1 g0 pd pdb sink

vvdda vdda 0 {vdd}

vvref vrefs 0 {vref}
xrr vrefs vref 0 rppd w=1u l=7.47u m=1 b=0

iref vdda iref 1u
rref vdda iref 100meg

vpd pds 0 0
rpd pds pd 10k
vpdb pdbs 0 {vdd}
rpdb pdbs pdb 10k
vg4 g4s 0 {vdd * (floor(gtrim_frozen / 16) - 2 * floor(gtrim_frozen / 32))}
rg4 g4s g4 10k
vg3 g3s 0 {vdd * (floor(gtrim_frozen / 8) - 2 * floor(gtrim_frozen / 16))}
rg3 g3s g3 10k
vg2 g2s 0 {vdd * (floor(gtrim_frozen / 4) - 2 * floor(gtrim_frozen / 8))}
rg2 g2s g2 10k
vg1 g1s 0 {vdd * (floor(gtrim_frozen / 2) - 2 * floor(gtrim_frozen / 4))}
rg1 g1s g1 10k
vg0 g0s 0 {vdd * (gtrim_frozen - 2 * floor(gtrim_frozen / 2))}
rg0 g0s g0 10k

* the sink's output into the dump level, the comparator's bias leg into a diode load
vsout sout 0 {vref}
vload vload 0 {vdd}
xlcmp ib_cmp ib_cmp vload vload sg13_lv_pmos w=2u l=2u ng=1 m=1

* the driven plates' capacitance on VREFB
xcl vrefb 0 cap_cmim w=63.2u l=63.2u m=1

.csparam vref_v={vref}
.options reltol=1e-6 abstol=1e-15 vntol=1e-8 gmin=1e-15 pivtol=1e-20 pivrel=1e-5
.control
set num_threads=1
* a small step about VREF: the offset moves with the input level (at ss, 1.08 V, 0 C the
* slope is 1.073 over +-50 mV and 1.048 over +-10 mV)
let low = vref_v - 0.01
let high = vref_v + 0.01
dc vvref $&low $&high 0.01
let vrefb_low = v(vrefb)[0]
let vrefb_mid = v(vrefb)[1]
let vrefb_high = v(vrefb)[2]
let buf_gain = (vrefb_high - vrefb_low) / 0.02
let buf_offset_mv = (vrefb_mid - vref_v) * 1e3
let vrefb_mv = vrefb_mid * 1e3
echo "buf_gain = $&buf_gain"
echo "buf_offset_mv = $&buf_offset_mv"
echo "vrefb_mv = $&vrefb_mv"
rusage all
.endc
.end
