set root [file join [file dirname [info script]] .. ..]
source [file join $root scripts measure.tcl]
source [file join $root scripts schedule.tcl]

proc column {table name} {
    if {![dict exists $table $name]} {
        error "no column '$name'"
    }
    return [dict get $table $name]
}

set table [meas::read_table [file join $::env(SIGNOFF_DIR) convert.txt]]
set t [column $table time]
set supply [lindex [column $table supply] end]
set half [expr {$supply / 2.0}]

# codes, read just before the next stop, and the latency of the last bit to move
set right 0
set wrong {}
set transistor_codes [dict create]
set latency 0.0
foreach stop [schedule::convert_stops] {
    lassign $stop frame code
    set middle [schedule::stop_middle $frame $code]
    set when [schedule::read_time $frame $code]
    set bits {}
    foreach bit {5 4 3 2 1 0} {
        lappend bits [meas::value_at $t [column $table code$bit] $when]
    }
    # a bit still switching at the read counts as a wrong code
    if {[catch {meas::bits_to_code $bits $supply} read]} {
        set read "undecided"
    }
    dict set transistor_codes $code $read
    if {$read == $code} {
        incr right
    } else {
        lappend wrong "$code:$read"
    }
    foreach name {code0 code1 code2 code3 code4 code5 valid} {
        set last [meas::last_change $t [column $table $name] $half $middle $when]
        if {$last ne ""} {
            set latency [expr {max($latency, $last - $middle)}]
        }
    }
}

# the stop frames
set first_frame [lindex [schedule::convert_stops] 0 0]
set last_frame [lindex [schedule::convert_stops] end 0]
set start [schedule::ref_middle $first_frame]
set end [schedule::ref_middle [expr {$last_frame + 1}]]

# re-injection step at cell 1, over the stop frames
for {set p 0} {$p < 8} {incr p} {
    set rises($p) [meas::crossings $t [column $table phase$p] $half rise]
    set falls($p) [meas::crossings $t [column $table phase$p] $half fall]
}
set ref_rises {}
foreach x [meas::crossings $t [column $table refp] $half rise] {
    if {$x > $start && $x < $end} {
        lappend ref_rises $x
    }
}
set injected [meas::first_rise_after $rises(0) $ref_rises]
set injected_times {}
foreach i $injected {
    lappend injected_times [lindex $rises(0) $i]
}
set steps [meas::reinjection_steps $rises(0) $injected]

# select margins
set margins [meas::select_margins [meas::crossings $t [column $table sel] $half rise] \
    [meas::crossings $t [column $table sel] $half fall] $rises(7) $falls(7) $ref_rises]
set rise_margin Inf
set fall_margin Inf
foreach frame $margins {
    lassign $frame early late fall_early fall_late
    set rise_margin [expr {min($rise_margin, $early, $late)}]
    set fall_margin [expr {min($fall_margin, $fall_early, $fall_late)}]
}

# phase steps, p to p + 1 and 7 to 0 outside re-injection
set spacing {}
for {set p 0} {$p < 8} {incr p} {
    set next [expr {($p + 1) % 8}]
    lappend spacing [meas::mean_spacing $rises($p) $rises($next) [expr {$next == 0 ? $injected_times : {}}]]
}

# where the stop clock lands among the tap crossings, less the code centre
set taps {}
for {set p 0} {$p < 8} {incr p} {
    lappend taps {*}[meas::crossings $t [column $table tap$p] $half rise]
}
set taps [lsort -real $taps]
set stop_clocks [meas::crossings $t [column $table stop_clock] $half rise]
set all_refs [meas::crossings $t [column $table refp] $half rise]
set offsets {}
foreach stop [schedule::convert_stops] {
    lassign $stop frame code
    set clock [meas::next_after $stop_clocks [schedule::stop_middle $frame $code]]
    set injected_ref [meas::last_before $all_refs $clock]
    if {$clock eq "" || $injected_ref eq ""} {
        error "no stop clock or reference edge for the stop at code $code"
    }
    # crossing 0 is the tap of the ring's own phase 7 edge, the first tap edge after the
    # injected reference; a stop clock that comes earlier has a negative position
    set zero [lsearch -real -bisect $taps $injected_ref]
    set position [expr {[meas::crossing_position $taps $clock] - $zero - 1}]
    lappend offsets [expr {($position - $code - 0.5) * $schedule::lsb}]
}

# supply power over the stop frames, and where the loop settles against its start
set current [meas::average $t [column $table current] $start $end]
set settled [meas::average $t [column $table vctrl] $start $end]

puts "codes_right = $right"
if {[llength $wrong] > 0} {
    puts "note: wrong codes (expected:read) [join $wrong { }]"
}
puts [format "reinjection_step_ps = %.2f" [expr {[meas::worst_abs $steps] * 1e12}]]
puts [format "reinjection_mean_ps = %.2f" [expr {[tcl::mathop::+ {*}$steps] / [llength $steps] * 1e12}]]
puts [format "power_mw = %.4f" [expr {-$current * $supply * 1e3}]]
puts [format "code_latency_ns = %.3f" [expr {$latency * 1e9}]]
puts [format "lock_error_mv = %.2f" [expr {($::vlock - $settled) * 1e3}]]
puts [format "sel_rise_margin_ps = %.1f" [expr {$rise_margin * 1e12}]]
puts [format "sel_fall_margin_ps = %.1f" [expr {$fall_margin * 1e12}]]
puts [format "stop_clock_offset_mean_ps = %.1f" [expr {[tcl::mathop::+ {*}$offsets] / [llength $offsets] * 1e12}]]
puts [format "stop_clock_offset_worst_ps = %.1f" [expr {[meas::worst_abs $offsets] * 1e12}]]
puts [format "phase_step_max_ps = %.2f" [expr {[tcl::mathfunc::max {*}$spacing] * 1e12}]]
puts [format "phase_step_min_ps = %.2f" [expr {[tcl::mathfunc::min {*}$spacing] * 1e12}]]
