Ditcap: wake-up from power-down, first and third conversion at 5.6 pF

.include $ROOT/benches/harness.spice

.param cs=5.6p otrim=512 gtrim=16 tpd=300n

* the chip's controller: START = READY and not BUSY, so the first conversion starts when READY
* rises and the next one as soon as the first is done
xctl start busy ready vddd vssd sg13g2_nor2b_1

* counts DONE's rising edges, to stop after the third conversion
xdone1 done1 done1_n done vddd rst_n vddd vssd sg13g2_dfrbp_1
xdone2 done2 done2_n done done1 rst_n vddd vssd sg13g2_dfrbp_1
xdone3 done3 done3_n done done2 rst_n vddd vssd sg13g2_dfrbp_1

.tran 20n 200u
.save v(pd) v(ready) v(done) v(done3) v(busy) i(vvdda)
+ v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

.control
stop when v(done3) > $&vhalf
run
meas tran t_release when v(pd)=$&vhalf fall=1
meas tran t_ready when v(ready)=$&vhalf rise=1
meas tran t_first when v(done)=$&vhalf rise=1
meas tran t_third when v(done)=$&vhalf rise=3
let ready_us = (t_ready - t_release) * 1e6
let first = 0
let third = 0
foreach bit 9 8 7 6 5 4 3 2 1 0
  let t_read = t_first - 20n
  meas tran level find v(code$bit) at=$&t_read
  let first = first + 2^$bit * (level gt vhalf)
  let t_read = t_third - 20n
  meas tran level find v(code$bit) at=$&t_read
  let third = third + 2^$bit * (level gt vhalf)
end
let first_code_err = abs(first - third)
print ready_us
print first
print third
print first_code_err
.endc
.end
