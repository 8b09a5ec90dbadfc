set root [file join [file dirname [info script]] .. ..]
source [file join $root scripts measure.tcl]

set limit 78e-12
set frames 30

# steps of the 30 re-injections of one run; the frame count is printed beyond 30 when the
# step is still out of the limit at the end
proc run_figures {path} {
    global limit frames
    set table [meas::read_table $path]
    foreach name {time supply phase0 refp} {
        if {![dict exists $table $name]} {
            error "$path: no column $name"
        }
    }
    set t [dict get $table time]
    set half [expr {[lindex [dict get $table supply] end] / 2.0}]
    set rises [meas::crossings $t [dict get $table phase0] $half rise]
    set refs [lrange [meas::crossings $t [dict get $table refp] $half rise] 1 end]
    if {[llength $refs] < $frames} {
        error "$path: [llength $refs] re-injections, expected $frames"
    }
    set steps [meas::reinjection_steps $rises [meas::first_rise_after $rises [lrange $refs 0 [expr {$frames - 1}]]]]
    if {abs([lindex $steps end]) > $limit} {
        set cycles [expr {$frames + 1}]
    } else {
        set cycles [meas::settle_cycles $steps $limit]
    }
    return [list $cycles [meas::sign_changes $steps] [meas::worst_abs [lrange $steps end-4 end]]]
}

set dir $::env(SIGNOFF_DIR)
lassign [run_figures [file join $dir settle_above.txt]] cycles_above changes_above tail_above
lassign [run_figures [file join $dir settle_below.txt]] cycles_below changes_below tail_below

puts "cycles_above = $cycles_above"
puts "cycles_below = $cycles_below"
puts "cycles = [expr {max($cycles_above, $cycles_below)}]"
puts "sign_changes = [expr {max($changes_above, $changes_below)}]"
puts [format "final_step_ps = %.2f" [expr {max($tail_above, $tail_below) * 1e12}]]
