Ditcap: wake-up from power-down, first and third conversion at 5.6 pF

.param cs=5.6p otrim=512 gtrim=16

* three conversions back to back from the power-down release, the first as READY rises
.control
set runs = ( 1 2 3 )
set names = ( first second third )
set caps = ( 5.6p 5.6p 5.6p )
set otrims = ( 512 512 512 )
set gtrims = ( 16 16 16 )
.endc

.include $ROOT/benches/chain.spice
.save v(pd) v(ready)

.control
meas tran t_release when v(pd)=$&vhalf fall=1
meas tran t_ready when v(ready)=$&vhalf rise=1
let ready_us = (t_ready - t_release) * 1e6
let first_code_err = abs($first - $third)
print ready_us
print first_code_err
* the wake-up and the first conversion for the datasheet (tools/plot_wake.py)
wrdata wake_waves.txt v(pd) v(ready) v(xdut.vrefb) v(xdut.sns)
.endc
.end
