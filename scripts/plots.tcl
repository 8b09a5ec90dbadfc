# datasheet plots from the records of one whole signoff run, outside CI: make plots RUN=... NAME=...
# a missing or unreadable record stops the script rather than drawing an empty plot

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh scripts/plots.tcl RUN_FOLDER RUN_NAME"
    exit 2
}
lassign $argv run name
set spec [file join $run spec]
set out [file join $root doc]
set work [file join $root build plots]
file mkdir $work

proc need {path} {
    if {![file readable $path]} {
        error "plots: no record $path"
    }
    return $path
}

proc gnuplot {script} {
    global work
    set file [open [file join $work plot.gp] w]
    puts $file $script
    close $file
    exec gnuplot [file join $work plot.gp] 2>@1
}

set style {set terminal pngcairo size 720,480 font ",10" noenhanced
set grid
set key top right}

# dnl and inl from the model
set corners {tt ss_cold ff_hot}
set plots_dnl {}
set plots_inl {}
foreach corner $corners {
    set table [need [file join $spec model $corner linearity.txt]]
    set rows 0
    set file [open $table r]
    foreach line [split [read $file] \n] {
        if {[string match #* $line] || [string trim $line] eq ""} continue
        if {[llength $line] != 3 || ![string is integer -strict [lindex $line 0]]
                || ![string is double -strict [lindex $line 1]]
                || ![string is double -strict [lindex $line 2]]} {
            error "plots: unreadable line '$line' in $table"
        }
        incr rows
    }
    close $file
    if {$rows != 64} {
        error "plots: $table holds $rows codes, not 64"
    }
    lappend plots_dnl "'$table' using 1:2 with steps title '$corner'"
    lappend plots_inl "'$table' using 1:3 with linespoints pointsize 0.5 title '$corner'"
}
gnuplot "$style
set output '[file join $out model_linearity.png]'
set multiplot layout 2,1 title \"Timed model, 16 points an LSB\\n$name\"
set ylabel 'DNL (LSB)'
set xrange \[0:64\]
plot [join $plots_dnl {, }]
set ylabel 'INL (LSB)'
set xlabel 'code'
plot [join $plots_inl {, }]
unset multiplot"

# re-injection step over corners and seeds
set values [need [file join $spec values.csv]]
set file [open $values r]
set lines [split [string trim [read $file]] \n]
close $file
if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
    error "plots: $values does not start with its header"
}
set points [open [file join $work step.dat] w]
set count 0
foreach line [lrange $lines 1 end] {
    set fields [split $line ,]
    if {[llength $fields] != 5} {
        error "plots: unreadable line '$line' in $values"
    }
    lassign $fields row where value unit netlist
    if {$row ni {reinjection_step reinjection_step_mismatch}} continue
    if {![string is double -strict $value] || $unit ne "ps"} {
        error "plots: unreadable step '$line' in $values"
    }
    puts $points "$count \"$where\" $value"
    incr count
}
close $points
# a seed whose bench gave no figure is left out and named in the title
if {$count < 3} {
    error "plots: $values holds $count re-injection steps, fewer than the three corners"
}
set absent [expr {8 - $count}]
set step_title "Re-injection step, schematic\\n$name"
if {$absent > 0} {
    append step_title " ($absent seeds gave no figure)"
}
gnuplot "$style
set output '[file join $out reinjection_step.png]'
set title \"$step_title\"
set ylabel 'largest step after lock (ps)'
set style fill solid 0.5
set boxwidth 0.6
set yrange \[0:*\]
set xtics rotate by -30
plot '[file join $work step.dat]' using 1:3:xtic(2) with boxes title 'step', 78 with lines dashtype 2 title 'limit 78 ps'"

# start-up at tt
set folder [file join $spec startup tt]
set table [meas::read_table [need [file join $folder enable.txt]]]
foreach column {time enable valid vctrl supply} {
    if {![dict exists $table $column]} {
        error "plots: enable.txt has no column $column"
    }
}
set first {}
set file [open [need [file join $folder post.log]] r]
foreach line [split [read $file] \n] {
    regexp {^first_code_ns = (\S+)} $line -> first
}
close $file
if {![string is double -strict $first]} {
    error "plots: the startup post at tt printed no first_code_ns"
}
set points [open [file join $work startup.dat] w]
foreach t [dict get $table time] en [dict get $table enable] valid [dict get $table valid] \
        vctrl [dict get $table vctrl] {
    puts $points [format "%.4f %.4f %.4f %.4f" [expr {$t * 1e9}] $en $valid $vctrl]
}
close $points
gnuplot "$style
set output '[file join $out startup_tt.png]'
set title \"Start-up after EN at tt, schematic\\n$name\"
set xlabel 'time (ns)'
set ylabel 'V'
set key bottom right
set arrow from $first, graph 0 to $first, graph 1 nohead dashtype 2
set label 'first valid code $first ns' at $first, graph 0.6 offset 1,0
plot '[file join $work startup.dat]' using 1:4 with lines title 'VCTRL', \
    '' using 1:2 with lines title 'EN', '' using 1:(\$3 * 0.5) with lines title 'VALID (scaled 0.5)'"

puts "plots: doc/model_linearity.png, doc/reinjection_step.png, doc/startup_tt.png from $run"
