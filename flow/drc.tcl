# DRC and antenna check of the final database
if {![info exists ::env(FLOW_RESULTS)] || ![info exists ::env(FLOW_OUT)]} {
    puts stderr "drc.tcl: FLOW_RESULTS and FLOW_OUT must be set"
    exit 1
}
read_db $::env(FLOW_RESULTS)/6_final.odb
drt::check_drc -output_file $::env(FLOW_OUT)/final.rpt
check_antennas -report_file $::env(FLOW_OUT)/antenna.rpt
puts "drc.tcl: done"
