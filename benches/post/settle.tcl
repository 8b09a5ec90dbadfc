set root [file join [file dirname [info script]] .. ..]
source [file join $root scripts measure.tcl]
source [file join $root scripts schedule.tcl]

set limit 78e-12

# steps of the 30 re-injections after the launch, the start against the control voltage at which
# the run settles (its last two frames), and the loop gain from the ratio of early steps
proc run_figures {path} {
    global limit
    set frames $schedule::settle_count
    set table [meas::read_table $path]
    foreach name {time supply phase0 refp vctrl} {
        if {![dict exists $table $name]} {
            error "$path: no column $name"
        }
    }
    set t [dict get $table time]
    set half [expr {[lindex [dict get $table supply] end] / 2.0}]
    set rises [meas::crossings $t [dict get $table phase0] $half rise]
    if {[llength $rises] == 0} {
        error "$path: the ring never runs"
    }
    # a re-injection counts once a whole ring frame runs before it, which leaves out the parked
    # ring following the reference and the launch
    set refs {}
    foreach x [meas::crossings $t [dict get $table refp] $half rise] {
        if {[llength $rises] > 8 && $x > [lindex $rises 8]} {
            lappend refs $x
        }
    }
    if {[llength $refs] < $frames} {
        error "$path: [llength $refs] re-injections, expected $frames"
    }
    set steps [meas::reinjection_steps $rises [meas::first_rise_after $rises [lrange $refs 0 [expr {$frames - 1}]]]]
    if {abs([lindex $steps end]) > $limit} {
        set cycles [expr {$frames + 1}]
    } else {
        set cycles [meas::settle_cycles $steps $limit]
    }
    set vctrl [dict get $table vctrl]
    set start [lindex $vctrl 0]
    set settled [meas::average $t $vctrl [lindex $refs end-2] [lindex $refs end]]
    return [list $cycles [meas::sign_changes $steps] [meas::worst_abs [lrange $steps end-4 end]] \
        [expr {$start - $settled}] [meas::loop_gain $steps 40e-12]]
}

set dir $::env(SIGNOFF_DIR)
lassign [run_figures [file join $dir settle_above.txt]] cycles_above changes_above tail_above start_above gain_above
lassign [run_figures [file join $dir settle_below.txt]] cycles_below changes_below tail_below start_below gain_below

puts "cycles_above = $cycles_above"
puts "cycles_below = $cycles_below"
puts "cycles = [expr {max($cycles_above, $cycles_below)}]"
puts "sign_changes = [expr {max($changes_above, $changes_below)}]"
puts [format "final_step_ps = %.2f" [expr {max($tail_above, $tail_below) * 1e12}]]
puts [format "start_above_mv = %.2f" [expr {$start_above * 1e3}]]
puts [format "start_below_mv = %.2f" [expr {$start_below * 1e3}]]
puts [format "a = %.3f" [expr {min($gain_above, $gain_below)}]]
puts [format "a_max = %.3f" [expr {max($gain_above, $gain_below)}]]
