source [file join [file dirname [info script]] .. .. scripts measure.tcl]

set vdd [meas::number $::env(SIGNOFF_VDD) "supply"]
set mid [expr {$vdd / 2.0}]

# source over sink across the control range
set table [meas::read_table [file join $::env(SIGNOFF_DIR) pump_currents.txt]]
foreach name {vctrl source sink} {
    if {![dict exists $table $name]} {
        error "pump_currents.txt has no column '$name'"
    }
}
set ratios {}
foreach vctrl [dict get $table vctrl] source [dict get $table source] sink [dict get $table sink] {
    if {$source <= 0 || $sink <= 0} {
        error "at $vctrl V the pump gives source $source A and sink $sink A"
    }
    lappend ratios [expr {$source / $sink}]
    puts [format "vctrl %.3f V: source %.2f uA, sink %.2f uA, ratio %.4f" $vctrl \
        [expr {$source * 1e6}] [expr {$sink * 1e6}] [lindex $ratios end]]
}
if {[llength $ratios] != 5} {
    error "expected 5 control voltages, got [llength $ratios]"
}
set middle [lindex [dict get $table sink] 2]

# overlap of up and dn when both edges arrive together at 5 ns
set overlap 0.0
for {set index 0} {$index < 5} {incr index} {
    set edges [meas::read_table [file join $::env(SIGNOFF_DIR) pump_edges_$index.txt]]
    set t [dict get $edges time]
    set up_rise [lindex [meas::crossings $t [dict get $edges up] $mid rise] 0]
    set up_fall [lindex [meas::crossings $t [dict get $edges up] $mid fall] 0]
    set dn_rise [lindex [meas::crossings $t [dict get $edges dn] $mid rise] 0]
    set dn_fall [lindex [meas::crossings $t [dict get $edges dn] $mid fall] 0]
    foreach edge [list $up_rise $up_fall $dn_rise $dn_fall] {
        if {$edge eq "" || $edge > 20e-9} {
            error "run $index: up or dn does not pulse after the common edge"
        }
    }
    set both [expr {min($up_fall, $dn_fall) - max($up_rise, $dn_rise)}]
    set overlap [expr {max($overlap, $both)}]
}

puts [format "ratio_min = %.4f" [tcl::mathfunc::min {*}$ratios]]
puts [format "ratio_max = %.4f" [tcl::mathfunc::max {*}$ratios]]
puts [format "icp_ua = %.3f" [expr {$middle * 1e6}]]
puts [format "overlap_ps = %.1f" [expr {$overlap * 1e12}]]
