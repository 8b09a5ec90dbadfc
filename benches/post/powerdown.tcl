set root [file join [file dirname [info script]] .. ..]
source [file join $root scripts measure.tcl]

set table [meas::read_table [file join $::env(SIGNOFF_DIR) powerdown.txt]]
foreach name {time supply current} {
    if {![dict exists $table $name]} {
        error "no column $name"
    }
}

# ten reference periods after the first 25 ns
set idd [meas::average [dict get $table time] [dict get $table current] 25e-9 225e-9]
# the source reports current drawn from the supply as negative
puts [format "idd_ua = %.4f" [expr {-$idd * 1e6}]]
