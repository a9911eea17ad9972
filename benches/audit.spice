Ditcap: charge audit fixtures at the frozen trim: the sink's current into VREF over the audited ramp, and the array's capacitance

* The convert bench's charge audit compares the ramp from the SINK edge to the trip with
* f VREFB (Cs - Cr) / I, where I and Cr come from block fixtures at the conversion's trim codes:
* the sink at the frozen GTRIM into VREF, and the array at the frozen OTRIM with its top held and
* its bottoms stepped once. They run here on their own, from the whole circuit's power-down
* release, over the window of the audited ramp that tools/linearity.py reads from the convert run
* and sets as audit_from and audit_to: in the whole circuit's transient they would add 426
* transistors to every time point (doc/failures.md, CI processor time).
.param otrim={otrim_frozen} gtrim={gtrim_frozen} tpd=300n
.func bit(code, n) {floor(code / 2^n) - 2 * floor(code / 2^(n + 1))}
.csparam vref_fixture={vref}
.csparam t_from={audit_from}
.csparam t_to={audit_to}

* the fixtures' own supply, bias and power-down lines
vvddaf vddaf vssa {vdd}
vvssa vssa 0 0
iireff vddaf ireff pwl(0 0 {tpd} 0 {tpd + 1u} 1u)
rireff vddaf ireff 100meg
vpdf pdf vssa 0
vpdbf pdbf vssa {vdd}

* the frozen trim codes on the fixtures' trim pins, through 10 kOhm as the trim store holds them
vot9 ot9s vssa {vdd * bit(otrim, 9)}
rot9 ot9s otrim9 10k
vot8 ot8s vssa {vdd * bit(otrim, 8)}
rot8 ot8s otrim8 10k
vot7 ot7s vssa {vdd * bit(otrim, 7)}
rot7 ot7s otrim7 10k
vot6 ot6s vssa {vdd * bit(otrim, 6)}
rot6 ot6s otrim6 10k
vot5 ot5s vssa {vdd * bit(otrim, 5)}
rot5 ot5s otrim5 10k
vot4 ot4s vssa {vdd * bit(otrim, 4)}
rot4 ot4s otrim4 10k
vot3 ot3s vssa {vdd * bit(otrim, 3)}
rot3 ot3s otrim3 10k
vot2 ot2s vssa {vdd * bit(otrim, 2)}
rot2 ot2s otrim2 10k
vot1 ot1s vssa {vdd * bit(otrim, 1)}
rot1 ot1s otrim1 10k
vot0 ot0s vssa {vdd * bit(otrim, 0)}
rot0 ot0s otrim0 10k
vgt4 gt4s vssa {vdd * bit(gtrim, 4)}
rgt4 gt4s gtrim4 10k
vgt3 gt3s vssa {vdd * bit(gtrim, 3)}
rgt3 gt3s gtrim3 10k
vgt2 gt2s vssa {vdd * bit(gtrim, 2)}
rgt2 gt2s gtrim2 10k
vgt1 gt1s vssa {vdd * bit(gtrim, 1)}
rgt1 gt1s gtrim1 10k
vgt0 gt0s vssa {vdd * bit(gtrim, 0)}
rgt0 gt0s gtrim0 10k

* the sink into VREF, its buffer and comparator bias outputs into diode loads
xsinkf vddaf vssa ireff soutf sib1f sib2f gtrim4 gtrim3 gtrim2 gtrim1 gtrim0 pdf pdbf sink
xlb1f sib1f sib1f vddaf vddaf sg13_lv_pmos w=2u l=2u ng=1 m=1
xlb2f sib2f sib2f vddaf vddaf sg13_lv_pmos w=2u l=2u ng=1 m=1
vsoutf soutf vssa {vref}

* the array with its top held at VREF; the bottoms stepped once each, with 10 ns edges, the
* reference bank's bottoms with the base's, as in a sensor conversion
vtopf topf vssa {vref}
vrefbf refbf vssa {vref}
vdpbf dpbf vssa pwl(0 0 5.0u 0 5.01u {vdd})
vdnf dnf vssa pwl(0 0 5.3u 0 5.31u {vdd})
xarrf vddaf vssa topf refbf dnf dpbf dnf dpbf otrim9 otrim8 otrim7 otrim6 otrim5 otrim4 otrim3 otrim2 otrim1
+ otrim0 refarr
* the charge into the array's top, integrated by the run's own integration formula on the run's
* own time points: a current-controlled source into 1 pF holds the charge that the circuit's
* capacitors took, whatever the time step (1 V is 1 pC); 1 TOhm gives the node a DC path
fqtop qtop 0 vtopf 1
cqtop qtop 0 1p
rqtop qtop 0 1e12

.options method=gear reltol=1e-3 klu
* 100 ns steps at most: the sink's current is settled long before the window, and the array's
* steps are breakpoints of their sources
.tran 10n {audit_to} 0 100n
.save i(vsoutf) v(qtop)

.control
run
meas tran i_fixture avg i(vsoutf) from=$&t_from to=$&t_to
meas tran q_before find v(qtop) at=4.9u
meas tran q_after find v(qtop) at=7u
let i_fixture_na = abs(i_fixture) * 1e9
let c_array_pf = abs(q_after - q_before) / vref_fixture
print i_fixture_na
print c_array_pf
.endc
.end
