package require Tcl 8.6
package provide model 1.0

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable keys {
        period_ps 1 crossing0_ps 1 stage_ps 8 step_ps 1 sample_ps 8 arbiter_ps 1 stop_logic_ps 1
        ck_a_ps 1 ck_b_ps 1 ref_logic_ps 1 output_delay_ps 1 internal_delay_ps 1
    }
    variable sources {rtl/tdc_logic.sv rtl/tdc_cosim.sv model/tdc_model.sv model/tdc_model_run.sv}
    variable headers {model/tdc_model_pins.svh}
    variable read_delay_ps 10000.0
}

# parameter files

proc model::check_values {key values} {
    variable keys
    if {![dict exists $keys $key]} {
        error "model parameters: unknown key '$key'"
    }
    set wanted [dict get $keys $key]
    if {[catch {llength $values} count] || $count != $wanted} {
        error "model parameters: $key needs $wanted numbers, got '$values'"
    }
    foreach x $values {
        if {![string is double -strict $x] || $x != $x || abs($x) > 1e12} {
            error "model parameters: $key: not a finite number: '$x'"
        }
    }
}

proc model::write_parameters {path parameters} {
    variable keys
    if {[catch {dict size $parameters}]} {
        error "model parameters: not a dictionary"
    }
    dict for {key values} $parameters {
        check_values $key $values
    }
    set lines {}
    foreach key [dict keys $keys] {
        if {![dict exists $parameters $key]} {
            error "model parameters: no $key"
        }
        lappend lines [join [concat $key [dict get $parameters $key]]]
    }
    set file [open $path w]
    puts $file [join $lines \n]
    close $file
    return $path
}

# the same rules as the model's own reader, so that a bench can start from a file and change it
proc model::read_parameters {path} {
    variable keys
    if {[catch {open $path r} file]} {
        error "model parameters: cannot read '$path'"
    }
    set text [read $file]
    close $file
    set parameters [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0 || [string index [lindex $fields 0] 0] eq "#"} {
            continue
        }
        set key [lindex $fields 0]
        if {[dict exists $parameters $key]} {
            error "model parameters: $path line $number: $key given twice"
        }
        if {[catch {check_values $key [lrange $fields 1 end]} message]} {
            error "$message ($path line $number)"
        }
        dict set parameters $key [lrange $fields 1 end]
    }
    foreach key [dict keys $keys] {
        if {![dict exists $parameters $key]} {
            error "model parameters: $path: no $key"
        }
    }
    return $parameters
}

# running the model

# Places stops, each a time in ps after a reference edge, in frames at least 10 ns apart.
# The lower and upper halves of the period alternate, so a sweep takes about two stops a frame.
proc model::place_stops {stops period} {
    variable read_delay_ps
    set lower {}
    set upper {}
    set index 0
    foreach stop $stops {
        if {![string is double -strict $stop] || $stop < 0 || $stop >= $period} {
            error "model run: stop '$stop' is not a time within the period"
        }
        if {$stop < $period / 2.0} {
            lappend lower [list $index $stop]
        } else {
            lappend upper [list $index $stop]
        }
        incr index
    }
    set order {}
    foreach low [lsort -real -index 1 $lower] high [lsort -real -index 1 $upper] {
        foreach stop [list $low $high] {
            if {$stop ne ""} {
                lappend order $stop
            }
        }
    }

    set placed {}
    set frame 0
    set previous -Inf
    foreach stop $order {
        lassign $stop index time
        while {$frame * $period + $time < $previous + $read_delay_ps} {
            incr frame
        }
        set previous [expr {$frame * $period + $time}]
        lappend placed [list $index $frame $time]
    }
    return $placed
}

# one build a run folder, unless the logic's delays or the sources change
proc model::build {folder output_delay internal_delay} {
    variable root
    variable sources
    variable headers
    set image [file join $folder tdc_model_run.vvp]
    set stamp [file join $folder tdc_model_run.delays]
    set wanted "$output_delay $internal_delay"
    if {[file exists $image] && [file exists $stamp]} {
        set file [open $stamp r]
        set built [string trim [read $file]]
        close $file
        set fresh [expr {$built eq $wanted}]
        foreach source [concat $sources $headers] {
            if {[file mtime [file join $root $source]] > [file mtime $image]} {
                set fresh 0
            }
        }
        if {$fresh} {
            return $image
        }
    }
    set paths {}
    foreach source $sources {
        lappend paths [file join $root $source]
    }
    file delete $image $stamp
    if {[catch {exec iverilog -g2012 -DTDC_LOGIC_TIMED -I [file join $root model] -s tdc_model_run \
            -Ptdc_model_run.OUTPUT_DELAY_PS=$output_delay -Ptdc_model_run.INTERNAL_DELAY_PS=$internal_delay \
            -o $image {*}$paths 2>@1} message]} {
        error "model run: iverilog failed: $message"
    }
    set file [open $stamp w]
    puts $file $wanted
    close $file
    return $image
}

# Runs the model with parameters (a dictionary) for stops in ps after a reference edge, and
# returns the code read 10 ns after each stop. A stop without a valid code is an error.
proc model::run {folder parameters stops} {
    if {[llength $stops] == 0} {
        error "model run: no stops"
    }
    file mkdir $folder
    set parameter_file [write_parameters [file join $folder parameters.txt] $parameters]
    set period [dict get $parameters period_ps]
    set image [build $folder [dict get $parameters output_delay_ps] [dict get $parameters internal_delay_ps]]

    set placed [place_stops $stops $period]
    set stop_file [file join $folder stops.txt]
    set file [open $stop_file w]
    foreach stop $placed {
        lassign $stop index frame time
        puts $file "$frame $time"
    }
    close $file

    set code_file [file join $folder codes.txt]
    file delete $code_file
    if {[catch {exec vvp -n $image +model_parameters=$parameter_file +stops=$stop_file \
            +codes=$code_file 2>@1} log]} {
        error "model run: vvp failed: [string trim $log]"
    }
    if {[catch {open $code_file r} file]} {
        error "model run: no codes written"
    }
    set lines [split [string trim [read $file]] \n]
    close $file

    if {[lindex $lines end] ne "done [llength $placed]"} {
        error "model run: the codes end without 'done [llength $placed]'"
    }
    set codes [lrepeat [llength $stops] {}]
    set expected 0
    foreach line [lrange $lines 0 end-1] stop $placed {
        lassign $stop index frame time
        if {![regexp {^(\d+) (\S+) (\S+)$} $line -> count code valid] || $count != $expected} {
            error "model run: unreadable line '$line'"
        }
        incr expected
        if {$valid ne "1" || ![string is digit -strict $code]} {
            error "model run: no valid code for the stop at $time ps (code $code, valid $valid)"
        }
        lset codes $index $code
    }
    return $codes
}
