source [file join [file dirname [info script]] enable_frames.tcl]

set table [enable_table]
set t [dict get $table time]
set supply [lindex [dict get $table supply] end]
set enables [meas::crossings $t [dict get $table enable] [expr {$supply / 2.0}] rise]
if {[llength $enables] != 1} {
    error "expected one enable edge, found [llength $enables]"
}
set enable [lindex $enables 0]

lassign [start_figures [read_frames $table [schedule::startup_stops]] $enable [lindex $t end] "the start"] \
    first_code wrong
set slice_t {}
set slice_v {}
foreach x $t v [dict get $table nbias] {
    if {$x >= $enable - 1e-9} {
        lappend slice_t $x
        lappend slice_v $v
    }
}
set bias [meas::settle_time $slice_t $slice_v $enable 0.02]

print_first_code first_code_ns $first_code
puts [format "bias_ns = %.1f" [expr {$bias * 1e9}]]
puts "valid_wrong = $wrong"
