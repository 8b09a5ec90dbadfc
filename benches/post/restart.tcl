source [file join [file dirname [info script]] enable_frames.tcl]

set table [enable_table]
set t [dict get $table time]
set supply [lindex [dict get $table supply] end]
set enables [meas::crossings $t [dict get $table enable] [expr {$supply / 2.0}] rise]
set disables [meas::crossings $t [dict get $table enable] [expr {$supply / 2.0}] fall]
if {[llength $enables] != 2 || [llength $disables] != 1} {
    error "expected two enable and one disable edges, found [llength $enables] and [llength $disables]"
}

# each start's stops lie inside its own enable interval
set stops [schedule::restart_stops]
set ends [list [lindex $disables 0] [lindex $t end]]
set wrong 0
foreach enable $enables end $ends label {reference_low reference_high} {
    set own {}
    foreach stop $stops {
        set middle [schedule::stop_middle {*}$stop]
        if {$middle > $enable && $middle < $end} {
            lappend own $stop
        }
    }
    lassign [start_figures [read_frames $table $own] $enable $end "the start with the $label"] first_code count
    incr wrong $count
    print_first_code first_code_${label}_ns $first_code
}
puts "valid_wrong = $wrong"
