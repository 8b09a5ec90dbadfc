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

# figures of a post script run on the record in folder, as a dict
proc post_figures {folder script args} {
    global root
    set saved $::env(SIGNOFF_DIR)
    set ::env(SIGNOFF_DIR) $folder
    set status [catch {exec tclsh [file join $root benches post $script] {*}$args} output]
    set ::env(SIGNOFF_DIR) $saved
    if {$status != 0} {
        error "$script $args: $output"
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        } elseif {[string match "note: *" $line]} {
            puts $line
        } elseif {[string trim $line] ne ""} {
            error "$script $args: unparsed line '$line'"
        }
    }
    return $figures
}

set runs [list startup .]
if {$::env(SIGNOFF_CORNER) eq "tt" && (![info exists ::env(SIGNOFF_SEED)] || $::env(SIGNOFF_SEED) eq "")} {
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

dict for {name value} [post_figures $dir startup.tcl] {
    puts "$name = $value"
}
foreach {case folder} {ref_low restart_ref_low ref_high restart_ref_high} {
    if {[dict exists $runs restart_$case]} {
        dict for {name value} [post_figures [file join $dir $folder] restart.tcl $case] {
            puts "restart_${case}_$name = $value"
        }
    }
}
