#!/usr/bin/env tclsh
package require Tcl 8.6
package require json

namespace eval flow {
    variable scenes {slow fast}
    variable clocks {ck_a ck_b stop_ck ref_ck}
    variable outputs {tc hold pfd_clr code[0] code[1] code[2] code[3] code[4] code[5] valid}
}

proc flow::number {text what} {
    if {![string is double -strict $text] || [string match -nocase *nan* $text]
            || [string match -nocase *inf* $text]} {
        error "$what is not a number: '$text'"
    }
    return $text
}

proc flow::read_text {path} {
    if {![file isfile $path]} {
        error "missing $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# figures file of flow/sta.tcl
proc flow::read_figures {path} {
    variable scenes
    variable clocks
    variable outputs
    set figures {}
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} continue
        set where "$path line $number"
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            setup - hold {
                if {[llength $words] != 3} {
                    error "$where: unparsed line '$line'"
                }
                lassign $words kind scene value
                set key [list $kind $scene]
                set values [list [number $value "$where: slack"]]
            }
            insertion {
                if {[llength $words] != 6} {
                    error "$where: unparsed line '$line'"
                }
                lassign $words kind scene clock edge early late
                set key [list $kind $scene $clock $edge]
                set values [list [number $early "$where: delay"] [number $late "$where: delay"]]
            }
            output {
                if {[llength $words] != 6} {
                    error "$where: unparsed line '$line'"
                }
                lassign $words kind scene port clock early late
                set key [list $kind $scene $port]
                set values [list $clock [number $early "$where: delay"] [number $late "$where: delay"]]
            }
            default {
                error "$where: unparsed line '$line'"
            }
        }
        if {$scene ni $scenes} {
            error "$where: unknown scene $scene"
        }
        if {[dict exists $figures $key]} {
            error "$where: $key given twice"
        }
        dict set figures $key $values
    }
    foreach scene $scenes {
        foreach kind {setup hold} {
            if {![dict exists $figures [list $kind $scene]]} {
                error "$path: no $kind slack at $scene"
            }
        }
        foreach clock $clocks {
            if {![dict exists $figures [list insertion $scene $clock rise]]
                    && ![dict exists $figures [list insertion $scene $clock fall]]} {
                error "$path: no insertion delay of $clock at $scene"
            }
        }
        foreach port $outputs {
            if {![dict exists $figures [list output $scene $port]]} {
                error "$path: no clock-to-output delay of $port at $scene"
            }
        }
    }
    return $figures
}

proc flow::worst_slack {figures kind} {
    variable scenes
    set worst {}
    foreach scene $scenes {
        lappend worst [dict get $figures [list $kind $scene]]
    }
    return [tcl::mathfunc::min {*}$worst]
}

# Every delay kind must carry an early and a late derate, and the smallest margin is the figure.
proc flow::derate_percent {path} {
    set factors {}
    foreach line [split [read_text $path] \n] {
        set line [string trim $line]
        if {![string match "set_timing_derate*" $line]} continue
        if {![regexp {^set_timing_derate (-early|-late)((?: -(?:cell_delay|net_delay))*) (\S+)$} \
                $line -> side kinds factor]} {
            error "$path: derate not understood: '$line'"
        }
        if {$kinds eq ""} {
            set kinds {-cell_delay -net_delay}
        }
        foreach kind $kinds {
            dict set factors $side$kind [number $factor "$path: derate"]
        }
    }
    set margins {}
    foreach side {-early -late} sign {-1 1} {
        foreach kind {-cell_delay -net_delay} {
            if {![dict exists $factors $side$kind]} {
                error "$path: no $side derate on [string range $kind 1 end]"
            }
            lappend margins [expr {$sign * ([dict get $factors $side$kind] - 1.0) * 100.0}]
        }
    }
    return [expr {round([tcl::mathfunc::min {*}$margins] * 1e6) / 1e6}]
}

proc flow::route_violations {path} {
    set name detailedroute__route__drc_errors
    if {[catch {json::json2dict [read_text $path]} metrics]} {
        error "$path: $metrics"
    }
    if {![dict exists $metrics $name]} {
        error "$path: no $name"
    }
    set count [dict get $metrics $name]
    if {![string is integer -strict $count] || $count < 0} {
        error "$path: $name is not a count: '$count'"
    }
    return $count
}

# a variable as the flow's print target shows it
proc flow::printed_variable {text name} {
    set found {}
    foreach line [split $text \n] {
        if {[string match "$name: *" $line]} {
            lappend found [string trim [string range $line [string length "$name: "] end]]
        }
    }
    if {[llength $found] != 1 || [lindex $found 0] eq ""} {
        error "the flow printed no single value of $name"
    }
    return [lindex $found 0]
}

# Failing runs leave [ERROR lines, and an SDC name that matched nothing leaves a warning.
proc flow::check_log {path} {
    foreach line [split [read_text $path] \n] {
        if {[regexp {^\[ERROR } $line] || [regexp {^\[WARNING STA-\d+\].* not found} $line]} {
            error "$path: $line"
        }
    }
}

proc flow::write_delays {path figures run derate} {
    variable scenes
    variable clocks
    variable outputs
    set lines [list "# generated by scripts/flow.tcl from $run" \
        "# ns from the clock's edge at its port with the SDC's driving cell, timed with a $derate % derate, min early and max late" \
        [format "%-6s %-16s %-8s %-8s %8s %8s" corner kind name clock min_ns max_ns]]
    foreach scene $scenes {
        foreach clock $clocks {
            foreach edge {rise fall} {
                if {![dict exists $figures [list insertion $scene $clock $edge]]} continue
                lassign [dict get $figures [list insertion $scene $clock $edge]] early late
                lappend lines [format "%-6s %-16s %-8s %-8s %8.4f %8.4f" $scene insertion_$edge \
                    $clock $clock $early $late]
            }
        }
        foreach port $outputs {
            lassign [dict get $figures [list output $scene $port]] clock early late
            lappend lines [format "%-6s %-16s %-8s %-8s %8.4f %8.4f" $scene clock_to_output \
                $port $clock $early $late]
        }
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc flow::step_cpu_seconds {log_dir} {
    set total 0.0
    foreach log [glob -nocomplain -directory $log_dir *.log] {
        foreach {-> user system} [regexp -all -inline {CPU time: user ([0-9.]+) sys ([0-9.]+)} [read_text $log]] {
            set total [expr {$total + $user + $system}]
        }
    }
    return $total
}

proc flow::main {arguments} {
    global env
    set root [file dirname [file dirname [file normalize [info script]]]]
    cd $root

    set config flow/config.mk
    set delays ""
    if {[llength $arguments] % 2} {
        error "usage: tclsh scripts/flow.tcl ?-config FILE? ?-delays FILE?"
    }
    foreach {option argument} $arguments {
        switch -- $option {
            -config { set config $argument }
            -delays { set delays $argument }
            default { error "unknown option $option" }
        }
    }

    # tools and kit
    foreach tool {make yosys openroad} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not on the PATH"
        }
    }
    foreach name {FLOW_HOME PDK_ROOT} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set"
        }
    }
    if {![file isfile $env(FLOW_HOME)/Makefile]} {
        error "no flow in $env(FLOW_HOME)"
    }
    if {![file isfile $config]} {
        error "missing $config"
    }
    set config [file normalize $config]

    set out build/flow
    if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
        set out $env(SIGNOFF_DIR)
    }
    file mkdir $out
    set out [file normalize $out]
    if {$delays eq ""} {
        set delays $out/routed_delays.txt
    }

    # flow
    # Each run starts from an empty work folder, so no step is taken from an earlier run.
    set work $out/work
    file delete -force $work
    set make [list make -C $env(FLOW_HOME) DESIGN_CONFIG=$config WORK_HOME=$work]
    set started [clock seconds]
    if {[catch {exec {*}$make >& $out/flow.log}]} {
        error "the flow failed, see $out/flow.log"
    }
    set names {RESULTS_DIR LOG_DIR SLOW_LIB_FILES FAST_LIB_FILES SDC_FILE VERILOG_FILES}
    set printed [exec {*}$make -s {*}[lmap name $names {string cat print- $name}] 2>@1]
    foreach name $names {
        set setting($name) [printed_variable $printed $name]
    }
    foreach log [glob -nocomplain -directory $setting(LOG_DIR) *.log] {
        check_log $log
    }
    set violations [route_violations $setting(LOG_DIR)/5_2_route.json]

    # timing
    set env(FLOW_RESULTS_DIR) $setting(RESULTS_DIR)
    set env(FLOW_SLOW_LIB) $setting(SLOW_LIB_FILES)
    set env(FLOW_FAST_LIB) $setting(FAST_LIB_FILES)
    set env(FLOW_FIGURES) $out/sta_figures.txt
    set env(FLOW_REPORT) $out/sta_paths.rpt
    set env(FLOW_SESSION_SDC) $out/sta_session.sdc
    file delete $env(FLOW_FIGURES) $env(FLOW_SESSION_SDC)
    if {[catch {exec openroad -no_init -no_splash -exit flow/sta.tcl >& $out/sta.log}]} {
        error "the timing script failed, see $out/sta.log"
    }
    check_log $out/sta.log
    set figures [read_figures $env(FLOW_FIGURES)]
    set derate [derate_percent $env(FLOW_SESSION_SDC)]
    set elapsed [expr {[clock seconds] - $started}]

    set finished [clock format [clock seconds] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
    set folder $work
    if {[string first $root/ $work] == 0} {
        set folder [string range $work [string length $root/] end]
    }
    set sources [lmap file [concat $setting(VERILOG_FILES) $setting(SDC_FILE)] {file tail $file}]
    write_delays $delays $figures "the flow run in $folder of $finished ([join $sources {, }])" $derate

    foreach scene {slow fast} {
        puts [format "%s: worst setup %.3f ns, worst hold %.3f ns" $scene \
            [dict get $figures [list setup $scene]] [dict get $figures [list hold $scene]]]
    }
    puts [format "flow and timing: %d s, %.0f s of CPU in the flow's steps" $elapsed \
        [step_cpu_seconds $setting(LOG_DIR)]]
    puts "paths: $env(FLOW_REPORT)"
    puts [format "setup_slack_ns = %.4f" [worst_slack $figures setup]]
    puts [format "hold_slack_ns = %.4f" [worst_slack $figures hold]]
    puts "derate_pct = $derate"
    puts "route_violations = $violations"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {flow::main $argv} message]} {
        puts stderr "flow: $message"
        exit 1
    }
}
