#!/usr/bin/env tclsh
package require Tcl 8.6
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source scripts/model.tcl

if {[info exists env(SIGNOFF_DIR)]} {
    set folder [file normalize $env(SIGNOFF_DIR)]
} else {
    set folder [file normalize build/model/logic_reset]
}
file mkdir $folder
set nominal [model::read_parameters tests/cases/model_nominal.txt]

# register delays in ps, as in benches/logic.tcl: sky130_fd_sc_hd ss_100C_1v60 dfrtp_1 and
# ff_n40C_1v95 dfxtp_1 at 0.1 ns slew and 5 fF
set corners {slow {771.1 1052.2} fast {209.4 229.9}}

# returns the unknown outputs of one run, or an empty string when it did not run to its summary
proc run {corner output internal release} {
    global folder nominal
    set name ${corner}_from_$release
    set parameters $nominal
    dict set parameters output_delay_ps $output
    dict set parameters internal_delay_ps $internal
    set parameter_file [model::write_parameters [file join $folder $name.txt] $parameters]
    set image [file join $folder $name.vvp]
    if {[catch {exec iverilog -g2012 -DTDC_LOGIC_TIMED -s logic_reset_tb \
            -Plogic_reset_tb.OUTPUT_DELAY_PS=$output -Plogic_reset_tb.INTERNAL_DELAY_PS=$internal \
            -Plogic_reset_tb.RELEASE_FROM_EN=[expr {$release eq "en"}] -o $image \
            rtl/tdc_logic.sv rtl/tdc_cosim.sv model/tdc_model.sv benches/logic/logic_reset_tb.sv 2>@1} message]} {
        puts "$name: build failed: $message"
        return ""
    }
    set status [catch {exec vvp -n $image +model_parameters=$parameter_file 2>@1} log]
    set unknown ""
    set valid_codes 0
    set launches 0
    foreach line [split $log \n] {
        if {[regexp {^unknown_outputs = (\d+)$} $line -> unknown]} {
        } elseif {[regexp {^valid_codes = (\d+)$} $line -> valid_codes]} {
        } elseif {[regexp {^launches = (\d+)$} $line -> launches]} {
        } elseif {[string match "UNKNOWN *" $line] || [regexp -nocase {fatal|error} $line]} {
            puts "$name: $line"
        }
    }
    # a run that never launched or gave no right valid code has not tested the outputs after reset
    if {$status != 0 || $unknown eq "" || $launches != 1 || $valid_codes == 0} {
        puts "$name: the testbench did not run to its summary ($launches launches, $valid_codes right valid codes)"
        return ""
    }
    puts "$name: $unknown unknown outputs, $valid_codes right valid codes"
    return $unknown
}

set unknown 0
set broken 0
dict for {corner delays} $corners {
    foreach release {en rst_n} {
        set count [run $corner {*}$delays $release]
        if {$count eq ""} {
            set broken 1
        } else {
            incr unknown $count
        }
    }
}
if {$broken} {
    puts "no figure: a run did not build or run to its summary"
    exit 1
}
puts "unknown_outputs = $unknown"
