source [file join [file dirname [info script]] .. .. scripts measure.tcl]

set table [meas::read_table [file join $::env(SIGNOFF_DIR) core_ring.txt]]
foreach name {time supply tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7} {
    if {![dict exists $table $name]} {
        error "core_ring.txt has no column '$name'"
    }
}
set t [dict get $table time]
set half [expr {[lindex [dict get $table supply] end] / 2.0}]

# rises after the start-up, phase p to p + 1 one crossing apart
for {set p 0} {$p < 8} {incr p} {
    set rises($p) {}
    foreach x [meas::crossings $t [dict get $table tap$p] $half rise] {
        if {$x > 15e-9} {
            lappend rises($p) $x
        }
    }
}
set count [expr {[llength $rises(0)] - 1}]
if {$count < 2} {
    error "only [llength $rises(0)] ring periods after 15 ns"
}
set period [meas::free_period $rises(0) 0 $count]
set steps {}
for {set p 0} {$p < 8} {incr p} {
    lappend steps [meas::mean_spacing $rises($p) $rises([expr {($p + 1) % 8}])]
}

puts [format "f_high_mhz = %.2f" [expr {1e-6 / $period}]]
puts [format "step_spread_ps = %.2f" [expr {([tcl::mathfunc::max {*}$steps] - [tcl::mathfunc::min {*}$steps]) * 1e12}]]
