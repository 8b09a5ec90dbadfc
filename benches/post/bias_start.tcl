source [file join [file dirname [info script]] .. .. scripts measure.tcl]

set designed 5e-6
set tolerance 0.02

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
lassign [meas::start_settle $t $i $t0 $tolerance $designed] settle_en started_en
set bias [expr {abs([lindex $i end])}]

# start from the supply ramp, timed from the supply's 1.62 V crossing
set run [meas::read_table [file join $dir bias_start_ramp.txt]]
set t [column $run time]
set i [column $run ibias]
set supply [column $run vsup]
set t0 [lindex [meas::crossings $t $supply [expr {1.62 * (1 - 1e-6)}] rise] 0]
if {$t0 eq ""} {
    error "supply never reaches 1.62 V"
}
lassign [meas::start_settle $t $i $t0 $tolerance $designed] settle_ramp started_ramp
set bias_ramp [expr {abs([lindex $i end])}]

foreach {label started current} [list enable $started_en $bias ramp $started_ramp $bias_ramp] {
    if {!$started} {
        puts [format "note: from the %s the bias ends at %.4g uA, below half the designed %.1f uA, so it never started" \
            $label [expr {$current * 1e6}] [expr {$designed * 1e6}]]
    }
}
puts [format "settle_en_ns = %.2f" [expr {$settle_en * 1e9}]]
puts [format "settle_ramp_ns = %.2f" [expr {$settle_ramp * 1e9}]]
puts [format "settle_ns = %.2f" [expr {max($settle_en, $settle_ramp) * 1e9}]]
puts [format "bias_ua = %.3f" [expr {min($bias, $bias_ramp) * 1e6}]]
