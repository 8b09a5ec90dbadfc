#!/usr/bin/env tclsh
# usage: tclsh benches/lock_run.tcl convert|settle|model
# Finds the locked control voltage, then runs the bench's deck from it. Every run is its own
# ngspice process, because d_cosim does not come back after a reset.
package require Tcl 8.6
set root [pwd]
source [file join $root scripts measure.tcl]
source [file join $root scripts schedule.tcl]
source [file join $root scripts bench_env.tcl]
source [file join $root scripts lock_share.tcl]

set bench [lindex $argv 0]
if {$bench ni {convert settle model}} {
    puts stderr "usage: lock_run.tcl convert|settle|model"
    exit 2
}
set dir [bench_dir]
cd $dir

bench_folder . $root

proc deck_body {name} {
    global root
    return [bench_deck_body $root $name]
}

proc run_start {name title parameters body} {
    global root
    set deck [open $name.sp w]
    bench_deck_head $deck $root $title
    dict for {key value} $parameters {
        puts $deck ".param $key=$value"
    }
    puts $deck $body
    close $deck
    return [bench_run_start $name]
}

proc run {name title parameters body} {
    bench_run_finish $name [run_start $name $title $parameters $body]
}

# open loop: mean period of the free-running ring once its biases have settled
proc open_period {voltage} {
    global open_runs
    set name open_[llength $open_runs]
    run $name "open loop at $voltage V" [dict create vforce $voltage] [deck_body open_loop]
    file rename -force open_loop.txt $name.txt
    set table [meas::read_table $name.txt]
    set t [dict get $table time]
    set half [expr {[lindex [dict get $table supply] end] / 2.0}]
    set rises {}
    foreach x [meas::crossings $t [dict get $table phase0] $half rise] {
        if {$x > $::settled_after} {
            lappend rises $x
        }
    }
    if {[llength $rises] < 3} {
        error "$name: [llength $rises] ring rises after [expr {$::settled_after * 1e9}] ns"
    }
    set period [meas::free_period $rises 0 [expr {[llength $rises] - 1}]]
    lappend open_runs [list $voltage $period]
    puts [format "open_%d: %.4f V, %.2f MHz" [expr {[llength $open_runs] - 1}] $voltage [expr {1e-6 / $period}]]
    return $period
}
set settled_after 15e-9

# the timed model's ring and logic timing from the last three frames of the last closed-loop
# pass, where the loop has settled
proc model_timing {table first_frame last_frame} {
    set t [dict get $table time]
    set half [expr {[lindex [dict get $table supply] end] / 2.0}]
    set taps {}
    for {set k 0} {$k < 8} {incr k} {
        lappend taps [dict get $table tap$k]
    }
    set crossings [meas::phase_crossings $t $taps]
    set edges {}
    foreach x [meas::crossings $t [dict get $table refp] $half rise] {
        if {$x > [schedule::ref_middle $first_frame] && $x < [schedule::ref_middle [expr {$last_frame + 1}]]} {
            lappend edges $x
        }
    }
    set starts [meas::frame_starts $crossings $edges [expr {$schedule::lsb * 2}]]
    set frames [meas::frame_crossings $crossings $starts]
    set stages [meas::stage_delays $frames]
    set step [meas::model_step $frames $stages]

    # crossings 0 and 8c + 8 are phase 7, which clocks counter A, and 8c + 4 is phase 3 (counter B)
    set phase7 {}
    set phase3 {}
    foreach times $frames {
        for {set m 0} {$m < 64} {incr m 4} {
            if {$m % 8 == 0} {
                lappend phase7 [lindex $times $m]
            } else {
                lappend phase3 [lindex $times $m]
            }
        }
    }
    set window [expr {4 * $schedule::lsb}]
    set ref_pins {}
    foreach start $starts {
        lappend ref_pins [meas::last_before [meas::crossings $t [dict get $table ref_pin] $half rise] $start]
    }
    set stop_pins {}
    foreach x [meas::crossings $t [dict get $table stop_pin] $half rise] {
        if {$x > [lindex $starts 0] && $x < [lindex $frames end end]} {
            lappend stop_pins $x
        }
    }
    set crossing0 {}
    foreach times $frames pin $ref_pins {
        lappend crossing0 [expr {[lindex $times 0] - $pin}]
    }
    set ps 1e12
    return [dict create \
        period_ps [expr {$schedule::period * $ps}] \
        crossing0_ps [expr {[tcl::mathop::+ {*}$crossing0] / [llength $crossing0] * $ps}] \
        stage_ps [lmap d $stages {expr {$d * $ps}}] \
        step_ps [expr {$step * $ps}] \
        stop_logic_ps [expr {[meas::mean_lag $stop_pins [meas::crossings $t [dict get $table stop_clock] $half rise] 5e-9] * $ps}] \
        ck_a_ps [expr {[meas::mean_lag $phase7 [meas::crossings $t [dict get $table clock_a] $half rise] $window] * $ps}] \
        ck_b_ps [expr {[meas::mean_lag $phase3 [meas::crossings $t [dict get $table clock_b] $half rise] $window] * $ps}] \
        ref_logic_ps [expr {[meas::mean_lag $ref_pins [meas::crossings $t [dict get $table ref_clock] $half rise] 5e-9] * $ps}]]
}
# the arbiters' sampling instants from their own block run, through the real stop path
proc arbiter_timing {vlock} {
    global root dir
    set folder [file join $dir arbiter]
    bench_folder $folder $root
    cd $folder
    set deck [open arbiter_offset.sp w]
    puts $deck "arbiter sampling instants through the stop path"
    puts $deck ".include $::env(SIGNOFF_HEADER)"
    puts $deck ".include $::env(SIGNOFF_NETLIST)"
    puts $deck ".param given_lock=[format %.5f $vlock]"
    puts $deck [bench_deck_body $root arbiter_offset]
    close $deck
    set status [catch {exec ngspice -b arbiter_offset.sp >arbiter_offset.log 2>arbiter_offset.err} message]
    cd $dir
    if {$status != 0} {
        error "arbiter run: ngspice failed: $message"
    }
    set figures [bench_post_figures $root $folder arbiter_offset.tcl]
    set samples {}
    for {set k 0} {$k < 8} {incr k} {
        if {![dict exists $figures sample_ps_$k]} {
            error "arbiter run: no sample_ps_$k"
        }
        lappend samples [dict get $figures sample_ps_$k]
    }
    if {![dict exists $figures arbiter_ps]} {
        error "arbiter run: no arbiter_ps"
    }
    return [dict create sample_ps $samples arbiter_ps [dict get $figures arbiter_ps]]
}

# The lock search: open-loop secant steps, closed-loop passes, and the timed model's block
# runs from the last pass and the arbiter run. It always records the taps and makes the
# model's parameters, so that any of the three benches can run it for the others.
proc lock_search {} {
    global open_runs prelock_frames
    # secant steps in frequency from two points, until the voltage moves by less than 5 mV; the
    # closed-loop run below takes out what is left
    set target [expr {$schedule::period / 8.0}]
    set open_runs {}
    open_period 0.7
    open_period 0.9
    for {set step 0} {$step < 3} {incr step} {
        lassign [lindex $open_runs end-1] v0 p0
        lassign [lindex $open_runs end] v1 p1
        set estimate [meas::lock_voltage $v0 $p0 $v1 $p1 $target]
        if {$estimate < 0.2 || $estimate > $::env(SIGNOFF_VDD) - 0.1} {
            error "open-loop estimate $estimate V lies outside the control range"
        }
        if {$step > 0 && abs($estimate - $v1) < 5e-3} {
            break
        }
        open_period [format %.5f $estimate]
    }
    set k8 [expr {abs(8 * ($p1 - $p0) / ($v1 - $v0))}]

    # closed loop from the estimate with a stop in every frame, frame by frame means of the
    # control voltage; while the last frame still moves by more than 0.5 mV the loop runs once
    # more from the geometric limit of its last three frames. Three passes at most: in the
    # clean-clone run of 2026-12-22 at commit 1c1265c six of the eight corners and seeds met the
    # exit at the second pass, and seed 5, cut off after two, started its convert run 3.97 mV
    # from its settled VCTRL
    set prelock_frames 6
    set prelock_passes 3
    set start $estimate
    for {set pass 0} {$pass < $prelock_passes} {incr pass} {
        # 3 ns past the last frame, so that its crossing 64 is in the record
        run prelock_$pass "closed loop from [format %.4f $start] V" [dict create vstart [format %.5f $start] \
            tstop [format %.6e [expr {[schedule::ref_middle $prelock_frames] + 3e-9}]] \
            record_taps 1] [deck_body settle]
        file rename -force settle.txt prelock_$pass.txt
        set table [meas::read_table prelock_$pass.txt]
        set means {}
        for {set frame [expr {$prelock_frames - 3}]} {$frame < $prelock_frames} {incr frame} {
            lappend means [meas::average [dict get $table time] [dict get $table vctrl] \
                [schedule::ref_middle $frame] [schedule::ref_middle [expr {$frame + 1}]]]
        }
        lassign $means v1 v2 v3
        set vlock [expr {($v2 + $v3) / 2.0}]
        puts [format "prelock_%d: from %.4f V, last frames %.4f %.4f %.4f V" $pass $start $v1 $v2 $v3]
        if {abs($v3 - $v2) < 0.5e-3} {
            break
        }
        set start [meas::geometric_limit $v1 $v2 $v3]
    }

    # The logic sees every input 10 ps after its analog node crosses VDD/2 (the input bridges) and
    # drives its outputs 201.2345 ps after its registers change (d_cosim's delay); its registers
    # have no delay of their own in the co-simulation.
    set bridge_ps 10.0
    set model_parameters [model_timing $table [expr {$prelock_frames - 3}] [expr {$prelock_frames - 1}]]
    foreach key {stop_logic_ps ck_a_ps ck_b_ps ref_logic_ps} {
        dict set model_parameters $key [expr {[dict get $model_parameters $key] + $bridge_ps}]
    }
    set arbiters [arbiter_timing $vlock]
    dict set model_parameters sample_ps [dict get $arbiters sample_ps]
    dict set model_parameters arbiter_ps [expr {[dict get $arbiters arbiter_ps] + $bridge_ps}]
    dict set model_parameters output_delay_ps 201.2345
    dict set model_parameters internal_delay_ps 0
    return [dict create vlock $vlock estimate $estimate k8 $k8 model_parameters $model_parameters]
}

# figures and notes of the search, printed by every job that uses it
proc print_search {result} {
    puts [format "open_loop_estimate_v = %.4f" [dict get $result estimate]]
    puts [format "k8_ns_per_v = %.3f" [expr {[dict get $result k8] * 1e9}]]
    puts [format "vlock_v = %.4f" [dict get $result vlock]]
    puts [format "lock_search_mv = %.2f" [expr {([dict get $result vlock] - [dict get $result estimate]) * 1e3}]]
    dict for {key value} [dict get $result model_parameters] {
        puts "note: model $key [lmap x $value {format %.2f $x}]"
    }
}

# the search's inputs for its key: every signoff variable but the job's own paths, and the
# project's files that its decks and scripts read
set variables {}
foreach name [array names ::env SIGNOFF_*] {
    if {$name ni {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST}} {
        dict set variables $name $::env($name)
    }
}
set inputs [concat [glob [file join $root spice *.spice]] [glob [file join $root benches *.sp]] \
    [glob [file join $root benches include *.inc]] [glob [file join $root scripts *.tcl]] \
    [list [file join $root benches lock_run.tcl] [file join $root benches post arbiter_offset.tcl] \
    [file join $root build tdc_logic]]]
set who "$bench at $::env(SIGNOFF_CORNER)"
if {[bench_seed] ne ""} {
    append who ", seed [bench_seed]"
}
set run_root [lock_share::run_root $dir]
if {$run_root eq ""} {
    set role alone
} else {
    set share [file join $run_root lock_share [lock_share::key $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) \
        $inputs $variables]]
    set role [expr {[lock_share::claim $share $who] ? "claim" : "wait"}]
}
if {$role eq "wait"} {
    puts "note: lock search shared with [lindex [lock_share::owner $share] 1] ($share)"
    set search [lock_share::await $share]
} else {
    if {[catch {lock_search} search options]} {
        if {$role eq "claim"} {
            lock_share::fail $share $search
        }
        error $search [dict get $options -errorinfo]
    }
    if {$role eq "claim"} {
        lock_share::publish $share $search
        puts "note: lock search run here for the jobs of this corner and seed ($share)"
    }
}
print_search $search
set vlock [dict get $search vlock]
set model_parameters [dict get $search model_parameters]

# the bench from the locked voltage, or from 30 mV either side of it; the model bench has
# no deck of its own
if {$bench eq "convert"} {
    run convert "convert from [format %.4f $vlock] V" [dict create vstart [format %.5f $vlock] \
        tstop [format %.6e [schedule::convert_end]]] [deck_body convert]
} elseif {$bench eq "settle"} {
    # the two starts run side by side, each in its own folder because the deck writes settle.txt
    set channels {}
    foreach {label offset} {above 0.03 below -0.03} {
        bench_folder $label $root
        cd $label
        set start [format %.5f [expr {$vlock + $offset}]]
        lappend channels $label [run_start settle "settle from $start V" [dict create vstart $start \
            tstop [format %.6e [schedule::settle_end]] record_taps 0] [deck_body settle]]
        cd $dir
    }
    foreach {label channel} $channels {
        cd $label
        bench_run_finish settle $channel
        cd $dir
        file rename -force $label/settle.txt settle_$label.txt
    }
}
cd $root
set ::vlock $vlock
if {$bench ne "model"} {
    source [file join $root benches post $bench.tcl]
}
if {$bench in {convert model}} {
    source [file join $root benches post model[expr {$bench eq "convert" ? "_agree" : ""}].tcl]
}
