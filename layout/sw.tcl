# run from the project root:
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/sw.tcl
# SW_GDS names another output while the block is being drawn
set out build/layout/sw.gds
if {[info exists env(SW_GDS)]} { set out $env(SW_GDS) }
# repeatable generator cell names
random seed 1
load sw
units microns

proc um {v} { return [format %.3fum $v] }
proc rect {layer x1 y1 x2 y2} {
  box [um $x1] [um $y1] [um $x2] [um $y2]
  paint $layer
}
proc via {layer x y} { rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] }

# ls and nol flattened: name type w l ring {drain source} gate, nets local to the subcell
set ls {
  {MP2 pmos 0.3 0.5 VDDA {X VDDA} XB}
  {MP1 pmos 0.3 0.5 VDDA {XB VDDA} X}
  {MN2 nmos 1 0.13 VSSA {X VSSA} I}
  {MN1 nmos 1 0.13 VSSA {XB VSSA} IN}
  {MNO nmos 1 0.13 VSSA {OUT VSSA} XB}
  {MPO pmos 2 0.13 VDDA {OUT VDDA} XB}
  {MPOB pmos 2 0.13 VDDA {OUTB VDDA} X}
  {MNOB nmos 1 0.13 VSSA {OUTB VSSA} X}
}
set lsin {
  {MNI nmos 0.5 0.13 VSSD {I VSSD} IN}
  {MPI pmos 1 0.13 VDDD {I VDDD} IN}
}
set nol {
  {MPI pmos 1 0.13 VDDA {N1 VDDA} IN}
  {MNI nmos 0.5 0.13 VSSA {N1 VSSA} IN}
  {MPA1 pmos 1 0.13 VDDA {N2 VDDA} N1}
  {MPA2 pmos 1 0.13 VDDA {N3 N2} B}
  {MNA1 nmos 0.5 0.13 VSSA {N3 VSSA} N1}
  {MNA2 nmos 0.5 0.13 VSSA {N3 VSSA} B}
  {MPOA1 pmos 1 0.5 VDDA {AB VDDA} N3}
  {MNOA1 nmos 0.5 0.5 VSSA {AB VSSA} N3}
  {MPOA2 pmos 4 0.13 VDDA {A VDDA} AB}
  {MNOA2 nmos 2 0.13 VSSA {A VSSA} AB}
  {MPB1 pmos 1 0.13 VDDA {N4 VDDA} IN}
  {MPB2 pmos 1 0.13 VDDA {N5 N4} A}
  {MNB1 nmos 0.5 0.13 VSSA {N5 VSSA} IN}
  {MNB2 nmos 0.5 0.13 VSSA {N5 VSSA} A}
  {MPOB1 pmos 1 0.5 VDDA {BB VDDA} N5}
  {MNOB1 nmos 0.5 0.5 VSSA {BB VSSA} N5}
  {MPOB2 pmos 4 0.13 VDDA {B VDDA} BB}
  {MNOB2 nmos 2 0.13 VSSA {B VSSA} BB}
}
set supplies {VDDA VSSA VDDD VSSD}

# a subcell's devices as cells of one finger, its nets renamed by the instance's map
proc place {instance devices map} {
  global supplies
  set cells {}
  foreach d $devices {
    lassign $d name type w l ring cols gate
    set nets {}
    foreach n [concat $ring $cols $gate] {
      if {[dict exists $map $n]} {
        lappend nets [dict get $map $n]
      } elseif {$n in $supplies} {
        lappend nets $n
      } else {
        lappend nets ${instance}_$n
      }
    }
    lassign $nets ring d s g
    lappend cells [list ${instance}_$name $type 1 $w $l $ring [list $d $s] [list $g]]
  }
  return $cells
}

# the switches on SNS beside their dummies; MPDRV (8 um, ng 2) drawn as two 4 um cells, since
# at l = 0.13 um each finger is a cell of its own
set switches {
  {MNREF nmos 1 2 0.13 VSSA {VREFB SNS} {REFA}}
  {MNREFD nmos 1 1 0.13 VSSA {SNS SNS} {REFAB}}
  {MPREFD pmos 1 2 0.13 VDDA {SNS SNS} {REFA}}
  {MPREF pmos 1 4 0.13 VDDA {SNS VREFB} {REFAB}}
  {MPSNK pmos 1 1 0.13 VDDA {SNS SINKO} {SNKONB}}
  {MPSNKD pmos 1 1 0.13 VDDA {SNS SNS} {SNKON}}
  {MNSNKD nmos 1 0.5 0.13 VSSA {SNS SNS} {SNKONB}}
  {MNSNK nmos 1 0.5 0.13 VSSA {SNS SINKO} {SNKON}}
  {MNDMP nmos 1 0.5 0.13 VSSA {SINKO VREFB} {DMPON}}
  {MPDMP pmos 1 1 0.13 VDDA {SINKO VREFB} {DMPONB}}
  {MPDRV pmos 1 4 0.13 VDDA {DRVO VREFB} {DRVONB}}
  {MPDRV2 pmos 1 4 0.13 VDDA {VREFB DRVO} {DRVONB}}
  {MNDRV nmos 1 4 0.13 VSSA {DRVO VREFB} {DRVON}}
  {MNDRVL nmos 1 4 0.13 VSSA {DRVO VSSA} {DRVOFF}}
}

set lsmaps {
  lspd {IN PD OUT PDA OUTB PDAB}
  lsref {IN REF OUT REFA OUTB REFAB}
  lsdrv {IN DRV OUT DRVL OUTB lsdrv_OUTB}
  lsbot {IN BOT OUT BOTL OUTB lsbot_OUTB}
  lssink {IN SINK OUT SNKL OUTB lssink_OUTB}
}
set nolmaps {
  nol0 {IN DRVL A DRVON AB DRVONB B DRVOFF BB nol0_BB}
  nol1 {IN BOTL A DN AB nol1_AB B nol1_B BB DPB}
  nol2 {IN SNKL A SNKON AB SNKONB B DMPON BB DMPONB}
}

# the sequencer-side inverters of every shifter sit together, their NMOS first, so that one
# DigiBnd area holds every VSSD substrate tie and nothing else
set inputs {}
foreach group {0 1} {
  foreach {instance map} $lsmaps {
    lappend inputs {*}[place $instance [list [lindex $lsin $group]] $map]
  }
}
set rows [list $switches]
foreach instance {nol0 nol1 nol2} {
  lappend rows [place $instance $nol [dict get $nolmaps $instance]]
}
lappend rows [concat [place lsdrv $ls [dict get $lsmaps lsdrv]] [place lsbot $ls [dict get $lsmaps lsbot]]]
lappend rows [concat [place lssink $ls [dict get $lsmaps lssink]] [place lspd $ls [dict get $lsmaps lspd]]]
lappend rows [concat $inputs [place lsref $ls [dict get $lsmaps lsref]]]
set digisub_cells 5
set digisub_row 6

set pitch 0.5
set gap 1.2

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
  set rowhalf($c) $half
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
  set x 0.5
  set n 0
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
    # under 0.5 um of width a column via has no room between the two gate contacts, so it
    # sits on a strip beside the contacts, away from the gate
    set narrow [expr {$w < 0.5}]

    # gate pads widened to the metal1 minimum area
    if {$nf == 1} { set pw 0.5 } else { set pw [expr {min($p - 0.2, 0.6)}] }
    if {$narrow} { set pw [expr {$l - 0.04}] }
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
      if {$narrow} {
        set kx [expr {$kx + ($k == 0 ? -0.075 : 0.075)}]
        set vy [expr {$cy - $w / 2.0}]
        rect metal1 [expr {$kx - 0.105}] [expr {$cy - $w / 2.0 - 0.15}] [expr {$kx + 0.105}] [expr {$cy + $w / 2.0 + 0.15}]
      } else {
        rect metal1 [expr {$kx - 0.15}] [expr {$vy - 0.11}] [expr {$kx + 0.15}] [expr {$vy + 0.11}]
      }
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
    incr n
    # VSSD taps the substrate only inside DigiBnd (16/0), which Magic extracts as a substrate of
    # its own. The kit's KLayout LVS deck splits the substrate at DigiSub (60/0) instead, which
    # Magic cannot draw, so that deck sees VSSA and VSSD joined.
    if {$r == $digisub_row && $n == $digisub_cells} {
      set half $rowhalf($r)
      rect digisub 0.0 [expr {$cy - $half - 0.3}] [expr {$x - $gap / 2}] [expr {$cy + $half + 0.3}]
      set x [expr {$x + 1.0}]
    }
  }
  if {$x > $xmax} { set xmax $x }
  incr r
}

# one metal4 trunk a net, near the middle of its taps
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

# ports on the trunks
set ports {VDDA VSSA VDDD VSSD VREFB SNS DRVO SINKO PD REF DRV BOT SINK PDA PDAB DN DPB}
foreach net $ports {
  set ys [lsort -real $span($net)]
  set xt $trunk($net)
  box [um [expr {$xt - 0.12}]] [um [lindex $ys 0]] [um [expr {$xt + 0.12}]] [um [expr {[lindex $ys 0] + 0.2}]]
  label $net c metal4
}

select top cell
drc catchup
drc check
drc catchup
puts "sw: magic drc [drc list count total]"
foreach {why boxes} [drc listall why] { puts "sw: [llength $boxes] $why [lrange $boxes 0 11]" }
box values 0 0 0 0
select top cell
puts "sw: bbox [box values]"
gds write $out
quit -noprompt
