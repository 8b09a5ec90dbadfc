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

# the waveforms of a list of columns, in order
proc columns {names} {
    global table
    return [lmap name $names {dict get $table $name}]
}

# cell 1's injection error, {rise fall}, from the columns with the given prefix
proc injection_error {prefix injection frame_start stage} {
    global table time vdd
    set waves {}
    foreach name {p0 p3 p4 p7 refp} {
        dict set waves $name [dict get $table $prefix$name]
    }
    return [meas::injection_error $time $waves $vdd $injection $frame_start $stage]
}

proc largest_shift {from to} {
    global time vdd
    return [meas::largest_shift $time [columns {p0 p1 p2 p3 p4 p5 p6 p7}] \
        [columns {s0 s1 s2 s3 s4 s5 s6 s7}] $vdd $from $to]
}

proc transition {name edge t} {
    global table time vdd
    return [meas::transition $time [dict get $table $name] $vdd $edge $t]
}

# frames of the 30 % copy: launch, first and second re-injection at the mux
set refn_falls [edges refn fall]
if {[llength $refn_falls] < 3} {
    error "the reference reached the mux [llength $refn_falls] times, expected 3"
}
lassign $refn_falls launch inject1 inject2
set stage [expr {($inject2 - $inject1) / 64.0}]
set ring_edge [meas::nearest [edges p3 fall] $inject2]
set alignment [expr {$ring_edge - $inject2}]
if {abs($alignment) > 0.5 * $stage} {
    error [format "the ring's own edge misses the reference by %.1f ps" [expr {$alignment * 1e12}]]
}

lassign [injection_error "" $inject2 $inject1 $stage] rise_error fall_error
set asymmetry [meas::worst_signed $rise_error $fall_error]

set equal_falls [edges e_refn fall]
if {[llength $equal_falls] < 3} {
    error "the bench reference reached the core's mux [llength $equal_falls] times, expected 3"
}
lassign $equal_falls - equal1 equal2
lassign [injection_error e_ $equal2 $equal1 $stage] rise_equal fall_equal
set asymmetry_equal [meas::worst_signed $rise_equal $fall_equal]

# edge times at the mux, reference and ring input
set refp_rise [meas::nearest [edges refp rise] $inject2]
set ring_rise [meas::nearest [edges p7 rise] $inject2]
set ref_fall_time [transition refn fall $inject2]
set ring_fall_time [transition p3 fall $ring_edge]
set ref_rise_time [transition refp rise $refp_rise]
set ring_rise_time [transition p7 rise $ring_rise]

# detector, reference path against the ring's tap path
set ref_to_detector [expr {[meas::first_after [edges refx rise] $inject2] - $inject2}]
set ring_to_detector [expr {[meas::first_after [edges cka rise] $ring_edge] - $ring_edge}]
set detector_offset [expr {$ref_to_detector - $ring_to_detector}]

# duty cycle, the injected edges and every edge of the first frame
set duty_shift 0.0
foreach {name edge} {0 rise 4 fall} {
    set a [meas::first_after [edges p$name $edge] $inject1]
    set b [meas::first_after [edges s$name $edge] $inject1]
    set duty_shift [expr {max($duty_shift, abs($a - $b))}]
}
set ring_duty_shift [largest_shift [expr {$launch + 2 * $stage}] [expr {$inject1 + 2 * $stage}]]

# one stop clock in the 70 % copy's second frame, every edge after it
set stop_rise [lindex [edges stop_clock rise] 0]
if {$stop_rise eq "" || $stop_rise < $inject1 || $stop_rise > $inject2} {
    error "no stop clock in the second frame"
}
set stop_shift [largest_shift $stop_rise [expr {$inject2 + 2 * $stage}]]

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
