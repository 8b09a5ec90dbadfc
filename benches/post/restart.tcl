source [file join [file dirname [info script]] enable_frames.tcl]

# ref_low or ref_high, as in scripts/schedule.tcl
set case [lindex $argv 0]
schedule::restart_case $case

set table [enable_table]
set t [dict get $table time]
set supply [lindex [dict get $table supply] end]
set enables [meas::crossings $t [dict get $table enable] [expr {$supply / 2.0}] rise]
set disables [meas::crossings $t [dict get $table enable] [expr {$supply / 2.0}] fall]
set expected [llength [schedule::restart_enables $case]]
if {[llength $enables] != $expected || [llength $disables] != $expected - 1} {
    error "expected $expected enable and [expr {$expected - 1}] disable edges, found [llength $enables] and [llength $disables]"
}

# each start's stops lie inside its own enable interval; only the last start runs long enough
# for a first code
set stops [schedule::restart_stops $case]
set ends [concat $disables [list [lindex $t end]]]
set wrong 0
set index 0
foreach enable $enables end $ends {
    incr index
    set own {}
    foreach stop $stops {
        set middle [schedule::stop_middle {*}$stop]
        if {$middle > $enable && $middle < $end} {
            lappend own $stop
        }
    }
    set frames [read_frames $table $own]
    if {$index < [llength $enables]} {
        incr wrong [meas::count_false_valid {*}[frame_columns $frames]]
        continue
    }
    lassign [start_figures $frames $enable $end "the last start"] first_code count
    incr wrong $count
    print_first_code first_code_ns $first_code
}
puts "valid_wrong = $wrong"
