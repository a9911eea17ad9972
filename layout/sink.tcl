# run from the project root:
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/sink.tcl
# SINK_GDS names another output while the block is being drawn
set out build/layout/sink.gds
if {[info exists env(SINK_GDS)]} { set out $env(SINK_GDS) }
# repeatable generator cell names
random seed 1
load sink
units microns

proc um {v} { return [format %.3fum $v] }
proc rect {layer x1 y1 x2 y2} {
  box [um $x1] [um $y1] [um $x2] [um $y2]
  paint $layer
}
proc via {layer x y} { rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] }

# a device is {name type nf w l ring {column nets} {gate nets}}; a column named - is not tapped
# (the shared diffusion inside a series stack)
proc dev {name type nf w l ring cols gates} { return [list $name $type $nf $w $l $ring $cols $gates] }
proc repeat {n item} { return [lrepeat $n $item] }

# unit array: 42 cells of four 1.2/10 units in series. a cell is one gencell of four fingers on
# shared diffusion: the stack's inner nodes need no wire, every cell of the diode, the base, the
# bias legs and the ladder is drawn alike, and lvs still matches each finger as its own unit.
# cells {group drain source}, counted in cells
foreach {group drain count} {D nref 6 BUF ibuf 6 CMP icmp 6 BASE lbase 8} {
  for {set i 0} {$i < $count} {incr i} { lappend cells($group) [list $drain VSSA] }
}
set cells(LEG4) {{o4 l4s[3]} {l4s[3] VSSA}}
foreach b {3 2 1 0} { set cells(LEG$b) [list [list o$b l${b}s\[3\]] [list l${b}s\[3\] a$b]] }
set cells(TERM) {{ot tms[3]} {tms[3] a0}}
set cells(R3) {{a3 VSSA}}
set cells(R2) {{a2 a3}}
set cells(R1) {{a1 a2}}
set cells(R0) {{a0 a1}}

# common centroid: 3 columns by 14 rows, every two-cell group on a pair of places mirrored through
# the array's centre, so each group's centroid is the centre. the four one-cell rungs of the
# M-2M ladder take the centre column's middle four places, within 1.5 rows of the centre.
set arows 14
set acols 3
set place(5,1) R1
set place(6,1) R3
set place(7,1) R2
set place(8,1) R0
set order {D BASE BUF CMP LEG4 D BASE BUF CMP LEG3 LEG2 D BASE BUF CMP LEG1 LEG0 TERM BASE}
set k 0
for {set r 0} {$r < $arows / 2} {incr r} {
  for {set c 0} {$c < $acols} {incr c} {
    if {[info exists place($r,$c)]} continue
    set group [lindex $order $k]
    incr k
    set place($r,$c) $group
    set place([expr {$arows - 1 - $r}],[expr {$acols - 1 - $c}]) $group
  }
}
if {$k != [llength $order]} { error "sink: $k of [llength $order] cell pairs placed" }
foreach group [array names cells] { set used($group) 0 }
# dummy cells, gates and diffusion on VSSA, close the array on all four sides
set array {}
set dummy2 [dev dummy nmos 2 1.2 10 VSSA [repeat 3 VSSA] [repeat 2 VSSA]]
set dummy4 [dev dummy nmos 4 1.2 10 VSSA [repeat 5 VSSA] [repeat 4 VSSA]]
lappend array [list $dummy2 $dummy4 $dummy4 $dummy4 $dummy2]
for {set r 0} {$r < $arows} {incr r} {
  set row [list $dummy2]
  for {set c 0} {$c < $acols} {incr c} {
    set group $place($r,$c)
    lassign [lindex $cells($group) $used($group)] drain source
    incr used($group)
    lappend row [dev $group$used($group) nmos 4 1.2 10 VSSA [list $drain - - - $source] [repeat 4 nref]]
  }
  lappend row $dummy2
  lappend array $row
}
lappend array [list $dummy2 $dummy4 $dummy4 $dummy4 $dummy2]
foreach group [array names cells] {
  if {$used($group) != [llength $cells($group)]} { error "sink: $group has $used($group) cells placed" }
}

# small nmos: switches, power-down pulls, level shift, sum cascode, output cascodes
set small {}
foreach {name drain source gate} {
  MSWREF nsw nref PDB  MPDREF nref VSSA PD  MSWBUF IB_BUF ibuf PDB  MSWCMP IB_CMP icmp PDB
  MSWB lsum lbase PDB  MSW4 lsum o4 GTRIM4  MSW3 lsum o3 GTRIM3  MSW2 lsum o2 GTRIM2
  MSW1 lsum o1 GTRIM1  MSW0 lsum o0 GTRIM0  MSWT lsum ot PDB  MPDNI ni VSSA PD  MPDCAS vcas VSSA PD
} {
  set w [expr {[string match MPD* $name] ? 0.15 : 0.3}]
  lappend small [dev $name nmos 1 $w 0.13 VSSA [list $drain $source] [list $gate]]
}
proc alternate {a b n} {
  set cols {}
  for {set i 0} {$i <= $n} {incr i} { lappend cols [expr {$i % 2 ? $b : $a}] }
  return $cols
}
lappend small [dev MLVL nmos 8 0.5 1 VSSA [alternate nsw IREF 8] [repeat 8 IREF]]
lappend small [dev MCS nmos 11 0.5 1 VSSA [alternate lsum psum 11] [repeat 11 IREF]]
lappend small [dev MC1 nmos 7 1 2 VSSA [alternate n1d ni 7] [repeat 7 vcas]]
lappend small [dev MC nmos 1 1 2 VSSA {outs OUT} {vcas}]

# the 0.25 um stacks are drawn a finger a cell: at that width the gate and column contacts of
# shared-diffusion fingers leave no room for a via. MN1 (15 in series, 7 fingers each) takes six
# rows, three each side of MOUT's row, and every row of the 7:1 mirror is centred on one x, so
# that MN1 and MOUT share a centroid in x and y.
proc stack {prefix count nets gate} {
  set out {}
  for {set i 0} {$i < $count} {incr i} {
    lappend out [dev $prefix$i nmos 1 0.25 10 VSSA [list [lindex $nets $i] [lindex $nets [expr {$i + 1}]]] [list $gate]]
  }
  return $out
}
set nets {n1d}
for {set i 13} {$i >= 0} {incr i -1} { lappend nets "n1s\[$i\]" }
lappend nets VSSA
set mn1 {}
for {set d 0} {$d < 15} {incr d} {
  for {set f 0} {$f < 7} {incr f} {
    lappend mn1 [dev MN1_${d}_$f nmos 1 0.25 10 VSSA [list [lindex $nets $d] [lindex $nets [expr {$d + 1}]]] {ni}]
  }
}
set nets {outs}
for {set i 13} {$i >= 0} {incr i -1} { lappend nets "mos\[$i\]" }
lappend nets VSSA
set mout [stack MOUT 15 $nets ni]
set nets {vcas}
for {set i 13} {$i >= 0} {incr i -1} { lappend nets "mbs\[$i\]" }
lappend nets VSSA
set mb [stack MB 15 $nets vcas]

# pmos: supply switches, the step-down mirror, its cascode, dump switches
set pmos {}
set cols [list pbs - - - - - - - vcas]
lappend pmos [dev MPB pmos 8 4 10 VDDA $cols [repeat 8 psum]]
lappend pmos [dev MPC2 pmos 2 4 1 VDDA {p2d ni p2d} {psum psum}]
lappend pmos [dev MSP1 pmos 9 0.5 0.5 VDDA [alternate VDDA p1s 9] [repeat 9 PD]]
lappend pmos [dev MSP2 pmos 1 0.5 0.5 VDDA {p2s VDDA} {PD}]
lappend pmos [dev MSPB pmos 1 0.5 0.5 VDDA {pbs VDDA} {PD}]
lappend pmos [dev MSPD pmos 1 0.3 0.5 VDDA {dump VDDA} {PD}]
foreach b {4 3 2 1 0} { lappend pmos [dev MDU$b pmos 1 0.15 1 VDDA [list o$b dump] [list GTRIM$b]] }
# the 9:1 step-down in common centroid: MP2's two fingers between MP1[1] and MP1[0], nine 4 um
# fingers each, so that both stacks are centred on the row and each takes its two levels from
# either side of the centre
set mp1 [list [dev MP1a pmos 9 4 10 VDDA [alternate p1s p1m 9] [repeat 9 psum]] \
  [dev MP2 pmos 2 4 10 VDDA {p2s - p2d} {psum psum}] \
  [dev MP1b pmos 9 4 10 VDDA [alternate p1m psum 9] [repeat 9 psum]]]

# rows from the bottom
set rows [list $small $mb [lrange $mn1 0 17] [lrange $mn1 18 35] [lrange $mn1 36 52] $mout \
  [lrange $mn1 53 69] [lrange $mn1 70 86] [lrange $mn1 87 104]]
foreach row $array { lappend rows $row }
lappend rows $pmos $mp1

# generator geometry: finger pitch, ring half sizes, gate contact height (checked after drawing)
proc narrow {w} { return [expr {$w < 0.5}] }
proc pitch {w l} { return [expr {$l + ($w < 0.3 ? 0.44 : 0.38)}] }
proc halfx {nf w l} { return [expr {$nf * [pitch $w $l] / 2.0 + 0.51}] }
proc halfy {type w l} {
  if {$w >= 0.3} { return [expr {$w / 2.0 + 0.59}] }
  if {$l < 0.3} { return 0.74 }
  return [expr {$w / 2.0 + ($type eq "pmos" ? 0.6 : 0.59)}]
}

# x plan and taps: a tap is {channel group net x}
set pitchrow 0.5
set gap 1.2
set nrows [llength $rows]

# the rows of the 7:1 mirror (2 to 8) and of the step-down (the last) centred on one x
proc rowwidth {row} {
  global gap
  set width [expr {-$gap}]
  foreach d $row {
    lassign $d name type nf w l
    set width [expr {$width + 0.92 + 2 * [halfx $nf $w $l] + $gap}]
  }
  return $width
}
set centred [concat {2 3 4 5 6 7 8} [expr {$nrows - 1}]]
set xmid 0
foreach r $centred { set xmid [expr {max($xmid, 0.5 + [rowwidth [lindex $rows $r]] / 2.0)}] }
set taps {}
set r 0
foreach row $rows {
  set x 0.5
  if {[lsearch -exact $centred $r] >= 0} { set x [expr {$xmid - [rowwidth $row] / 2.0}] }
  set height 0
  foreach d $row {
    lassign $d name type nf w l ring cols gates
    set p [pitch $w $l]
    set fbx [halfx $nf $w $l]
    set cx [expr {$x + 0.46 + $fbx}]
    set fby [halfy $type $w $l]
    if {[narrow $w] && $nf != 1} { error "sink: $name is narrow and is drawn a finger a cell" }
    if {2 * $fby > $height} { set height [expr {2 * $fby}] }
    for {set j 0} {$j < $nf} {incr j} {
      lappend taps [list [expr {$r + 1}] L [lindex $gates $j] [expr {$cx + ($j + 0.5 - $nf / 2.0) * $p}]]
    }
    for {set k 0} {$k <= $nf} {incr k} {
      set net [lindex $cols $k]
      if {$net eq "-"} continue
      set kx [expr {$cx + ($k - $nf / 2.0) * $p}]
      if {[narrow $w]} { set kx [expr {$kx + ($k == 0 ? -0.05 : 0.05)}] }
      lappend taps [list $r U $net $kx]
    }
    if {[narrow $w]} {
      lappend taps [list $r U $ring [expr {$cx - $fbx - 0.085}]]
    } else {
      lappend taps [list $r U $ring [expr {$cx - $fbx}]]
    }
    lappend placed($r) [list $d $cx $fby]
    set x [expr {$cx + $fbx + 0.46 + $gap}]
  }
  set rowheight($r) $height
  incr r
}

# one metal4 trunk a net, at the median of its taps, so the slow nodes carry short tracks
foreach t $taps {
  lassign $t c group net x
  lappend xs($net) $x
  lappend reach($c,$group,$net) $x
}
set wanted {}
foreach net [array names xs] {
  set sorted [lsort -real $xs($net)]
  lappend wanted [list $net [lindex $sorted [expr {[llength $sorted] / 2}]]]
}
set last -1e9
foreach item [lsort -real -index 1 $wanted] {
  lassign $item net xw
  set last [expr {max($xw, $last + 0.6)}]
  set trunk($net) $last
}

# tracks: channel c lies under row c; U tracks take row c's columns and rings, L tracks row
# c-1's gates. nets whose spans do not overlap share a track (left-edge packing).
for {set c 0} {$c <= $nrows} {incr c} {
  foreach group {L U} {
    set spans {}
    foreach key [array names reach "$c,$group,*"] {
      set net [lindex [split $key ,] 2]
      set all [lsort -real [concat $reach($key) $trunk($net)]]
      set x1 [expr {[lindex $all 0] - 0.15}]
      set x2 [expr {max([lindex $all end] + 0.15, $x1 + 0.62)}]
      lappend spans [list $net $x1 $x2]
    }
    set ends {}
    foreach s [lsort -real -index 1 $spans] {
      lassign $s net x1 x2
      set slot -1
      for {set i 0} {$i < [llength $ends]} {incr i} {
        if {[lindex $ends $i] + 0.6 < $x1} { set slot $i; break }
      }
      if {$slot < 0} { set slot [llength $ends]; lappend ends $x2 } else { lset ends $slot $x2 }
      set slotof($c,$group,$net) $slot
      set spanof($c,$group,$net) [list $x1 $x2]
    }
    set ntracks($c,$group) [llength $ends]
  }
}

# vertical plan: devices stand on their row's base line
set y 0.0
for {set c 0} {$c <= $nrows} {incr c} {
  set y [expr {$y + 0.6}]
  foreach group {L U} {
    set base($c,$group) $y
    set y [expr {$y + $ntracks($c,$group) * $pitchrow + 0.2}]
  }
  set y [expr {$y + 0.4}]
  if {$c == $nrows} break
  set rowbase($c) [expr {$y + 0.46}]
  set y [expr {$y + $rowheight($c) + 0.92}]
}
proc tracky {c group net} {
  global base slotof pitchrow
  return [expr {$base($c,$group) + $slotof($c,$group,$net) * $pitchrow}]
}
proc drop {c group net x yfrom} {
  set t [tracky $c $group $net]
  via via2 $x $t
  if {$group eq "U"} {
    rect metal2 [expr {$x - 0.105}] [expr {$t - 0.15}] [expr {$x + 0.105}] [expr {$yfrom + 0.15}]
  } else {
    rect metal2 [expr {$x - 0.105}] [expr {$yfrom - 0.15}] [expr {$x + 0.105}] [expr {$t + 0.15}]
  }
}

# devices and their wires
set r 0
foreach row $rows {
  set i 0
  foreach item $placed($r) {
    lassign $item d cx fby
    lassign $d name type nf w l ring cols gates
    set name ${name}_${r}_[incr i]
    set p [pitch $w $l]
    set fbx [halfx $nf $w $l]
    set cy [expr {$rowbase($r) + $fby}]
    box [um [expr {$cx - $fbx}]] [um $rowbase($r)] [um [expr {$cx - $fbx}]] [um $rowbase($r)]
    if {[narrow $w]} {
      # no ring metal on top and bottom, so the gate pads can reach past the ring for a via
      magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf $nf guard 1 gtc 0 gbc 0 full_metal 0 \
        topc 1 botc 1 viasrc 0 viadrn 0 viagate 0 doports 0
    } else {
      # without bottom gate contacts the generator draws its tap ring too close to the gates
      # (pSD.j), so both are drawn and only the top ones are wired
      magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf $nf guard 1 topc 1 botc 1 \
        viasrc 0 viadrn 0 viagate 0 doports 0
    }
    select cell $name
    lassign [box values] bx1 by1 bx2 by2
    set mx [expr {($bx1 + $bx2) / 2.0}]
    set my [expr {($by1 + $by2) / 2.0}]
    if {abs($mx - $cx) > 0.006 || abs($my - $cy) > 0.006} {
      error "sink: $name drawn at $mx $my, planned at $cx $cy"
    }
    set py [expr {$fby - 0.37}]

    if {[narrow $w]} {
      # single-contact columns: via beside the contact, gate pads run out over the ring
      rect metal1 [expr {$cx - 0.13}] [expr {$cy + $py - 0.08}] [expr {$cx + 0.13}] [expr {$cy + $py + 0.6}]
      rect metal1 [expr {$cx - 0.13}] [expr {$cy - $py - 0.45}] [expr {$cx + 0.13}] [expr {$cy - $py + 0.08}]
      set gy [expr {$cy + $py + 0.35}]
      via via1 $cx $gy
      drop [expr {$r + 1}] L [lindex $gates 0] $cx $gy
      foreach k {0 1} s {-1 1} {
        set kx [expr {$cx + $s * ($p / 2.0 + 0.05)}]
        rect metal1 [expr {$kx - 0.15}] [expr {$cy - 0.11}] [expr {$kx + 0.15}] [expr {$cy + 0.11}]
        # a stub up the outer side brings the column's metal1 to its minimum area
        set outer [expr {$fbx - 0.26}]
        set inner [expr {max($outer - 0.2, max($l / 2.0 - 0.02, 0.13) + 0.18)}]
        set x1 [expr {$cx + $s * $inner}]
        set x2 [expr {$cx + $s * $outer}]
        rect metal1 [expr {min($x1, $x2)}] [expr {$cy - 0.11}] [expr {max($x1, $x2)}] [expr {$cy + 0.5}]
        via via1 $kx $cy
        drop $r U [lindex $cols $k] $kx $cy
      }
      set rx [expr {$cx - $fbx - 0.085}]
      rect metal1 [expr {$rx - 0.165}] [expr {$cy - 0.11}] [expr {$rx + 0.165}] [expr {$cy + 0.11}]
      via via1 $rx $cy
      drop $r U $ring $rx $cy
    } else {
      # gate pads widened to the metal1 minimum area
      if {$nf == 1} { set pw 0.5 } else { set pw [expr {min($p - 0.2, 0.6)}] }
      for {set j 0} {$j < $nf} {incr j} {
        set gx [expr {$cx + ($j + 0.5 - $nf / 2.0) * $p}]
        foreach s {1 -1} {
          rect metal1 [expr {$gx - $pw / 2}] [expr {$cy + $s * $py - 0.105}] [expr {$gx + $pw / 2}] [expr {$cy + $s * $py + 0.105}]
        }
        set gy [expr {$cy + $py}]
        via via1 $gx $gy
        rect metal2 [expr {$gx - 0.15}] [expr {$gy - 0.1}] [expr {$gx + 0.15}] [expr {$gy + 0.1}]
        drop [expr {$r + 1}] L [lindex $gates $j] $gx $gy
      }
      for {set k 0} {$k <= $nf} {incr k} {
        set net [lindex $cols $k]
        if {$net eq "-"} continue
        set kx [expr {$cx + ($k - $nf / 2.0) * $p}]
        set vy [expr {$cy - $w / 2.0 + 0.185}]
        rect metal1 [expr {$kx - 0.15}] [expr {$vy - 0.11}] [expr {$kx + 0.15}] [expr {$vy + 0.11}]
        via via1 $kx $vy
        drop $r U $net $kx $vy
      }
      set rx [expr {$cx - $fbx}]
      set ry [expr {$cy - $fby}]
      rect metal1 [expr {$rx - 0.15}] [expr {$ry - 0.11}] [expr {$rx + 0.15}] [expr {$ry + 0.11}]
      via via1 $rx $ry
      drop $r U $ring $rx $ry
    }
  }
  incr r
}

# tracks on metal3, trunks on metal4
foreach key [array names spanof] {
  lassign [split $key ,] c group net
  lassign $spanof($key) x1 x2
  set y [tracky $c $group $net]
  rect metal3 $x1 [expr {$y - 0.12}] $x2 [expr {$y + 0.12}]
  via via3 $trunk($net) $y
  lappend span($net) $y
}
foreach net [array names span] {
  set ys [lsort -real $span($net)]
  set xt $trunk($net)
  rect metal4 [expr {$xt - 0.12}] [expr {[lindex $ys 0] - 0.15}] [expr {$xt + 0.12}] [expr {max([lindex $ys end] + 0.15, [lindex $ys 0] + 0.8)}]
}

# ports on the trunks
foreach net {VDDA VSSA IREF OUT IB_BUF IB_CMP GTRIM4 GTRIM3 GTRIM2 GTRIM1 GTRIM0 PD PDB} {
  if {![info exists span($net)]} { error "sink: port $net has no wire" }
  set ys [lsort -real $span($net)]
  set xt $trunk($net)
  box [um [expr {$xt - 0.12}]] [um [lindex $ys 0]] [um [expr {$xt + 0.12}]] [um [expr {[lindex $ys 0] + 0.2}]]
  label $net c metal4
}

select top cell
drc catchup
drc check
drc catchup
puts "sink: magic drc [drc list count total]"
foreach {why boxes} [drc listall why] { puts "sink: [llength $boxes] $why [lindex $boxes 0]" }
box values 0 0 0 0
select top cell
puts "sink: bbox [box values]"
gds write $out
quit -noprompt
