proc need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "sta.tcl: $name is not set"
    }
    return $::env($name)
}

proc need_file {path} {
    if {![file isfile $path]} {
        error "sta.tcl: missing $path"
    }
    return $path
}

set results [need FLOW_RESULTS_DIR]
set figures_file [need FLOW_FIGURES]
set report_file [need FLOW_REPORT]
set session_sdc [need FLOW_SESSION_SDC]
set scenes {slow fast}

# design
define_corners {*}$scenes
foreach scene $scenes variable {FLOW_SLOW_LIB FLOW_FAST_LIB} {
    foreach liberty [need $variable] {
        read_liberty -corner $scene [need_file $liberty]
    }
}
read_db [need_file $results/6_final.odb]
read_sdc [need_file $results/6_final.sdc]

# One RC corner, so both scenes take the same SPEF.
foreach scene $scenes {
    read_spef -corner $scene [need_file $results/6_final.spef]
}

set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# worst slack
proc worst_slack {scene side} {
    set ends [find_timing_paths -path_delay $side -scenes $scene -group_path_count 1 -sort_by_slack]
    if {![llength $ends]} {
        error "sta.tcl: no $side path at $scene"
    }
    set worst ""
    foreach end $ends {
        set slack [get_property $end slack]
        if {$worst eq "" || $slack < $worst} {
            set worst $slack
        }
    }
    return $worst
}

# arrivals
# Each path at a vertex is tagged with its scene, min or max, clock and clock edge. The time
# returned counts from that clock edge.
proc arrivals {pin clock edge scene side} {
    set mark [expr {$edge eq "rise" ? "^" : "v"}]
    set edge_time [[sta::find_clock $clock] time $edge]
    set times {}
    foreach vertex [$pin vertices] {
        if {$vertex eq "NULL"} continue
        foreach transition {rise fall} {
            set paths [$vertex path_iterator $transition $side]
            while {[$paths has_next]} {
                set path [$paths next]
                if {[regexp {^\S+ (\S+) [v^](?:min|max) (\S+) ([v^])} [$path tag] -> tag_scene tag_clock tag_mark]
                        && $tag_scene eq $scene && $tag_clock eq $clock && $tag_mark eq $mark} {
                    lappend times [sta::time_sta_ui [expr {[$path arrival] - $edge_time}]]
                }
            }
            $paths finish
        }
    }
    return $times
}

proc spread {pins clock edge scene what} {
    set early {}
    set late {}
    foreach pin $pins {
        lappend early {*}[arrivals $pin $clock $edge $scene min]
        lappend late {*}[arrivals $pin $clock $edge $scene max]
    }
    if {![llength $early] || ![llength $late]} {
        error "sta.tcl: no arrival of $clock at $what at $scene"
    }
    return [list [tcl::mathfunc::min {*}$early] [tcl::mathfunc::max {*}$late]]
}

set figures [open $figures_file w]
foreach scene $scenes {
    puts $figures "setup $scene [worst_slack $scene max]"
    puts $figures "hold $scene [worst_slack $scene min]"
}

# clock trees and outputs
foreach scene $scenes {
    foreach clock {ck_a ck_b stop_ck ref_ck} {
        foreach edge {rise fall} {
            set pins [all_registers -${edge}_clock $clock -clock_pins]
            if {![llength $pins]} continue
            lassign [spread $pins $clock $edge $scene "the registers"] early late
            puts $figures "insertion $scene $clock $edge $early $late"
        }
    }
    foreach {ports clock} {tc ck_b hold ref_ck pfd_clr ck_a {code[*] valid} ck_a} {
        foreach port [get_ports $ports] {
            set name [get_full_name $port]
            lassign [spread [list [sta::get_port_pin $port]] $clock rise $scene $name] early late
            puts $figures "output $scene $name $clock $early $late"
        }
    }
}
close $figures

# constraints as timed, the derates among them
write_sdc -no_timestamp $session_sdc

# paths for the reader
report_checks -path_delay max -scenes slow -group_path_count 3 -format full_clock > $report_file
report_checks -path_delay min -scenes slow -group_path_count 3 -format full_clock >> $report_file
report_checks -path_delay max -scenes fast -group_path_count 3 -format full_clock >> $report_file
report_checks -path_delay min -scenes fast -group_path_count 3 -format full_clock >> $report_file
