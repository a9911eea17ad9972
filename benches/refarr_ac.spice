refarr array bench: Cr, the major carry and the element steps from the charge one DISTRIBUTION edge moves onto the top plates

* Every code is one transient: the bottoms start on VREFB, DPB and then DN rise as in
* DISTRIBUTION, and the charge that flows into the top plates is integrated. Cr is that charge
* per volt of VREFB. The converting current from VDDA is taken once the edges have settled, since
* the charge that DN and DPB couple into the decoder outputs returns at the next edge. The
* power-down current is taken with VREFB pulled to VSSA and the bottoms up.
.csparam vdd_v={vdd}

* the reference bank's driver lines on the base's, as in every sensor conversion (BOTR follows
* BOT), so Cr is the base and bank together
xarr vdda 0 top refb dn dpb dn dpb o9 o8 o7 o6 o5 o4 o3 o2 o1 o0 refarr

vvdda vdda 0 {vdd}

* VREFB from 0.8 V behind about 1 kOhm
vrefb refs 0 {vref}
xrb refs refb 0 rppd w=1u l=7.47u m=1 b=0

* top plates held at VREFB's level through the sense switch's resistance
vtop tops 0 {vref}
rtop tops top 100

* charge meter: the top-plate current integrated on an ideal 1 pF, 1 V a pC
ftop qm 0 vtop 1
cm qm 0 1p
rm qm 0 1e15

* DPB then DN from the break-before-make, 1 ns edges through 500 Ohm
vdpb dpbs 0 pwl(0 0 20n 0 21n {vdd})
rdpb dpbs dpb 500
vdn dns 0 pwl(0 0 25n 0 26n {vdd})
rdn dns dn 500

* static trim pins behind 10 kOhm
vo9 o9s 0 {vdd}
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

.options reltol=1e-4 abstol=1e-15 chgtol=1e-18
.control
set num_threads=1
save v(refb) v(qm) vvdda#branch
setplot new
set resplot = $curplot

* codes on both sides of every element boundary, 63/64 up to 959/960 (511/512 is the major carry)
let codes = vector(30)
let k = 0
while k < 15
  let codes[2 * k] = 64 * (k + 1) - 1
  let codes[2 * k + 1] = 64 * (k + 1)
  let k = k + 1
end
let cr = vector(30)
let ivdda = vector(30)

let n = 0
while n < 30
  let rest = codes[n]
  let bit = 9
  while bit >= 0
    let weight = 2 ^ bit
    let level = floor(rest / weight)
    let rest = rest - level * weight
    let volts = level * $&vdd_v
    set source = vo$&bit
    alter $source dc = $&volts
    let bit = bit - 1
  end
  tran 1n 120n
  set tranplot = $curplot
  meas tran vrb find v(refb) at=15n
  meas tran q0 find v(qm) at=15n
  meas tran q1 find v(qm) at=120n
  meas tran iavg avg vvdda#branch from=60n to=120n
  let cr_code = (q1 - q0) * 1e-12 / vrb
  let i_code = -iavg
  setplot $resplot
  let cr[n] = {$tranplot}.cr_code
  let ivdda[n] = {$tranplot}.i_code
  destroy $tranplot
  let n = n + 1
end

let step = vector(15)
let k = 0
while k < 15
  let step[k] = cr[2 * k + 1] - cr[2 * k]
  let k = k + 1
end

* power-down: VREFB pulled to VSSA, bottoms up, every state of the decoder
alter vrefb dc = 0
alter vtop dc = 0
alter @vdpb[pwl] = [ 0 0 1n 0 ]
alter @vdn[pwl] = [ 0 0 1n 0 ]
let ipd = vector(16)
let code = 0
while code < 16
  let rest = code
  let bit = 3
  while bit >= 0
    let weight = 2 ^ bit
    let level = floor(rest / weight)
    let rest = rest - level * weight
    let volts = level * $&vdd_v
    let pin = bit + 6
    set source = vo$&pin
    alter $source dc = $&volts
    let bit = bit - 1
  end
  tran 1n 40n
  set tranplot = $curplot
  meas tran ileak avg vvdda#branch from=20n to=40n
  let i_code = -ileak
  setplot $resplot
  let ipd[code] = {$tranplot}.i_code
  destroy $tranplot
  let code = code + 1
end

let cr_512_fF = cr[15] * 1e15
let cr_511_fF = cr[14] * 1e15
let carry_step_fF = step[7] * 1e15
let carry_step_counts = carry_step_fF / 2
let step_max_fF = vecmax(step) * 1e15
let step_min_fF = vecmin(step) * 1e15
let ivdda_conv_nA = ivdda[15] * 1e9
let ivdda_pd_max_nA = vecmax(ipd) * 1e9
let ivdda_pd_min_nA = vecmin(ipd) * 1e9
let steps_fF = step * 1e15
print steps_fF
let ipd_nA = ipd * 1e9
print ipd_nA
echo "cr_512_fF = $&cr_512_fF"
echo "cr_511_fF = $&cr_511_fF"
echo "carry_step_fF = $&carry_step_fF"
echo "carry_step_counts = $&carry_step_counts"
echo "step_max_fF = $&step_max_fF"
echo "step_min_fF = $&step_min_fF"
echo "ivdda_conv_nA = $&ivdda_conv_nA"
echo "ivdda_pd_max_nA = $&ivdda_pd_max_nA"
echo "ivdda_pd_min_nA = $&ivdda_pd_min_nA"
rusage all
.endc
.end
