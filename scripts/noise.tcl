package require Tcl 8.6
package provide noise 1.0
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval noise {
    namespace export corner_frequency band_power slews stage_jitter accumulate accumulate_shared \
        read_totals devices share flip_time settle_delay spread
}

# spectra

proc noise::spectrum {f values what} {
    set previous ""
    foreach x [meas::numbers $f "frequency list"] {
        if {$x <= 0} {
            error "frequency must be positive, got $x"
        }
        if {$previous ne "" && $x <= $previous} {
            error "frequencies must increase (at $x)"
        }
        set previous $x
    }
    lassign [meas::pair $f $values] f values
    foreach y $values {
        if {$y < 0} {
            error "$what must not be negative, got $y"
        }
    }
    return [list $f $values]
}

# first frequency at which the gain has fallen to 1/sqrt(2) of its value at the lowest
# frequency, interpolated in log f and log gain
proc noise::corner_frequency {f gain} {
    lassign [spectrum $f $gain "gain"] f gain
    set reference [lindex $gain 0]
    if {$reference <= 0} {
        error "no gain at the lowest frequency"
    }
    set corner [expr {$reference / sqrt(2.0)}]
    for {set i 1} {$i < [llength $f]} {incr i} {
        set g1 [lindex $gain $i]
        if {$g1 < $corner} {
            set g0 [lindex $gain [expr {$i - 1}]]
            set f0 [lindex $f [expr {$i - 1}]]
            set f1 [lindex $f $i]
            if {$g1 <= 0} {
                return $f1
            }
            set fraction [expr {log($g0 / $corner) / log($g0 / $g1)}]
            return [expr {$f0 * pow($f1 / $f0, $fraction)}]
        }
    }
    error "the gain does not fall by 3 dB within the data"
}

# Power of a noise density (per root hertz) between f_low and f_high. Each interval is taken as
# a power law, which is exact for flat, 1/f and single-pole spectra; an interval with a zero
# end is taken as a straight line.
proc noise::band_power {f density f_low f_high} {
    lassign [spectrum $f $density "density"] f density
    set f_low [meas::number $f_low "band start"]
    set f_high [meas::number $f_high "band end"]
    if {$f_high <= $f_low} {
        error "band $f_low Hz to $f_high Hz is empty"
    }
    if {$f_low < [lindex $f 0] || $f_high > [lindex $f end]} {
        error "band $f_low Hz to $f_high Hz lies outside the data ([lindex $f 0] Hz to [lindex $f end] Hz)"
    }

    set total 0.0
    for {set i 1} {$i < [llength $f]} {incr i} {
        set f0 [lindex $f [expr {$i - 1}]]
        set f1 [lindex $f $i]
        if {$f1 <= $f_low || $f0 >= $f_high} {
            continue
        }
        set s0 [expr {[lindex $density [expr {$i - 1}]] ** 2}]
        set s1 [expr {[lindex $density $i] ** 2}]
        set a [expr {max($f0, $f_low)}]
        set b [expr {min($f1, $f_high)}]
        if {$s0 == 0 || $s1 == 0} {
            set sa [expr {$s0 + ($s1 - $s0) * ($a - $f0) / ($f1 - $f0)}]
            set sb [expr {$s0 + ($s1 - $s0) * ($b - $f0) / ($f1 - $f0)}]
            set total [expr {$total + ($sa + $sb) / 2.0 * ($b - $a)}]
            continue
        }
        set k [expr {log($s1 / $s0) / log($f1 / $f0)}]
        set sa [expr {$s0 * pow($a / $f0, $k)}]
        if {abs($k + 1.0) < 1e-9} {
            set total [expr {$total + $sa * $a * log($b / $a)}]
        } else {
            set total [expr {$total + $sa * $a / ($k + 1.0) * (pow($b / $a, $k + 1.0) - 1.0)}]
        }
    }
    return $total
}

# waveforms

# Slew at the crossings of mid-rail in one direction, as the 40 to 60 % chord of each whole
# edge after the time from; magnitudes, so a falling edge reads positive.
proc noise::slews {t v vdd edge from} {
    lassign [meas::pair $t $v] t v
    set vdd [meas::number $vdd "supply"]
    set from [meas::number $from "start time"]
    if {$vdd <= 0} {
        error "supply must be positive, got $vdd"
    }
    if {$edge eq "rise"} {
        set first 0.4
        set second 0.6
    } elseif {$edge eq "fall"} {
        set first 0.6
        set second 0.4
    } else {
        error "edge must be rise or fall, not '$edge'"
    }
    set starts [meas::crossings $t $v [expr {$first * $vdd}] $edge]
    set ends [meas::crossings $t $v [expr {$second * $vdd}] $edge]
    set result {}
    foreach middle [meas::crossings $t $v [expr {0.5 * $vdd}] $edge] {
        if {$middle < $from} {
            continue
        }
        set start [meas::last_before $starts $middle]
        set end [meas::next_after $ends $middle]
        if {$start eq "" || $end eq ""} {
            continue
        }
        if {$end <= $start} {
            error "$edge edge at $middle has no width"
        }
        lappend result [expr {0.2 * $vdd / ($end - $start)}]
    }
    if {[llength $result] == 0} {
        error "no whole $edge edge after $from"
    }
    return $result
}

# timing error of one transition, from the output noise and the slower of the two edges'
# mean slews
proc noise::stage_jitter {sigma_v rise_slews fall_slews} {
    set sigma_v [meas::number $sigma_v "output noise"]
    if {$sigma_v < 0} {
        error "output noise must not be negative, got $sigma_v"
    }
    set slowest ""
    foreach slews [list $rise_slews $fall_slews] {
        set slews [meas::numbers $slews "slews"]
        set mean [expr {[tcl::mathop::+ {*}$slews] / [llength $slews]}]
        if {$mean <= 0} {
            error "slew must be positive, got $mean"
        }
        if {$slowest eq "" || $mean < $slowest} {
            set slowest $mean
        }
    }
    return [expr {$sigma_v / $slowest}]
}

# rms error after 1, 2 .. count transitions of independent noise of rms sigma each
proc noise::accumulate {sigma count} {
    set sigma [meas::number $sigma "rms per transition"]
    if {$sigma < 0} {
        error "rms per transition must not be negative, got $sigma"
    }
    if {![string is entier -strict $count] || $count < 1} {
        error "transition count must be a positive integer, got '$count'"
    }
    set result {}
    for {set n 1} {$n <= $count} {incr n} {
        lappend result [expr {$sigma * sqrt($n)}]
    }
    return $result
}

# As accumulate, with the given share of the noise power common to every transition, so that
# it adds up in step: an upper bound for noise from blocks that every stage shares.
proc noise::accumulate_shared {sigma share count} {
    set share [meas::number $share "shared fraction"]
    if {$share < 0 || $share > 1} {
        error "shared fraction must lie between 0 and 1, got $share"
    }
    set result {}
    set n 0
    foreach independent [accumulate $sigma $count] {
        incr n
        set common [expr {$sigma * $n}]
        lappend result [expr {sqrt($share * $common ** 2 + (1.0 - $share) * $independent ** 2)}]
    }
    return $result
}

# device contributions

# every 'name = value' line of a file written by ngspice's print all
proc noise::read_totals {path} {
    if {![file readable $path]} {
        error "cannot read noise totals '$path'"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set totals [dict create]
    set row 0
    foreach line $lines {
        incr row
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            error "noise totals '$path' line $row: cannot read '$line'"
        }
        if {[catch {meas::number $value $name} number]} {
            error "noise totals '$path' line $row: garbled value '$value'"
        }
        dict set totals $name $number
    }
    if {![dict exists $totals onoise_total]} {
        error "noise totals '$path' hold no onoise_total"
    }
    return $totals
}

# The output noise of each device, by name, from the totals. ngspice names a device's total
# onoise_total, then its type and path, and each of its sources that name and a suffix after
# a dot or an underscore, so a name whose shorter form is also a device is a source.
proc noise::devices {totals} {
    set names [dict keys $totals]
    set devices [dict create]
    foreach name $names {
        if {$name eq "onoise_total" || ![string match onoise_total* $name]} {
            continue
        }
        set cut [expr {max([string last . $name], [string last _ $name])}]
        set shorter [string range $name 0 [expr {$cut - 1}]]
        if {$shorter ne "onoise_total" && [dict exists $totals $shorter]} {
            continue
        }
        dict set devices $name [dict get $totals $name]
    }
    if {[dict size $devices] == 0} {
        error "the noise totals list no device"
    }

    # the devices must make up the whole, or the names were not read right
    set sum 0.0
    dict for {name value} $devices {
        set sum [expr {$sum + $value ** 2}]
    }
    set whole [expr {[dict get $totals onoise_total] ** 2}]
    if {abs($sum - $whole) > 0.01 * $whole} {
        error "the devices' noise powers add up to $sum, not to the total $whole"
    }
    return $devices
}

# share of the noise power of the devices whose names match pattern (a regular expression)
proc noise::share {devices pattern} {
    set matched 0.0
    set whole 0.0
    dict for {name value} $devices {
        set power [expr {$value ** 2}]
        set whole [expr {$whole + $power}]
        if {[regexp -- $pattern $name]} {
            set matched [expr {$matched + $power}]
        }
    }
    if {$whole <= 0} {
        error "no noise power"
    }
    return [expr {$matched / $whole}]
}

# arbiter sampling

# Crossing time at which an arbiter's decision flips, from the crossings of its trials and the
# decision voltages read after each: the middle between the latest crossing decided high and
# the earliest decided low, which must lie in that order and within tolerance of each other.
# A decision still within 40 % of the supply of mid-rail is left out, because the latch had not
# resolved so near its own flip, and counted. Returns the time and that count.
proc noise::flip_time {crossings decisions vdd tolerance} {
    set crossings [meas::numbers $crossings "crossings"]
    set decisions [meas::numbers $decisions "decisions"]
    set vdd [meas::number $vdd "supply"]
    set tolerance [meas::number $tolerance "tolerance"]
    if {[llength $crossings] != [llength $decisions]} {
        error "[llength $crossings] crossings for [llength $decisions] decisions"
    }
    set latest_high ""
    set earliest_low ""
    set undecided 0
    foreach crossing $crossings decision $decisions {
        if {abs($decision - $vdd / 2.0) < 0.4 * $vdd} {
            incr undecided
        } elseif {$decision > $vdd / 2.0} {
            if {$latest_high eq "" || $crossing > $latest_high} {
                set latest_high $crossing
            }
        } elseif {$earliest_low eq "" || $crossing < $earliest_low} {
            set earliest_low $crossing
        }
    }
    if {$latest_high eq "" || $earliest_low eq ""} {
        error "the decision never flips"
    }
    if {$latest_high >= $earliest_low} {
        error "a crossing at $latest_high is decided high after one at $earliest_low decided low"
    }
    if {$earliest_low - $latest_high > $tolerance} {
        error "the flip lies between $latest_high and $earliest_low, wider than $tolerance"
    }
    return [list [expr {($latest_high + $earliest_low) / 2.0}] $undecided]
}

# time from the pin's edge to the last of the outputs to settle
proc noise::settle_delay {settled pin} {
    set settled [meas::numbers $settled "settling times"]
    set pin [meas::number $pin "pin edge"]
    set latest [tcl::mathfunc::max {*}$settled]
    foreach x $settled {
        if {$x <= $pin} {
            error "an output settles at $x, not after the pin's edge at $pin"
        }
    }
    return [expr {$latest - $pin}]
}

# largest less smallest
proc noise::spread {values} {
    set values [meas::numbers $values "values"]
    return [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
}
