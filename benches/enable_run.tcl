#!/usr/bin/env tclsh
# usage: tclsh benches/enable_run.tcl
# The startup bench at every corner and seed, and at tt without mismatch the two restart
# decks beside it. The restart rows hold at tt alone; run in the start-up job, the three runs
# share the start-up phase of a whole sign-off run, where signoff would start a bench of
# project rows only after every job of the locked rows had started. Each deck runs in its own
# folder, and its post script reads its record there, as for a deck bench.
package require Tcl 8.6
set root [pwd]
source [file join $root scripts bench_env.tcl]

set dir [bench_dir]
cd $dir

# the deck from benches/NAME.sp: title, the kit and the netlist, then the deck's own lines
# with the logic image under its local name
proc enable_deck {folder name} {
    global root
    set channel [open [file join $root benches $name.sp] r]
    set lines [split [read $channel] \n]
    close $channel
    set body [join [lrange $lines 1 end] \n]
    set logic {sim_args=["$ROOT/build/tdc_logic"]}
    if {[string first $logic $body] < 0} {
        error "$name.sp: no d_cosim model with $logic"
    }
    set body [string map [list $logic {sim_args=["tdc_logic"]}] $body]
    set deck [open [file join $folder $name.sp] w]
    puts $deck [lindex $lines 0]
    puts $deck ".include $::env(SIGNOFF_HEADER)"
    puts $deck ".include $::env(SIGNOFF_NETLIST)"
    puts $deck [string map [list {$ROOT} $root] $body]
    close $deck
}

set runs [list startup .]
if {$::env(SIGNOFF_CORNER) eq "tt" && [bench_seed] eq ""} {
    lappend runs restart_ref_low restart_ref_low restart_ref_high restart_ref_high
}
set channels {}
foreach {name folder} $runs {
    bench_folder $folder $root
    enable_deck $folder $name
    cd $folder
    lappend channels $name $folder [bench_run_start $name]
    cd $dir
}
foreach {name folder channel} $channels {
    cd $folder
    bench_run_finish $name $channel
    cd $dir
}

dict for {name value} [bench_post_figures $root $dir startup.tcl] {
    puts "$name = $value"
}
foreach {case folder} {ref_low restart_ref_low ref_high restart_ref_high} {
    if {[dict exists $runs restart_$case]} {
        dict for {name value} [bench_post_figures $root [file join $dir $folder] restart.tcl $case] {
            puts "restart_${case}_$name = $value"
        }
    }
}
