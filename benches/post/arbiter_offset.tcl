source [file join [file dirname [info script]] .. .. scripts noise.tcl]

set dir $::env(SIGNOFF_DIR)
set vdd [meas::number $::env(SIGNOFF_VDD) "supply"]
set arbiters 8
set trials 12
set tolerance_ps 2.0

proc column {table name file} {
    if {![dict exists $table $name]} {
        error "$file has no column '$name'"
    }
    return [dict get $table $name]
}

# lock search
set table [meas::read_table [file join $dir arbiter_estimate.txt]]
foreach name {estimate last_run ramp_rise ramp_fall} {
    set values [column $table $name arbiter_estimate.txt]
    if {[llength $values] != 1} {
        error "arbiter_estimate.txt holds [llength $values] rows, expected one"
    }
    set $name [lindex $values 0]
}
if {$estimate < 0.2 || $estimate > $vdd - 0.1} {
    error "the lock estimate $estimate V lies outside the control range"
}
if {abs($estimate - $last_run) > 10e-3} {
    error "the lock search did not converge: estimate $estimate V, last run at $last_run V"
}
foreach ramp [list $ramp_rise $ramp_fall] {
    if {$ramp <= 0 || $ramp > 2e-9} {
        error "no ring node edge to copy (ramp of $ramp s)"
    }
}
puts [format "vlock_v = %.4f" $estimate]
puts [format "ramp_rise_ps = %.1f" [expr {$ramp_rise * 1e12}]]
puts [format "ramp_fall_ps = %.1f" [expr {$ramp_fall * 1e12}]]

# trials, every arbiter in every one; a failed measure left -1
set table [meas::read_table [file join $dir arbiter_trials.txt]]
set rows [dict create]
foreach trial [column $table trial arbiter_trials.txt] arbiter [column $table arbiter arbiter_trials.txt] \
        crossing [column $table crossing_ps arbiter_trials.txt] \
        decision [column $table decision arbiter_trials.txt] pin [column $table pin_ps arbiter_trials.txt] \
        clock [column $table clock_ps arbiter_trials.txt] {
    if {$crossing <= 0 || $pin <= 0 || $clock <= 0} {
        error "trial $trial, arbiter $arbiter: a crossing was not found"
    }
    dict lappend rows $arbiter [list $trial $crossing $decision $pin $clock]
}
set pin [lindex [dict get $rows 0] 0 3]
set clock [lindex [dict get $rows 0] 0 4]

# The first trial crosses long before the stop, so every arbiter must decide high there; one
# that decides low has its inputs the wrong way round.
set samples {}
set undecided 0
for {set k 0} {$k < $arbiters} {incr k} {
    if {![dict exists $rows $k] || [llength [dict get $rows $k]] != $trials} {
        error "arbiter $k: expected $trials trials"
    }
    set crossings {}
    set decisions {}
    foreach row [dict get $rows $k] {
        lassign $row trial crossing decision row_pin
        if {abs($row_pin - $pin) > 0.1} {
            error "trial $trial: the stop pin crosses at $row_pin ps, not at $pin ps"
        }
        if {$trial == 0 && $decision < $vdd / 2.0} {
            error "arbiter $k decides low on a pair that crossed long before the stop"
        }
        lappend crossings $crossing
        lappend decisions $decision
    }
    if {[catch {noise::flip_time $crossings $decisions $vdd $tolerance_ps} result]} {
        error "arbiter $k: the search did not converge: $result"
    }
    lassign $result flip count
    incr undecided $count
    lappend samples [expr {$flip - $pin}]
    puts [format "sample_ps_%d = %.2f" $k [lindex $samples end]]
}
puts [format "sample_spread_ps = %.2f" [noise::spread $samples]]
puts "undecided_trials = $undecided"
puts [format "stop_clock_ps = %.2f" [expr {$clock - $pin}]]

# outputs settled after the first trial's stop
set table [meas::read_table [file join $dir arbiter_settle.txt]]
set settled [column $table settled_ps arbiter_settle.txt]
if {[llength $settled] != $arbiters} {
    error "arbiter_settle.txt holds [llength $settled] arbiters, expected $arbiters"
}
puts [format "arbiter_ps = %.2f" [noise::settle_delay $settled $pin]]
