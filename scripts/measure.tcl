package require Tcl 8.6
package provide meas 1.0

namespace eval meas {
    namespace export read_table crossings value_at settle_time phase_margin \
        bits_to_code reinjection_steps first_rise_after settle_cycles sign_changes \
        first_good count_false_valid worst_abs
}

# argument checks

proc meas::number {x what} {
    if {![string is double -strict $x] || $x != $x || abs($x) > 1.7976931348623157e308} {
        error "$what: not a finite number: '$x'"
    }
    return [expr {double($x)}]
}

proc meas::numbers {values what} {
    if {[catch {llength $values} count] || $count == 0} {
        error "$what: empty or not a list"
    }
    # nan and inf are the only numbers that contain an n
    foreach x $values {
        if {![string is double -strict $x] || [string match -nocase *n* $x]} {
            error "$what: not a finite number: '$x'"
        }
    }
    return [lmap x $values {expr {double($x)}}]
}

proc meas::integers {values what} {
    if {[catch {llength $values} count] || $count == 0} {
        error "$what: empty or not a list"
    }
    foreach x $values {
        if {![string is entier -strict $x]} {
            error "$what: not an integer: '$x'"
        }
    }
    return $values
}

proc meas::pair {t v} {
    set t [numbers $t "time list"]
    set v [numbers $v "value list"]
    if {[llength $t] != [llength $v]} {
        error "time and value lists differ in length ([llength $t] and [llength $v])"
    }
    if {[llength $t] < 2} {
        error "need at least two samples"
    }
    set previous [lindex $t 0]
    foreach x [lrange $t 1 end] {
        if {$x < $previous} {
            error "time goes backwards at $x"
        }
        set previous $x
    }
    return [list $t $v]
}

# tables written by wrdata with wr_singlescale and wr_vecnames

proc meas::read_table {path} {
    if {![file readable $path]} {
        error "cannot read table '$path'"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines {}
    foreach line [split $text \n] {
        if {[string trim $line] ne ""} {
            lappend lines $line
        }
    }
    if {[llength $lines] < 2} {
        error "table '$path' has no data rows"
    }

    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    foreach name $names {
        if {[string is double -strict $name]} {
            error "table '$path' has no header line of vector names"
        }
    }
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "table '$path' repeats a column name"
    }
    set columns [llength $names]

    # every line of numbers is a Tcl list; nan and inf are the only numbers that contain an n
    for {set column 0} {$column < $columns} {incr column} {
        set values($column) {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        if {[catch {llength $line} count] || $count != $columns} {
            error "table '$path' line $row: [regexp -all {\S+} $line] fields, expected $columns"
        }
        set column 0
        foreach field $line {
            if {![string is double -strict $field] || [string match -nocase *n* $field]} {
                error "table '$path' line $row: garbled field '$field'"
            }
            lappend values($column) $field
            incr column
        }
    }
    if {[lindex $names 0] eq "time"} {
        set previous -Inf
        foreach x $values(0) {
            if {$x < $previous} {
                error "table '$path': time goes backwards at $x"
            }
            set previous $x
        }
    }
    set data [dict create]
    set column 0
    foreach name $names {
        dict set data $name $values($column)
        incr column
    }
    return $data
}

# waveform figures

proc meas::crossings {t v level edge} {
    lassign [pair $t $v] t v
    set level [number $level "level"]
    if {$edge ni {rise fall both}} {
        error "edge must be rise, fall or both, not '$edge'"
    }
    set result {}
    for {set i 1} {$i < [llength $t]} {incr i} {
        set v0 [lindex $v [expr {$i - 1}]]
        set v1 [lindex $v $i]
        set rising [expr {$v0 < $level && $v1 >= $level}]
        set falling [expr {$v0 > $level && $v1 <= $level}]
        if {($rising && $edge ne "fall") || ($falling && $edge ne "rise")} {
            set t0 [lindex $t [expr {$i - 1}]]
            set t1 [lindex $t $i]
            lappend result [expr {$t0 + ($level - $v0) / ($v1 - $v0) * ($t1 - $t0)}]
        }
    }
    return $result
}

proc meas::value_at {t v time} {
    # checks only the samples that it reads, because the posts call it thousands of times on
    # tables that read_table has checked whole
    set count [llength $t]
    if {$count != [llength $v]} {
        error "time and value lists differ in length ($count and [llength $v])"
    }
    if {$count < 2} {
        error "need at least two samples"
    }
    set time [number $time "time"]
    set first [number [lindex $t 0] "time list"]
    set last [number [lindex $t end] "time list"]
    if {$time < $first || $time > $last} {
        error "time $time is outside the data ($first to $last)"
    }

    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $t $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [number [lindex $t $low] "time list"]
    set t1 [number [lindex $t $high] "time list"]
    set v0 [number [lindex $v $low] "value list"]
    set v1 [number [lindex $v $high] "value list"]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

proc meas::settle_time {t v t0 tol} {
    lassign [pair $t $v] t v
    set t0 [number $t0 "start time"]
    set tol [number $tol "tolerance"]
    if {$t0 < [lindex $t 0] || $t0 >= [lindex $t end]} {
        error "start time $t0 is outside the data"
    }
    set final [lindex $v end]
    set band [expr {$tol * abs($final)}]
    if {$band <= 0} {
        error "zero tolerance band (final value $final, tolerance $tol)"
    }

    # last sample at or after t0 outside the band
    set count [llength $t]
    set last -1
    for {set i [expr {$count - 1}]} {$i >= 0 && [lindex $t $i] >= $t0} {incr i -1} {
        if {abs([lindex $v $i] - $final) > $band} {
            set last $i
            break
        }
    }
    if {$last >= 0} {
        set tout [lindex $t $last]
        set vout [lindex $v $last]
        set next [expr {$last + 1}]
    } else {
        set vout [value_at $t $v $t0]
        if {abs($vout - $final) <= $band} {
            return 0.0
        }
        set tout $t0
        set next [expr {$i + 1}]
    }
    if {$next >= $count - 1} {
        error "waveform does not settle within the data"
    }

    # interpolate the entry into the band
    set tin [lindex $t $next]
    set vin [lindex $v $next]
    set edge [expr {$vout > $final ? $final + $band : $final - $band}]
    set entry [expr {$tout + ($edge - $vout) / ($vin - $vout) * ($tin - $tout)}]
    return [expr {$entry - $t0}]
}

# Settling of a self-biased current from t0, in the 2 % band around the run's own final value.
# A final current below half the designed one means the reference never started: the settling
# time is then the whole window after t0 and started is 0, so the figure fails its limit.
proc meas::start_settle {t v t0 tol designed} {
    lassign [pair $t $v] t v
    set designed [number $designed "designed value"]
    if {$designed <= 0} {
        error "designed value must be positive, got $designed"
    }
    if {abs([lindex $v end]) < 0.5 * $designed} {
        set t0 [number $t0 "start time"]
        if {$t0 < [lindex $t 0] || $t0 >= [lindex $t end]} {
            error "start time $t0 is outside the data"
        }
        return [list [expr {[lindex $t end] - $t0}] 0]
    }
    return [list [settle_time $t $v $t0 $tol] 1]
}

proc meas::phase_margin {f mag_db ph_deg} {
    lassign [pair $f $mag_db] f mag_db
    set ph_deg [numbers $ph_deg "phase list"]
    if {[llength $ph_deg] != [llength $f]} {
        error "phase list length differs from frequency list"
    }
    foreach x $f {
        if {$x <= 0} {
            error "frequency must be positive, got $x"
        }
    }

    # negative feedback starts between 0 and -90 degrees (finite gain or an integrator); a loop
    # that starts near 180 degrees feeds back positively, and the margin below would read 180
    # degrees more than it is
    if {abs([lindex $ph_deg 0]) > 135.0} {
        error "loop phase starts at [lindex $ph_deg 0] degrees, not near 0: the feedback is positive"
    }

    # unwrap the phase
    set unwrapped [list [lindex $ph_deg 0]]
    set offset 0.0
    for {set i 1} {$i < [llength $ph_deg]} {incr i} {
        set jump [expr {[lindex $ph_deg $i] - [lindex $ph_deg [expr {$i - 1}]]}]
        if {$jump > 180} {
            set offset [expr {$offset - 360}]
        } elseif {$jump < -180} {
            set offset [expr {$offset + 360}]
        }
        lappend unwrapped [expr {[lindex $ph_deg $i] + $offset}]
    }

    for {set i 1} {$i < [llength $f]} {incr i} {
        set m0 [lindex $mag_db [expr {$i - 1}]]
        set m1 [lindex $mag_db $i]
        if {$m0 > 0 && $m1 <= 0} {
            set x0 [expr {log([lindex $f [expr {$i - 1}]])}]
            set x1 [expr {log([lindex $f $i])}]
            set fraction [expr {$m0 / ($m0 - $m1)}]
            set p0 [lindex $unwrapped [expr {$i - 1}]]
            set p1 [lindex $unwrapped $i]
            return [expr {180.0 + $p0 + $fraction * ($p1 - $p0)}]
        }
    }
    error "loop gain does not fall through 0 dB"
}

# converter codes

proc meas::bits_to_code {values_msb_first vdd} {
    set values [numbers $values_msb_first "bit values"]
    set vdd [number $vdd "vdd"]
    if {$vdd <= 0} {
        error "vdd must be positive, got $vdd"
    }
    set middle [expr {$vdd / 2.0}]
    set code 0
    foreach value $values {
        # a bit within 10 % of mid-rail is undecided
        if {abs($value - $middle) <= 0.1 * $middle} {
            error "undecided bit at $value V (vdd $vdd)"
        }
        set code [expr {2 * $code + ($value > $middle)}]
    }
    return $code
}

# time of the last crossing of level, either way, after t0 and at or before t1, or "" if none
proc meas::last_change {t v level t0 t1} {
    set t0 [number $t0 "start time"]
    set t1 [number $t1 "end time"]
    if {$t1 <= $t0} {
        error "window $t0 to $t1 is empty"
    }
    set last ""
    foreach x [crossings $t $v $level both] {
        if {$x > $t0 && $x <= $t1} {
            set last $x
        }
    }
    return $last
}

# re-injection of the ring

proc meas::first_rise_after {rise_times reference_times} {
    set rises [numbers $rise_times "rise times"]
    set references [numbers $reference_times "reference times"]
    set result {}
    foreach reference $references {
        set found -1
        for {set i 0} {$i < [llength $rises]} {incr i} {
            if {[lindex $rises $i] > $reference} {
                set found $i
                break
            }
        }
        if {$found < 0} {
            error "no rise after reference edge at $reference"
        }
        lappend result $found
    }
    return $result
}

proc meas::reinjection_steps {rise_times indices {n_per_frame 8}} {
    set rises [numbers $rise_times "rise times"]
    set indices [integers $indices "re-injection indices"]
    if {![string is entier -strict $n_per_frame] || $n_per_frame < 2} {
        error "cycles per frame must be an integer of at least 2, got '$n_per_frame'"
    }
    for {set i 1} {$i < [llength $rises]} {incr i} {
        if {[lindex $rises $i] <= [lindex $rises [expr {$i - 1}]]} {
            error "rise times must increase (index $i)"
        }
    }

    set steps {}
    foreach i $indices {
        if {$i < $n_per_frame || $i >= [llength $rises]} {
            error "re-injection index $i needs $n_per_frame earlier rises within the data"
        }
        set sum 0.0
        for {set k 2} {$k <= $n_per_frame} {incr k} {
            set sum [expr {$sum + [lindex $rises [expr {$i - $k + 1}]] - [lindex $rises [expr {$i - $k}]]}]
        }
        set mean [expr {$sum / ($n_per_frame - 1)}]
        lappend steps [expr {[lindex $rises $i] - [lindex $rises [expr {$i - 1}]] - $mean}]
    }
    return $steps
}

proc meas::settle_cycles {steps limit} {
    set steps [numbers $steps "steps"]
    set limit [number $limit "limit"]
    if {abs([lindex $steps end]) > $limit} {
        error "last step [lindex $steps end] is outside the limit $limit"
    }
    set count 0
    for {set i 0} {$i < [llength $steps]} {incr i} {
        if {abs([lindex $steps $i]) > $limit} {
            set count [expr {$i + 1}]
        }
    }
    return $count
}

proc meas::sign_changes {steps} {
    set steps [numbers $steps "steps"]
    set count 0
    set previous 0
    foreach step $steps {
        if {$step == 0} {
            continue
        }
        if {$previous != 0 && ($step > 0) != ($previous > 0)} {
            incr count
        }
        set previous $step
    }
    return $count
}

# loop gain a of e(n + 1) = (1 - a) e(n), the median over the steps larger than threshold
proc meas::loop_gain {steps threshold} {
    set steps [numbers $steps "steps"]
    set threshold [number $threshold "threshold"]
    set ratios {}
    for {set i 1} {$i < [llength $steps]} {incr i} {
        set previous [lindex $steps [expr {$i - 1}]]
        if {abs($previous) > $threshold} {
            lappend ratios [expr {[lindex $steps $i] / $previous}]
        }
    }
    if {[llength $ratios] == 0} {
        error "no step above $threshold to take the loop gain from"
    }
    set ratios [lsort -real $ratios]
    set count [llength $ratios]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        set median [lindex $ratios $middle]
    } else {
        set median [expr {([lindex $ratios $middle] + [lindex $ratios [expr {$middle - 1}]]) / 2.0}]
    }
    return [expr {1.0 - $median}]
}

# frame checks

proc meas::frames {starts codes valid expected} {
    set starts [numbers $starts "frame starts"]
    integers $codes "codes"
    integers $expected "expected codes"
    integers $valid "valid flags"
    set count [llength $starts]
    foreach {list name} [list $codes codes $valid "valid flags" $expected "expected codes"] {
        if {[llength $list] != $count} {
            error "$name: [llength $list] entries for $count frames"
        }
    }
    foreach flag $valid {
        if {$flag ni {0 1}} {
            error "valid flag must be 0 or 1, got '$flag'"
        }
    }
    return $starts
}

proc meas::first_good {starts codes valid expected} {
    set starts [frames $starts $codes $valid $expected]
    set first -1
    for {set i [expr {[llength $starts] - 1}]} {$i >= 0} {incr i -1} {
        if {[lindex $valid $i] != 1 || [lindex $codes $i] != [lindex $expected $i]} {
            break
        }
        set first $i
    }
    if {$first < 0} {
        error "the last frame is not a good valid code"
    }
    return [lindex $starts $first]
}

proc meas::count_false_valid {starts codes valid expected} {
    frames $starts $codes $valid $expected
    set count 0
    foreach code $codes flag $valid want $expected {
        if {$flag == 1 && $code != $want} {
            incr count
        }
    }
    return $count
}

proc meas::worst_abs {values} {
    set values [numbers $values "values"]
    set worst 0.0
    foreach value $values {
        if {abs($value) > $worst} {
            set worst [expr {abs($value)}]
        }
    }
    return $worst
}

# open-loop lock search

# mean period of the rises first .. first + count, all inside one free-running frame
proc meas::free_period {rise_times first count} {
    set rises [numbers $rise_times "rise times"]
    if {![string is entier -strict $first] || ![string is entier -strict $count] || $first < 0 || $count < 1} {
        error "first and count must be integers, first >= 0 and count >= 1"
    }
    if {[llength $rises] <= $first + $count} {
        error "[llength $rises] rises, need [expr {$first + $count + 1}]"
    }
    for {set i [expr {$first + 1}]} {$i <= $first + $count} {incr i} {
        if {[lindex $rises $i] <= [lindex $rises [expr {$i - 1}]]} {
            error "rise times must increase (index $i)"
        }
    }
    return [expr {([lindex $rises [expr {$first + $count}]] - [lindex $rises $first]) / $count}]
}

# control voltage at which the period reaches target, linear in frequency between two runs
proc meas::lock_voltage {v_low period_low v_high period_high target} {
    foreach {name value} [list "low voltage" $v_low "low period" $period_low "high voltage" $v_high \
            "high period" $period_high "target period" $target] {
        number $value $name
    }
    if {$period_low <= 0 || $period_high <= 0 || $target <= 0} {
        error "periods must be positive"
    }
    set f_low [expr {1.0 / $period_low}]
    set f_high [expr {1.0 / $period_high}]
    if {$f_high == $f_low || ($f_high > $f_low) != ($v_high > $v_low)} {
        error "frequency does not rise with the control voltage ($f_low Hz at $v_low V, $f_high Hz at $v_high V)"
    }
    return [expr {$v_low + (1.0 / $target - $f_low) / ($f_high - $f_low) * ($v_high - $v_low)}]
}

# limit of a geometric sequence from three successive values (Aitken); a sequence that does
# not shrink, or turns, gives the last value
proc meas::geometric_limit {v1 v2 v3} {
    set v1 [number $v1 "first value"]
    set v2 [number $v2 "second value"]
    set v3 [number $v3 "third value"]
    set d1 [expr {$v2 - $v1}]
    set d2 [expr {$v3 - $v2}]
    if {$d1 == 0 || $d2 / $d1 <= 0 || $d2 / $d1 >= 1} {
        return $v3
    }
    return [expr {$v3 + $d2 * $d2 / ($d1 - $d2)}]
}

# time-weighted mean of v between t0 and t1 (trapezoids, ends interpolated)
proc meas::average {t v t0 t1} {
    lassign [pair $t $v] t v
    set t0 [number $t0 "start time"]
    set t1 [number $t1 "end time"]
    if {$t1 <= $t0 || $t0 < [lindex $t 0] || $t1 > [lindex $t end]} {
        error "window $t0 to $t1 is empty or outside the data"
    }
    set area 0.0
    set previous_t $t0
    set previous_v [value_at $t $v $t0]
    foreach x $t y $v {
        if {$x <= $t0} {
            continue
        }
        if {$x >= $t1} {
            break
        }
        set area [expr {$area + ($x - $previous_t) * ($y + $previous_v) / 2.0}]
        set previous_t $x
        set previous_v $y
    }
    set last [value_at $t $v $t1]
    set area [expr {$area + ($t1 - $previous_t) * ($last + $previous_v) / 2.0}]
    return [expr {$area / ($t1 - $t0)}]
}

# first time in times that is greater than after, or "" when there is none
proc meas::next_after {times after} {
    foreach x $times {
        if {$x > $after} {
            return $x
        }
    }
    return ""
}

# last time in times that is not greater than before, or ""
proc meas::last_before {times before} {
    set found ""
    foreach x $times {
        if {$x > $before} {
            break
        }
        set found $x
    }
    return $found
}

# time in times nearest to t; fails on an empty list
proc meas::nearest {times t} {
    set best ""
    foreach x [numbers $times "edge times"] {
        if {$best eq "" || abs($x - $t) < abs($best - $t)} {
            set best $x
        }
    }
    return $best
}

# first time in times after t; fails when there is none
proc meas::first_after {times t} {
    set x [next_after $times $t]
    if {$x eq ""} {
        error "no edge after $t"
    }
    return $x
}

# the signed value of the larger magnitude, the first on a tie
proc meas::worst_signed {a b} {
    set a [number $a "first value"]
    set b [number $b "second value"]
    return [expr {abs($a) >= abs($b) ? $a : $b}]
}

# 20 to 80 % time of the edge of v whose half crossing is at at; vdd sets the levels
proc meas::transition {t v vdd edge at} {
    if {$edge eq "fall"} {
        set start [last_before [crossings $t $v [expr {0.8 * $vdd}] fall] $at]
        set end [next_after [crossings $t $v [expr {0.2 * $vdd}] fall] $at]
    } elseif {$edge eq "rise"} {
        set start [last_before [crossings $t $v [expr {0.2 * $vdd}] rise] $at]
        set end [next_after [crossings $t $v [expr {0.8 * $vdd}] rise] $at]
    } else {
        error "edge must be rise or fall, not '$edge'"
    }
    if {$start eq "" || $end eq ""} {
        error "no whole $edge edge at $at"
    }
    return [expr {$end - $start}]
}

# Error of the edges that cell 1 injects against its own delay in the frame before, as
# {rise fall}. waves is a dict of the waveforms p0, p3, p4, p7 and refp on the time points t.
# The rising output p0 follows the falling n input p3 (at injection, the reference's fall
# at time injection), the falling output p4 the rising p input p7 (at injection, refp's rise
# nearest to injection). The frame's own delays are averaged over the p3 falls from two
# stages after frame_start to two stages before injection; fewer than four fail.
proc meas::injection_error {t waves vdd injection frame_start stage} {
    foreach name {p0 p3 p4 p7 refp} {
        if {![dict exists $waves $name]} {
            error "no waveform $name"
        }
    }
    set half [expr {$vdd / 2.0}]
    set p0_rises [crossings $t [dict get $waves p0] $half rise]
    set p4_falls [crossings $t [dict get $waves p4] $half fall]
    set p7_rises [crossings $t [dict get $waves p7] $half rise]
    set refp_rise [nearest [crossings $t [dict get $waves refp] $half rise] $injection]
    set injected_rise [expr {[first_after $p0_rises $injection] - $injection}]
    set injected_fall [expr {[first_after $p4_falls $refp_rise] - $refp_rise}]

    set rise_sum 0.0
    set fall_sum 0.0
    set count 0
    foreach fall [crossings $t [dict get $waves p3] $half fall] {
        if {$fall < $frame_start + 2 * $stage || $fall > $injection - 2 * $stage} {
            continue
        }
        set rise [nearest $p7_rises $fall]
        set rise_sum [expr {$rise_sum + [first_after $p0_rises $fall] - $fall}]
        set fall_sum [expr {$fall_sum + [first_after $p4_falls $rise] - $rise}]
        incr count
    }
    if {$count < 4} {
        error "only $count ring edges at cell 1 in the frame before $injection"
    }
    return [list [expr {$injected_rise - $rise_sum / $count}] [expr {$injected_fall - $fall_sum / $count}]]
}

# largest move of any edge between two sets of waveforms on the time points t, edge by edge
# (first's edges against the nearest of second's), for edges of first between from and to
proc meas::largest_shift {t first second vdd from to} {
    if {[llength $first] != [llength $second] || [llength $first] == 0} {
        error "the two sets hold [llength $first] and [llength $second] waveforms"
    }
    set half [expr {$vdd / 2.0}]
    set largest 0.0
    foreach a $first b $second {
        foreach edge {rise fall} {
            set other [crossings $t $b $half $edge]
            foreach x [crossings $t $a $half $edge] {
                if {$x < $from || $x > $to} {
                    continue
                }
                set largest [expr {max($largest, abs([nearest $other $x] - $x))}]
            }
        }
    }
    return $largest
}

# Margins of the select edges at each re-injection. The select must rise while both mux
# inputs are low (ring input falling edge to the first of the two rising edges) and fall
# while both are high (the later rising edge to the ring input's next falling edge).
# Returns a list of {rise_early rise_late fall_early fall_late} for each reference rise.
proc meas::select_margins {sel_rises sel_falls ring_rises ring_falls ref_rises} {
    foreach {list name} [list $sel_rises "select rises" $sel_falls "select falls" \
            $ring_rises "ring rises" $ring_falls "ring falls" $ref_rises "reference rises"] {
        numbers $list $name
    }
    set result {}
    foreach ref $ref_rises {
        set best ""
        foreach s $sel_rises {
            if {$best eq "" || abs($s - $ref) < abs($best - $ref)} {
                set best $s
            }
        }
        set sel_rise $best
        set sel_fall [next_after $sel_falls $sel_rise]
        set ring_fall [last_before $ring_falls $sel_rise]
        if {$sel_fall eq "" || $ring_fall eq ""} {
            error "no select window around the reference edge at $ref"
        }
        set ring_rise [next_after $ring_rises $ring_fall]
        if {$ring_rise eq ""} {
            error "the ring input does not rise after $ring_fall"
        }
        set both_high [expr {max($ring_rise, $ref)}]
        set ring_next_fall [next_after $ring_falls $both_high]
        if {$ring_next_fall eq ""} {
            error "the ring input does not fall after $both_high"
        }
        lappend result [list [expr {$sel_rise - $ring_fall}] [expr {min($ring_rise, $ref) - $sel_rise}] \
            [expr {$sel_fall - $both_high}] [expr {$ring_next_fall - $sel_fall}]]
    }
    return $result
}

# mean delay from each rise of a to the next rise of b, leaving out the b rises listed in skip
proc meas::mean_spacing {a_rises b_rises {skip {}}} {
    set a_rises [numbers $a_rises "first rises"]
    set b_rises [numbers $b_rises "second rises"]
    set skip [lmap x $skip {number $x "left-out rise"}]
    set sum 0.0
    set count 0
    foreach a $a_rises {
        set b [next_after $b_rises $a]
        if {$b eq "" || [lsearch -exact -real $skip $b] >= 0} {
            continue
        }
        set sum [expr {$sum + $b - $a}]
        incr count
    }
    if {$count == 0} {
        error "no pair of rises"
    }
    return [expr {$sum / $count}]
}

# position of time t among sorted crossing times, in crossings: the index of the last
# crossing at or before t plus the fraction of the way to the next one
proc meas::crossing_position {crossings t} {
    set crossings [numbers $crossings "crossing times"]
    set t [number $t "time"]
    if {[llength $crossings] < 2 || $t < [lindex $crossings 0] || $t >= [lindex $crossings end]} {
        error "time $t is outside the crossings"
    }
    for {set i 1} {$i < [llength $crossings]} {incr i} {
        set next [lindex $crossings $i]
        set last [lindex $crossings [expr {$i - 1}]]
        if {$next <= $last} {
            error "crossing times must increase (index $i)"
        }
        if {$t < $next} {
            return [expr {$i - 1 + ($t - $last) / ($next - $last)}]
        }
    }
}

# model parameters from a settled closed-loop record

# differential crossings of the tap pairs as {time phase}, sorted: tap k rising over tap k + 4 is
# phase k rising, and tap k falling under it is phase k + 4 rising
proc meas::phase_crossings {t taps} {
    if {[llength $taps] != 8} {
        error "expected 8 taps, got [llength $taps]"
    }
    set result {}
    for {set k 0} {$k < 4} {incr k} {
        set high [lindex $taps $k]
        set low [lindex $taps [expr {$k + 4}]]
        if {[llength $high] != [llength $low]} {
            error "taps $k and [expr {$k + 4}] differ in length"
        }
        set difference [lmap a $high b $low {expr {$a - $b}}]
        foreach x [crossings $t $difference 0 rise] {
            lappend result [list $x $k]
        }
        foreach x [crossings $t $difference 0 fall] {
            lappend result [list $x [expr {$k + 4}]]
        }
    }
    return [lsort -real -index 0 $result]
}

# a start for frame_crossings just ahead of the phase 7 crossing nearest each reference edge,
# within window of it. the ring's own phase 7 edge meets the reference at the mux, so it may come
# on either side of the edge.
proc meas::frame_starts {crossings edges window} {
    set sevens [lmap item $crossings {
        if {[lindex $item 1] != 7} continue
        lindex $item 0
    }]
    set starts {}
    foreach edge [numbers $edges "reference edges"] {
        set best [expr {[llength $sevens] ? [nearest $sevens $edge] : ""}]
        if {$best eq "" || abs($best - $edge) > $window} {
            error "no phase 7 crossing within $window of the reference edge at $edge"
        }
        lappend starts [expr {$best - $window * 1e-6}]
    }
    return $starts
}

# crossings 0 to 64 of the frame that each start opens (from frame_starts): crossing
# 0 is the first crossing after the start, where phase 7 rises, crossing m is phase (m + 7) mod 8,
# and crossing 64 is the next frame's crossing 0
proc meas::frame_crossings {crossings starts} {
    set starts [numbers $starts "frame starts"]
    set count [llength $crossings]
    set frames {}
    foreach start $starts {
        set first [expr {[lsearch -real -bisect -index 0 $crossings $start] + 1}]
        if {$first + 64 >= $count} {
            error "frame at $start: fewer than 65 crossings after it"
        }
        set times {}
        for {set m 0} {$m <= 64} {incr m} {
            lassign [lindex $crossings [expr {$first + $m}]] time phase
            set expected [expr {($m + 7) % 8}]
            if {$phase != $expected} {
                error "frame at $start: crossing $m is phase $phase, expected $expected"
            }
            lappend times $time
        }
        lappend frames $times
    }
    return $frames
}

# d_j, the mean time from crossing m to crossing m + 1 over the m with m mod 8 = j, leaving out
# crossing 63 to 64, which holds the re-injection
proc meas::stage_delays {frames} {
    if {[llength $frames] == 0} {
        error "no frames"
    }
    set sums {0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0}
    set counts {0 0 0 0 0 0 0 0}
    foreach times $frames {
        if {[llength $times] != 65} {
            error "a frame holds [llength $times] crossings, expected 65"
        }
        set times [numbers $times "crossings"]
        for {set m 0} {$m < 63} {incr m} {
            set j [expr {$m % 8}]
            lset sums $j [expr {[lindex $sums $j] + [lindex $times [expr {$m + 1}]] - [lindex $times $m]}]
            lset counts $j [expr {[lindex $counts $j] + 1}]
        }
    }
    return [lmap sum $sums count $counts {expr {$sum / $count}}]
}

# mean re-injection step: where the ring's own crossing 64 would fall (crossing 63 and a mean
# last stage) less the injected crossing 64; positive when the ring is late
proc meas::model_step {frames delays} {
    if {[llength $frames] == 0 || [llength $delays] != 8} {
        error "need frames and 8 stage delays"
    }
    set last [number [lindex $delays 7] "stage delay"]
    set sum 0.0
    foreach times $frames {
        if {[llength $times] != 65} {
            error "a frame holds [llength $times] crossings, expected 65"
        }
        set sum [expr {$sum + [lindex $times 63] + $last - [lindex $times 64]}]
    }
    return [expr {$sum / [llength $frames]}]
}

# mean time from each event of from to the first event of to after it, which must come within
# limit
proc meas::mean_lag {from to limit} {
    set from [numbers $from "from events"]
    set to [lsort -real [numbers $to "to events"]]
    set sum 0.0
    foreach x $from {
        set y [next_after $to $x]
        if {$y eq "" || $y - $x > $limit} {
            error "no event within $limit after $x"
        }
        set sum [expr {$sum + $y - $x}]
    }
    return [expr {$sum / [llength $from]}]
}
