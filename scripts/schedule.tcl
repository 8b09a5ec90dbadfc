package require Tcl 8.6
package provide schedule 1.0

# Reference, stop and enable timing shared by the stimulus generator and the post scripts.
# Every edge is a 0.625 ns linear ramp, which is 0.5 ns from 10 to 90 %.
namespace eval schedule {
    variable period 20e-9
    variable lsb 312.5e-12
    variable ref_delay 5e-9
    variable ramp 0.625e-9
    variable stop_width 2e-9
    variable stride 33
    variable read_delay 10e-9
    variable settle_frames 4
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

# stop n at code 33 n mod 64, so consecutive stops are 33 steps (10.3 ns) apart and the 64
# centres take 33 frames after the settling frames
proc schedule::convert_stops {} {
    variable settle_frames
    variable stride
    set stops {}
    for {set n 0} {$n < 64} {incr n} {
        set crossing [expr {$stride * $n}]
        lappend stops [list [expr {$settle_frames + $crossing / 64}] [expr {$crossing % 64}]]
    }
    return $stops
}

# the code of a stop is read once, just before the next stop can move it
proc schedule::read_time {frame code} {
    variable read_delay
    return [expr {[stop_middle $frame $code] + $read_delay}]
}

proc schedule::convert_end {} {
    variable read_delay
    set last [lindex [convert_stops] end]
    return [expr {[stop_middle {*}$last] + $read_delay + 2e-9}]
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

# one stop in every frame from first for count frames, codes 33 n + 11 mod 64, so no two
# stops come closer than 10.3 ns
proc schedule::frame_stops {first count} {
    variable stride
    set stops {}
    for {set n 0} {$n < $count} {incr n} {
        lappend stops [list [expr {$first + $n}] [expr {($stride * $n + 11) % 64}]]
    }
    return $stops
}

# settle: 30 frames from each start, a stop in every frame
namespace eval schedule {
    variable settle_count 30
}

proc schedule::settle_stops {} {
    variable settle_count
    return [frame_stops 1 [expr {$settle_count + 1}]]
}

proc schedule::settle_end {} {
    variable settle_count
    return [ref_middle [expr {$settle_count + 2}]]
}

# start-up: enable (with reset tied to it) rises with the reference high, a stop in every frame
# of a window that ends 1.26 us after the enable; a first code later than that is reported as
# beyond the window and fails, although the limit is 2 us, to keep the bench inside its CPU
# budget at eight corners and seeds
namespace eval schedule {
    variable enable_frame 2
    variable startup_frames 62
}

proc schedule::startup_enable {} {
    variable enable_frame
    return [expr {[ref_middle $enable_frame] + 3e-9}]
}

proc schedule::startup_stops {} {
    variable enable_frame
    variable startup_frames
    return [frame_stops [expr {$enable_frame + 1}] $startup_frames]
}

proc schedule::startup_end {} {
    return [expr {[read_time {*}[lindex [startup_stops] end]] + 1e-9}]
}

# restart, in two benches that run side by side: ref_low, enable rising once with the reference
# low; ref_high, enable on for a few frames with the reference low, off, and on again with the
# reference high; reset held high in both, a stop in every frame while enabled
namespace eval schedule {
    variable restart_frames 58
    variable restart_short_frames 10
    variable restart_off_frames 3
}

proc schedule::restart_case {case} {
    if {$case ni {ref_low ref_high}} {
        error "unknown restart case '$case', expected ref_low or ref_high"
    }
}

# frame of the second enable of ref_high
proc schedule::restart_second {} {
    variable restart_short_frames
    variable restart_off_frames
    return [expr {1 + $restart_short_frames + $restart_off_frames}]
}

# enable intervals {on off}, the last one open
proc schedule::restart_enables {case} {
    variable restart_off_frames
    restart_case $case
    set first_on [expr {[ref_middle 1] + 13e-9}]
    if {$case eq "ref_low"} {
        return [list [list $first_on {}]]
    }
    set second [restart_second]
    set first_off [expr {[ref_middle [expr {$second - $restart_off_frames}]] + 13e-9}]
    set second_on [expr {[ref_middle $second] + 3e-9}]
    return [list [list $first_on $first_off] [list $second_on {}]]
}

proc schedule::restart_stops {case} {
    variable restart_frames
    variable restart_short_frames
    restart_case $case
    if {$case eq "ref_low"} {
        return [frame_stops 2 [expr {$restart_frames - 1}]]
    }
    return [concat [frame_stops 2 [expr {$restart_short_frames - 1}]] \
        [frame_stops [expr {[restart_second] + 1}] $restart_frames]]
}

proc schedule::restart_end {case} {
    return [expr {[read_time {*}[lindex [restart_stops $case] end]] + 1e-9}]
}
