set root [file join [file dirname [info script]] .. ..]
source [file join $root scripts measure.tcl]
source [file join $root scripts schedule.tcl]

set table [meas::read_table [file join $::env(SIGNOFF_DIR) startup.txt]]
foreach name {time code0 code1 code2 code3 code4 code5 valid supply enable nbias} {
    if {![dict exists $table $name]} {
        error "no column $name"
    }
}
set t [dict get $table time]
set supply [lindex [dict get $table supply] end]
lassign [schedule::startup_enables] first_on off second_on
set enables [meas::crossings $t [dict get $table enable] [expr {$supply / 2.0}] rise]
if {[llength $enables] != 2} {
    error "expected two enable edges, found [llength $enables]"
}

# codes and valid, read 6.5 ns after each stop
set stops [schedule::startup_stops]
set half [expr {[llength $stops] / 2}]
set when {}
set codes {}
set flags {}
set expected {}
foreach stop $stops {
    lassign $stop frame code
    set sample [expr {[schedule::stop_middle $frame $code] + 6.5e-9}]
    set bits {}
    foreach bit {5 4 3 2 1 0} {
        lappend bits [meas::value_at $t [dict get $table code$bit] $sample]
    }
    lappend when $sample
    lappend codes [meas::bits_to_code $bits $supply]
    lappend flags [meas::bits_to_code [list [meas::value_at $t [dict get $table valid] $sample]] $supply]
    lappend expected $code
}

# each start: first code presented valid and right with all later ones right, and bias settling
set first_code 0.0
set wrong 0
set bias 0.0
foreach run {0 1} enable $enables end [list $off [lindex $t end]] {
    set range [list [expr {$run * $half}] [expr {($run + 1) * $half - 1}]]
    set good [meas::first_good [lrange $when {*}$range] [lrange $codes {*}$range] \
        [lrange $flags {*}$range] [lrange $expected {*}$range]]
    set first_code [expr {max($first_code, $good - $enable)}]
    incr wrong [meas::count_false_valid [lrange $when {*}$range] [lrange $codes {*}$range] \
        [lrange $flags {*}$range] [lrange $expected {*}$range]]

    set slice_t {}
    set slice_v {}
    foreach x $t v [dict get $table nbias] {
        if {$x >= $enable - 1e-9 && $x < $end} {
            lappend slice_t $x
            lappend slice_v $v
        }
    }
    set bias [expr {max($bias, [meas::settle_time $slice_t $slice_v $enable 0.02])}]
    puts [format "first_code_run%d_ns = %.1f" [expr {$run + 1}] [expr {($good - $enable) * 1e9}]]
}

puts [format "first_code_ns = %.1f" [expr {$first_code * 1e9}]]
puts [format "bias_ns = %.1f" [expr {$bias * 1e9}]]
puts "valid_wrong = $wrong"
