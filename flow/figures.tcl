# Reads the routed sequencer (5_route.odb) at the slow and the fast corner, with parasitics
# extracted by OpenRCX from the routed wires and the SDC's 5 % derate, and writes the reports
# that flow/run reads into $::env(FIGURES_DIR), and the routed gate netlist.
#   setup_slow.rpt hold_slow.rpt setup_fast.rpt hold_fast.rpt: every endpoint's worst slack
#   routing.rpt: drc_markers, antenna_violations, unrouted_nets, one `name = number` a line
set out $::env(FIGURES_DIR)
set platform $::env(PLATFORM_DIR)

define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $::env(ROUTED_ODB)

set ::clock_tree_built 1
source $::env(SEQ_SDC)
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $platform/rcx_patterns.rules

foreach corner {slow fast} {
  report_checks -path_delay max -corner $corner -format end -digits 4 \
    -group_path_count 100000 -endpoint_path_count 1 > $out/setup_$corner.rpt
  report_checks -path_delay min -corner $corner -format end -digits 4 \
    -group_path_count 100000 -endpoint_path_count 1 > $out/hold_$corner.rpt
}

# routing DRC markers that the detailed router left in the database
set block [ord::get_db_block]
set lines {}
foreach category [$block getMarkerCategories] {
  if {[$category getName] eq "DRC"} {
    lappend lines "drc_markers = [$category getMarkerCount]"
  }
}
lappend lines "antenna_violations = [check_antennas -report_file $out/antennas.log]"

# signal nets with two or more pins and no routed wire
set unrouted 0
foreach net [$block getNets] {
  if {[$net isSpecial]} { continue }
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$pins >= 2 && [$net getWire] eq "NULL"} { incr unrouted }
}
lappend lines "unrouted_nets = $unrouted"

set f [open $out/routing.rpt w]
puts $f [join $lines "\n"]
close $f

# the routed gate netlist with every instance, filler cells too; supplies by the cells' pins
write_verilog $::env(GATE_NETLIST)
