Ditcap: one conversion at 6.0 pF, waveforms for the datasheet's plot

.include $ROOT/benches/harness.spice

.param cs=6p otrim=512 gtrim=16 tpd=300n tstart=15.7u

vstart start_s vssd pwl(0 0 {tstart} 0 {tstart + 2n} {vddd})
rstart start_s start 1k

.tran 20n 110u
.save v(cx_sns) v(xdut.vrefb) v(cmp) v(done) v(xdut.cx_drv)

.control
stop when v(done) > $&vhalf
run
wrdata convert_waves.txt v(cx_sns) v(xdut.vrefb) v(cmp) v(done)
.endc
.end
