# Routed timing and power of one corner

set results $::env(FLOW_RESULTS)
set out $::env(FLOW_OUT)

# Load one corner's libraries and the routed design
foreach lib $::env(FLOW_LIBS) {
    read_liberty $lib
}
read_db $results/6_final.odb
read_spef $results/6_final.spef

# Read the constraints with the tree built, so port budgets count from its mean arrival
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

set report [open $out w]
puts $report "corner $::env(FLOW_CORNER)"
puts $report "time_unit [sta::unit_scale_suffix time]"
puts $report "power_unit W"

# Read the constraints back as the session holds them
write_sdc -no_timestamp $out.sdc
puts $report "session_sdc $out.sdc"

# Logic cells and area, without fill, taps and decaps
set cells 0
set area 0.0
set block [ord::get_db_block]
set dbu [expr {double([$block getDbUnitsPerMicron])}]
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master getType] ne "CORE"} { continue }
    if {[string match "DECAP*" [$master getName]] || [string match "FILLER*" [$master getName]]} {
        continue
    }
    incr cells
    set area [expr {$area + [$master getWidth] * [$master getHeight] / $dbu / $dbu}]
}
puts $report "cell_count $cells"
puts $report "cell_area_um2 [format %.3f $area]"

if {$::env(FLOW_CORNER) eq "typical"} {
    # Take the switching activity of the gate-level write and read
    read_vcd -scope $::env(FLOW_VCD_SCOPE) $::env(FLOW_VCD)
    report_activity_annotation > $out.activity
    puts $report "activity_report $out.activity"
    report_power -digits 6 > $out.power
    puts $report "power_report $out.power"
} else {
    # Worst slack of every path group, setup and hold
    set setup [sta::time_sta_ui [sta::worst_slack_cmd max]]
    set hold [sta::time_sta_ui [sta::worst_slack_cmd min]]
    puts $report "worst_slack max $setup"
    puts $report "write_clock_mean [mean_clock_arrival tx_ck1g4]"
    puts $report "worst_slack min $hold"
    report_checks -path_delay max -group_path_count 3 -format full_clock_expanded > $out.setup
    report_checks -path_delay min -group_path_count 3 -format full_clock_expanded > $out.hold
    check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops \
        -generated_clocks > $out.check
}
puts $report "done"
close $report
