source [file join [file dirname [info script]] .. .. scripts measure.tcl]

set path [file join $::env(SIGNOFF_DIR) cell1.txt]
set table [meas::read_table $path]
set names {supply core_current stop_clock p0 p1 p2 p3 p4 p5 p6 p7 s0 s1 s2 s3 s4 s5 s6 s7
    refp refn cka refx e_p0 e_p3 e_p4 e_p7 e_refp e_refn}
foreach name $names {
    if {![dict exists $table $name]} {
        error "$path has no column '$name'"
    }
}
set time [dict get $table time]
set vdd [lindex [dict get $table supply] end]

proc edges {name edge {share 0.5}} {
    global table time vdd
    return [meas::crossings $time [dict get $table $name] [expr {$share * $vdd}] $edge]
}

proc nearest {times t} {
    set best ""
    foreach x $times {
        if {$best eq "" || abs($x - $t) < abs($best - $t)} {
            set best $x
        }
    }
    if {$best eq ""} {
        error "no edge near $t"
    }
    return $best
}

proc after_edge {times t} {
    set x [meas::next_after $times $t]
    if {$x eq ""} {
        error "no edge after $t"
    }
    return $x
}

# signed value of the larger magnitude
proc worst {a b} {
    return [expr {abs($a) >= abs($b) ? $a : $b}]
}

# 20 to 80 % time of the edge whose half crossing is at t
proc transition {name edge t} {
    if {$edge eq "fall"} {
        set start [meas::last_before [edges $name fall 0.8] $t]
        set end [meas::next_after [edges $name fall 0.2] $t]
    } else {
        set start [meas::last_before [edges $name rise 0.2] $t]
        set end [meas::next_after [edges $name rise 0.8] $t]
    }
    if {$start eq "" || $end eq ""} {
        error "$name: no whole $edge edge at $t"
    }
    return [expr {$end - $start}]
}

# Error of the injected edges against cell 1's own delay in the frame before. The rising
# output follows the falling n input, the falling output the rising p input.
proc injection_error {p0 p3 p4 p7 refp refn injection frame_start stage} {
    set p0_rises [edges $p0 rise]
    set p4_falls [edges $p4 fall]
    set refp_rise [nearest [edges $refp rise] $injection]
    set injected_rise [expr {[after_edge $p0_rises $injection] - $injection}]
    set injected_fall [expr {[after_edge $p4_falls $refp_rise] - $refp_rise}]

    set rise_sum 0.0
    set fall_sum 0.0
    set count 0
    set p7_rises [edges $p7 rise]
    foreach fall [edges $p3 fall] {
        if {$fall < $frame_start + 2 * $stage || $fall > $injection - 2 * $stage} {
            continue
        }
        set rise [nearest $p7_rises $fall]
        set rise_sum [expr {$rise_sum + [after_edge $p0_rises $fall] - $fall}]
        set fall_sum [expr {$fall_sum + [after_edge $p4_falls $rise] - $rise}]
        incr count
    }
    if {$count < 4} {
        error "only $count ring edges at cell 1 in the frame before $injection"
    }
    return [list [expr {$injected_rise - $rise_sum / $count}] [expr {$injected_fall - $fall_sum / $count}]]
}

# largest move of any phase edge between the two copies within a window
proc largest_shift {first second from to} {
    set largest 0.0
    for {set k 0} {$k < 8} {incr k} {
        foreach edge {rise fall} {
            set other [edges $second$k $edge]
            foreach x [edges $first$k $edge] {
                if {$x < $from || $x > $to} {
                    continue
                }
                set largest [expr {max($largest, abs([nearest $other $x] - $x))}]
            }
        }
    }
    return $largest
}

# frames of the 30 % copy: launch, first and second re-injection at the mux
set refn_falls [edges refn fall]
if {[llength $refn_falls] < 3} {
    error "the reference reached the mux [llength $refn_falls] times, expected 3"
}
lassign $refn_falls launch inject1 inject2
set stage [expr {($inject2 - $inject1) / 64.0}]
set ring_edge [nearest [edges p3 fall] $inject2]
set alignment [expr {$ring_edge - $inject2}]
if {abs($alignment) > 0.5 * $stage} {
    error [format "the ring's own edge misses the reference by %.1f ps" [expr {$alignment * 1e12}]]
}

lassign [injection_error p0 p3 p4 p7 refp refn $inject2 $inject1 $stage] rise_error fall_error
set asymmetry [worst $rise_error $fall_error]

set equal_falls [edges e_refn fall]
if {[llength $equal_falls] < 3} {
    error "the bench reference reached the core's mux [llength $equal_falls] times, expected 3"
}
lassign $equal_falls - equal1 equal2
lassign [injection_error e_p0 e_p3 e_p4 e_p7 e_refp e_refn $equal2 $equal1 $stage] rise_equal fall_equal
set asymmetry_equal [worst $rise_equal $fall_equal]

# edge times at the mux, reference and ring input
set refp_rise [nearest [edges refp rise] $inject2]
set ring_rise [nearest [edges p7 rise] $inject2]
set ref_fall_time [transition refn fall $inject2]
set ring_fall_time [transition p3 fall $ring_edge]
set ref_rise_time [transition refp rise $refp_rise]
set ring_rise_time [transition p7 rise $ring_rise]

# detector, reference path against the ring's tap path
set ref_to_detector [expr {[after_edge [edges refx rise] $inject2] - $inject2}]
set ring_to_detector [expr {[after_edge [edges cka rise] $ring_edge] - $ring_edge}]
set detector_offset [expr {$ref_to_detector - $ring_to_detector}]

# duty cycle, the injected edges and every edge of the first frame
set duty_shift 0.0
foreach {name edge} {0 rise 4 fall} {
    set a [after_edge [edges p$name $edge] $inject1]
    set b [after_edge [edges s$name $edge] $inject1]
    set duty_shift [expr {max($duty_shift, abs($a - $b))}]
}
set ring_duty_shift [largest_shift p s [expr {$launch + 2 * $stage}] [expr {$inject1 + 2 * $stage}]]

# one stop clock in the 70 % copy's second frame, every edge after it
set stop_rise [lindex [edges stop_clock rise] 0]
if {$stop_rise eq "" || $stop_rise < $inject1 || $stop_rise > $inject2} {
    error "no stop clock in the second frame"
}
set stop_shift [largest_shift p s $stop_rise [expr {$inject2 + 2 * $stage}]]

set core [meas::average $time [dict get $table core_current] $equal1 $equal2]

puts [format "cell1_asymmetry_ps = %.2f" [expr {$asymmetry * 1e12}]]
puts [format "cell1_asymmetry_rise_ps = %.2f" [expr {$rise_error * 1e12}]]
puts [format "cell1_asymmetry_fall_ps = %.2f" [expr {$fall_error * 1e12}]]
puts [format "cell1_asymmetry_equal_ps = %.2f" [expr {$asymmetry_equal * 1e12}]]
puts [format "ref_fall_ps = %.1f" [expr {$ref_fall_time * 1e12}]]
puts [format "ring_fall_ps = %.1f" [expr {$ring_fall_time * 1e12}]]
puts [format "ref_rise_ps = %.1f" [expr {$ref_rise_time * 1e12}]]
puts [format "ring_rise_ps = %.1f" [expr {$ring_rise_time * 1e12}]]
puts [format "detector_offset_ps = %.2f" [expr {$detector_offset * 1e12}]]
puts [format "duty_shift_ps = %.2f" [expr {$duty_shift * 1e12}]]
puts [format "ring_duty_shift_ps = %.2f" [expr {$ring_duty_shift * 1e12}]]
puts [format "stop_shift_ps = %.2f" [expr {$stop_shift * 1e12}]]
puts [format "alignment_ps = %.2f" [expr {$alignment * 1e12}]]
puts [format "stage_ps = %.2f" [expr {$stage * 1e12}]]
puts [format "core_ua = %.1f" [expr {$core * 1e6}]]
