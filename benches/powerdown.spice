Ditcap: supply currents in power-down, from a transient

.include $ROOT/benches/harness.spice

* PD stays high; the reference current source sleeps with the macro and is drawn from VDDA
.param cs=6p otrim=512 gtrim=16 tpd=1

vstart start_s vssd 0
rstart start_s start 1k

.tran 20n 8u
.save i(vvdda) i(vvddd) v(xdut.vrefb) v(cx_sns)

.control
run
meas tran i_analog avg i(vvdda) from=6u to=8u
meas tran i_digital avg i(vvddd) from=6u to=8u
let ivdda_na = -i_analog * 1e9
let ivddd_na = -i_digital * 1e9
print ivdda_na
print ivddd_na
.endc
.end
