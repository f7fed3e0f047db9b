# Power of the routed design at the typical corner, from a VCD of the netlist

source [file join [file dirname [info script]] routed.tcl]
load_routed

check_parasitics [required REPORT_DIR]/parasitics_[required WINDOW].rpt

read_vcd -scope activity_tb/dut [required VCD]
report_activity_annotation
report_power -digits 6

# The clock pin's own net is charged by the driver outside, which report_power leaves out
report_net -digits 6 clk

# Cells with a function, without fill and taps
set cells 0
foreach inst [[ord::get_db_block] getInsts] {
  if {[[$inst getMaster] getType] eq "CORE"} {
    incr cells
  }
}
puts "Logic cells: $cells"
