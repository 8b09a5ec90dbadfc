package require Tcl 8.6
package provide linearity 1.0

namespace eval linearity {
    variable lsb 312.5
    variable levels 64
    variable least_points 128
}

# stop times of a sweep, per_lsb points to an LSB, each in the middle of its slot
proc linearity::sweep_times {{per_lsb 16}} {
    variable lsb
    variable levels
    set times {}
    for {set j 0} {$j < $levels * $per_lsb} {incr j} {
        lappend times [expr {($j + 0.5) * $lsb / $per_lsb}]
    }
    return $times
}

proc linearity::check_sweep {times codes} {
    variable lsb
    variable least_points
    variable levels
    set period [expr {$levels * $lsb}]
    if {[catch {llength $times} count] || [catch {llength $codes} code_count]} {
        error "linearity: the sweep is not a list"
    }
    if {$count != $code_count} {
        error "linearity: $count times but $code_count codes"
    }
    if {$count < $least_points} {
        error "linearity: $count points, at least $least_points needed"
    }
    foreach t $times code $codes {
        if {![string is double -strict $t] || $t != $t || abs($t) > 1e12} {
            error "linearity: time '$t' is not a finite number"
        }
        if {![string is entier -strict $code] || $code < 0 || $code >= $levels} {
            error "linearity: code '$code' is not an integer from 0 to [expr {$levels - 1}]"
        }
    }

    # the sweep must cover one period with no gap wider than half an LSB, its wrap included
    set widest [expr {[lindex $times 0] + $period - [lindex $times end]}]
    foreach a [lrange $times 0 end-1] b [lrange $times 1 end] {
        if {$b <= $a} {
            error "linearity: times do not increase at $a ps"
        }
        set widest [expr {max($widest, $b - $a)}]
    }
    if {$widest > $lsb / 2.0} {
        error "linearity: a gap of $widest ps in the sweep, more than half an LSB"
    }
}

# Transition k is the lower edge of code k, from 0 to 63, in ps after the reference edge.
# The sweep is read as a circle that starts after its largest drop in code, which is the wrap
# from 63 to 0 in a working converter. Transition k lies in the middle of the gap after the
# points that read below k, which is the first point at k or above when the codes increase.
proc linearity::transitions {times codes} {
    variable lsb
    variable levels
    check_sweep $times $codes
    set period [expr {$levels * $lsb}]
    set count [llength $times]

    set start 0
    set largest -Inf
    for {set i 0} {$i < $count} {incr i} {
        set drop [expr {[lindex $codes $i] - [lindex $codes [expr {($i + 1) % $count}]]}]
        if {$drop > $largest} {
            set largest $drop
            set start [expr {($i + 1) % $count}]
        }
    }
    set circle {}
    for {set j 0} {$j < $count} {incr j} {
        set i [expr {($start + $j) % $count}]
        set t [lindex $times $i]
        lappend circle [list [expr {$i < $start ? $t + $period : $t}] [lindex $codes $i]]
    }

    set falls {}
    set histogram [lrepeat $levels 0]
    set previous [lindex $circle 0 1]
    foreach point $circle {
        lassign $point t code
        if {$code < $previous} {
            lappend falls [expr {fmod($t, $period)}]
        }
        set previous $code
        lset histogram $code [expr {[lindex $histogram $code] + 1}]
    }
    set missing {}
    for {set k 0} {$k < $levels} {incr k} {
        if {[lindex $histogram $k] == 0} {
            lappend missing $k
        }
    }

    set sorted [lsort -real -index 0 $circle]
    set before [expr {[lindex $sorted end 0] - $period}]
    set edges {}
    set below 0
    for {set k 0} {$k < $levels} {incr k} {
        set low [expr {$below == 0 ? $before : [lindex $sorted [expr {$below - 1}] 0]}]
        set high [expr {$below == $count ? [lindex $sorted 0 0] + $period : [lindex $sorted $below 0]}]
        lappend edges [expr {($low + $high) / 2.0}]
        incr below [lindex $histogram $k]
    }

    # transition 0 nearest the reference edge, so that the offset reads small either way
    if {[lindex $edges 0] > $period / 2.0} {
        set shifted {}
        foreach edge $edges {
            lappend shifted [expr {$edge - $period}]
        }
        set edges $shifted
    }
    return [dict create transitions $edges missing $missing non_monotonic $falls]
}

# DNL of each code against the nominal step, INL of each transition after the mean transition
# error is removed, and the largest of each in LSB
proc linearity::analyse {times codes} {
    variable lsb
    variable levels
    set result [transitions $times $codes]
    set edges [dict get $result transitions]
    lappend edges [expr {[lindex $edges 0] + $levels * $lsb}]

    set dnl {}
    set worst_dnl 0.0
    for {set k 0} {$k < $levels} {incr k} {
        set width [expr {[lindex $edges [expr {$k + 1}]] - [lindex $edges $k]}]
        set value [expr {$width / $lsb - 1.0}]
        lappend dnl $value
        set worst_dnl [expr {max($worst_dnl, abs($value))}]
    }

    set errors {}
    for {set k 0} {$k < $levels} {incr k} {
        lappend errors [expr {[lindex $edges $k] / $lsb - $k}]
    }
    set mean [expr {[tcl::mathop::+ {*}$errors] / $levels}]
    set inl {}
    set worst_inl 0.0
    foreach value $errors {
        lappend inl [expr {$value - $mean}]
        set worst_inl [expr {max($worst_inl, abs($value - $mean))}]
    }

    dict set result dnl $dnl
    dict set result inl $inl
    dict set result offset_lsb $mean
    dict set result dnl_lsb $worst_dnl
    dict set result inl_lsb $worst_inl
    return $result
}

proc linearity::dnl_lsb {times codes} {
    return [dict get [analyse $times $codes] dnl_lsb]
}

proc linearity::inl_lsb {times codes} {
    return [dict get [analyse $times $codes] inl_lsb]
}

# note lines for a bench's log: missing codes and where the codes fall back
proc linearity::notes {result} {
    set notes {}
    if {[llength [dict get $result missing]] > 0} {
        lappend notes "note: missing codes [join [dict get $result missing] { }]"
    }
    if {[llength [dict get $result non_monotonic]] > 0} {
        set places {}
        foreach t [dict get $result non_monotonic] {
            lappend places [format %.1f $t]
        }
        lappend notes "note: non-monotonic, the code falls back at [join $places { }] ps"
    }
    return $notes
}
