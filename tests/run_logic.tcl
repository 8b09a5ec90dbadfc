#!/usr/bin/env tclsh
# Runs the logic testbench with the counter clocks ideal, late and early by three quarter steps.
package require Tcl 8.6
cd [file dirname [file dirname [file normalize [info script]]]]
file mkdir build

set passed 0
set failed 0
foreach {run skew} {ideal 0 late 3 early -3} {
    set image build/tdc_logic_tb_$run
    if {[catch {exec iverilog -g2012 -P tdc_logic_tb.SKEW_QUARTERS=$skew -o $image \
            rtl/tdc_logic.sv rtl/tdc_cosim.sv tests/logic/tdc_logic_tb.sv 2>@1} message]} {
        puts "$run: build failed: $message"
        incr failed
        continue
    }
    set status [catch {exec vvp -n $image 2>@1} log]
    set summary ""
    foreach line [split $log \n] {
        if {[string match "*finish called*" $line]} {
            continue
        }
        puts $line
        if {[regexp {^(\d+) passed, (\d+) failed$} $line -> good bad]} {
            set summary [list $good $bad]
        }
    }
    if {$summary eq ""} {
        puts "$run: no summary line"
        incr failed
        continue
    }
    incr passed [lindex $summary 0]
    incr failed [lindex $summary 1]
    if {$status != 0 && [lindex $summary 1] == 0} {
        puts "$run: testbench exited with an error"
        incr failed
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
