# Routed neuron_logic at one corner, with fresh parasitics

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

# Trim register pins against the clock edge at the clk pin
# Setup is how long before the capturing edge the strobe and data must be
# stable, hold how long after it they must stay, and clock_to_output when
# leak_trim moves. Both sides are timed at each corner, because the tree's
# latency moves the hold time too. These lines gate nothing.
set period [[sta::find_clock clk] period]
foreach side {max min} {
    foreach port [get_ports {trim_write trim_data[*]}] {
        set path_end [lindex [find_timing_paths -from $port -path_delay $side -group_path_count 1] 0]
        set at_port [[[$path_end path] start_path] arrival]
        if {$side eq "max"} {
            set window [list setup [expr {($period - $at_port - [$path_end slack]) * 1e9}]]
        } else {
            set window [list hold [expr {($at_port - [$path_end slack]) * 1e9}]]
        }
        puts [format "port %s %s %.4f ns" [get_full_name $port] {*}$window]
    }
    foreach port [get_ports {leak_trim[*]}] {
        set path_end [lindex [find_timing_paths -to $port -path_delay $side -group_path_count 1] 0]
        puts [format "port %s clock_to_output_%s %.4f ns" [get_full_name $port] $side \
                  [expr {[[$path_end path] arrival] * 1e9}]]
    }
}

puts "timing done"
