# Routed test_sequencer at one corner, with fresh parasitics

read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIBERTY)

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RCX)
write_spef $::env(FLOW_SPEF)
read_spef $::env(FLOW_SPEF)

# The SDC's port budgets need the built tree, and OpenSTA times a load set
# after the SPEF wrongly until the SPEF is read again.
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)
set_propagated_clock [all_clocks]
set sta_recovery_removal_checks_enabled 1

check_setup -verbose
report_checks -path_delay $::env(FLOW_SIDE) -group_path_count 3 -digits 4

# Worst slack of each check
set worst [dict create]
foreach path_end [find_timing_paths -path_delay $::env(FLOW_SIDE) -group_path_count 1000 -endpoint_path_count 1] {
    set role [string map {" " _} [$path_end check_role]]
    set slack [$path_end slack]
    if {![dict exists $worst $role] || $slack < [dict get $worst $role]} {
        dict set worst $role $slack
    }
}
dict for {role slack} $worst {
    puts [format "slack %s %s %.4f ns" $::env(FLOW_SIDE) $role [expr {$slack * 1e9}]]
}
puts "timing done"
