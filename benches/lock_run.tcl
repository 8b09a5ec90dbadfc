#!/usr/bin/env tclsh
# usage: tclsh benches/lock_run.tcl convert|settle
# Finds the locked control voltage from two open-loop runs, then runs the bench's deck from
# it. Every run is its own ngspice process, because d_cosim does not come back after reset.
package require Tcl 8.6
set root [pwd]
source [file join $root scripts measure.tcl]

set bench [lindex $argv 0]
if {$bench ni {convert settle}} {
    puts stderr "usage: lock_run.tcl convert|settle"
    exit 2
}
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists ::env($name)]} {
        puts stderr "$name is not set"
        exit 2
    }
}
set dir $::env(SIGNOFF_DIR)
cd $dir

# run folder: the logic image under a lower-case local name, and ngspice's start-up settings
file delete -force tdc_logic
file link -symbolic tdc_logic [file join $root build tdc_logic]
set init [open .spiceinit w]
puts $init "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"
close $init

proc deck_body {name} {
    global root
    set channel [open [file join $root benches $name.sp] r]
    set lines [split [read $channel] \n]
    close $channel
    return [string map [list {$ROOT} $root] [join [lrange $lines 1 end] \n]]
}

proc run {name title parameters body} {
    global root
    set deck [open $name.sp w]
    puts $deck $title
    puts $deck ".include $::env(SIGNOFF_HEADER)"
    puts $deck ".include $::env(SIGNOFF_NETLIST)"
    foreach parent {select mdll_core tdc_analog tdc} {
        puts $deck ".include [file join $root spice $parent.spice]"
    }
    puts $deck {.model tdc_logic_bridge_cosim d_cosim simulation="ivlng" sim_args=["tdc_logic"] delay=10p}
    dict for {key value} $parameters {
        puts $deck ".param $key=$value"
    }
    puts $deck $body
    close $deck

    set status [catch {exec ngspice -b $name.sp > $name.log 2>@1} message]
    set channel [open $name.log r]
    set log [read $channel]
    close $channel
    foreach line [split $log \n] {
        if {[regexp {^Error|mismatched XSPICE|Timestep too small|simulation\(s\) aborted} $line]
                && ![string match "*incomplete or empty netlist*" $line]} {
            error "$name: $line"
        }
    }
    if {$status != 0} {
        error "$name: ngspice failed: $message"
    }
}

# open-loop frequency at two control voltages
set low 0.8
set high 1.1
foreach {label voltage} [list low $low high $high] {
    run open_$label "open loop at $voltage V" [dict create vforce $voltage] [deck_body open_loop]
    file rename -force open_loop.txt open_$label.txt
}
proc ring_period {path} {
    set table [meas::read_table $path]
    set supply [lindex [dict get $table supply] end]
    set rises [meas::crossings [dict get $table time] [dict get $table phase0] [expr {$supply / 2.0}] rise]
    # rises 1 to 7 lie in the first frame, clear of the launch and of re-injection
    return [meas::free_period $rises 1 6]
}
set period_low [ring_period open_low.txt]
set period_high [ring_period open_high.txt]
set vlock [meas::lock_voltage $low $period_low $high $period_high 2.5e-9]
puts [format "open_low_mhz = %.2f" [expr {1e-6 / $period_low}]]
puts [format "open_high_mhz = %.2f" [expr {1e-6 / $period_high}]]
puts [format "vlock_v = %.4f" $vlock]

# the bench from the locked voltage, or from 30 mV either side of it
if {$bench eq "convert"} {
    run convert "convert from [format %.4f $vlock] V" [dict create vstart [format %.5f $vlock]] [deck_body convert]
} else {
    foreach {label offset} {above 0.03 below -0.03} {
        set start [format %.5f [expr {$vlock + $offset}]]
        run settle_$label "settle from $start V" [dict create vstart $start] [deck_body settle]
        file rename -force settle.txt settle_$label.txt
    }
}
cd $root
source [file join $root benches post $bench.tcl]
