Ditcap model parameters: sink current at every GTRIM code, and against its output voltage at the frozen code

* the sink_dc fixture: reference current from the supply, static controls behind resistors, the
* buffer and comparator bias legs into diode loads, the output held through the dump switch's
* resistance. The deck that includes this sets gtrim_frozen.
xsink vdda 0 iref out ib_buf ib_cmp g4 g3 g2 g1 g0 pd pdb sink

vdda vdda 0 {vdd}
vload vload 0 {vdd}

iref vdda iref 1u
rref vdda iref 100meg

vpd pds 0 0
rpd pds pd 10k
vpdb pdbs 0 {vdd}
rpdb pdbs pdb 10k
vg4 g4s 0 0
rg4 g4s g4 10k
vg3 g3s 0 0
rg3 g3s g3 10k
vg2 g2s 0 0
rg2 g2s g2 10k
vg1 g1s 0 0
rg1 g1s g1 10k
vg0 g0s 0 0
rg0 g0s g0 10k

vout outs 0 0.8
rout outs out 1k

xlbuf ib_buf ib_buf vload vload sg13_lv_pmos w=2u l=2u ng=1 m=1
xlcmp ib_cmp ib_cmp vload vload sg13_lv_pmos w=2u l=2u ng=1 m=1

.csparam gtrim_v={gtrim_frozen}
.csparam vdd_v={vdd}

* small pivots, as in the sink_dc bench: the extracted sink's operating point fails at ss without them
.options reltol=1e-5 abstol=1e-16 gmin=1e-15 pivtol=1e-20 pivrel=1e-5
.control
set num_threads=1
setplot new
set resplot = $curplot

* the current at every GTRIM code, each from its own operating point; the frozen code last, so
* that it stays set for the sweep below
let icode = vector(33)
let n = 0
while n < 33
  let code = n
  if n = 32
    let code = gtrim_v
  end
  let rest = code
  let bit = 4
  while bit >= 0
    let weight = 2 ^ bit
    let level = floor(rest / weight)
    let rest = rest - level * weight
    let volts = level * vdd_v
    set source = vg$&bit
    alter $source dc = $&volts
    let bit = bit - 1
  end
  op
  set opname = $curplot
  setplot $resplot
  let icode[n] = -{$opname}.i(vout)
  destroy $opname
  let n = n + 1
end

* the frozen code is still set: output swept over the sense node's swing
dc vout 0.75 1.05 0.01
set opname = $curplot
setplot $resplot
let iout = -{$opname}.i(vout)
let vo = {$opname}.v(out)

* least-squares line of the current against the output voltage
let vmean = mean(vo)
let imean = mean(iout)
let slope = mean((vo - vmean) * (iout - imean)) / mean((vo - vmean) ^ 2)
let i_at_0v8 = imean + slope * (0.8 - vmean)
let lambda = slope / i_at_0v8

let i_frozen_na = icode[32] * 1e9
let i_frozen_0v8_na = i_at_0v8 * 1e9
let sink_lambda_per_v = lambda
set unit = _na
let n = 0
while n < 32
  let i_na = icode[n] * 1e9
  echo "i_gtrim$&n$unit = $&i_na"
  let n = n + 1
end
echo "i_frozen_na = $&i_frozen_na"
echo "i_frozen_0v8_na = $&i_frozen_0v8_na"
echo "sink_lambda_per_v = $&sink_lambda_per_v"
rusage all
.endc
.end
