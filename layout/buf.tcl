# run from the project root, after layout/buf_pcells.py:
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/buf.tcl
# BUF_GDS names another output while the block is being drawn
set out build/layout/buf.gds
if {[info exists env(BUF_GDS)]} { set out $env(BUF_GDS) }
# repeatable generator cell names
random seed 1
# the kit's resistor and MIM PCells keep the layers that KLayout drew
gds readonly true
gds read build/layout/buf_pcells.gds
load buf
units microns

proc um {v} { return [format %.3fum $v] }
proc rect {layer x1 y1 x2 y2} {
  box [um $x1] [um $y1] [um $x2] [um $y2]
  paint $layer
}
proc via {layer x y} { rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] }

# a transistor cell is {mos name type nf w l ring {column nets} {gate nets}}; a resistor is
# {res name cell width height {{dx dy net group} ...}}, its heads in the cell's own um, group U
# down to the channel below the row, L up to the channel above
proc mos {name type nf w l ring cols gates} { return [list mos $name $type $nf $w $l $ring $cols $gates] }
proc res {name cell width height taps} { return [list res $name $cell $width $height $taps] }

# fingers in pairs that share a drain, {drain gate} a pair, with an end dummy on each side whose
# gate and diffusion are on the source net, so that lvs drops it as shorted
proc paired {name type w l src pairs} {
  set cols [list $src $src]
  set gates [list $src]
  foreach p $pairs {
    lassign $p d g
    lappend cols $d $src
    lappend gates $g $g
  }
  lappend cols $src
  lappend gates $src
  return [mos $name $type [llength $gates] $w $l [expr {$type eq "pmos" ? "VDDA" : "VSSA"}] $cols $gates]
}

# input pair: 40u/4u each as 5 um fingers in pairs A B B A A B B A, so that M1 and M2 share a
# centroid along the row and see the same neighbours
set A {net7 FB}
set B {net8 VREF}
set pair [paired M12 nmos 5 4 net9 [list $A $B $B $A $A $B $B $A]]
# PMOS loads: sources on RA and RB, so the two cannot share diffusion; cells of A 2, B 4, A 4,
# B 4, A 4, B 4, A 2 fingers (A B B A in pairs again), each closed by its own shorted dummies
set loads {}
foreach {dev src d n} {MP2a net5 net7 1 MP3a net6 net8 2 MP2b net5 net7 2 MP3b net6 net8 2 MP2c net5 net7 2 MP3c net6 net8 2 MP2d net5 net7 1} {
  lappend loads [paired $dev pmos 5 1 $src [lrepeat $n [list $d net7]]]
}
# tail and its diode on shared diffusion: the 2-unit diode MN0 among the 26 units of MN1
set tail [paired MN10 nmos 1 4 VSSA [concat [lrepeat 6 {net10 nb}] {{nb nb}} [lrepeat 7 {net10 nb}]]]
# output sink: 16 units on R2; its bias diode MN3 (2 units) on R3
set sink [paired MN2 nmos 1 4 net13 [lrepeat 8 {VREFB nbo}]]
set sinkd [paired MN3 nmos 1 4 net3 {{net2 net2}}]

# R2's eight units on both sides of R3, so that the 8:1 ratio shares a centroid
set rhigh {}
foreach i {0 1 2 3 x 4 5 6 7} {
  if {$i eq "x"} {
    lappend rhigh [res R3 buf_rhigh_unit 12.02 16.015 {{0.7 0.38 net3 U} {11.32 0.33 VSSA U}}]
  } else {
    lappend rhigh [res R2_$i buf_rhigh_unit 12.02 16.015 {{0.7 0.38 net13 U} {11.32 0.33 VSSA U}}]
  }
}
lappend rhigh [res RF buf_rhigh_rf 0.9 8.22 {{0.45 0.33 net2 U} {0.45 7.89 nbo L}}]

# rows from the bottom: bias units; input pair, switches and the bias PMOS; rhigh and RZ; the
# loads over the input pair, beside the matched rppd pair RA, RB that degenerates them
set rows [list \
  [list $tail $sink] \
  [list $pair \
    [mos MST nmos 1 2 0.3 VSSA {net9 net10} {PDB}] \
    $sinkd \
    [mos MPD3 nmos 1 0.5 0.5 VSSA {net2 VSSA} {PD}] \
    [mos MPD0 nmos 1 0.5 0.5 VSSA {nb VSSA} {PD}] \
    [mos MPD1 nmos 1 1 0.13 VSSA {VREFB VSSA} {PD}] \
    [mos MPU2 pmos 1 0.5 0.5 VDDA {net8 VDDA} {PDB}] \
    [mos MP4 pmos 4 4 1 VDDA {net11 VREFB net11 VREFB net11} {net8 net8 net8 net8}] \
    [mos MS2 pmos 4 3.5 0.3 VDDA {VDDA net11 VDDA net11 VDDA} {PD PD PD PD}] \
    [mos MS1 pmos 2 4 0.3 VDDA {net4 VDDA net4} {PD PD}] \
    [mos MP10 pmos 2 4 2 VDDA {nb VDDA net1} {net1 net1}] \
    [mos MP5 pmos 1 4 2 VDDA {net2 VDDA} {net1}] \
    [mos MPU0 pmos 1 1 0.5 VDDA {net1 VDDA} {PDB}] \
    [mos MS0 pmos 1 2 0.3 VDDA {IBIAS net1} {PD}]] \
  [concat $rhigh [list [res RZ buf_rppd_56 57.22 1.4 {{0.33 0.7 net8 U} {56.89 0.7 net12 U}}]]] \
  [concat $loads [list \
    [res RA buf_rppd_40 41.42 1.4 {{0.33 0.7 net4 U} {41.09 0.7 net5 U}}] \
    [res RB buf_rppd_40 41.42 1.4 {{0.33 0.7 net4 U} {41.09 0.7 net6 U}}]]] \
]

# generator geometry: finger pitch, ring half sizes (checked after drawing)
proc pitch {l} { return [expr {$l + 0.38}] }
proc halfx {nf l} { return [expr {$nf * [pitch $l] / 2.0 + 0.51}] }
proc halfy {w} { return [expr {$w / 2.0 + 0.59}] }

# x plan and taps: a tap is {channel group net x}
set pitchrow 0.5
set gap 1.2
set nrows [llength $rows]
set taps {}
set r 0
foreach row $rows {
  set x 0.5
  set height 0
  foreach d $row {
    if {[lindex $d 0] eq "res"} {
      lassign $d kind name cell width height_r rtaps
      set x0 [expr {$x + 0.2}]
      foreach t $rtaps {
        lassign $t dx dy net group
        lappend taps [list [expr {$group eq "U" ? $r : $r + 1}] $group $net [expr {$x0 + $dx}]]
      }
      if {$height_r > $height} { set height $height_r }
      lappend placed($r) [list $d $x0 0]
      set x [expr {$x0 + $width + 0.2 + $gap}]
      continue
    }
    lassign $d kind name type nf w l ring cols gates
    if {$w < 0.5} { error "buf: $name is narrower than the drawn pattern allows" }
    set p [pitch $l]
    set fbx [halfx $nf $l]
    set cx [expr {$x + 0.46 + $fbx}]
    set fby [halfy $w]
    if {2 * $fby > $height} { set height [expr {2 * $fby}] }
    for {set j 0} {$j < $nf} {incr j} {
      lappend taps [list [expr {$r + 1}] L [lindex $gates $j] [expr {$cx + ($j + 0.5 - $nf / 2.0) * $p}]]
    }
    for {set k 0} {$k <= $nf} {incr k} {
      lappend taps [list $r U [lindex $cols $k] [expr {$cx + ($k - $nf / 2.0) * $p}]]
    }
    lappend taps [list $r U $ring [expr {$cx - $fbx}]]
    lappend placed($r) [list $d $cx $fby]
    set x [expr {$cx + $fbx + 0.46 + $gap}]
  }
  set rowheight($r) $height
  incr r
}

# the capacitors across the top, no device under a plate: CF on the left, CC's three squares
# on the right, above RZ and the output stage; the squares share one bottom plate (VREFB) and
# have their top plates (net12) joined. each plate net takes its trunk up into the strip under
# its capacitor, so no trunk runs under a plate of another net.
set capw 69.77
set cfw 42.2
set xcf 0.5
set xcc [expr {$xcf + $cfw + 1.5}]
# net {left right} of the x range in which its trunk must land
array set capnet [list \
  nbo [list [expr {$xcf + 3}] [expr {$xcf + $cfw / 2 - 2}]] \
  VSSA [list [expr {$xcf + $cfw / 2 + 2}] [expr {$xcf + $cfw - 3}]] \
  net12 [list [expr {$xcc + 3}] [expr {$xcc + 3 * $capw - 3}]] \
  VREFB [list [expr {$xcc + 3}] [expr {$xcc + 3 * $capw - 3}]]]

# one metal4 trunk a net, at the median of its taps (inside its range for a plate net), so
# the slow nodes carry short tracks
foreach t $taps {
  lassign $t c group net x
  lappend xs($net) $x
  lappend reach($c,$group,$net) $x
}
set wanted {}
foreach net [array names xs] {
  set sorted [lsort -real $xs($net)]
  set xw [lindex $sorted [expr {[llength $sorted] / 2}]]
  if {[info exists capnet($net)]} {
    lassign $capnet($net) lo hi
    set xw [expr {min(max($xw, $lo), $hi)}]
    # a top-plate tab clear of the gaps between the squares
    foreach k {1 2} {
      set gapx [expr {$xcc + $k * $capw}]
      if {abs($xw - $gapx) < 4.0} { set xw [expr {$xw < $gapx ? $gapx - 4.0 : $gapx + 4.0}] }
    }
  }
  lappend wanted [list $net $xw]
}
set last -1e9
foreach item [lsort -real -index 1 $wanted] {
  lassign $item net xw
  set last [expr {max($xw, $last + 0.6)}]
  set trunk($net) $last
}
foreach net [array names capnet] {
  lassign $capnet($net) lo hi
  if {$trunk($net) < $lo || $trunk($net) > $hi} { error "buf: trunk of $net at $trunk($net), outside $lo to $hi" }
  foreach other [array names capnet] {
    if {$other ne $net && abs($trunk($net) - $trunk($other)) < 3.0} { error "buf: pads of $net and $other overlap" }
  }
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

# vertical plan: cells stand on their row's base line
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
set ytop $y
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
  foreach item $placed($r) {
    lassign $item d cx fby
    if {[lindex $d 0] eq "res"} {
      lassign $d kind name cell width height_r rtaps
      box [um $cx] [um $rowbase($r)] [um $cx] [um $rowbase($r)]
      getcell $cell child 0 0
      identify $name
      foreach t $rtaps {
        lassign $t dx dy net group
        set tx [expr {$cx + $dx}]
        set ty [expr {$rowbase($r) + $dy}]
        via via1 $tx $ty
        drop [expr {$group eq "U" ? $r : $r + 1}] $group $net $tx $ty
      }
      continue
    }
    lassign $d kind name type nf w l ring cols gates
    set p [pitch $l]
    set fbx [halfx $nf $l]
    set cy [expr {$rowbase($r) + $fby}]
    box [um [expr {$cx - $fbx}]] [um $rowbase($r)] [um [expr {$cx - $fbx}]] [um $rowbase($r)]
    # without bottom gate contacts the generator draws its tap ring too close to the gates
    # (pSD.j), so both are drawn and only the top ones are wired
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf $nf guard 1 topc 1 botc 1 \
      viasrc 0 viadrn 0 viagate 0 doports 0
    select cell $name
    lassign [box values] bx1 by1 bx2 by2
    set mx [expr {($bx1 + $bx2) / 2.0}]
    set my [expr {($by1 + $by2) / 2.0}]
    if {abs($mx - $cx) > 0.006 || abs($my - $cy) > 0.006} {
      error "buf: $name drawn at $mx $my, planned at $cx $cy"
    }
    set py [expr {$fby - 0.37}]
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
      set kx [expr {$cx + ($k - $nf / 2.0) * $p}]
      set vy [expr {$cy - $w / 2.0 + 0.185}]
      rect metal1 [expr {$kx - 0.15}] [expr {$vy - 0.11}] [expr {$kx + 0.15}] [expr {$vy + 0.11}]
      via via1 $kx $vy
      drop $r U [lindex $cols $k] $kx $vy
    }
    set rx [expr {$cx - $fbx}]
    set ry [expr {$cy - $fby}]
    rect metal1 [expr {$rx - 0.15}] [expr {$ry - 0.11}] [expr {$rx + 0.15}] [expr {$ry + 0.11}]
    via via1 $rx $ry
    drop $r U $ring $rx $ry
  }
  incr r
}

# tracks on metal3, trunks on metal4
foreach key [array names spanof] {
  lassign [split $key ,] c group net
  lassign $spanof($key) x1 x2
  set t [tracky $c $group $net]
  rect metal3 $x1 [expr {$t - 0.12}] $x2 [expr {$t + 0.12}]
  via via3 $trunk($net) $t
  lappend span($net) $t
}

# the strip under the capacitors: a plate net's trunk ends in via4 on a metal5 tab of its
# bottom plate, or on a metal5 pad under a TopMetal1 tab of its top plate (TopVia1), 1.6 um
# clear of the bottom plate
set ycap [expr {$ytop + 3.6}]
set ypad [expr {$ycap - 3.0}]
foreach net [array names capnet] { lappend span($net) $ypad }
foreach {net plate} {net12 top VREFB bottom nbo top VSSA bottom} {
  set xt $trunk($net)
  via via4 $xt $ypad
  if {$plate eq "bottom"} {
    rect metal5 [expr {$xt - 0.7}] [expr {$ypad - 0.4}] [expr {$xt + 0.7}] [expr {$ycap + 0.1}]
  } else {
    rect metal5 [expr {$xt - 0.7}] [expr {$ypad - 0.4}] [expr {$xt + 0.7}] [expr {$ycap - 1.6}]
    rect metal6 [expr {$xt - 1.0}] [expr {$ypad + 0.2}] [expr {$xt + 1.0}] [expr {$ycap + 2.0}]
    rect via5 [expr {$xt - 0.31}] [expr {$ycap - 2.31}] [expr {$xt + 0.31}] [expr {$ycap - 1.69}]
  }
}
foreach {name cell x} [list CF buf_cmim_cf $xcf CC1 buf_cmim_cc $xcc CC2 buf_cmim_cc [expr {$xcc + $capw}] \
    CC3 buf_cmim_cc [expr {$xcc + 2 * $capw}]] {
  box [um $x] [um $ycap] [um $x] [um $ycap]
  getcell $cell child 0 0
  identify $name
}
# CC's top plates joined across the gaps between the squares
foreach k {1 2} {
  rect metal6 [expr {$xcc + $k * $capw - 2.0}] [expr {$ycap + 30}] [expr {$xcc + $k * $capw + 2.0}] [expr {$ycap + 40}]
}

foreach net [array names span] {
  set ys [lsort -real $span($net)]
  set xt $trunk($net)
  rect metal4 [expr {$xt - 0.12}] [expr {[lindex $ys 0] - 0.15}] [expr {$xt + 0.12}] [expr {max([lindex $ys end] + 0.15, [lindex $ys 0] + 0.8)}]
}

# ports on the trunks
foreach net {VDDA VSSA VREF VREFB FB IBIAS PD PDB} {
  if {![info exists span($net)]} { error "buf: port $net has no wire" }
  set ys [lsort -real $span($net)]
  set xt $trunk($net)
  box [um [expr {$xt - 0.12}]] [um [lindex $ys 0]] [um [expr {$xt + 0.12}]] [um [expr {[lindex $ys 0] + 0.2}]]
  label $net c metal4
}

# magic flags the rhigh PCell's own bends (Sal.c); the kit's KLayout deck passes them
select top cell
drc catchup
drc check
drc catchup
puts "buf: magic drc [drc list count total]"
foreach {why boxes} [drc listall why] { puts "buf: [llength $boxes] $why [lindex $boxes 0]" }
box values 0 0 0 0
select top cell
puts "buf: bbox [box values]"
gds write $out
quit -noprompt
