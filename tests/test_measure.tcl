package require Tcl 8.6
package require tcltest
namespace import tcltest::test

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts measure.tcl]
set cases [file join $here cases]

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

# read_table

test read_table-1 {columns keep their names and order} -body {
    set table [meas::read_table [file join $cases table_ok.txt]]
    list [dict keys $table] [near [dict get $table v(a)] {0 0.9 1.8}] \
        [near [dict get $table v(b)] {1.8 1.7 1.6}] [near [dict get $table time] {0 1e-9 2e-9}]
} -result {{time v(a) v(b)} 1 1 1}

test read_table-2 {missing file} -body {
    meas::read_table [file join $cases no_such_table.txt]
} -returnCodes error -match glob -result {cannot read*}

test read_table-3 {garbled field} -body {
    meas::read_table [file join $cases table_garbled.txt]
} -returnCodes error -match glob -result {*garbled*}

test read_table-4 {short row} -body {
    meas::read_table [file join $cases table_short_row.txt]
} -returnCodes error -match glob -result {*expected 3}

test read_table-5 {header without data} -body {
    meas::read_table [file join $cases table_header_only.txt]
} -returnCodes error -match glob -result {*no data rows}

# crossings

set triangle_t {0 1 2 3 4}
set triangle_v {0 1 0 1 0}

test crossings-1 {rising edges} -body {
    near [meas::crossings $triangle_t $triangle_v 0.25 rise] {0.25 2.25}
} -result 1

test crossings-2 {falling edges} -body {
    near [meas::crossings $triangle_t $triangle_v 0.25 fall] {1.75 3.75}
} -result 1

test crossings-3 {both edges in time order} -body {
    near [meas::crossings $triangle_t $triangle_v 0.25 both] {0.25 1.75 2.25 3.75}
} -result 1

test crossings-4 {unknown edge} -body {
    meas::crossings $triangle_t $triangle_v 0.25 up
} -returnCodes error -match glob -result {edge must be*}

test crossings-5 {garbled value} -body {
    meas::crossings $triangle_t {0 1 x 1 0} 0.25 rise
} -returnCodes error -match glob -result {*not a finite number*}

test crossings-6 {lengths differ} -body {
    meas::crossings $triangle_t {0 1 0} 0.25 rise
} -returnCodes error -match glob -result {*differ in length*}

test read_table-5 {nan in a field} -body {
    meas::read_table [file join $cases table_nan.txt]
} -returnCodes error -match glob -result {*garbled field 'nan'*}

test read_table-6 {time out of order} -body {
    meas::read_table [file join $cases table_backwards.txt]
} -returnCodes error -match glob -result {*time goes backwards*}

# value_at

test value_at-1 {interpolates} -body {
    list [near [meas::value_at {0 1 2} {0 10 30} 1.5] 20] [near [meas::value_at {0 1 2} {0 10 30} 0.25] 2.5]
} -result {1 1}

test value_at-2 {outside the data} -body {
    meas::value_at {0 1 2} {0 10 30} 2.5
} -returnCodes error -match glob -result {*outside the data*}

test value_at-3 {garbled time} -body {
    meas::value_at {0 1 2} {0 10 30} 1.x
} -returnCodes error -match glob -result {*not a finite number*}

test value_at-4 {garbled value at the read} -body {
    meas::value_at {0 1 2} {0 1o 30} 1.5
} -returnCodes error -match glob -result {*not a finite number*}

# settle_time

set step_t {0 1 2 3 4 5 6 7 8 9 10}

test settle_time-1 {last excursion below the final value} -body {
    set v {0 2 0.5 1.3 0.8 1.05 0.99 1 1 1 1}
    list [near [meas::settle_time $step_t $v 0 0.1] 4.4] [near [meas::settle_time $step_t $v 2 0.1] 2.4]
} -result {1 1}

test settle_time-2 {last excursion above the final value} -body {
    near [meas::settle_time $step_t {0 2 1.3 1.02 1 1 1 1 1 1 1} 0 0.1] [expr {2 + 0.2 / 0.28}]
} -result 1

test settle_time-3 {already settled at t0} -body {
    meas::settle_time $step_t {0 2 1.3 1.02 1 1 1 1 1 1 1} 5 0.1
} -result 0.0

test settle_time-4 {never settles} -body {
    meas::settle_time $step_t {0 0 0 0 0 0 0 0 0 0 1} 0 0.1
} -returnCodes error -match glob -result {*does not settle*}

test settle_time-5 {t0 outside the data} -body {
    meas::settle_time $step_t {0 2 1.3 1.02 1 1 1 1 1 1 1} -1 0.1
} -returnCodes error -match glob -result {*outside the data*}

# start_settle

test start_settle-1 {a started reference settles in the band around its own final value} -body {
    set v {0 2 0.5 1.3 0.8 1.05 0.99 1 1 1 1}
    lassign [meas::start_settle $step_t $v 0 0.1 1.5] settle started
    list [near $settle 4.4] $started
} -result {1 1}

test start_settle-2 {a dead reference fails with the whole window, whatever its own band says} -body {
    set v {0 2e-6 1e-6 1e-6 1e-6 1e-6 1e-6 1e-6 1e-6 1e-6 1e-6}
    lassign [meas::start_settle $step_t $v 2 0.1 1.0] settle started
    list [near $settle 8] $started
} -result {1 0}

test start_settle-3 {half the designed value is the threshold, on either sign} -body {
    set low {0 0 0 0 0 0 0 0 0 -0.49 -0.49}
    set high {0 0 0 0 0 0 0 0 0 -0.51 -0.51}
    list [lindex [meas::start_settle $step_t $low 0 0.1 1.0] 1] \
        [lindex [meas::start_settle $step_t $high 0 0.1 1.0] 1]
} -result {0 1}

test start_settle-4 {a zero designed value is refused} -body {
    meas::start_settle $step_t {0 1 1 1 1 1 1 1 1 1 1} 0 0.1 0
} -returnCodes error -match glob -result {*must be positive*}

test start_settle-5 {garbled samples are refused} -body {
    meas::start_settle $step_t {0 1 1 x 1 1 1 1 1 1 1} 0 0.1 1
} -returnCodes error -match glob -result {*not a finite number*}

# last_change

test last_change-1 {last crossing either way inside the window} -body {
    list [near [meas::last_change $triangle_t $triangle_v 0.25 0 3] 2.25] \
        [near [meas::last_change $triangle_t $triangle_v 0.25 0 4] 3.75] \
        [near [meas::last_change $triangle_t $triangle_v 0.25 2.5 4] 3.75]
} -result {1 1 1}

test last_change-2 {no crossing inside the window} -body {
    meas::last_change $triangle_t $triangle_v 0.25 0.3 1.7
} -result {}

test last_change-3 {empty window} -body {
    meas::last_change $triangle_t $triangle_v 0.25 3 1
} -returnCodes error -match glob -result {*is empty}

test last_change-4 {garbled samples} -body {
    meas::last_change $triangle_t {0 1 x 1 0} 0.25 0 4
} -returnCodes error -match glob -result {*not a finite number*}

# loop_gain

test loop_gain-1 {geometric decay gives its own gain, from either side} -body {
    set down {}
    set up {}
    set e 300.0
    for {set i 0} {$i < 8} {incr i} {
        lappend down $e
        lappend up [expr {-$e}]
        set e [expr {$e * 0.7}]
    }
    list [near [meas::loop_gain $down 40] 0.3] [near [meas::loop_gain $up 40] 0.3]
} -result {1 1}

test loop_gain-2 {an overshooting loop reads above 1} -body {
    near [meas::loop_gain {300 -150 75 -37.5 18.75} 20] 1.5
} -result 1

test loop_gain-3 {small steps are left out of the median} -body {
    near [meas::loop_gain {300 150 75 5 -5 5 -5} 40] 0.5
} -result 1

test loop_gain-4 {no step above the threshold} -body {
    meas::loop_gain {10 5 2} 40
} -returnCodes error -match glob -result {no step above*}

# phase_margin
test phase_margin-start {a loop whose phase starts near 180 degrees feeds back positively} -body {
    list [catch {meas::phase_margin {1 10 100 1000} {20 10 -5 -20} {180 170 150 120}} message] \
        [string match "*feedback is positive" $message] \
        [catch {meas::phase_margin {1 10 100 1000} {20 10 -5 -20} {-178 -185 -200 -230}}]
} -result {1 1 1}

test phase_margin-1 {interpolates phase at the 0 dB crossing} -body {
    near [meas::phase_margin {1 10 100 1000} {20 10 -10 -30} {-90 -100 -140 -170}] 60
} -result 1

test phase_margin-2 {unwraps a phase that passes -180 degrees} -body {
    near [meas::phase_margin {1 10 100 1000} {20 10 -10 -30} {-90 -150 170 150}] 10
} -result 1

test phase_margin-3 {no crossing} -body {
    meas::phase_margin {1 10 100} {20 10 5} {-90 -100 -140}
} -returnCodes error -match glob -result {*does not fall through 0 dB}

test phase_margin-4 {negative frequency} -body {
    meas::phase_margin {-1 10 100} {20 10 -5} {-90 -100 -140}
} -returnCodes error -match glob -result {*positive*}

# bits_to_code

test bits_to_code-1 {most significant bit first} -body {
    list [meas::bits_to_code {1.8 0 0 1.8 1.8 0} 1.8] [meas::bits_to_code {0 1.8 1.8 0 0 1.8} 1.8] \
        [meas::bits_to_code {1.0 0.7} 1.8]
} -result {38 25 2}

test bits_to_code-2 {undecided bit} -body {
    meas::bits_to_code {1.8 0.95 0} 1.8
} -returnCodes error -match glob -result {undecided*}

test bits_to_code-3 {garbled bit} -body {
    meas::bits_to_code {1.8 high 0} 1.8
} -returnCodes error -match glob -result {*not a finite number*}

# re-injection steps

set periods {2.4 2.5 2.6 2.5 2.4 2.6 2.5 2.6 2.5 2.5 2.5 2.5 2.5 2.5 2.2 2.4 2.5}
set rises {0}
foreach period $periods {
    lappend rises [expr {[lindex $rises end] + $period}]
}

test first_rise_after-1 {first rise strictly after each reference edge} -body {
    meas::first_rise_after $rises {-1 17.5 19.0 38}
} -result {0 8 8 16}

test first_rise_after-2 {no rise after the last reference} -body {
    meas::first_rise_after $rises {19.0 100}
} -returnCodes error -match glob -result {no rise after*}

test reinjection_steps-1 {late and early re-injections} -body {
    near [meas::reinjection_steps $rises {8 16}] [list 0.1 [expr {2.4 - 17.2 / 7}]]
} -result 1

test reinjection_steps-2 {index without a full frame before it} -body {
    meas::reinjection_steps $rises {7}
} -returnCodes error -match glob -result {*needs 8 earlier rises*}

test reinjection_steps-3 {rise times out of order} -body {
    meas::reinjection_steps {0 1 2 3 4 5 6 7 9 8} {8}
} -returnCodes error -match glob -result {*must increase*}

test reinjection_steps-4 {garbled index} -body {
    meas::reinjection_steps $rises {8.5}
} -returnCodes error -match glob -result {*not an integer*}

# settle_cycles and sign_changes

test settle_cycles-1 {leading steps outside the limit} -body {
    list [meas::settle_cycles {0.5 -0.3 0.05 -0.2 0.01 -0.02} 0.1] [meas::settle_cycles {0.05 -0.02} 0.1] \
        [meas::settle_cycles {-0.5 0.05 0.02} 0.1]
} -result {4 0 1}

test settle_cycles-2 {last step outside the limit} -body {
    meas::settle_cycles {0.05 -0.2} 0.1
} -returnCodes error -match glob -result {last step*}

test settle_cycles-3 {garbled step} -body {
    meas::settle_cycles {0.05 - 0.02} 0.1
} -returnCodes error -match glob -result {*not a finite number*}

test sign_changes-1 {zeros are skipped} -body {
    list [meas::sign_changes {1 -1 0 -2 3 0 0 4 -5}] [meas::sign_changes {-1 -2 0 -3}] [meas::sign_changes {0 2 0 -1}]
} -result {3 0 1}

test sign_changes-2 {empty list} -body {
    meas::sign_changes {}
} -returnCodes error -match glob -result {*empty*}

# frame checks

set starts {0 20 40 60 80}

test first_good-1 {first frame after the last wrong one} -body {
    near [list [meas::first_good $starts {5 7 7 8 9} {0 1 1 1 1} {7 7 9 8 9}] \
        [meas::first_good $starts {7 7 9 8 9} {1 1 1 0 1} {7 7 9 8 9}] \
        [meas::first_good $starts {7 7 9 8 9} {1 1 1 1 1} {7 7 9 8 9}]] {60 80 0}
} -result 1

test first_good-2 {last frame wrong} -body {
    meas::first_good $starts {7 7 9 8 9} {1 1 1 1 1} {7 7 9 8 8}
} -returnCodes error -match glob -result {the last frame*}

test first_good-3 {lists of unequal length} -body {
    meas::first_good $starts {7 7 9 8} {1 1 1 1 1} {7 7 9 8 9}
} -returnCodes error -match glob -result {codes: 4 entries*}

test count_false_valid-1 {wrong codes that are flagged valid} -body {
    list [meas::count_false_valid $starts {5 7 7 8 9} {0 1 1 1 1} {7 7 9 8 9}] \
        [meas::count_false_valid $starts {5 7 7 8 9} {1 1 0 1 1} {7 7 9 8 9}]
} -result {1 1}

test count_false_valid-2 {garbled valid flag} -body {
    meas::count_false_valid $starts {5 7 7 8 9} {0 1 x 1 1} {7 7 9 8 9}
} -returnCodes error -match glob -result {*not an integer*}

# worst_abs

test worst_abs-1 {largest magnitude in either order} -body {
    list [meas::worst_abs {0.2 -0.5}] [meas::worst_abs {-0.5 0.2}] [meas::worst_abs {0.5 -0.2}] [meas::worst_abs {-0.2 0.5}]
} -result {0.5 0.5 0.5 0.5}

test worst_abs-2 {garbled value} -body {
    meas::worst_abs {0.2 nan}
} -returnCodes error -match glob -result {*not a finite number*}

test worst_abs-3 {empty list} -body {
    meas::worst_abs {}
} -returnCodes error -match glob -result {*empty*}

# free_period and lock_voltage

test free_period-1 {mean period over the chosen rises} -body {
    near [meas::free_period {0.1 1.0 3.0 5.0 7.0 9.5} 1 3] 2.0
} -result 1

test free_period-2 {too few rises} -body {
    meas::free_period {0 1 2} 1 6
} -returnCodes error -match glob -result {*need 8}

test free_period-3 {rises out of order} -body {
    meas::free_period {0 3 2 1} 0 3
} -returnCodes error -match glob -result {*increase*}

test geometric_limit-1 {a geometric approach from either side} -body {
    list [near [meas::geometric_limit 0.8 0.77 0.749] 0.7 1e-6] \
        [near [meas::geometric_limit 0.6 0.65 0.68] 0.725 1e-6]
} -result {1 1}

test geometric_limit-2 {a turning or growing sequence keeps its last value} -body {
    list [meas::geometric_limit 0.7 0.71 0.705] [meas::geometric_limit 0.7 0.71 0.73] \
        [meas::geometric_limit 0.7 0.7 0.7]
} -result {0.705 0.73 0.7}

test geometric_limit-3 {garbled value} -body {
    meas::geometric_limit 0.7 x 0.71
} -returnCodes error -match glob -result {*not a finite number*}

test lock_voltage-1 {linear in frequency between the two runs} -body {
    # 200 MHz at 0.5 V and 600 MHz at 1.5 V, so 400 MHz at 1.0 V and 500 MHz at 1.25 V
    list [near [meas::lock_voltage 0.5 5e-9 1.5 [expr {1 / 600e6}] 2.5e-9] 1.0] \
        [near [meas::lock_voltage 0.5 5e-9 1.5 [expr {1 / 600e6}] 2e-9] 1.25]
} -result {1 1}

test lock_voltage-4 {a target outside the two points extrapolates on the same line} -body {
    near [meas::lock_voltage 0.5 5e-9 1.0 [expr {1 / 400e6}] [expr {1 / 500e6}]] 1.25
} -result 1

test lock_voltage-2 {periods given the wrong way round} -body {
    meas::lock_voltage 0.5 [expr {1 / 600e6}] 1.5 5e-9 2.5e-9
} -returnCodes error -match glob -result {*does not rise*}

test lock_voltage-3 {garbled voltage} -body {
    meas::lock_voltage x 5e-9 1.5 2e-9 2.5e-9
} -returnCodes error -match glob -result {*not a finite number*}

# average

test average-1 {time-weighted mean of a step} -body {
    # 1 for the first 2 s and 3 for the next 6 s of the window
    list [near [meas::average {0 2 2 10} {1 1 3 3} 0 8] 2.5] \
        [near [meas::average {0 2 2 10} {3 3 1 1} 0 8] 1.5]
} -result {1 1}

test average-2 {window outside the data} -body {
    meas::average {0 1 2} {1 1 1} 0 5
} -returnCodes error -match glob -result {*outside*}

test average-3 {garbled value} -body {
    meas::average {0 1 2} {1 y 1} 0 2
} -returnCodes error -match glob -result {*not a finite number*}

# select_margins

test select_margins-1 {margins to both ends of both windows} -body {
    # ring input falls at 60, rises at 64, falls at 68; reference rises at 64.5
    # select rises at 62.5 and falls at 66
    near [lindex [meas::select_margins {62.5} {66} {64} {60 68} {64.5}] 0] {2.5 1.5 1.5 2.0}
} -result 1

test select_margins-2 {the late reference sets the end of the rise window, not the ring} -body {
    near [lindex [meas::select_margins {62.5} {66} {64.5} {60 68} {64}] 0] {2.5 1.5 1.5 2.0}
} -result 1

test select_margins-3 {a select that never falls} -body {
    meas::select_margins {62.5} {61} {64} {60 68} {64}
} -returnCodes error -match glob -result {no select window*}

# mean_spacing

test mean_spacing-1 {delay from each rise of a to the next rise of b} -body {
    list [near [meas::mean_spacing {0 10 20} {1 12 23}] 2.0] [near [meas::mean_spacing {1 12 23} {10 20 30}] 8.0]
} -result {1 1}

test mean_spacing-2 {listed rises of b are left out} -body {
    near [meas::mean_spacing {0 10 20} {1 12 23} {23}] 1.5
} -result 1

test mean_spacing-3 {no pair} -body {
    meas::mean_spacing {5} {1 2}
} -returnCodes error -match glob -result {no pair*}

# crossing_position

test crossing_position-1 {index plus fraction between crossings} -body {
    list [near [meas::crossing_position {0 1 2 4} 2.5] 2.25] [near [meas::crossing_position {0 1 2 4} 0.75] 0.75]
} -result {1 1}

test crossing_position-2 {time before the first crossing} -body {
    meas::crossing_position {1 2 3} 0.5
} -returnCodes error -match glob -result {*outside*}

test crossing_position-3 {crossings out of order} -body {
    meas::crossing_position {0 2 1 3} 2.5
} -returnCodes error -match glob -result {*increase*}

# schedule

source [file join $here .. scripts schedule.tcl]

test schedule-1 {stop centres sit half a step into their code} -body {
    list [near [schedule::stop_middle 0 0] [expr {5.3125e-9 + 156.25e-12}]] \
        [near [schedule::stop_middle 2 63] [expr {5.3125e-9 + 40e-9 + 63.5 * 312.5e-12}]]
} -result {1 1}

test schedule-2 {every code once, consecutive stops at least 10 ns apart} -body {
    set stops [schedule::convert_stops]
    set codes [lsort -integer [lmap stop $stops {lindex $stop 1}]]
    set closest Inf
    for {set i 1} {$i < 64} {incr i} {
        set gap [expr {[schedule::stop_middle {*}[lindex $stops $i]] - [schedule::stop_middle {*}[lindex $stops [expr {$i - 1}]]]}]
        set closest [expr {min($closest, $gap)}]
    }
    list [expr {$codes eq [lsort -integer [lmap k [lsearch -all [lrepeat 64 x] x] {set k}]]}] \
        [near $closest 10.3125e-9]
} -result {1 1}

test schedule-3 {frame stops stay 10 ns apart across the frame boundary} -body {
    set stops [schedule::frame_stops 3 40]
    set closest Inf
    for {set i 1} {$i < 40} {incr i} {
        set gap [expr {[schedule::stop_middle {*}[lindex $stops $i]] - [schedule::stop_middle {*}[lindex $stops [expr {$i - 1}]]]}]
        set closest [expr {min($closest, $gap)}]
    }
    list [expr {$closest >= 10e-9}] [lindex $stops 0] [lindex $stops 1]
} -result {1 {3 11} {4 44}}

test schedule-4 {the code is read 10 ns after the stop, before the next one} -body {
    set stops [schedule::convert_stops]
    list [near [schedule::read_time {*}[lindex $stops 0]] [expr {[schedule::stop_middle {*}[lindex $stops 0]] + 10e-9}]] \
        [expr {[schedule::read_time {*}[lindex $stops 0]] < [schedule::stop_middle {*}[lindex $stops 1]]}]
} -result {1 1}

test schedule-5 {the enable benches run past their last read, and not much longer} -body {
    set result {}
    foreach {deck end} [list startup [schedule::startup_end] \
            restart_ref_low [schedule::restart_end ref_low] restart_ref_high [schedule::restart_end ref_high]] {
        set channel [open [file join $here .. benches $deck.sp] r]
        regexp -line {^\.param tstop=([0-9.]+)u$} [read $channel] -> tstop
        close $channel
        set tstop [expr {$tstop * 1e-6}]
        lappend result [expr {$tstop >= $end && $tstop < $end + 5e-9}]
    }
    set result
} -result {1 1 1}

test schedule-6 {restart stops lie inside their enable intervals, with the reference low at the first enable and high at the second} -body {
    set result {}
    foreach case {ref_low ref_high} {
        set enables [schedule::restart_enables $case]
        set inside 1
        foreach stop [schedule::restart_stops $case] {
            set middle [schedule::stop_middle {*}$stop]
            set read [schedule::read_time {*}$stop]
            set hits 0
            foreach interval $enables {
                lassign $interval on off
                if {$middle > $on && ($off eq "" || $read < $off)} {
                    incr hits
                }
            }
            if {$hits != 1} {
                set inside 0
            }
        }
        set levels {}
        foreach interval $enables {
            set phase [expr {fmod([lindex $interval 0] - [schedule::ref_middle 0], 20e-9)}]
            lappend levels [expr {$phase < 10e-9 ? "high" : "low"}]
        }
        lappend result $case $inside $levels [llength [schedule::restart_stops $case]]
    }
    set result
} -result {ref_low 1 low 57 ref_high 1 {low high} 67}

test schedule-7 {an unknown restart case fails} -body {
    schedule::restart_stops ref_middle
} -returnCodes error -match glob -result {unknown restart case*}

# restart figures (benches/post/restart.tcl)

# enable.txt of a restart run: every code right and VALID high from stop valid_from of the
# last start on, and code 63 with VALID high at the stops listed in wrong (indices over all
# stops); drop leaves that column out
proc restart_record {directory case valid_from wrong {drop ""}} {
    set vdd 1.8
    set enables [schedule::restart_enables $case]
    set stops [schedule::restart_stops $case]
    set last_on [lindex $enables end 0]
    set rows {}
    foreach interval $enables {
        lassign $interval on off
        lappend rows [list $on 0 0] [list [expr {$on + 100e-12}] 0 0]
        if {$off ne ""} {
            lappend rows [list $off 0 0] [list [expr {$off + 100e-12}] 0 0]
        }
    }
    set index 0
    set last_index 0
    foreach stop $stops {
        set read [schedule::read_time {*}$stop]
        set code [lindex $stop 1]
        set valid 0
        if {[schedule::stop_middle {*}$stop] > $last_on} {
            if {$last_index >= $valid_from} {
                set valid 1
            }
            incr last_index
        }
        if {$index in $wrong} {
            set code 63
            set valid 1
        }
        foreach t [list [expr {$read - 300e-12}] [expr {$read + 300e-12}]] {
            lappend rows [list $t $code $valid]
        }
        incr index
    }
    set rows [lsort -real -index 0 $rows]
    set names {time code0 code1 code2 code3 code4 code5 valid supply enable nbias vctrl}
    set columns [lsearch -all -inline -not -exact $names $drop]
    set channel [open [file join $directory enable.txt] w]
    puts $channel [join $columns " "]
    lappend rows [list [expr {[schedule::restart_end $case] + 1e-9}] 0 0]
    foreach row $rows {
        lassign $row t code valid
        set values [dict create time $t supply $vdd nbias 0.5 vctrl 0.9 valid [expr {$valid * $vdd}]]
        foreach bit {0 1 2 3 4 5} {
            dict set values code$bit [expr {(($code >> $bit) & 1) * $vdd}]
        }
        set on 0
        foreach interval $enables {
            lassign $interval start stop
            if {$t > $start && ($stop eq "" || $t <= $stop)} {
                set on 1
            }
        }
        dict set values enable [expr {$on * $vdd}]
        puts $channel [join [lmap name $columns {dict get $values $name}] " "]
    }
    close $channel
}

# the post's output on a record of case, run with the post's arguments
proc run_restart_post {case arguments args} {
    set directory [file join [tcltest::temporaryDirectory] restart_$case]
    file delete -force $directory
    file mkdir $directory
    restart_record $directory $case {*}$args
    set ::env(SIGNOFF_DIR) $directory
    try {
        return [exec tclsh [file join $::here .. benches post restart.tcl] {*}$arguments 2>@1]
    } finally {
        file delete -force $directory
    }
}

test restart_post-1 {the first code of ref_high is timed from the second enable} -body {
    run_restart_post ref_high ref_high 39 {}
} -result "first_code_ns = 812.7\nvalid_wrong = 0"

test restart_post-2 {a wrong valid code in the short first start of ref_high counts} -body {
    run_restart_post ref_high ref_high 39 {3}
} -result "first_code_ns = 812.7\nvalid_wrong = 1"

test restart_post-3 {ref_low has one start from its one enable} -body {
    run_restart_post ref_low ref_low 50 {12}
} -result "first_code_ns = 1036.2\nvalid_wrong = 1"

test restart_post-4 {a record without the enable column fails} -body {
    run_restart_post ref_high ref_high 39 {} enable
} -returnCodes error -match glob -result {*no column enable*}

test restart_post-5 {no case fails} -body {
    run_restart_post ref_low {} 50 {}
} -returnCodes error -match glob -result {*unknown restart case ''*}

# cell 1 figures (benches/post/cell1.tcl)

# waveform on a 1 ps grid from 0 to stop ps: starts at level (0 or 1) and toggles at each
# time of toggles (ps), each toggle a linear ramp of ramp ps centred on it; levels 0 and vdd
proc grid {stop} {
    set t {}
    for {set i 0} {$i <= $stop} {incr i} {
        lappend t [expr {$i * 1e-12}]
    }
    return $t
}
proc wave {stop level toggles ramp {vdd 1.8}} {
    set v {}
    set toggles [lsort -real $toggles]
    for {set i 0} {$i <= $stop} {incr i} {
        set x $level
        foreach c $toggles {
            set start [expr {$c - $ramp / 2.0}]
            if {$i >= $start + $ramp} {
                set x [expr {1 - $x}]
            } elseif {$i > $start} {
                set f [expr {($i - $start) / double($ramp)}]
                set x [expr {$x + (1 - 2 * $x) * $f}]
                break
            } else {
                break
            }
        }
        lappend v [expr {$x * $vdd}]
    }
    return $v
}

test nearest-1 {nearest time on either side} -body {
    list [meas::nearest {1e-9 5e-9 9e-9} 6e-9] [meas::nearest {1e-9 5e-9 9e-9} 7.1e-9]
} -result {5e-9 9e-9}

test nearest-2 {no times} -body {
    meas::nearest {} 1e-9
} -returnCodes error -match glob -result {*empty*}

test first_after-1 {strictly after, none left fails} -body {
    list [meas::first_after {1 2 3} 2] [catch {meas::first_after {1 2 3} 3}]
} -result {3 1}

test worst_signed-1 {larger magnitude keeps its sign, in both orders} -body {
    list [meas::worst_signed -3 2] [meas::worst_signed 2 -3] [meas::worst_signed 3 -2] \
        [meas::worst_signed -2 3]
} -result {-3.0 -3.0 3.0 3.0}

test worst_signed-2 {garbled value} -body {
    meas::worst_signed 1 x
} -returnCodes error -match glob -result {*}

test transition-1 {20 to 80 % of a 1 ns rise and a 2 ns fall} -body {
    set t [grid 8000]
    set rise [wave 8000 0 {2000} 1000]
    set fall [wave 8000 1 {5000} 2000]
    list [near [meas::transition $t $rise 1.8 rise 2e-9] 0.6e-9 1e-14] \
        [near [meas::transition $t $fall 1.8 fall 5e-9] 1.2e-9 1e-14]
} -result {1 1}

test transition-2 {no edge there, and a wrong edge name} -body {
    set t [grid 8000]
    set rise [wave 8000 0 {2000} 1000]
    list [catch {meas::transition $t $rise 1.8 fall 2e-9}] [catch {meas::transition $t $rise 1.8 up 2e-9}]
} -result {1 1}

# ring of 500 ps frames at cell 1: p3 falls, p0 rises 60 ps later; p7 rises 5 ps after each
# p3 fall, p4 falls 40 ps later. At the injection (3000 ps) p0 rises 85 ps after it (25 ps
# late) and p4 falls 28 ps after refp's rise at 3003 ps (12 ps early).
proc cell1_waves {} {
    set falls {300 800 1300 1800 2300}
    set p3 {}
    set p0 {}
    set p7 {}
    set p4 {}
    foreach f $falls {
        lappend p3 $f [expr {$f + 250}]
        lappend p0 [expr {$f + 60}] [expr {$f + 310}]
        lappend p7 [expr {$f + 5}] [expr {$f + 255}]
        lappend p4 [expr {$f + 45}] [expr {$f + 295}]
    }
    lappend p0 3085
    lappend p4 3031
    return [dict create p3 [wave 4000 1 $p3 20] p0 [wave 4000 0 $p0 20] p7 [wave 4000 0 $p7 20] \
        p4 [wave 4000 1 $p4 20] refp [wave 4000 0 {3003} 20]]
}

test injection_error-1 {late rise and early fall, each against its own frame delay} -body {
    set errors [meas::injection_error [grid 4000] [cell1_waves] 1.8 3000e-12 0 100e-12]
    near $errors {25e-12 -12e-12} 1e-14
} -result 1

test injection_error-2 {fewer than four ring edges in the frame} -body {
    meas::injection_error [grid 4000] [cell1_waves] 1.8 3000e-12 1500e-12 100e-12
} -returnCodes error -match glob -result {only 2 ring edges*}

test injection_error-3 {a waveform missing} -body {
    meas::injection_error [grid 4000] [dict remove [cell1_waves] p4] 1.8 3000e-12 0 100e-12
} -returnCodes error -result {no waveform p4}

test largest_shift-1 {largest edge move inside the window, in both orders} -body {
    set t [grid 6000]
    set a [list [wave 6000 0 {1000 2000 5000} 20] [wave 6000 1 {1500 2500} 20]]
    set b [list [wave 6000 0 {1030 1995 5100} 20] [wave 6000 1 {1490 2500} 20]]
    list [near [meas::largest_shift $t $a $b 1.8 0 4000e-12] 30e-12 1e-14] \
        [near [meas::largest_shift $t $b $a 1.8 0 4000e-12] 30e-12 1e-14]
} -result {1 1}

test largest_shift-2 {sets of other sizes} -body {
    set t [grid 100]
    meas::largest_shift $t [list [wave 100 0 {50} 10]] {} 1.8 0 1e-9
} -returnCodes error -match glob -result {the two sets hold 1 and 0*}

# model parameters

proc ring_crossings {first spacing count {skip -1}} {
    set result {}
    for {set m 0} {$m < $count} {incr m} {
        if {$m != $skip} {
            lappend result [list [expr {$first + $m * $spacing}] [expr {($m + 7) % 8}]]
        }
    }
    return $result
}

# one frame of crossings whose intervals repeat 10 to 17, with 30 into crossing 64
proc patterned_frame {start} {
    set times [list $start]
    for {set m 0} {$m < 64} {incr m} {
        set interval [expr {$m == 63 ? 30.0 : 10.0 + $m % 8}]
        lappend times [expr {[lindex $times end] + $interval}]
    }
    return $times
}

test phase_crossings-1 {pairs cross as phases, tap k rising is phase k, falling is phase k + 4} -body {
    set t [grid 2500]
    set taps {}
    foreach {level edges} {0 {500 1700} 0 {800} 1 {} 1 {} 1 {500 1700} 1 {800} 0 {} 0 {}} {
        lappend taps [wave 2500 $level $edges 100]
    }
    set result [meas::phase_crossings $t $taps]
    list [llength $result] [near [lmap x $result {lindex $x 0}] {500e-12 800e-12 1700e-12} 1e-3] \
        [lmap x $result {lindex $x 1}]
} -result {3 1 {0 1 4}}

test phase_crossings-2 {seven taps} -body {
    meas::phase_crossings {0 1} [lrepeat 7 {0 1}]
} -returnCodes error -result {expected 8 taps, got 7}

test frame_crossings-1 {crossing 0 is the first after the start} -body {
    set frames [meas::frame_crossings [ring_crossings 1000 10 200] {995 1635}]
    list [llength $frames] [lindex $frames 0 0] [lindex $frames 0 64] [lindex $frames 1 0] [llength [lindex $frames 1]]
} -result {2 1000 1640 1640 65}

test frame_crossings-2 {a crossing missing} -body {
    meas::frame_crossings [ring_crossings 1000 10 100 20] {995}
} -returnCodes error -result {frame at 995.0: crossing 20 is phase 4, expected 3}

test frame_crossings-3 {a frame cut short} -body {
    meas::frame_crossings [ring_crossings 1000 10 60] {995}
} -returnCodes error -match glob -result {*fewer than 65 crossings*}

test frame_starts-1 {phase 7 after the edge opens the frame} -body {
    set crossings [ring_crossings 1000 10 200]
    set starts [meas::frame_starts $crossings {996 1637} 40]
    set frames [meas::frame_crossings $crossings $starts]
    list [lindex $frames 0 0] [lindex $frames 1 0]
} -result {1000 1640}

test frame_starts-2 {phase 7 before the edge opens the frame} -body {
    set crossings [ring_crossings 1000 10 200]
    set starts [meas::frame_starts $crossings {1004 1643} 40]
    set frames [meas::frame_crossings $crossings $starts]
    list [lindex $frames 0 0] [lindex $frames 1 0]
} -result {1000 1640}

test frame_starts-3 {the nearer of two phase 7 crossings, on either side} -body {
    set crossings [ring_crossings 1000 10 200]
    list [lindex [meas::frame_crossings $crossings [meas::frame_starts $crossings {1036} 100]] 0 0] \
        [lindex [meas::frame_crossings $crossings [meas::frame_starts $crossings {1044} 100]] 0 0]
} -result {1000 1080}

test frame_starts-4 {no phase 7 crossing near the edge} -body {
    meas::frame_starts [ring_crossings 1000 10 200] {1040} 20
} -returnCodes error -match glob -result {no phase 7 crossing within 20 *}

test frame_starts-5 {no edges} -body {
    meas::frame_starts [ring_crossings 1000 10 200] {} 20
} -returnCodes error -match glob -result {reference edges*}

test stage_delays-1 {means by position, the injected interval left out} -body {
    near [meas::stage_delays [list [patterned_frame 0] [patterned_frame 1000]]] {10 11 12 13 14 15 16 17}
} -result 1

test stage_delays-2 {a short frame} -body {
    meas::stage_delays [list [lrange [patterned_frame 0] 0 63]]
} -returnCodes error -match glob -result {*holds 64 crossings*}

test model_step-1 {ring early against the injected edge gives a negative step} -body {
    set frames [list [patterned_frame 0]]
    near [meas::model_step $frames [meas::stage_delays $frames]] -13
} -result 1

test model_step-2 {ring late gives a positive step} -body {
    set frames [list [patterned_frame 0]]
    near [meas::model_step $frames {10 11 12 13 14 15 16 40}] 10
} -result 1

test mean_lag-1 {mean of the lags to the next event} -body {
    near [meas::mean_lag {0 10 20} {22 3 14} 5] 3
} -result 1

test mean_lag-2 {an event with no answer within the limit} -body {
    meas::mean_lag {0 10 20} {3 14 29} 5
} -returnCodes error -match glob -result {no event within 5*}

test mean_lag-3 {garbled events} -body {
    meas::mean_lag {0 1x} {3} 5
} -returnCodes error -match glob -result {*not a finite number*}

# summary

set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
