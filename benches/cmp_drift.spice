Ditcap: comparator offset on one die at the trim point and at 1.08 V, 60 C

* One mismatch sample a run, which keeps its draw across the two points, so dvos_mv is the
* change of this die's offset that the frozen trim cannot follow. Both points are set here
* (supplies altered, temperature by option), whatever the corner's own supply and temperature.
* The offset is the input difference at which OUT falls, found as in the offset bench.
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.csparam vtrim=1.2
.csparam ttrim=27
.csparam vlow=1.08
.csparam thot=60

vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
vpdin pdin 0 {vdd}
xpd pd pdin vdda 0 sg13g2_inv_1
xpdb pdb pd vdda 0 sg13g2_inv_1

* cmp, INP swept about INN, both behind 1 kOhm; IBIAS drawn as the sink's leg draws it
vinn inn1 0 0.8
rinn inn1 inn 1k
vdiff inp1 inn1 0
rinp inp1 inp 1k
ibc ibc 0 1u
xcmp vdda 0 inp inn cout ibc pd pdb cmp
xcload cq cout vddd 0 sg13g2_buf_1

.control
set num_threads=1
option noopiter

* every meas has a name of its own, so a trip that is not found leaves no earlier value
* behind and the run fails on the missing vector; a trip at the sweep's edge prints no figure
set found = 1

* trim point
alter vvdda dc=$&vtrim
alter vvddd dc=$&vtrim
alter vpdin dc=$&vtrim
option temp=$&ttrim
let half = vtrim / 2
set vhalf = "$&half"
dc vdiff -5m 5m 250u
meas dc coarse_trim when v(cout)=$vhalf cross=1
set coarse = "$&coarse_trim"
let lo = coarse_trim - 300u
let hi = coarse_trim + 300u
dc vdiff $&lo $&hi 5u
meas dc trip_trim when v(cout)=$vhalf cross=1
set vos_trim = "$&trip_trim"
if abs($coarse) > 4.75m or abs($vos_trim - $coarse) > 295u
  set found = 0
end

* fast and hot at low supply
alter vvdda dc=$&vlow
alter vvddd dc=$&vlow
alter vpdin dc=$&vlow
option temp=$&thot
let half = vlow / 2
set vhalf = "$&half"
dc vdiff -5m 5m 250u
meas dc coarse_hot when v(cout)=$vhalf cross=1
set coarse = "$&coarse_hot"
let lo = coarse_hot - 300u
let hi = coarse_hot + 300u
dc vdiff $&lo $&hi 5u
meas dc trip_hot when v(cout)=$vhalf cross=1
set vos_hot = "$&trip_hot"
if abs($coarse) > 4.75m or abs($vos_hot - $coarse) > 295u
  set found = 0
end

let vos_trim_mv = $vos_trim * 1e3
let vos_hot_mv = $vos_hot * 1e3
let dvos_mv = ($vos_hot - $vos_trim) * 1e3
if $found
  print vos_trim_mv
  print vos_hot_mv
  print dvos_mv
else
  echo "cmp_drift: no trip inside the sweep"
end
.endc
.end
