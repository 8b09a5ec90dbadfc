package require Tcl 8.6
package require tcltest
namespace import tcltest::test

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts model.tcl]
set cases [file join $here cases]
set work [file join $root build model test_model]
file delete -force $work
file mkdir $work

set nominal [model::read_parameters [file join $cases model_nominal.txt]]

proc centres {codes} {
    lmap k $codes {expr {($k + 0.5) * 312.5}}
}

proc with {parameters args} {
    foreach {key values} $args {
        dict set parameters $key $values
    }
    return $parameters
}

# runs the built model on a parameter file as it is, so that the model's own reader is tested
proc run_file {name} {
    global work cases nominal
    set folder [file join $work reader]
    file mkdir $folder
    set image [model::build $folder [dict get $nominal output_delay_ps] [dict get $nominal internal_delay_ps]]
    set stops [file join $folder stops.txt]
    set file [open $stops w]
    puts $file "0 156.25"
    close $file
    set status [catch {exec vvp -n $image +model_parameters=[file join $cases $name] +stops=$stops \
        +codes=[file join $folder codes.txt] 2>@1} log]
    regexp {model: [^\n]*} $log message
    return [list $status [expr {[info exists message] ? $message : $log}]]
}

# parameter files

test parameters-1 {the nominal file holds every key} -body {
    list [dict keys $nominal] [dict get $nominal stage_ps] [dict get $nominal period_ps]
} -result {{period_ps crossing0_ps stage_ps step_ps sample_ps arbiter_ps stop_logic_ps ck_a_ps ck_b_ps ref_logic_ps output_delay_ps internal_delay_ps} {312.5 312.5 312.5 312.5 312.5 312.5 312.5 312.5} 20000}

test parameters-2 {written and read back unchanged} -body {
    set path [model::write_parameters [file join $work written.txt] [with $nominal step_ps -12.5]]
    set back [model::read_parameters $path]
    list [expr {$back eq [with $nominal step_ps -12.5]}] [dict get $back step_ps]
} -result {1 -12.5}

test parameters-3 {a dictionary without a key} -body {
    model::write_parameters [file join $work bad.txt] [dict remove $nominal ck_b_ps]
} -returnCodes error -result {model parameters: no ck_b_ps}

test parameters-4 {an unknown key} -body {
    model::write_parameters [file join $work bad.txt] [with $nominal stage_delay_ps 312.5]
} -returnCodes error -result {model parameters: unknown key 'stage_delay_ps'}

test parameters-5 {seven stages} -body {
    model::write_parameters [file join $work bad.txt] [with $nominal stage_ps [lrepeat 7 312.5]]
} -returnCodes error -match glob -result {model parameters: stage_ps needs 8 numbers*}

test parameters-6 {a value that is not a number} -body {
    model::write_parameters [file join $work bad.txt] [with $nominal arbiter_ps 1.4n]
} -returnCodes error -result {model parameters: arbiter_ps: not a finite number: '1.4n'}

foreach {name message} {
    model_unknown_key.txt {*unknown key 'stage_delay_ps'*}
    model_missing_key.txt {*no ck_b_ps}
    model_garbled.txt {*sample_ps: not a finite number: 'x'*}
    model_stray_value.txt {*arbiter_ps needs 1 numbers*}
    model_short_stage.txt {*stage_ps needs 8 numbers*}
    model_twice.txt {*period_ps given twice}
    no_such_file.txt {*cannot read*}
} {
    test read-$name "the Tcl reader refuses $name" -body {
        model::read_parameters [file join $cases $name]
    } -returnCodes error -match glob -result $message
}

# the model's own reader

foreach {name message} {
    model_unknown_key.txt {1 {*unknown key 'stage_delay_ps'}}
    model_missing_key.txt {1 {*no ck_b_ps}}
    model_garbled.txt {1 {*sample_ps needs 8 numbers}}
    model_stray_value.txt {1 {*arbiter_ps needs 1 numbers}}
    model_short_stage.txt {1 {*stage_ps needs 8 numbers}}
    model_twice.txt {1 {*period_ps given twice}}
    model_other_delay.txt {1 {*output_delay_ps is 770.000 but the logic was built with 390.000}}
    no_such_file.txt {1 {*cannot open parameter file*}}
} {
    test model-reader-$name "the model refuses $name" -body {
        run_file $name
    } -match glob -result $message
}

test model-reader-nominal {the model reads the nominal file} -body {
    run_file model_nominal.txt
} -match glob -result {0 *}

# known codes

test codes-1 {code centres and both edges at nominal} -body {
    set stops [concat [centres {0 1 7 8 31 32 62 63}] [lmap k {0 8 31 63} {expr {($k + 0.05) * 312.5}}] \
        [lmap k {0 7 32 63} {expr {($k + 0.95) * 312.5}}]]
    model::run [file join $work nominal] $nominal $stops
} -result {0 1 7 8 31 32 62 63 0 8 31 63 0 7 32 63}

test codes-2 {codes come back in the order of the stops} -body {
    model::run [file join $work nominal] $nominal [centres {40 3 63 0 20 50 10}]
} -result {40 3 63 0 20 50 10}

test codes-3 {arbiters sampling half an LSB late read the next code past the middle} -body {
    set late [with $nominal sample_ps [lrepeat 8 1306.25]]
    model::run [file join $work late] $late [lmap k {10 10 40 40} f {0.4 0.6 0.4 0.6} {expr {($k + $f) * 312.5}}]
} -result {10 11 40 41}

test codes-4 {a later crossing 0 reads the code below before the middle} -body {
    set late [with $nominal crossing0_ps 1306.25]
    model::run [file join $work late_zero] $late [lmap k {10 10 40 40} f {0.4 0.6 0.4 0.6} {expr {($k + $f) * 312.5}}]
} -result {9 10 39 40}

test codes-5 {a late ring stretches the frame before re-injection} -body {
    model::run [file join $work step] [with $nominal step_ps 200] [concat [centres {10 62}] 19000]
} -result {10 61 60}

test codes-6 {an early ring is caught up by the injected edge} -body {
    model::run [file join $work step] [with $nominal step_ps -200] [concat [centres {10 62}] 19000]
} -result {10 63 61}

test codes-7 {a step as long as the last stage} -body {
    model::run [file join $work step] [with $nominal step_ps 320] [centres {10}]
} -returnCodes error -match glob -result {*step_ps leaves crossing 63 after the injected edge*}

test codes-8 {a slow stage 0 widens code 0 and shifts the rest} -body {
    set slow [with $nominal stage_ps [concat 625 [lrepeat 7 312.5]]]
    model::run [file join $work stage] $slow [centres {1 2 8 9}]
} -result {0 1 8 8}

# launch

test launch-1 {a hold that falls after crossing 4 launches the ring late, and re-injection mends it} -body {
    model::run [file join $work late_hold] [with $nominal ref_logic_ps 2500] [centres {16 48}]
} -result {16 48}

test launch-2 {a hold that falls before crossing 0 launches the ring early} -body {
    model::run [file join $work early_hold] [with $nominal ref_logic_ps 100] [centres {16}]
} -returnCodes error -match glob -result {*the ring launched 1 times, last from 29340.0 ps, not once from 30000.0 ps*}

# stops and failures

test place-1 {stops at least 10 ns apart, lower and upper halves alternating} -body {
    model::place_stops {0 15000 5000 12000} 20000
} -result {{0 0 0} {3 0 12000} {2 1 5000} {1 1 15000}}

test run-1 {a stop without a valid code} -body {
    set garbled [with $nominal sample_ps [concat 2400 2400 [lrepeat 6 1150]] arbiter_ps 2600]
    model::run [file join $work garbled] $garbled {5000}
} -returnCodes error -match glob -result {model run: no valid code for the stop at 5000 ps*}

test run-2 {a stop outside the period} -body {
    model::run [file join $work nominal] $nominal {20000}
} -returnCodes error -match glob -result {*not a time within the period}

test run-3 {no stops} -body {
    model::run [file join $work nominal] $nominal {}
} -returnCodes error -result {model run: no stops}

test run-4 {no compiler on the path} -body {
    set path $::env(PATH)
    set ::env(PATH) [file join $work empty]
    set status [catch {model::run [file join $work no_compiler] $nominal {1000}} message]
    set ::env(PATH) $path
    list $status [string match {model run: iverilog failed*} $message]
} -result {1 1}

# summary

set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
