Ditcap: one whole-circuit conversion at 6.0 pF with mid-scale trims

.include $ROOT/benches/harness.spice

.param cs=6p otrim=512 gtrim=16 tpd=300n tstart=15.7u

* START rises after READY and is held: one conversion, DONE stays high
vstart start_s vssd pwl(0 0 {tstart} 0 {tstart + 2n} {vddd})
rstart start_s start 1k

.tran 20n 110u
.save v(start) v(done) v(ready) v(busy) v(ovf) v(cmp) v(cx_sns) v(xdut.vrefb) i(vvdda) i(vvddd)
+ v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

.control
stop when v(done) > $&vhalf
run
meas tran t_start when v(start)=$&vhalf rise=1
meas tran t_done when v(done)=$&vhalf rise=1
let t_read = t_done - 20n
meas tran c9 find v(code9) at=$&t_read
meas tran c8 find v(code8) at=$&t_read
meas tran c7 find v(code7) at=$&t_read
meas tran c6 find v(code6) at=$&t_read
meas tran c5 find v(code5) at=$&t_read
meas tran c4 find v(code4) at=$&t_read
meas tran c3 find v(code3) at=$&t_read
meas tran c2 find v(code2) at=$&t_read
meas tran c1 find v(code1) at=$&t_read
meas tran c0 find v(code0) at=$&t_read
meas tran ovf_bit find v(ovf) at=$&t_read
meas tran i_mean avg i(vvdda) from=$&t_start to=$&t_done
let half = vhalf
let code_6p0_mid = 512 * (c9 gt half) + 256 * (c8 gt half) + 128 * (c7 gt half) + 64 * (c6 gt half) + 32 * (c5 gt half) + 16 * (c4 gt half) + 8 * (c3 gt half) + 4 * (c2 gt half) + 2 * (c1 gt half) + (c0 gt half)
let ivdda_ua = -i_mean * 1e6
let t_conv_us = (t_done - t_start) * 1e6
print code_6p0_mid
print ivdda_ua
print t_conv_us
let ovf_flag = ovf_bit gt half
print ovf_flag
.endc
.end
