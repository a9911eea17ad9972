cmp delay from the input crossing to the falling output, against initial overdrive
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* sns ramp in discharge: 21.7 na on 12.7 pf
.param slope=1.71e3
.param tstep=1u tramp=3u tedge=100n vunder=20m
.param vref0=0.8

vvddd vddd 0 {vddd}
vpdin pdin 0 {vdd}
xpd pd pdin vdda 0 sg13g2_inv_1
xpdb pdb pd vdda 0 sg13g2_inv_1
vvdda vdda 0 {vdd}

* one comparator per overdrive, each with its own supply to read its current
.subckt chan inp0 inn0 out pd pdb vdda vddd od=4m
vsup vdda vs 0
vinp inp1 0 pwl(0 {vref0} {tstep} {vref0} {tstep+tedge} {vref0+od} {tramp} {vref0+od}
+ {tramp+(od+vunder)/slope} {vref0-vunder})
rinp inp1 inp 1k
vinn inn1 0 {vref0}
rinn inn1 inn 1k
* ibias sink of the bias block: 1 ua with 100 megohm beside it
ibias ibias 0 1u
rbias ibias 0 100meg
xcmp vs 0 inp inn out ibias pd pdb cmp
xload q out vddd 0 sg13g2_buf_1
.ends

x4 inp4 inn4 out4 pd pdb vdda vddd chan od=4m
x10 inp10 inn10 out10 pd pdb vdda vddd chan od=10m
x30 inp30 inn30 out30 pd pdb vdda vddd chan od=30m
x100 inp100 inn100 out100 pd pdb vdda vddd chan od=100m
x250 inp250 inn250 out250 pd pdb vdda vddd chan od=250m

* measurement check: a known 500 ns delay on a copy of the 30 mv ramp, with a rising edge at the step
vchk outchk 0 pwl(0 0 {tstep+50n} 0 {tstep+60n} {vdd}
+ {tramp+30m/slope+500n-1n} {vdd} {tramp+30m/slope+500n+1n} 0)

.options method=gear reltol=1e-4
.tran 10n {tramp+250m/slope+6u} 0 10n

* thresholds for the measurements below
.csparam vhalf={vdd/2}
.csparam tfrom={tstep+tedge}
.csparam tup0={tramp-1u}
.csparam tup1={tramp}
.csparam tdown0={tramp+4m/slope+3u}
.csparam tdown1={tramp+4m/slope+4u}

.control
run
* the crossing is taken at the pins; the first falling edge after the step marks the trip
meas tran tx4 when v(x4.inp)=v(x4.inn) fall=1 td=$&tfrom
meas tran tout4 when v(out4)=$&vhalf fall=1 td=$&tfrom
meas tran tx10 when v(x10.inp)=v(x10.inn) fall=1 td=$&tfrom
meas tran tout10 when v(out10)=$&vhalf fall=1 td=$&tfrom
meas tran tx30 when v(x30.inp)=v(x30.inn) fall=1 td=$&tfrom
meas tran tout30 when v(out30)=$&vhalf fall=1 td=$&tfrom
meas tran tx100 when v(x100.inp)=v(x100.inn) fall=1 td=$&tfrom
meas tran tout100 when v(out100)=$&vhalf fall=1 td=$&tfrom
meas tran tx250 when v(x250.inp)=v(x250.inn) fall=1 td=$&tfrom
meas tran tout250 when v(out250)=$&vhalf fall=1 td=$&tfrom
meas tran toutchk when v(outchk)=$&vhalf fall=1 td=$&tfrom
meas tran iup avg i(v.x4.vsup) from=$&tup0 to=$&tup1
meas tran idown avg i(v.x4.vsup) from=$&tdown0 to=$&tdown1
let d4 = (tout4 - tx4)*1e9
let d10 = (tout10 - tx10)*1e9
let d30 = (tout30 - tx30)*1e9
let d100 = (tout100 - tx100)*1e9
let d250 = (tout250 - tx250)*1e9
compose dall values d4 d10 d30 d100 d250
let dmax = vecmax(dall)
let dmin = vecmin(dall)
let spread = dmax - dmin
let dchk = (toutchk - tx30)*1e9
let iu = iup*1e6
let id = idown*1e6
echo delay_4mv_ns = $&d4
echo delay_10mv_ns = $&d10
echo delay_30mv_ns = $&d30
echo delay_100mv_ns = $&d100
echo delay_250mv_ns = $&d250
echo delay_spread_ns = $&spread
echo delay_check_ns = $&dchk
echo ivdda_ua = $&iu
echo ivdda_tripped_ua = $&id
.endc
