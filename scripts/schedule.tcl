package require Tcl 8.6
package provide schedule 1.0

# Reference and stop timing shared by the stimulus generator and the post scripts.
# Every edge is a 0.625 ns linear ramp, which is 0.5 ns from 10 to 90 %.
namespace eval schedule {
    variable period 20e-9
    variable lsb 312.5e-12
    variable ref_delay 5e-9
    variable ramp 0.625e-9
    variable stop_width 2e-9
    variable settle_frames 6
}

proc schedule::ref_middle {frame} {
    variable period
    variable ref_delay
    variable ramp
    return [expr {$ref_delay + $ramp / 2.0 + $frame * $period}]
}

proc schedule::stop_middle {frame code} {
    variable lsb
    return [expr {[ref_middle $frame] + ($code + 0.5) * $lsb}]
}

# one stop a frame after the settling frames, code k = 27 n mod 64
proc schedule::convert_stops {} {
    variable settle_frames
    set stops {}
    for {set n 0} {$n < 64} {incr n} {
        lappend stops [list [expr {$settle_frames + $n}] [expr {(27 * $n) % 64}]]
    }
    return $stops
}

# pwl points of a stop source from a list of {frame code}
proc schedule::stop_pwl {stops} {
    variable ramp
    variable stop_width
    set points {0 0}
    foreach stop $stops {
        lassign $stop frame code
        set start [expr {[stop_middle $frame $code] - $ramp / 2.0}]
        lappend points [format %.6e $start] 0 [format %.6e [expr {$start + $ramp}]] {{vdd}} \
            [format %.6e [expr {$start + $stop_width}]] {{vdd}} \
            [format %.6e [expr {$start + $stop_width + $ramp}]] 0
    }
    return $points
}

# one stop in every frame from first, count frames, codes in the same order
proc schedule::frame_stops {first count} {
    set stops {}
    for {set n 0} {$n < $count} {incr n} {
        lappend stops [list [expr {$first + $n}] [expr {(27 * $n + 11) % 64}]]
    }
    return $stops
}

# start-up: enable rises with the reference high, then falls and rises again with the
# reference low and reset held high; a stop in every frame while enabled
namespace eval schedule {
    variable startup_frames 54
    variable first_enable_frame 2
    variable second_enable_frame 61
}

proc schedule::startup_enables {} {
    variable startup_frames
    variable first_enable_frame
    variable second_enable_frame
    variable period
    set first_on [expr {[ref_middle $first_enable_frame] + 3e-9}]
    set off [expr {[ref_middle [expr {$first_enable_frame + $startup_frames + 1}]] + 5e-9}]
    set second_on [expr {[ref_middle $second_enable_frame] + 13e-9}]
    return [list $first_on $off $second_on]
}

proc schedule::startup_stops {} {
    variable startup_frames
    variable first_enable_frame
    variable second_enable_frame
    return [concat [frame_stops [expr {$first_enable_frame + 1}] $startup_frames] \
        [frame_stops [expr {$second_enable_frame + 1}] $startup_frames]]
}

proc schedule::startup_end {} {
    variable startup_frames
    variable second_enable_frame
    return [ref_middle [expr {$second_enable_frame + $startup_frames + 2}]]
}
