#!/usr/bin/env tclsh
# usage: tclsh benches/integration.tcl (a command bench of benches/integration.toml, run by
# `make integration` outside CI)
# Integration study: the settle deck cut to six frames (126 ns) at tt from VCTRL = 0.715 V, near
# the tt lock, with a stop in every frame, run once for each integration method and step cap.
# Prints, for each setting, the analysis time, the time points, the four re-injection steps and
# the last frame's mean control voltage, and the largest step difference from the reference
# setting (gear with a 2.5 ps cap).
package require Tcl 8.6
set root [pwd]
source [file join $root scripts measure.tcl]
source [file join $root scripts schedule.tcl]
source [file join $root scripts bench_env.tcl]
set dir [bench_dir]
cd $dir

# name, method and step cap; the first is the reference
set settings {
    gear_2p5 gear 2.5p
    gear_20 gear 20p
    gear_15 gear 15p
    gear_10 gear 10p
    trap_20 trap 20p
    trap_15 trap 15p
    trap_12p5 trap 12.5p
    trap_10 trap 10p
}
set tstop [format %.6e [expr {[schedule::ref_middle 6] + 1e-9}]]

set body [bench_deck_body $root settle]
set tran {tran 10p $&tstop 0 12.5p}
if {[string first $tran $body] < 0} {
    error "benches/settle.sp has no line '$tran'"
}

set running {}
foreach {name method cap} $settings {
    bench_folder $name $root
    set deck [open $name/run.sp w]
    bench_deck_head $deck $root "integration study, $method with a $cap step cap"
    puts $deck ".param vstart=0.715 tstop=$tstop record_taps=0"
    puts $deck [string map [list $tran "option method=$method\ntran 10p \$&tstop 0 $cap"] $body]
    close $deck
    cd $name
    lappend running $name [open "|ngspice -b run.sp >run.log 2>run.err" w]
    cd $dir
}
set failed 0
foreach {name channel} $running {
    if {[catch {close $channel} message]} {
        puts "$name: ngspice failed: [string range $message 0 200]"
        incr failed
    }
}

proc figures {name} {
    set log [open $name/run.log r]
    set text [read $log]
    close $log
    if {![regexp {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $text -> seconds]} {
        error "$name: no analysis time in run.log"
    }
    set table [meas::read_table $name/settle.txt]
    set t [dict get $table time]
    set half [expr {[lindex [dict get $table supply] end] / 2.0}]
    set rises [meas::crossings $t [dict get $table phase0] $half rise]
    if {[llength $rises] < 10} {
        error "$name: [llength $rises] ring rises"
    }
    set refs {}
    foreach x [meas::crossings $t [dict get $table refp] $half rise] {
        if {$x > [lindex $rises 8]} {
            lappend refs $x
        }
    }
    set steps [meas::reinjection_steps $rises [meas::first_rise_after $rises $refs]]
    set vctrl [meas::average $t [dict get $table vctrl] [schedule::ref_middle 5] [schedule::ref_middle 6]]
    return [list $seconds [llength $t] $steps $vctrl]
}

set reference {}
set done 0
foreach {name method cap} $settings {
    if {[catch {figures $name} result]} {
        puts "$name: $result"
        continue
    }
    lassign $result seconds points steps vctrl
    if {$reference eq ""} {
        set reference $steps
    }
    set worst 0.0
    foreach a $steps b $reference {
        if {$a ne "" && $b ne ""} {
            set worst [expr {max($worst, abs($a - $b))}]
        }
    }
    set shown {}
    foreach x $steps {
        lappend shown [format %.1f [expr {$x * 1e12}]]
    }
    puts [format "%s: %.1f s, %d points, steps %s ps, last frame VCTRL %.2f mV, %.1f ps from %s" \
        $name $seconds $points [join $shown /] [expr {$vctrl * 1e3}] [expr {$worst * 1e12}] \
        [lindex $settings 0]]
    incr done
}
puts "settings_run = $done"
