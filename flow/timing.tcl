# Worst slacks of the routed design at one corner, derated 5% early and late

source [file join [file dirname [info script]] routed.tcl]
load_routed

# Set here as well as in the SDC, so the check does not rest on the constraints file
set_timing_derate -early 0.95
set_timing_derate -late 1.05

check_parasitics [required REPORT_DIR]/parasitics_[required CORNER].rpt

# Unclocked registers, unconstrained endpoints and loops would leave paths out of the slacks
set setup_report [required REPORT_DIR]/check_setup_[required CORNER].rpt
check_setup -verbose > $setup_report
if {[file size $setup_report] > 0} {
  error "check_setup found problems, see $setup_report"
}

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# Records
report_clock_skew -digits 3
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators -digits 3
