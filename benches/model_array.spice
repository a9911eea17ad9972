Ditcap model parameters: reference array Cr at OTRIM 0, 1023 and the frozen OTRIM, and the reference bank

* the refarr_ac fixture: the charge that one DISTRIBUTION edge moves onto the top plates, per
* volt of VREFB, at each code, with the bank's lines following the base's as in a sensor
* conversion; then the bank alone, its lines stepping with the base's held, as in the reference
* conversion. The deck that includes this sets otrim_frozen.
xarr vdda 0 top refb dn dpb dnr dpbr o9 o8 o7 o6 o5 o4 o3 o2 o1 o0 refarr

vvdda vdda 0 {vdd}

vrefb refs 0 {vref}
xrb refs refb 0 rppd w=1u l=7.47u m=1 b=0

vtop tops 0 {vref}
rtop tops top 100

* charge meter: the top-plate current integrated on an ideal 1 pF, 1 V a pC
ftop qm 0 vtop 1
cm qm 0 1p
rm qm 0 1e15

vdpb dpbs 0 pwl(0 0 20n 0 21n {vdd})
rdpb dpbs dpb 500
vdn dns 0 pwl(0 0 25n 0 26n {vdd})
rdn dns dn 500
vdpbr dpbrs 0 pwl(0 0 20n 0 21n {vdd})
rdpbr dpbrs dpbr 500
vdnr dnrs 0 pwl(0 0 25n 0 26n {vdd})
rdnr dnrs dnr 500

vo9 o9s 0 0
ro9 o9s o9 10k
vo8 o8s 0 0
ro8 o8s o8 10k
vo7 o7s 0 0
ro7 o7s o7 10k
vo6 o6s 0 0
ro6 o6s o6 10k
vo5 o5s 0 0
ro5 o5s o5 10k
vo4 o4s 0 0
ro4 o4s o4 10k
vo3 o3s 0 0
ro3 o3s o3 10k
vo2 o2s 0 0
ro2 o2s o2 10k
vo1 o1s 0 0
ro1 o1s o1 10k
vo0 o0s 0 0
ro0 o0s o0 10k

.csparam otrim_v={otrim_frozen}
.csparam vdd_v={vdd}

.options reltol=1e-4 abstol=1e-15 chgtol=1e-18
.control
set num_threads=1
save v(refb) v(qm)
setplot new
set resplot = $curplot

let codes = vector(3)
let codes[1] = 1023
let codes[2] = otrim_v
let cr = vector(3)
let n = 0
while n < 3
  let rest = codes[n]
  let bit = 9
  while bit >= 0
    let weight = 2 ^ bit
    let level = floor(rest / weight)
    let rest = rest - level * weight
    let volts = level * vdd_v
    set source = vo$&bit
    alter $source dc = $&volts
    let bit = bit - 1
  end
  tran 1n 120n
  set tranplot = $curplot
  meas tran vrb find v(refb) at=15n
  meas tran q0 find v(qm) at=15n
  meas tran q1 find v(qm) at=120n
  let cr_code = (q1 - q0) * 1e-12 / vrb
  setplot $resplot
  let cr[n] = {$tranplot}.cr_code
  destroy $tranplot
  let n = n + 1
end

* the bank alone: the base's and bits' lines held with their bottoms at VREFB
alter @vdpb[pwl] = [ 0 0 1 0 ]
alter @vdn[pwl] = [ 0 0 1 0 ]
tran 1n 120n
set bankplot = $curplot
meas tran vrb find v(refb) at=15n
meas tran q0 find v(qm) at=15n
meas tran q1 find v(qm) at=120n
let cref_ff = (q1 - q0) * 1e-12 / vrb * 1e15
setplot $resplot

let cr_0_ff = cr[0] * 1e15
let cr_1023_ff = cr[1] * 1e15
let cr_frozen_ff = cr[2] * 1e15
let cu_ff = (cr[1] - cr[0]) / 1023 * 1e15
echo "cr_0_ff = $&cr_0_ff"
echo "cr_1023_ff = $&cr_1023_ff"
echo "cr_frozen_ff = $&cr_frozen_ff"
echo "cu_ff = $&cu_ff"
let cref_ff = {$bankplot}.cref_ff
echo "cref_ff = $&cref_ff"
rusage all
.endc
.end
