# Run folders and decks of the command benches (benches/lock_run.tcl, benches/integration.tcl).

# The folder of a command bench's run, from the variables that signoff sets for it; exits 2
# when one of them is missing, since the bench cannot include the kit or the netlist then.
proc bench_dir {} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)]} {
            puts stderr "$name is not set"
            exit 2
        }
    }
    return $::env(SIGNOFF_DIR)
}

# a folder for one ngspice run: the logic image under a lower-case local name, and ngspice's
# start-up settings
proc bench_folder {folder root} {
    file mkdir $folder
    file delete -force [file join $folder tdc_logic]
    file link -symbolic [file join $folder tdc_logic] [file join $root build tdc_logic]
    set init [open [file join $folder .spiceinit] w]
    puts $init "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"
    close $init
}

# a bench deck of benches/ without its title line, with $ROOT expanded
proc bench_deck_body {root name} {
    set channel [open [file join $root benches $name.sp] r]
    set lines [split [read $channel] \n]
    close $channel
    return [string map [list {$ROOT} $root] [join [lrange $lines 1 end] \n]]
}

# title, kit and netlist, the converter's parents and the logic model, at the head of a deck
proc bench_deck_head {deck root title} {
    puts $deck $title
    puts $deck ".include $::env(SIGNOFF_HEADER)"
    puts $deck ".include $::env(SIGNOFF_NETLIST)"
    foreach parent {select mdll_core tdc_analog tdc} {
        puts $deck ".include [file join $root spice $parent.spice]"
    }
    # output delay off every grid of the benches, see the note in benches/startup.sp
    puts $deck {.model tdc_logic_bridge_cosim d_cosim simulation="ivlng" sim_args=["tdc_logic"] delay=201.2345p}
}

# starts ngspice on the deck name.sp in the current folder, its log in name.log and name.err
proc bench_run_start {name} {
    return [open "|ngspice -b $name.sp >$name.log 2>$name.err" w]
}

# waits for a run of bench_run_start, then fails on an error in its log or its standard error
proc bench_run_finish {name channel} {
    set status [catch {close $channel} message]
    set text ""
    foreach path [list $name.log $name.err] {
        set log [open $path r]
        append text [read $log] \n
        close $log
    }
    foreach line [split $text \n] {
        if {[regexp {^Error|mismatched XSPICE|Timestep too small|simulation\(s\) aborted} $line]
                && ![string match "*incomplete or empty netlist*" $line]} {
            error "$name: $line"
        }
    }
    if {$status != 0} {
        error "$name: ngspice failed: $message"
    }
}

# figures that a post script of benches/post prints for the record in folder, as a dict; its
# notes are passed on, and any other line fails
proc bench_post_figures {root folder script args} {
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

# the job's mismatch seed, empty at a corner without mismatch
proc bench_seed {} {
    if {[info exists ::env(SIGNOFF_SEED)]} {
        return $::env(SIGNOFF_SEED)
    }
    return ""
}
