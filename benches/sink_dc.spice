sink dc bench: trim codes, output compliance, gm/id, bias outputs, supply current
xsink vdda 0 iref out ib_buf ib_cmp g4 g3 g2 g1 g0 pd pdb sink

vdda vdda 0 {vdd}
vload vload 0 {vdd}

* reference current from the supply, with the generator's output resistance
iref vdda iref 1u
rref vdda iref 100meg

* static controls behind a resistor
vpd pds 0 0
rpd pds pd 10k
vpdb pdbs 0 {vdd}
rpdb pdbs pdb 10k
vg4 g4s 0 {vdd}
rg4 g4s g4 10k
vg3 g3s 0 0
rg3 g3s g3 10k
vg2 g2s 0 0
rg2 g2s g2 10k
vg1 g1s 0 0
rg1 g1s g1 10k
vg0 g0s 0 0
rg0 g0s g0 10k

* output held at the reference level through the dump switch's resistance
vout outs 0 0.8
rout outs out 1k

* buffer and comparator bias loads: diode-connected pmos to the supply
vmbuf ib_buf ib_buf_m 0
xlbuf ib_buf_m ib_buf_m vload vload sg13_lv_pmos w=2u l=2u ng=1 m=1
vmcmp ib_cmp ib_cmp_m 0
xlcmp ib_cmp_m ib_cmp_m vload vload sg13_lv_pmos w=2u l=2u ng=1 m=1

* small pivots: the extracted sink's operating point fails at ss, GTRIM 13, without them
.options reltol=1e-5 abstol=1e-16 gmin=1e-15 pivtol=1e-20 pivrel=1e-5
.control
set num_threads=1
op
set opname = $curplot
setplot new
set resplot = $curplot
let vhigh = {$opname}.v(vdda)
let ib_buf_ua = -{$opname}.i(vmbuf) * 1e6
let ib_cmp_ua = -{$opname}.i(vmcmp) * 1e6
let ivdda_ua = -{$opname}.i(vdda) * 1e6
let v_ib_buf = {$opname}.v(ib_buf)
let v_nref = {$opname}.v(xsink.nref)
let v_psum = {$opname}.v(xsink.psum)
let v_ni = {$opname}.v(xsink.ni)
let v_vcas = {$opname}.v(xsink.vcas)
let v_outs = {$opname}.v(xsink.outs)

* all 32 gain codes
let icode = vector(32)
let code = 0
while code < 32
  let rest = code
  let b4 = floor(rest / 16)
  let rest = rest - 16 * b4
  let b3 = floor(rest / 8)
  let rest = rest - 8 * b3
  let b2 = floor(rest / 4)
  let rest = rest - 4 * b2
  let b1 = floor(rest / 2)
  let b0 = rest - 2 * b1
  let v4 = b4 * vhigh
  let v3 = b3 * vhigh
  let v2 = b2 * vhigh
  let v1 = b1 * vhigh
  let v0 = b0 * vhigh
  alter vg4 dc = $&v4
  alter vg3 dc = $&v3
  alter vg2 dc = $&v2
  alter vg1 dc = $&v1
  alter vg0 dc = $&v0
  op
  set opname = $curplot
  setplot $resplot
  let icode[code] = -{$opname}.i(vout)
  let code = code + 1
end
let i_g0_na = icode[0] * 1e9
let i_g16_na = icode[16] * 1e9
let i_g31_na = icode[31] * 1e9
* step_NN_pct is the change from code NN-1 to NN, in % of the current at code 16
let step = vector(31)
let k = 0
while k < 31
  let step[k] = (icode[k + 1] - icode[k]) / icode[16] * 100
  let k = k + 1
end
let lsb_max_pct = vecmax(step)
let lsb_min_pct = vecmin(step)
let range_low_pct = (icode[0] / icode[16] - 1) * 100
let range_high_pct = (icode[31] / icode[16] - 1) * 100

* output compliance at code 16
alter vg4 dc = $&vhigh
alter vg3 dc = 0
alter vg2 dc = 0
alter vg1 dc = 0
alter vg0 dc = 0
dc vout 0.75 1.05 0.01
set opname = $curplot
setplot $resplot
let iout = -{$opname}.i(vout)
let dio_pct = (iout[30] - iout[0]) / iout[5] * 100
let i_0v75_na = iout[0] * 1e9
let i_1v05_na = iout[30] * 1e9

* gm/id of the output device from its gate at +-1 % reference current
alter iref dc = 1.01u
op
set opname = $curplot
setplot $resplot
let ihigh = -{$opname}.i(vout)
let ghigh = {$opname}.v(xsink.ni)
alter iref dc = 0.99u
op
set opname = $curplot
setplot $resplot
let ilow = -{$opname}.i(vout)
let glow = {$opname}.v(xsink.ni)
let gm_id = (ihigh - ilow) / ((ihigh + ilow) / 2) / (ghigh - glow)

echo "i_g0_na = $&i_g0_na"
echo "i_g16_na = $&i_g16_na"
echo "i_g31_na = $&i_g31_na"
let k = 1
while k < 32
  let stepk = step[k - 1]
  set kk = "$&k"
  if k < 10
    echo "step_0{$kk}_pct = $&stepk"
  else
    echo "step_{$kk}_pct = $&stepk"
  end
  let k = k + 1
end
echo "lsb_max_pct = $&lsb_max_pct"
echo "lsb_min_pct = $&lsb_min_pct"
echo "range_low_pct = $&range_low_pct"
echo "range_high_pct = $&range_high_pct"
echo "dio_pct = $&dio_pct"
echo "gm_id = $&gm_id"
echo "ib_buf_ua = $&ib_buf_ua"
echo "ib_cmp_ua = $&ib_cmp_ua"
echo "ivdda_ua = $&ivdda_ua"
echo "v_ib_buf = $&v_ib_buf"
echo "v_nref = $&v_nref"
echo "v_psum = $&v_psum"
echo "v_ni = $&v_ni"
echo "v_vcas = $&v_vcas"
echo "v_outs = $&v_outs"
.endc
.end
