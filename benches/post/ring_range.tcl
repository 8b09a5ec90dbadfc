source [file join [file dirname [info script]] .. .. scripts measure.tcl]

# rows: 0.4 V, 0.7 V, 1.0 V, VDD - 0.4 V, VDD, then two points 30 mV apart around the lock from
# the sweep, and two more around the lock from those two
set table [meas::read_table [file join $::env(SIGNOFF_DIR) ring_range.txt]]
foreach name {vctrl period current} {
    if {![dict exists $table $name]} {
        error "ring_range.txt has no column '$name'"
    }
}
set vctrl [dict get $table vctrl]
set period [dict get $table period]
set current [dict get $table current]
if {[llength $vctrl] != 9} {
    error "expected 9 control voltages, got [llength $vctrl]"
}
foreach v $vctrl p $period {
    if {$p <= 0} {
        error "no ring period at $v V"
    }
}

# free-running range
puts [format "f_low_mhz = %.2f" [expr {1e-6 / [lindex $period 0]}]]
puts [format "f_high_mhz = %.2f" [expr {1e-6 / [lindex $period 3]}]]
puts [format "f_vdd_mhz = %.2f" [expr {1e-6 / [lindex $period 4]}]]

# lock at 2.5 ns between the last two runs
lassign [lrange $vctrl 7 8] v_low v_high
lassign [lrange $period 7 8] p_low p_high
set vlock [meas::lock_voltage $v_low $p_low $v_high $p_high 2.5e-9]
if {$vlock < $v_low - 0.03 || $vlock > $v_high + 0.03} {
    error "lock at $vlock V lies outside its bracket $v_low V to $v_high V"
}
set k8 [expr {-8.0 * ($p_high - $p_low) / ($v_high - $v_low)}]
puts [format "vlock_v = %.4f" $vlock]
puts [format "vlock_headroom_v = %.4f" [expr {min($vlock, $::env(SIGNOFF_VDD) - $vlock)}]]
puts [format "k8_ps_per_v = %.1f" [expr {$k8 * 1e12}]]
puts [format "vtoi_ua = %.2f" [expr {1e6 * ([lindex $current 7] + [lindex $current 8]) / 2.0}]]
