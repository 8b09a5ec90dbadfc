set root [file join [file dirname [info script]] .. ..]
source [file join $root scripts measure.tcl]
source [file join $root scripts schedule.tcl]

proc enable_table {} {
    set table [meas::read_table [file join $::env(SIGNOFF_DIR) enable.txt]]
    foreach name {time code0 code1 code2 code3 code4 code5 valid supply enable nbias} {
        if {![dict exists $table $name]} {
            error "no column $name"
        }
    }
    return $table
}

# code and valid read before the next stop of every stop in the list, as {when code valid expected};
# a bit still switching at the read counts as a wrong code
proc read_frames {table stops} {
    set t [dict get $table time]
    set supply [lindex [dict get $table supply] end]
    set result {}
    foreach stop $stops {
        lassign $stop frame code
        set when [schedule::read_time $frame $code]
        set bits {}
        foreach bit {5 4 3 2 1 0} {
            lappend bits [meas::value_at $t [dict get $table code$bit] $when]
        }
        if {[catch {meas::bits_to_code $bits $supply} read]} {
            set read -1
        }
        if {[catch {meas::bits_to_code [list [meas::value_at $t [dict get $table valid] $when]] $supply} flag]} {
            set flag 1
        }
        lappend result [list $when $read $flag $code]
    }
    return $result
}

# read times, codes, valid flags and expected codes of read_frames as four lists
proc frame_columns {frames} {
    set columns {}
    foreach index {0 1 2 3} {
        lappend columns [lmap frame $frames {lindex $frame $index}]
    }
    return $columns
}

# first code presented valid and right with only right codes after it, from enable, and the count
# of valid wrong codes; a run whose last frame is not right gives no first code, only a note, so
# its row is not measured and fails
proc start_figures {frames enable window_end label} {
    lassign [frame_columns $frames] when codes flags expected
    if {[catch {meas::first_good $when $codes $flags $expected} good]} {
        puts [format "note: %s gives no right valid code by the end of its window, %.1f ns after enable, so the first code is beyond the window" \
            $label [expr {($window_end - $enable) * 1e9}]]
        set first ""
    } else {
        set first [expr {$good - $enable}]
    }
    return [list $first [meas::count_false_valid $when $codes $flags $expected]]
}

proc print_first_code {name first} {
    if {$first ne ""} {
        puts [format "%s = %.1f" $name [expr {$first * 1e9}]]
    }
}
