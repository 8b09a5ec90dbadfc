#!/usr/bin/env tclsh
# Runs the logic testbench in each delay case. A listed miss is run and reported but does not
# set the exit status.
package require Tcl 8.6
cd [file dirname [file dirname [file normalize [info script]]]]
file mkdir build/logic

# name, corner (0 ideal, 1 slow, 2 fast), trees of ck_a, ck_b, the stop clock and ref_ck in ns
set cases {
    ideal                 0 0.0  0.0  0.0  0.0
    slow                  1 0.0  0.0  0.0  0.0
    fast                  2 0.0  0.0  0.0  0.0
    slow_trees_late       1 0.7  0.7  0.65 0.7
    fast_trees_late       2 0.7  0.7  0.65 0.7
    slow_counters_late    1 0.7  0.7  0.55 0.7
    fast_counters_late    2 0.7  0.7  0.55 0.7
    slow_stop_late        1 0.45 0.45 0.65 0.45
    fast_stop_late        2 0.45 0.45 0.65 0.45
    slow_counters_split   1 0.7  0.5  0.6  0.7
    fast_counters_split   2 0.5  0.7  0.6  0.5
}

# A counter tree 0.7 ns from the stop tree puts the coarse read outside the window that any
# split of four values of f leaves (0.43 ns wide with the Liberty delays), and a 0.7 ns stop
# tree at the slow corner puts the latency up to 20 ps over 10 ns.
set listed_misses {
    slow_counters_late_0.7 1 0.7  0.7  0.0  0.7
    fast_stop_late_0.7     2 0.0  0.0  0.7  0.0
    slow_stop_tree_0.7     1 0.7  0.7  0.7  0.7
}

proc run_case {name corner tree_a tree_b tree_stop tree_ref} {
    set image build/logic/tdc_logic_tb_$name
    set parameters [list -Ptdc_logic_tb.CORNER=$corner -Ptdc_logic_tb.TREE_A=$tree_a \
        -Ptdc_logic_tb.TREE_B=$tree_b -Ptdc_logic_tb.TREE_STOP=$tree_stop -Ptdc_logic_tb.TREE_REF=$tree_ref]
    if {[catch {exec iverilog -g2012 -DTDC_LOGIC_TIMED -I tests/logic {*}$parameters -o $image \
            rtl/tdc_logic.sv rtl/tdc_cosim.sv tests/logic/tdc_logic_tb.sv 2>@1} message]} {
        puts "$name: build failed: $message"
        return {0 1}
    }
    set status [catch {exec vvp -n $image 2>@1} log]
    set summary ""
    set failures 0
    foreach line [split $log \n] {
        if {[regexp {^(\d+) passed, (\d+) failed$} $line -> good bad]} {
            set summary [list $good $bad]
        } elseif {[string match "FAIL *" $line]} {
            if {[incr failures] <= 10} {
                puts "$name: $line"
            }
        } elseif {[regexp {^(latency_ns|stops) = } $line] || [regexp -nocase {fatal|error} $line]} {
            puts "$name: $line"
        }
    }
    if {$failures > 10} {
        puts "$name: [expr {$failures - 10}] more failures"
    }
    if {$summary eq ""} {
        puts "$name: no summary line"
        return {0 1}
    }
    if {$status != 0 && [lindex $summary 1] == 0} {
        puts "$name: testbench exited with an error"
        lset summary 1 1
    }
    puts "$name: [lindex $summary 0] passed, [lindex $summary 1] failed"
    return $summary
}

set passed 0
set failed 0
foreach {name corner tree_a tree_b tree_stop tree_ref} $cases {
    lassign [run_case $name $corner $tree_a $tree_b $tree_stop $tree_ref] good bad
    incr passed $good
    incr failed $bad
}
foreach {name corner tree_a tree_b tree_stop tree_ref} $listed_misses {
    lassign [run_case $name $corner $tree_a $tree_b $tree_stop $tree_ref] good bad
    puts "$name: listed miss, $bad failed"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
