source [file join [file dirname [info script]] .. .. scripts measure.tcl]

set worst_margin ""
set worst_unity ""
foreach run {0 1 2} {
    set path [file join $::env(SIGNOFF_DIR) cp_buffer_$run.txt]
    set table [meas::read_table $path]
    foreach name {frequency mag_db phase_deg} {
        if {![dict exists $table $name]} {
            error "$path has no column '$name'"
        }
    }
    set f [dict get $table frequency]
    set mag [dict get $table mag_db]
    set phase [dict get $table phase_deg]

    if {[lindex $mag 0] <= 0} {
        error "run $run: loop gain at [lindex $f 0] Hz is [lindex $mag 0] dB, no loop to judge"
    }
    set margin [meas::phase_margin $f $mag $phase]

    # unity-gain frequency, interpolated in log f
    set logf {}
    foreach x $f {
        lappend logf [expr {log10($x)}]
    }
    set cross [lindex [meas::crossings $logf $mag 0.0 fall] 0]
    set unity [expr {pow(10, $cross) / 1e6}]

    if {$worst_margin eq "" || $margin < $worst_margin} {
        set worst_margin $margin
    }
    if {$worst_unity eq "" || $unity > $worst_unity} {
        set worst_unity $unity
    }
}
puts [format "phase_margin_deg = %.2f" $worst_margin]
puts [format "unity_mhz = %.2f" $worst_unity]
