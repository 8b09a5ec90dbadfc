package require Tcl 8.6
package require tcltest
namespace import tcltest::test

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts noise.tcl]
set cases [file join $here cases]

proc near {a b {tolerance 1e-9}} {
    if {[llength $a] != [llength $b]} {
        return 0
    }
    foreach x $a y $b {
        if {abs($x - $y) > $tolerance * max(abs($x), abs($y))} {
            return 0
        }
    }
    return 1
}

# twenty points a decade from 10 kHz to 100 GHz
set decades {}
for {set i 0} {$i <= 140} {incr i} {
    lappend decades [expr {1e4 * pow(10.0, $i / 20.0)}]
}

proc pole {f dc corner} {
    lmap x $f {expr {$dc / sqrt(1.0 + ($x / $corner) ** 2)}}
}

# corner_frequency

test corner_frequency-1 {a single pole at 100 MHz} -body {
    near [noise::corner_frequency $decades [pole $decades 6.5 1e8]] 1e8 0.01
} -result 1

test corner_frequency-2 {the corner follows the pole, not the gain} -body {
    list [near [noise::corner_frequency $decades [pole $decades 6.5 2e8]] 2e8 0.01] \
        [near [noise::corner_frequency $decades [pole $decades 13 1e8]] 1e8 0.01]
} -result {1 1}

test corner_frequency-3 {a gain that never falls by 3 dB} -body {
    noise::corner_frequency {1e3 1e4 1e5} {5 4.5 4}
} -returnCodes error -match glob -result {*does not fall by 3 dB*}

test corner_frequency-4 {garbled gain} -body {
    noise::corner_frequency {1e3 1e4 1e5} {5 x 1}
} -returnCodes error -match glob -result {*not a finite number*}

test corner_frequency-5 {frequencies out of order} -body {
    noise::corner_frequency {1e3 1e5 1e4} {5 4 1}
} -returnCodes error -match glob -result {*must increase*}

# band_power

test band_power-1 {flat density, band edges between the points} -body {
    set flat [lmap x $decades {expr {1e-8}}]
    near [noise::band_power $decades $flat 1.2e6 1.5e8] [expr {1e-16 * (1.5e8 - 1.2e6)}] 1e-6
} -result 1

test band_power-2 {density falling as 1/f, power as 1/f squared} -body {
    set falling [lmap x $decades {expr {1e-6 * 1e6 / $x}}]
    near [noise::band_power $decades $falling 1e6 1e8] [expr {1e-6 - 1e-8}] 1e-6
} -result 1

test band_power-3 {flicker, power as 1/f} -body {
    set flicker [lmap x $decades {expr {1e-6 * sqrt(1e6 / $x)}}]
    near [noise::band_power $decades $flicker 1e6 1e8] [expr {1e-6 * log(100)}] 1e-6
} -result 1

test band_power-4 {single pole up to its corner, pi/4 of the flat power} -body {
    set density [pole $decades 1e-8 1e8]
    near [noise::band_power $decades $density 1e4 1e8] [expr {1e-16 * 1e8 * atan(1.0) - 1e-16 * 1e4}] 0.005
} -result 1

test band_power-5 {band outside the data} -body {
    noise::band_power {1e3 1e4 1e5} {1 1 1} 1e2 1e4
} -returnCodes error -match glob -result {*outside the data*}

test band_power-6 {empty band} -body {
    noise::band_power {1e3 1e4 1e5} {1 1 1} 5e4 2e4
} -returnCodes error -match glob -result {*is empty}

test band_power-7 {garbled density} -body {
    noise::band_power {1e3 1e4 1e5} {1 1e-8x 1} 2e3 5e4
} -returnCodes error -match glob -result {*not a finite number*}

test band_power-8 {negative density} -body {
    noise::band_power {1e3 1e4 1e5} {1 -1 1} 2e3 5e4
} -returnCodes error -match glob -result {*must not be negative*}

# slews

# a 1.8 V wave rising in 200 ps and falling in 400 ps, twice, 1 ns apart
set wave_t {0 1e-10 3e-10 6e-10 1e-9 1.1e-9 1.3e-9 1.6e-9 2e-9 2.1e-9 2.3e-9 2.6e-9 3e-9}
set wave_v {0 0 1.8 1.8 0 0 1.8 1.8 0 0 1.8 1.8 0}

test slews-1 {rising and falling edges have their own slews} -body {
    list [near [noise::slews $wave_t $wave_v 1.8 rise 0] {9e9 9e9 9e9}] \
        [near [noise::slews $wave_t $wave_v 1.8 fall 0] {4.5e9 4.5e9 4.5e9}]
} -result {1 1}

test slews-2 {edges before the start time are left out} -body {
    list [llength [noise::slews $wave_t $wave_v 1.8 rise 1.5e-9]] \
        [llength [noise::slews $wave_t $wave_v 1.8 fall 1.5e-9]]
} -result {1 2}

test slews-3 {no edge after the start time} -body {
    noise::slews $wave_t $wave_v 1.8 rise 2.5e-9
} -returnCodes error -match glob -result {no whole rise edge*}

test slews-4 {unknown edge} -body {
    noise::slews $wave_t $wave_v 1.8 up 0
} -returnCodes error -match glob -result {edge must be*}

test slews-5 {garbled sample} -body {
    noise::slews $wave_t [lreplace $wave_v 3 3 1..8] 1.8 rise 0
} -returnCodes error -match glob -result {*not a finite number*}

# stage_jitter

test stage_jitter-1 {the slower edge sets the jitter, in either order} -body {
    list [near [noise::stage_jitter 2e-3 {4e9 4e9} {1e9 3e9}] 1e-12] \
        [near [noise::stage_jitter 2e-3 {1e9 3e9} {4e9 4e9}] 1e-12]
} -result {1 1}

test stage_jitter-2 {zero slew} -body {
    noise::stage_jitter 2e-3 {0} {1e9}
} -returnCodes error -match glob -result {slew must be positive*}

test stage_jitter-3 {garbled noise} -body {
    noise::stage_jitter 2e-3mV {1e9} {1e9}
} -returnCodes error -match glob -result {*not a finite number*}

test stage_jitter-4 {no slews} -body {
    noise::stage_jitter 2e-3 {} {1e9}
} -returnCodes error -match glob -result {*empty*}

# accumulate

test accumulate-1 {root of the transitions} -body {
    set rms [noise::accumulate 1.5e-12 64]
    list [llength $rms] [near [lindex $rms 0] 1.5e-12] [near [lindex $rms 15] 6e-12] \
        [near [lindex $rms end] 12e-12] [near [tcl::mathfunc::max {*}$rms] 12e-12]
} -result {64 1 1 1 1}

test accumulate-2 {no transitions} -body {
    noise::accumulate 1e-12 0
} -returnCodes error -match glob -result {*positive integer*}

test accumulate-3 {garbled rms} -body {
    noise::accumulate 1e-12fs 64
} -returnCodes error -match glob -result {*not a finite number*}

test accumulate_shared-1 {none shared, all shared and half} -body {
    list [near [lindex [noise::accumulate_shared 1e-12 0 64] end] 8e-12] \
        [near [lindex [noise::accumulate_shared 1e-12 1 64] end] 64e-12] \
        [near [lindex [noise::accumulate_shared 1e-12 0.5 64] end] [expr {1e-12 * sqrt(2080)}]]
} -result {1 1 1}

test accumulate_shared-2 {share outside 0 to 1} -body {
    noise::accumulate_shared 1e-12 90 64
} -returnCodes error -match glob -result {*between 0 and 1*}

# read_totals, devices, share

test devices-1 {device totals without their sources} -body {
    set devices [noise::devices [noise::read_totals [file join $cases noise_totals_ok.txt]]]
    lsort [dict keys $devices]
} -result {onoise_total.m.xdut.xsn1.msky130_fd_pr__nfet_01v8 onoise_total_r.xbias.xr.rbody}

test share-1 {share of the power, not of the rms} -body {
    set devices [noise::devices [noise::read_totals [file join $cases noise_totals_ok.txt]]]
    list [near [noise::share $devices {^onoise_total_r\.xbias\.}] 0.64] \
        [near [noise::share $devices {\.xdut\.}] 0.36] [noise::share $devices {xnone}]
} -result {1 1 0.0}

test read_totals-1 {missing file} -body {
    noise::read_totals [file join $cases no_such_totals.txt]
} -returnCodes error -match glob -result {cannot read*}

test read_totals-2 {garbled value} -body {
    noise::read_totals [file join $cases noise_totals_garbled.txt]
} -returnCodes error -match glob -result {*garbled value*}

test read_totals-3 {no total} -body {
    noise::read_totals [file join $cases noise_totals_no_total.txt]
} -returnCodes error -match glob -result {*no onoise_total}

test read_totals-4 {a line that is not a total} -body {
    noise::read_totals [file join $cases table_ok.txt]
} -returnCodes error -match glob -result {*cannot read*}

test devices-2 {devices that do not make up the total} -body {
    noise::devices [noise::read_totals [file join $cases noise_totals_partial.txt]]
} -returnCodes error -match glob -result {*add up to*}

# flip_time

test flip_time-1 {middle between the latest high and the earliest low, in any order} -body {
    set crossings {100 150 125 137.5 131.25 134.375}
    set decisions {1.8 0 1.8 0 1.8 1.8}
    lassign [noise::flip_time $crossings $decisions 1.8 5] forward undecided
    lassign [noise::flip_time [lreverse $crossings] [lreverse $decisions] 1.8 5] backward
    list [near $forward 135.9375] [near $backward 135.9375] $undecided
} -result {1 1 0}

test flip_time-2 {a decision that never flips} -body {
    noise::flip_time {100 150 125} {0 0 0} 1.8 5
} -returnCodes error -match glob -result {*never flips}

test flip_time-3 {decisions that disagree, as from swapped inputs} -body {
    noise::flip_time {100 150 125 140} {0 1.8 0 1.8} 1.8 5
} -returnCodes error -match glob -result {*decided high after*}

test flip_time-4 {a bracket wider than the tolerance} -body {
    noise::flip_time {100 150} {1.8 0} 1.8 5
} -returnCodes error -match glob -result {*wider than 5*}

test flip_time-5 {an undecided trial is left out and counted} -body {
    lassign [noise::flip_time {100 150 125 130} {1.8 0 1.26 1.8} 1.8 50] flip undecided
    list [near $flip 140] $undecided
} -result {1 1}

test flip_time-8 {only undecided trials on one side} -body {
    noise::flip_time {100 150 125} {1.8 1.1 0.95} 1.8 50
} -returnCodes error -match glob -result {*never flips}

test flip_time-6 {garbled decision} -body {
    noise::flip_time {100 150} {1.8 O} 1.8 50
} -returnCodes error -match glob -result {*not a finite number*}

test flip_time-7 {lists of different lengths} -body {
    noise::flip_time {100 150 125} {1.8 0} 1.8 50
} -returnCodes error -match glob -result {3 crossings for 2 decisions}

# settle_delay and spread

test settle_delay-1 {the last output counts, in either order} -body {
    list [near [noise::settle_delay {4750 4790 4760} 3300] 1490] \
        [near [noise::settle_delay {4790 4750 4760} 3300] 1490]
} -result {1 1}

test settle_delay-2 {an output that never settled} -body {
    noise::settle_delay {4750 -1e12 4760} 3300
} -returnCodes error -match glob -result {*not after the pin*}

test settle_delay-3 {garbled time} -body {
    noise::settle_delay {4750 47x0} 3300
} -returnCodes error -match glob -result {*not a finite number*}

test spread-1 {largest less smallest, in either order} -body {
    list [near [noise::spread {1182 1190 1175}] 15] [near [noise::spread {1175 1190 1182}] 15]
} -result {1 1}

test spread-2 {no values} -body {
    noise::spread {}
} -returnCodes error -match glob -result {*empty*}

# summary

set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
