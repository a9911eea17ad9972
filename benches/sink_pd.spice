sink power-down bench: supply current with the reference asleep, then wake-up settling
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
xsink vdda 0 iref out ib_buf ib_cmp g4 g3 g2 g1 g0 pd pdb sink

* the block's supply alone; drivers and bias loads on their own supplies
vdda vdda 0 {vdd}
vdrv vdrv 0 {vdd}
vload vload 0 {vdd}

* power-down from 30 us to 100 us through kit inverters
vpdin pdin 0 pwl(0 0 30u 0 30.002u {vdd} 100u {vdd} 100.002u 0)
xinv1 pdb pdin vdrv 0 sg13g2_inv_1
xinv2 pd pdb vdrv 0 sg13g2_inv_1

* reference current sleeps with the macro and restarts with a 1 us edge
iref vdda iref pwl(0 1u 30u 1u 31u 0 100u 0 101u 1u)
rref vdda iref 100meg

* trim code 16, static behind a resistor
vg4 g4s 0 {vdd}
rg4 g4s g4 10k
vg3 g3 0 0
vg2 g2 0 0
vg1 g1 0 0
vg0 g0 0 0

* output on the reference line, which is pulled to ground in power-down
vout outn 0 pwl(0 0.8 30u 0.8 32u 0 100u 0 102u 0.8)
rout outn out 1k

* buffer and comparator bias loads
vmbuf ib_buf ib_buf_m 0
xlbuf ib_buf_m ib_buf_m vload vload sg13_lv_pmos w=2u l=2u ng=1 m=1
vmcmp ib_cmp ib_cmp_m 0
xlcmp ib_cmp_m ib_cmp_m vload vload sg13_lv_pmos w=2u l=2u ng=1 m=1

.options method=gear reltol=1e-4
.save i(vdda) i(vload) i(vout) v(pd) v(xsink.ni) v(iref) v(xsink.psum) v(xsink.nref) v(xsink.lsum) v(xsink.dump) v(ib_buf)
.tran 50n 180u

.control
set num_threads=1
run
meas tran ipd_avg avg i(vdda) from=80u to=100u
meas tran iload_avg avg i(vload) from=80u to=100u
meas tran iout_final avg i(vout) from=170u to=180u
meas tran ion_avg avg i(vdda) from=170u to=180u
let ipd_na = -ipd_avg * 1e9
let iload_pd_na = -iload_avg * 1e9
let ivdda_on_ua = -ion_avg * 1e6
let iout_na = -iout_final * 1e9
* wake: last time after release that the output current is off its final value
let t = time
let iout = -i(vout)
let err = abs(iout / iout_na / 1e-9 - 1)
let npts = length(t)
let k = 0
let t05 = 0
let t01 = 0
while k < npts
  if t[k] > 100u
    if err[k] > 0.005
      let t05 = t[k] - 100u
    end
    if err[k] > 0.001
      let t01 = t[k] - 100u
    end
  end
  let k = k + 1
end
let wake_0p5_us = t05 * 1e6
let wake_0p1_us = t01 * 1e6
echo "ipd_na = $&ipd_na"
echo "iload_pd_na = $&iload_pd_na"
echo "ivdda_on_ua = $&ivdda_on_ua"
echo "iout_na = $&iout_na"
echo "wake_0p5_us = $&wake_0p5_us"
echo "wake_0p1_us = $&wake_0p1_us"
.endc
.end
