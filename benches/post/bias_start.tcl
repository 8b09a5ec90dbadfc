source [file join [file dirname [info script]] .. .. scripts measure.tcl]

proc column {table name} {
    if {![dict exists $table $name]} {
        error "no column '$name'"
    }
    return [dict get $table $name]
}

set dir $::env(SIGNOFF_DIR)

# start from enable, timed from the enable crossing half supply
set run [meas::read_table [file join $dir bias_start_en.txt]]
set t [column $run time]
set i [column $run ibias]
set en [column $run ven]
set high [tcl::mathfunc::max {*}$en]
set t0 [lindex [meas::crossings $t $en [expr {$high / 2}] rise] 0]
if {$t0 eq ""} {
    error "enable never rises"
}
set settle_en [meas::settle_time $t $i $t0 0.02]
set bias [expr {abs([lindex $i end])}]

# start from the supply ramp, timed from the end of the ramp
set run [meas::read_table [file join $dir bias_start_ramp.txt]]
set t [column $run time]
set i [column $run ibias]
set supply [column $run vsup]
set top [lindex $supply end]
set t0 [lindex [meas::crossings $t $supply [expr {$top * (1 - 1e-6)}] rise] 0]
if {$t0 eq ""} {
    error "supply ramp never ends"
}
set settle_ramp [meas::settle_time $t $i $t0 0.02]

puts [format "settle_en_ns = %.2f" [expr {$settle_en * 1e9}]]
puts [format "settle_ramp_ns = %.2f" [expr {$settle_ramp * 1e9}]]
puts [format "settle_ns = %.2f" [expr {max($settle_en, $settle_ramp) * 1e9}]]
puts [format "bias_ua = %.3f" [expr {$bias * 1e6}]]
