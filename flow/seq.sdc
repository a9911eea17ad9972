# Timing constraints of the sequencer (module seq) in the stock OpenROAD flow.
#
# Clock: 13.56 MHz from the bench, 73.75 ns. Its 1 ns edges are those of the current bench's
# source; the flow's clock tree sees them at the port.
set clk_period [expr {1e9 / 13.56e6}]
create_clock -name clk -period $clk_period [get_ports clk]
set_input_transition 1.0 [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Inputs. CMP is the comparator's output, asynchronous; START and MODE may come from another
# clock domain of the chip; PD and RST_N come from the chip's power and reset controllers. Each
# enters through a two-flop synchroniser, so its timing only bounds the first flop; CMP also
# enters a pair on the falling edge, whose first flop gets half a period. PD and RST_N also
# reach the outputs with no clock edge (power-down entry), timed here as port-to-port paths.
# Late: a register's clock-to-output and its wire on the chip side take at most 30 % of the
# period. Early: 0 ns, no credit for the launching register's delay, so the flow repairs every
# hold path from a port as if the data changed with the clock edge.
set in_ports [get_ports {rst_n pd start cmp mode[*]}]
set_input_delay -max [expr {0.3 * $clk_period}] -clock clk $in_ports
set_input_delay -min 0 -clock clk $in_ports
# the inputs arrive through kit buffers on VDDD (sg13g2_buf_1), as in the macro's bench
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $in_ports
# RREF is a static word from the trim store, written while the macro sleeps: not timed
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {rref[*]}]
set_false_path -from [get_ports {rref[*]}]

# Outputs. The phase lines (pda ref_on drv bot sink sel hold botr) drive kit buffers into the
# level shifters and the analog, which no clock times; READY, BUSY, DONE, CODE, OVF, RCODE and
# RERR are read by the chip's registers on the same clock. Late: 30 % of the period for the wire and the capturing
# register's setup on the chip side. Early: 0 ns, the capturing register's hold taken as none.
set_output_delay -max [expr {0.3 * $clk_period}] -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
# load: a kit buffer's input (sg13g2_buf_2, 2.6 fF) and an estimated 17 fF of wire
set_load 0.02 [all_outputs]

# 5 % derate on every cell and wire delay: late paths 5 % slower, early paths 5 % faster
set_timing_derate -late 1.05
set_timing_derate -early 0.95
