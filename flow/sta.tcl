# Sign-off STA of the routed logic with one Liberty corner loaded
foreach name {FLOW_RESULTS FLOW_SDC FLOW_LIB FLOW_MODE FLOW_OUT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "sta.tcl: $name is not set"
        exit 1
    }
}
set results $::env(FLOW_RESULTS)
set out $::env(FLOW_OUT)

read_liberty $::env(FLOW_LIB)
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# Parasitics on every net with loads. CTS's dummy loads and unused inputs drive nothing, so
# they are unannotated and harmless.
report_parasitic_annotation -report_unannotated > $out/annotation.rpt
set loaded {}
set stream [open $out/annotation.rpt]
while {[gets $stream line] >= 0} {
    if {![regexp {^ (\S+)$} $line -> name]} {
        continue
    }
    if {[get_pins -quiet $name] ne ""} {
        set net [get_nets -quiet -of_objects [get_pins $name]]
    } elseif {[get_ports -quiet $name] ne ""} {
        set net [get_nets -quiet $name]
    } else {
        puts stderr "sta.tcl: unannotated driver $name is neither a pin nor a port"
        exit 1
    }
    if {$net ne "" && $net ne "NULL"} {
        set loads [concat [get_pins -quiet -of_objects $net -filter "direction == input"] \
                          [get_ports -quiet -of_objects $net -filter "direction == output"]]
        if {[llength $loads] > 0} {
            lappend loaded $name
        }
    }
}
close $stream
set stream [open $out/unannotated.rpt w]
puts $stream "loaded_unannotated_drivers = [llength $loaded]"
foreach name $loaded {
    puts $stream $name
}
close $stream

if {$::env(FLOW_MODE) eq "power"} {
    # In lock fb4 runs at clk's rate, not at the top of its range as in the SDC
    create_clock -name fb4 -period 16.0 [get_ports fb4]
    set_propagated_clock [all_clocks]
    report_clock_properties > $out/clocks.rpt

    # Inputs toggle 0.1 times a clk period, propagated through the logic
    set_power_activity -input -activity 0.1
    report_power -digits 6 > $out/power.rpt
} elseif {$::env(FLOW_MODE) eq "timing"} {
    check_setup -verbose > $out/check_setup.rpt
    report_checks -path_delay max -group_path_count 10 -fields {slew cap input_pins} -digits 3 > $out/setup_paths.rpt
    report_checks -path_delay min -group_path_count 10 -fields {slew cap input_pins} -digits 3 > $out/hold_paths.rpt
    report_worst_slack -max -digits 4 > $out/setup.rpt
    report_worst_slack -min -digits 4 > $out/hold.rpt
    write_sdc -no_timestamp $out/applied.sdc
} else {
    puts stderr "sta.tcl: FLOW_MODE is '$::env(FLOW_MODE)', not timing or power"
    exit 1
}
puts "sta.tcl: done"
