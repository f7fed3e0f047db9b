# Antenna check of the routed design

source [file join [file dirname [info script]] routed.tcl]
read_db [required FLOW_RESULTS]/6_final.odb
check_antennas -verbose
