# run from the project root, after layout/cmp_rppd.py:
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/cmp.tcl
# repeatable generator cell names
random seed 1
gds readonly true
gds read build/layout/cmp_rppd.gds
load cmp
units microns

proc um {v} { return [format %.3fum $v] }
proc rect {layer x1 y1 x2 y2} {
  box [um $x1] [um $y1] [um $x2] [um $y2]
  paint $layer
}
proc via {layer x y} { rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] }

# name type nf w l ring {column nets} {gate nets}
# schematic devices: ncap MC1 MC2, nin M1 M2, nq MQ1 MQ2, nsec MB MA, nbia MNB M7 M0, nmir NC NCM,
# ntail M0, nyc MYC, n3 N3, npd MNPD, npy MNY, pload PB PBM PA PAM, pbia MPB, pmir MPM P3, psw MSW,
# po1 PO1, po2 PO2, no2 NO2, no1 NO1, npz MNZ
# the p loads are drawn in 2 um fingers so that PB and PA interleave with their doubles.
# end dummies have gate, drain and source on one net, so lvs drops them as shorted.
# at l = 0.13 um each finger is a cell of its own: the gate pads of neighbouring fingers
# leave no room for the metal1 minimum area.
set rows {
  {
    {ncap nmos 30 10 2 VSSA
      {VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA}
      {X1 X2 X2 X1 X1 X2 X2 X1 X1 X2 X2 X1 X1 X2 X2 X1 X1 X2 X2 X1 X1 X2 X2 X1 X1 X2 X2 X1 X1 X2}}
  }
  {
    {nin nmos 14 10 0.7 VSSA
      {net1 net1 X1 net1 X2 net1 X2 net1 X1 net1 X1 net1 X2 net1 net1}
      {net1 INP INP INN INN INN INN INP INP INP INP INN INN net1}}
    {nq nmos 10 10 0.3 VSSA
      {X1 X1 X2 X1 X2 X1 X2 X1 X2 X1 X1}
      {X1 INP INN INN INP INP INN INN INP X1}}
    {nsec nmos 4 4 4 VSSA {net2 net4 net3 net4 net2} {X1 X2 X2 X1}}
  }
  {
    {nbia nmos 7 1 4 VSSA {NB VSSA net4 VSSA net1 VSSA net1 VSSA} {NB NB NB NB NB NB NB}}
    {nmir nmos 2 4 4 VSSA {net5 VSSA Y} {net5 net5}}
  }
  {
    {ntail nmos 12 1 4 VSSA {VSSA net1 VSSA net1 VSSA net1 VSSA net1 VSSA net1 VSSA net1 VSSA} {NB NB NB NB NB NB NB NB NB NB NB NB}}
    {nyc nmos 1 0.5 0.5 VSSA {Y net5} {Y}}
    {n3 nmos 1 1 2 VSSA {Z VSSA} {Y}}
    {npd nmos 1 0.5 0.13 VSSA {NB VSSA} {PD}}
    {npy nmos 1 0.5 0.13 VSSA {Y VSSA} {PD}}
  }
  {
    {pload pmos 14 2 2 VS
      {VS VS net5 VS Y VS net2 VS net3 VS Y VS net5 VS VS}
      {VS net2 net2 net3 net3 net2 net2 net3 net3 net3 net3 net2 net2 VS}}
  }
  {
    {pbia pmos 1 4 2 VS {IBIAS VS} {IBIAS}}
    {pmir pmos 2 1 2 VS {NB VS Z} {IBIAS IBIAS}}
    {psw pmos 1 4 0.13 VDDA {VS VDDA} {PD}}
    {po1 pmos 1 1 0.13 VDDA {VDDA net6} {PD}}
    {po2 pmos 1 1 0.13 VDDA {net6 OUT} {Z}}
    {no2 nmos 1 0.5 0.13 VSSA {OUT VSSA} {PD}}
    {no1 nmos 1 0.5 0.13 VSSA {OUT VSSA} {Z}}
    {npz nmos 1 0.5 0.13 VSSA {Z VSSA} {PD}}
  }
}

set pitch 0.5
set gap 1.2
# rows above the resistors start at the left edge
set starts {16.0 16.0 16.0 0.5 0.5 0.5}
set resistors {{r1 0.2 X1 VS} {r2 8.2 VS X2}}

# tracks: channel c lies under row c; U tracks take row c's columns and rings, L tracks row c-1's gates
set nrows [llength $rows]
for {set c 0} {$c <= $nrows} {incr c} { set tracks($c,U) {}; set tracks($c,L) {} }
proc need {c group net} {
  global tracks
  if {[lsearch -exact $tracks($c,$group) $net] < 0} { lappend tracks($c,$group) $net }
}
set r 0
foreach row $rows {
  foreach cell $row {
    lassign $cell name type nf w l ring cols gates
    need $r U $ring
    foreach n $cols { need $r U $n }
    foreach n $gates { need [expr {$r + 1}] L $n }
  }
  incr r
}
foreach res $resistors { need 0 U [lindex $res 2]; need 0 U [lindex $res 3] }

# vertical plan
set y 0.0
for {set c 0} {$c <= $nrows} {incr c} {
  set y [expr {$y + 0.6}]
  foreach group {L U} {
    foreach net $tracks($c,$group) { set ty($c,$group,$net) $y; set y [expr {$y + $pitch}] }
    set y [expr {$y + 0.2}]
  }
  set y [expr {$y + 0.4}]
  if {$c == $nrows} break
  set half 0
  foreach cell [lindex $rows $c] {
    set h [expr {[lindex $cell 3] / 2.0 + 0.59 + 0.46}]
    if {$h > $half} { set half $h }
  }
  set rowy($c) [expr {$y + $half}]
  set y [expr {$y + 2 * $half}]
}

# devices and their wires
proc track {c group net x} {
  global ty reach
  set y $ty($c,$group,$net)
  via via2 $x $y
  lappend reach($c,$group,$net) $x
  return $y
}
set r 0
set xmax 0
foreach row $rows {
  set x [lindex $starts $r]
  foreach cell $row {
    lassign $cell name type nf w l ring cols gates
    set p [expr {$l + 0.38}]
    set fbx [expr {$nf * $p / 2.0 + 0.51}]
    set fby [expr {$w / 2.0 + 0.59}]
    set cx [expr {$x + 0.46 + $fbx}]
    set cy $rowy($r)
    box [um [expr {$cx - $fbx}]] [um [expr {$cy - $fby}]] [um [expr {$cx - $fbx}]] [um [expr {$cy - $fby}]]
    # without bottom gate contacts the generator draws its tap ring too close to the gates
    # (pSD.j), so both are drawn and only the top ones are wired
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf $nf guard 1 topc 1 botc 1 \
      viasrc 0 viadrn 0 viagate 0 doports 0

    # gate pads widened to the metal1 minimum area
    if {$nf == 1} { set pw 0.5 } else { set pw [expr {min($p - 0.2, 0.6)}] }
    set py [expr {$w / 2.0 + 0.22}]
    for {set j 0} {$j < $nf} {incr j} {
      set gx [expr {$cx + ($j + 0.5 - $nf / 2.0) * $p}]
      foreach s {1 -1} {
        rect metal1 [expr {$gx - $pw / 2}] [expr {$cy + $s * $py - 0.105}] [expr {$gx + $pw / 2}] [expr {$cy + $s * $py + 0.105}]
      }
      set gy [expr {$cy + $py}]
      via via1 $gx $gy
      rect metal2 [expr {$gx - 0.15}] [expr {$gy - 0.1}] [expr {$gx + 0.15}] [expr {$gy + 0.1}]
      set t [track [expr {$r + 1}] L [lindex $gates $j] $gx]
      rect metal2 [expr {$gx - 0.105}] [expr {$gy - 0.1}] [expr {$gx + 0.105}] [expr {$t + 0.15}]
    }

    # columns down to their tracks
    for {set k 0} {$k <= $nf} {incr k} {
      set net [lindex $cols $k]
      set kx [expr {$cx + ($k - $nf / 2.0) * $p}]
      set vy [expr {$cy - $w / 2.0 + 0.185}]
      rect metal1 [expr {$kx - 0.15}] [expr {$vy - 0.11}] [expr {$kx + 0.15}] [expr {$vy + 0.11}]
      via via1 $kx $vy
      set t [track $r U $net $kx]
      rect metal2 [expr {$kx - 0.105}] [expr {$t - 0.15}] [expr {$kx + 0.105}] [expr {$vy + 0.15}]
    }

    # ring to its supply at the lower left corner
    set rx [expr {$cx - $fbx}]
    set ry [expr {$cy - $fby}]
    rect metal1 [expr {$rx - 0.15}] [expr {$ry - 0.11}] [expr {$rx + 0.15}] [expr {$ry + 0.11}]
    via via1 $rx $ry
    set t [track $r U $ring $rx]
    rect metal2 [expr {$rx - 0.105}] [expr {$t - 0.15}] [expr {$rx + 0.105}] [expr {$ry + 0.15}]

    set x [expr {$cx + $fbx + 0.46 + $gap}]
  }
  if {$x > $xmax} { set xmax $x }
  incr r
}

# load resistors side by side, terminals down to channel 0
set ry0 [expr {$rowy(0) - [lindex [lindex [lindex $rows 0] 0] 3] / 2.0 - 0.59 + 0.3}]
foreach res $resistors {
  lassign $res name rx left right
  box [um $rx] [um $ry0] [um $rx] [um $ry0]
  getcell cmp_rppd child 0 0
  identify $name
  foreach {dx net} [list 0.25 $left 6.37 $right] {
    set tx [expr {$rx + $dx}]
    set vy [expr {$ry0 - 0.305}]
    via via1 $tx $vy
    set t [track 0 U $net $tx]
    rect metal2 [expr {$tx - 0.105}] [expr {$t - 0.15}] [expr {$tx + 0.105}] [expr {$vy + 0.15}]
  }
}

# one metal4 trunk a net, near the middle of its taps, so the slow nodes carry short tracks
set nets {}
foreach key [array names reach] {
  set net [lindex [split $key ,] 2]
  lappend nets $net
  lappend taps($net) {*}$reach($key)
}
foreach net [lsort -unique $nets] {
  set xs [lsort -real $taps($net)]
  lappend wanted [list $net [lindex $xs [expr {[llength $xs] / 2}]]]
}
set nets {}
set last -1e9
foreach item [lsort -real -index 1 $wanted] {
  lassign $item net xw
  set last [expr {max($xw, $last + 0.6)}]
  set trunk($net) $last
  lappend nets $net
}
foreach key [array names reach] {
  lassign [split $key ,] c group net
  set y $ty($c,$group,$net)
  set xt $trunk($net)
  set xs [lsort -real [concat $reach($key) $xt]]
  set x1 [expr {[lindex $xs 0] - 0.15}]
  rect metal3 $x1 [expr {$y - 0.12}] [expr {max([lindex $xs end] + 0.15, $x1 + 0.62)}] [expr {$y + 0.12}]
  via via3 $xt $y
  lappend span($net) $y
}
foreach net $nets {
  set ys [lsort -real $span($net)]
  set xt $trunk($net)
  rect metal4 [expr {$xt - 0.12}] [expr {[lindex $ys 0] - 0.15}] [expr {$xt + 0.12}] [expr {max([lindex $ys end] + 0.15, [lindex $ys 0] + 0.8)}]
}

# ports on the trunks; PDB has no device here and gets a pin of its own
set ports {VDDA VSSA INP INN OUT IBIAS PD}
foreach net $ports {
  set ys [lsort -real $span($net)]
  set xt $trunk($net)
  box [um [expr {$xt - 0.12}]] [um [lindex $ys 0]] [um [expr {$xt + 0.12}]] [um [expr {[lindex $ys 0] + 0.2}]]
  label $net c metal4
}
set xt [expr {$last + 0.6}]
rect metal4 [expr {$xt - 0.12}] 1.0 [expr {$xt + 0.12}] 3.0
box [um [expr {$xt - 0.12}]] 1.0um [um [expr {$xt + 0.12}]] 1.2um
label PDB c metal4

# magic flags the rppd PCell's own bends (Sal.c); the kit's KLayout deck passes them
select top cell
drc catchup
drc check
drc catchup
puts "cmp: magic drc [drc list count total]"
foreach {why boxes} [drc listall why] { puts "cmp: [llength $boxes] $why [lindex $boxes 0]" }
box values 0 0 0 0
select top cell
puts "cmp: bbox [box values]"
gds write build/layout/cmp.gds
quit -noprompt
