source [file join $root scripts model.tcl]
source [file join $root scripts linearity.tcl]

# the model swept 16 points to an LSB across the period, parameters from the bench's own block runs
set times [linearity::sweep_times 16]
set codes [model::run [file join $dir model_sweep] $model_parameters $times]
set result [linearity::analyse $times $codes]
foreach note [linearity::notes $result] {
    puts $note
}
# each code's DNL and each transition's INL, for the datasheet's plot (scripts/plots.tcl)
set file [open [file join $dir linearity.txt] w]
puts $file "# code dnl_lsb inl_lsb, timed model, parameters from this run's block runs"
set code 0
foreach dnl [dict get $result dnl] inl [dict get $result inl] {
    puts $file [format "%d %.5f %.5f" $code $dnl $inl]
    incr code
}
close $file
puts [format "dnl_lsb = %.4f" [dict get $result dnl_lsb]]
puts [format "inl_lsb = %.4f" [dict get $result inl_lsb]]
puts [format "offset_lsb = %.4f" [dict get $result offset_lsb]]
