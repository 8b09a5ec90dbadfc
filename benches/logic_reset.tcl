#!/usr/bin/env tclsh
cd [file dirname [file dirname [file normalize [info script]]]]
source scripts/logic_bench.tcl

set folder [logic_bench::folder logic_reset]
set nominal [model::read_parameters tests/cases/model_nominal.txt]
set corners $logic_bench::register_delays

# returns the unknown outputs of one run, or an empty string when it did not run to its summary
proc run {corner output internal release} {
    global folder nominal
    set name ${corner}_from_$release
    set parameters $nominal
    dict set parameters output_delay_ps $output
    dict set parameters internal_delay_ps $internal
    set parameter_file [model::write_parameters [file join $folder $name.txt] $parameters]
    set image [logic_bench::build $name logic_reset_tb benches/logic/logic_reset_tb.sv [file join $folder $name.vvp] \
        [list OUTPUT_DELAY_PS=$output INTERNAL_DELAY_PS=$internal RELEASE_FROM_EN=[expr {$release eq "en"}]]]
    if {$image eq ""} {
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
