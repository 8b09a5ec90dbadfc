package require Tcl 8.6
package require tcltest
namespace import tcltest::test

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts linearity.tcl]

proc near {a b {tolerance 1e-9}} {
    if {[llength $a] != [llength $b]} {
        return 0
    }
    foreach x $a y $b {
        if {abs($x - $y) > $tolerance * max(1.0, abs($y))} {
            return 0
        }
    }
    return 1
}

# codes of a converter whose code k starts at edges k, in LSB after the reference edge
proc converter {edges times} {
    set codes {}
    foreach t $times {
        set position [expr {$t / 312.5}]
        if {$position < [lindex $edges 0]} {
            set position [expr {$position + 64}]
        } elseif {$position >= [lindex $edges 0] + 64} {
            set position [expr {$position - 64}]
        }
        set code -1
        foreach edge $edges {
            if {$edge <= $position} {
                incr code
            }
        }
        lappend codes $code
    }
    return $codes
}

proc ideal_edges {} {
    set edges {}
    for {set k 0} {$k < 64} {incr k} {
        lappend edges $k
    }
    return $edges
}

proc moved {edges args} {
    foreach {k shift} $args {
        lset edges $k [expr {[lindex $edges $k] + $shift}]
    }
    return $edges
}

set times [linearity::sweep_times]

# sweep and ideal converter

test sweep-1 {sixteen points an LSB across the period} -body {
    list [llength $times] [near [lindex $times 0] 9.765625] [near [lindex $times end] 19990.234375]
} -result {1024 1 1}

test ideal-1 {an ideal converter gives no DNL and no INL} -body {
    set result [linearity::analyse $times [converter [ideal_edges] $times]]
    list [near [dict get $result dnl_lsb] 0] [near [dict get $result inl_lsb] 0] \
        [dict get $result missing] [dict get $result non_monotonic] [near [dict get $result transitions] [lmap k [ideal_edges] {expr {$k * 312.5}}]]
} -result {1 1 {} {} 1}

# one wide code

# code 30 twice as wide, codes 31 and 32 half as wide
set wide [converter [moved [ideal_edges] 31 1.0 32 0.5] $times]

test wide-1 {DNL of the wide code and its narrowed neighbours, with their signs} -body {
    set dnl [dict get [linearity::analyse $times $wide] dnl]
    list [near [lrange $dnl 29 33] {0 1 -0.5 -0.5 0}] [near [linearity::dnl_lsb $times $wide] 1.0]
} -result {1 1}

test wide-2 {INL after the mean transition error of 1.5 / 64 LSB is removed} -body {
    set result [linearity::analyse $times $wide]
    set inl [dict get $result inl]
    list [near [lindex $inl 31] [expr {1.0 - 1.5 / 64}]] [near [lindex $inl 32] [expr {0.5 - 1.5 / 64}]] \
        [near [lindex $inl 0] [expr {-1.5 / 64}]] [near [linearity::inl_lsb $times $wide] 0.9765625] \
        [near [dict get $result offset_lsb] [expr {1.5 / 64}]]
} -result {1 1 1 1 1}

test wide-3 {a late transition reads as positive INL and an early one as negative} -body {
    set late [linearity::analyse $times [converter [moved [ideal_edges] 20 0.5] $times]]
    set early [linearity::analyse $times [converter [moved [ideal_edges] 20 -0.5] $times]]
    list [expr {[lindex [dict get $late inl] 20] > 0.45}] [expr {[lindex [dict get $early inl] 20] < -0.45}] \
        [near [lrange [dict get $late dnl] 19 20] {0.5 -0.5}]
} -result {1 1 1}

# offset

test offset-1 {a late converter has only an offset} -body {
    set edges [lmap k [ideal_edges] {expr {$k + 0.25}}]
    set result [linearity::analyse $times [converter $edges $times]]
    list [near [dict get $result dnl_lsb] 0] [near [dict get $result inl_lsb] 0] \
        [near [dict get $result offset_lsb] 0.25] [dict get $result non_monotonic]
} -result {1 1 1 {}}

test offset-2 {an early converter wraps code 0 to the end of the sweep} -body {
    set edges [lmap k [ideal_edges] {expr {$k - 0.25}}]
    set codes [converter $edges $times]
    set result [linearity::analyse $times $codes]
    list [lindex $codes end] [near [dict get $result dnl_lsb] 0] [near [dict get $result inl_lsb] 0] \
        [near [dict get $result offset_lsb] -0.25] [dict get $result non_monotonic]
} -result {0 1 1 1 {}}

# the worst in both orders

test worst-1 {the larger error later in the sweep} -body {
    set result [linearity::analyse $times [converter [moved [ideal_edges] 11 0.3125 51 -0.625] $times]]
    list [near [dict get $result dnl_lsb] 0.625] [near [dict get $result inl_lsb] [expr {0.625 - 0.3125 / 64}]]
} -result {1 1}

test worst-2 {the larger error earlier in the sweep} -body {
    set result [linearity::analyse $times [converter [moved [ideal_edges] 11 -0.625 51 0.3125] $times]]
    list [near [dict get $result dnl_lsb] 0.625] [near [dict get $result inl_lsb] [expr {0.625 - 0.3125 / 64}]]
} -result {1 1}

# missing and non-monotonic codes

test missing-1 {a missing code gives DNL -1 and is reported} -body {
    set result [linearity::analyse $times [converter [moved [ideal_edges] 40 1.0] $times]]
    list [near [lrange [dict get $result dnl] 39 41] {1 -1 0}] [dict get $result missing] \
        [near [dict get $result dnl_lsb] 1.0] [linearity::notes $result]
} -result {1 40 1 {{note: missing codes 40}}}

test missing-2 {a converter stuck at one code} -body {
    set result [linearity::analyse $times [lrepeat 1024 7]]
    list [llength [dict get $result missing]] [near [lindex [dict get $result dnl] 7] 63] \
        [near [lindex [dict get $result dnl] 8] -1]
} -result {63 1 1}

test non_monotonic-1 {a code that falls back is reported} -body {
    set codes [converter [ideal_edges] $times]
    lset codes 325 21
    set result [linearity::analyse $times $codes]
    list [dict get $result non_monotonic] [dict get $result missing] [linearity::notes $result]
} -result {6376.953125 {} {{note: non-monotonic, the code falls back at 6377.0 ps}}}

# garbled and short input

set good [converter [ideal_edges] $times]

test input-1 {a time that is not a number} -body {
    linearity::analyse [lreplace $times 5 5 1x] $good
} -returnCodes error -match glob -result {*not a finite number}

test input-2 {a code beyond 63} -body {
    linearity::analyse $times [lreplace $good 5 5 64]
} -returnCodes error -match glob -result {*not an integer from 0 to 63}

test input-3 {a negative code} -body {
    linearity::analyse $times [lreplace $good 5 5 -1]
} -returnCodes error -match glob -result {*not an integer from 0 to 63}

test input-4 {a code that is not an integer} -body {
    linearity::analyse $times [lreplace $good 5 5 2.5]
} -returnCodes error -match glob -result {*not an integer from 0 to 63}

test input-5 {fewer codes than times} -body {
    linearity::analyse $times [lrange $good 0 end-1]
} -returnCodes error -match glob -result {*1024 times but 1023 codes}

test input-6 {half a sweep} -body {
    linearity::analyse [lrange $times 0 511] [lrange $good 0 511]
} -returnCodes error -match glob -result {*more than half an LSB}

test input-7 {a sweep with a hole} -body {
    linearity::analyse [lreplace $times 100 110] [lreplace $good 100 110]
} -returnCodes error -match glob -result {*more than half an LSB}

test input-8 {too few points} -body {
    set sparse [linearity::sweep_times 1]
    linearity::analyse $sparse [converter [ideal_edges] $sparse]
} -returnCodes error -match glob -result {*64 points, at least 128 needed}

test input-9 {times out of order} -body {
    set swapped [lreplace $times 10 11 [lindex $times 11] [lindex $times 10]]
    linearity::analyse $swapped $good
} -returnCodes error -match glob -result {*do not increase*}

test input-10 {an empty sweep} -body {
    linearity::analyse {} {}
} -returnCodes error -match glob -result {*0 points*}

# summary

set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
