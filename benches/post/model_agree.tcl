source [file join $root scripts model.tcl]

# the model at the convert run's code centres, parameters from the bench's own block runs and
# never from the convert run
set centres {}
set expected {}
foreach stop [schedule::convert_stops] {
    lassign $stop frame code
    lappend centres [expr {($code + 0.5) * $schedule::lsb * 1e12}]
    lappend expected $code
}
set codes [model::run [file join $dir model_centres] $model_parameters $centres]
set agree 0
set differ {}
foreach code $expected model $codes {
    if {[dict get $transistor_codes $code] eq $model} {
        incr agree
    } else {
        lappend differ "$code:[dict get $transistor_codes $code]:$model"
    }
}
if {[llength $differ] > 0} {
    puts "note: codes where the model differs (centre:transistors:model) [join $differ { }]"
}
puts "model_agree = $agree"
