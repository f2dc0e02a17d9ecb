# Decimator timing at one corner

foreach name {STA_LIB STA_ODB STA_SDC STA_SPEF} {
    if {![info exists ::env($name)] || ![file readable $::env($name)]} {
        puts "sta: $name is missing or unreadable"
        exit 1
    }
}

# Load the routed block with one Liberty corner
read_liberty $::env(STA_LIB)
read_db $::env(STA_ODB)
read_sdc $::env(STA_SDC)
read_spef $::env(STA_SPEF)
set_propagated_clock [all_clocks]

# Worst slacks in ns
foreach {name min_max} {setup_slack_ns -max hold_slack_ns -min} {
    set slack [sta::worst_slack $min_max]
    if {abs($slack) > 1e6} {
        puts "sta: no constrained path for $name"
        exit 1
    }
    puts [format "%s = %.4f" $name $slack]
}

# Arrival of the worst register path, as constrained or without derate
proc worst_arrival {min_max} {
    set ends [find_timing_paths -from [all_registers] -to [all_registers -data_pins] \
                  -path_delay $min_max]
    if {[llength $ends] == 0} {
        puts "sta: no $min_max path between registers"
        exit 1
    }
    return [[lindex $ends 0] data_arrival_time]
}

# Read the derate back from the arrival times
set late [worst_arrival max]
set early [worst_arrival min]
unset_timing_derate
set late_plain [worst_arrival max]
set early_plain [worst_arrival min]
puts [format "late_derate_pct = %.3f" [expr {100.0 * ($late / $late_plain - 1.0)}]]
puts [format "early_derate_pct = %.3f" [expr {100.0 * (1.0 - $early / $early_plain)}]]
