set root [pwd]
set spice_dir $root/spice
set gds_dir $root/build/gds
set work_dir $root/build/layout
set cells {tap_gate tap_buffer retime_ff select delay_cell mdll_core}
file mkdir $gds_dir $work_dir
cd $work_dir
# stale views must not survive a failed run
file delete {*}[glob -nocomplain *.mag]
foreach cell $cells { file delete $gds_dir/$cell.gds }

# placement grid, in um
# every leaf cell is one row: vss rail, nfet row, channel, pfet row, vdd rail
# nfet terminals reach the lower channel tracks on met1, pfet terminals the upper ones,
# and met3 verticals join the two halves and leave the cell at its bottom edge
array set grid {
    rail     0.40
    gap      0.34
    pitch    0.48
    track    0.32
    column   0.16
    clear    0.28
    slot     0.70
    matched  0.96
    narrow   0.20
    margin   0.50
    tie      2.40
}

proc on_grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}

proc pin {name index layer x1 y1 x2 y2} {
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    label $name c $layer
    port make $index
}

proc via1_at {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2_at {x y} {
    rect metal3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc bbox_union {boxes} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach b $boxes {
        lassign $b a b2 c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b2)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# schematic reader

proc read_subckt {file name} {
    set handle [open $file]
    set text [read $handle]
    close $handle
    set lines {}
    foreach line [split $text \n] {
        set line [string trim [lindex [split $line ";"] 0]]
        if {[string match +* $line]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set inside 0
    set result [dict create ports {} devices {} instances {} ideal {}]
    foreach line $lines {
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $name} {
            set inside 1
            dict set result ports [lrange $words 2 end]
            continue
        }
        if {!$inside} continue
        if {$first eq ".ends"} break
        switch -glob -- $first {
            x* {
                set nodes {}
                set params {}
                foreach word [lrange $words 1 end] {
                    if {[string first = $word] > 0} {
                        lassign [split $word =] key value
                        dict set params [string tolower $key] $value
                    } else {
                        lappend nodes $word
                    }
                }
                set model [lindex $nodes end]
                set nodes [lrange $nodes 0 end-1]
                if {[string match sky130_fd_pr__* $model]} {
                    lassign $nodes d g s b
                    set type [expr {[string match *pfet* $model] ? "p" : "n"}]
                    dict lappend result devices [dict create name [lindex $words 0] model $model \
                        type $type d $d g $g s $s b $b w [dict get $params w] l [dict get $params l]]
                } else {
                    dict lappend result instances [list [lindex $words 0] $model $nodes]
                }
            }
            c* - r* - l* {
                dict lappend result ideal [lindex $words 0]
            }
        }
    }
    return $result
}

# kit devices
# the gate contact faces the channel: on top for nfets, below for pfets

proc device {model w l right} {
    global devices
    set key "$model $w $l $right"
    if {[info exists devices($key)]} {
        return $devices($key)
    }
    set top [expr {[string match *pfet* $model] ? 0 : 1}]
    set cell [magic::gencell_makecell sky130::$model w $w l $l nf 1 m 1 topc $top botc [expr {!$top}] grc $right]
    writeall force $cell

    set handle [open $cell.mag]
    set lines [split [read $handle] \n]
    close $handle
    set scale 0.005
    set layer ""
    array set shapes {}
    foreach line $lines {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} {
            set scale [expr {0.01 * $a / $b}]
        } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
        } elseif {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            lappend shapes($layer) [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
                [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        } elseif {[regexp {FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            set ring [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
                [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        }
    }
    set diffs {}
    set contacts {}
    foreach name {ndiff pdiff} {
        if {[info exists shapes($name)]} { set diffs $shapes($name) }
    }
    foreach name {ndiffc pdiffc} {
        if {[info exists shapes($name)]} { set contacts $shapes($name) }
    }
    lassign [bbox_union $diffs] -> dy1 -> dy2
    set left {}; set right {}; set gate {}
    foreach r $shapes(metal1) {
        lassign $r x1 y1 x2 y2
        if {$y2 <= $dy1 || $y1 >= $dy2} {
            lappend gate $r
        } elseif {$x1 + $x2 < 0} {
            lappend left $r
        } else {
            lappend right $r
        }
    }
    set leftc {}; set rightc {}
    foreach r $contacts {
        if {[lindex $r 0] < 0} { lappend leftc $r } else { lappend rightc $r }
    }
    set result [dict create cell $cell ring $ring \
        left [bbox_union $left] right [bbox_union $right] gate [bbox_union $gate] \
        leftc [bbox_union $leftc] rightc [bbox_union $rightc] \
        poly [bbox_union $shapes(polycont)]]
    set devices($key) $result
    return $result
}

# leaf row planning

proc rail_of {type} {
    return [expr {$type eq "p" ? "VDD" : "VSS"}]
}

proc plan_row {cell devices ports order {near {}}} {
    global plan grid

    # placement, in the given order and then the schematic's
    set ranked {}
    foreach dev $devices {
        set index [lsearch -exact $order [dict get $dev name]]
        if {$index < 0} { set index [expr {1000 + [llength $ranked]}] }
        lappend ranked [list $index $dev]
    }
    set cursor(p) 0.0
    set cursor(n) 0.0
    set placed {}
    set terminals {}
    set ranked [lsort -integer -index 0 $ranked]
    foreach item $ranked {
        set last([dict get [lindex $item 1] type]) [dict get [lindex $item 1] name]
    }
    foreach item $ranked {
        set dev [lindex $item 1]
        set type [dict get $dev type]
        # neighbours share a side of their guard rings, which carries the contacts of the right one
        set right [expr {[dict get $dev name] eq $last($type)}]
        set geo [device [dict get $dev model] [dict get $dev w] [dict get $dev l] $right]
        lassign [dict get $geo ring] rx1 ry1 rx2 ry2
        set x [expr {$cursor($type) + $grid(gap) / 2 + 0.085 - $rx1}]
        set cursor($type) [expr {$cursor($type) + $rx2 - $rx1}]
        if {[dict get $dev b] ne [rail_of $type]} {
            error "$cell: [dict get $dev name] has its body off the rail"
        }
        lassign [dict get $geo gate] gx1 gy1 gx2 gy2
        set half [expr {$grid(column) / 2}]
        set columns [list \
            s [expr {$x + $gx1 - $grid(clear) - $half}] \
            g [expr {$x + ($gx1 + $gx2) / 2}] \
            d [expr {$x + $gx2 + $grid(clear) + $half}]]
        foreach {side cx} $columns {
            set net [dict get $dev $side]
            if {$net eq [rail_of $type]} continue
            if {$net in {VDD VSS}} {
                error "$cell: [dict get $dev name] ties $side to the other rail"
            }
            lappend terminals [list $net $type $cx]
        }
        lappend placed [list $dev $geo $x $columns]
    }
    set width [expr {max($cursor(p), $cursor(n)) + 0.17 + $grid(gap)}]

    # nets: columns per half, and one met3 vertical where a net needs both halves or leaves the cell
    set nets [dict create]
    foreach t $terminals {
        lassign $t net type cx
        dict lappend nets $net $type $cx
    }
    foreach port $ports {
        if {$port ni {VDD VSS} && ![dict exists $nets $port]} {
            error "$cell: port $port has no device"
        }
    }
    set slots {}
    set verticals [dict create]
    dict for {net items} $nets {
        set types [dict keys [dict create {*}$items]]
        set port [expr {$net in $ports}]
        if {!$port && [llength $types] == 1} continue
        set xs {}
        foreach {type cx} $items { lappend xs $cx }
        set want [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2}]
        set best ""
        for {set k 0} {$k < 400} {incr k} {
            set sx [expr {0.35 + $k * $grid(slot)}]
            if {$sx in $slots} continue
            if {$best eq "" || abs($sx - $want) < abs($best - $want)} { set best $sx }
            if {$sx > $want + $grid(slot)} break
        }
        lappend slots $best
        dict set verticals $net $best
        set width [expr {max($width, $best + 0.35)}]
    }

    # spans, then left-edge track assignment in each half
    set spans(p) {}
    set spans(n) {}
    dict for {net items} $nets {
        set half_xs(p) {}
        set half_xs(n) {}
        foreach {type cx} $items { lappend half_xs($type) $cx }
        if {[dict exists $verticals $net]} {
            set vx [dict get $verticals $net]
            if {[llength $half_xs(p)]} { lappend half_xs(p) $vx }
            lappend half_xs(n) $vx
        }
        foreach type {p n} {
            if {![llength $half_xs($type)]} continue
            lappend spans($type) [list $net [expr {[tcl::mathfunc::min {*}$half_xs($type)] - 0.25}] \
                [expr {[tcl::mathfunc::max {*}$half_xs($type)] + 0.25}]]
        }
    }
    # nets named near get their own tracks next to the devices, in the order given for each half
    set tracks [dict create]
    foreach type {n p} {
        set first [expr {[dict exists $near $type] ? [dict get $near $type] : {}}]
        set ordered {}
        foreach net $first {
            foreach span $spans($type) {
                if {[lindex $span 0] eq $net} { lappend ordered $span }
            }
        }
        foreach span [lsort -real -index 1 $spans($type)] {
            if {[lindex $span 0] ni $first} { lappend ordered $span }
        }
        set ends {}
        foreach span $ordered {
            lassign $span net x1 x2
            set chosen -1
            for {set i 0} {$i < [llength $ends] && $net ni $first} {incr i} {
                if {[lindex $ends $i] + 0.2 < $x1} { set chosen $i; break }
            }
            if {$chosen < 0} {
                lappend ends $x2
                set chosen [expr {[llength $ends] - 1}]
            } else {
                lset ends $chosen $x2
            }
            dict set tracks $net $type [list $chosen $x1 $x2]
        }
        set count($type) [llength $ends]
    }

    set plan($cell) [dict create kind row width $width placed $placed nets $nets \
        verticals $verticals tracks $tracks lower $count(n) upper $count(p) ports $ports bottom 0.0]
    return $plan($cell)
}

# common row height, from the tallest devices and the busiest channel

proc set_height {cells} {
    global plan grid height
    set ntop 0.0
    set pheight 0.0
    set count 0
    foreach cell $cells {
        foreach item [dict get $plan($cell) placed] {
            lassign $item dev geo x
            lassign [dict get $geo ring] rx1 ry1 rx2 ry2
            if {[dict get $dev type] eq "n"} {
                set ntop [expr {max($ntop, $ry2 - $ry1)}]
            } else {
                set pheight [expr {max($pheight, $ry2 - $ry1)}]
            }
        }
        set count [expr {max($count, [dict get $plan($cell) lower] + [dict get $plan($cell) upper])}]
    }
    set height(channel) [expr {$grid(rail) / 2 + $ntop + 0.085 + $grid(margin)}]
    set height(tracks) $count
    set height(well) [expr {$height(channel) + $count * $grid(pitch) + $grid(margin)}]
    set height(cell) [on_grid [expr {$height(well) + 0.085 + $pheight + $grid(rail) / 2}]]
    set height(well) [expr {$height(well) - 0.25}]
}

proc track_y {type index} {
    global grid height
    if {$type eq "n"} {
        return [expr {$height(channel) + ($index + 0.5) * $grid(pitch)}]
    }
    # upper tracks count down from the top of the channel
    return [expr {$height(channel) + ($height(tracks) - $index - 0.5) * $grid(pitch)}]
}

proc draw_row {cell} {
    global plan grid height
    set p $plan($cell)
    set width [on_grid [dict get $p width]]
    dict set plan($cell) width $width
    set top $height(cell)
    set tracks [dict get $p tracks]
    load $cell
    set half [expr {$grid(column) / 2}]

    # devices, body ties and terminals
    foreach item [dict get $p placed] {
        lassign $item dev geo x columns
        set type [dict get $dev type]
        lassign [dict get $geo ring] rx1 ry1 rx2 ry2
        # devices hang from the channel to keep the terminal columns short, and a strap
        # takes each guard ring to its rail
        if {$type eq "n"} {
            set y [expr {$height(channel) - $grid(margin) - 0.085 - $ry2}]
            set rail_y [expr {$y + $ry1}]
            set edge [expr {$y + $ry2}]
            rect metal1 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] [expr {$rail_y + 0.15}]
        } else {
            set y [expr {$height(channel) + $height(tracks) * $grid(pitch) + $grid(margin) + 0.085 - $ry1}]
            set rail_y [expr {$y + $ry2}]
            set edge [expr {$y + $ry1}]
            rect metal1 [expr {$x - 0.15}] [expr {$rail_y - 0.15}] [expr {$x + 0.15}] $top
        }
        box values [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
        getcell [dict get $geo cell] child 0 0
        rect viali [expr {$x - 0.085}] [expr {$rail_y - 0.085}] [expr {$x + 0.085}] [expr {$rail_y + 0.085}]

        foreach side {s g d} {
            set net [dict get $dev $side]
            set metal [dict get $geo [dict get {s left g gate d right} $side]]
            lassign $metal mx1 my1 mx2 my2
            set mx1 [expr {$x + $mx1}]; set mx2 [expr {$x + $mx2}]
            set my1 [expr {$y + $my1}]; set my2 [expr {$y + $my2}]
            if {$net eq [rail_of $type]} {
                # tie to the guard ring in li
                if {$side eq "g"} {
                    # the contact pad alone is under the met1 minimum area
                    if {$type eq "n"} {
                        rect metal1 $mx1 $my1 $mx2 [expr {$my2 + 0.12}]
                    } else {
                        rect metal1 $mx1 [expr {$my1 - 0.12}] $mx2 $my2
                    }
                    lassign [dict get $geo poly] cx1 cy1 cx2 cy2
                    rect locali [expr {$x + $cx1}] [expr {$y + $cy1}] [expr {$x + $cx2}] [expr {$y + $cy2}]
                    rect locali [expr {$x + $cx1}] [expr {min($y + $cy1, $edge)}] \
                        [expr {$x + $cx2}] [expr {max($y + $cy2, $edge)}]
                } elseif {$side eq "s"} {
                    lassign [dict get $geo leftc] cx1 cy1 cx2 cy2
                    rect locali [expr {$x + $rx1 - 0.085}] [expr {$y + $cy1}] [expr {$x + $cx2}] [expr {$y + $cy2}]
                } else {
                    lassign [dict get $geo rightc] cx1 cy1 cx2 cy2
                    rect locali [expr {$x + $cx1}] [expr {$y + $cy1}] [expr {$x + $rx2 + 0.085}] [expr {$y + $cy2}]
                }
                continue
            }
            set cx [dict get $columns $side]
            lassign [dict get $tracks $net $type] index
            set ty [track_y $type $index]
            if {$side eq "s"} {
                rect metal1 [expr {$cx - $half}] $my1 $mx2 $my2
            } elseif {$side eq "d"} {
                rect metal1 $mx1 $my1 [expr {$cx + $half}] $my2
            }
            if {$type eq "n"} {
                rect metal1 [expr {$cx - $half}] $my1 [expr {$cx + $half}] $ty
            } else {
                rect metal1 [expr {$cx - $half}] $ty [expr {$cx + $half}] $my2
            }
            via1_at $cx $ty
        }
    }

    # channel
    dict for {net halves} $tracks {
        set ys {}
        dict for {type track} $halves {
            lassign $track index x1 x2
            set ty [track_y $type $index]
            rect metal2 $x1 [expr {$ty - $grid(track) / 2}] $x2 [expr {$ty + $grid(track) / 2}]
            lappend ys $ty
        }
        if {[dict exists $p verticals $net]} {
            set vx [dict get $p verticals $net]
            foreach ty $ys { via2_at $vx $ty }
            set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.19}]
            set y1 [expr {$net in [dict get $p ports] ? 0.0 : [tcl::mathfunc::min {*}$ys] - 0.19}]
            rect metal3 [expr {$vx - 0.19}] $y1 [expr {$vx + 0.19}] $y2
        }
    }

    # rails and well
    rect metal1 0 0 $width $grid(rail)
    rect metal1 0 [expr {$top - $grid(rail)}] $width $top
    rect nwell 0 $height(well) $width [expr {$top + 0.1}]

    # ports
    set index 0
    set stubs {}
    foreach port [dict get $p ports] {
        incr index
        if {$port eq "VSS"} {
            pin VSS $index metal1 0 0 $width $grid(rail)
        } elseif {$port eq "VDD"} {
            pin VDD $index metal1 0 [expr {$top - $grid(rail)}] $width $top
        } else {
            set vx [dict get $p verticals $port]
            lassign [dict get $tracks $port n] track
            set ty [track_y n $track]
            # labels sit on the vertical, clear of the via
            set ly [expr {$ty - 0.45}]
            pin $port $index metal3 [expr {$vx - 0.1}] [expr {$ly - 0.1}] [expr {$vx + 0.1}] [expr {$ly + 0.1}]
            lappend stubs $port $vx
        }
    }
    dict set plan($cell) stubs $stubs
}

# assemblies: member cells side by side on shared rails, wired in a channel below them
# on met2 tracks, reached by the members' met3 verticals

proc plan_assembly {cell members ports matched {exported 1}} {
    global plan grid
    set x 0.0
    set extents {}
    set placed {}
    set pins [dict create]
    set taken {}
    foreach member $members {
        lassign $member name child map flip
        if {$child eq "tie"} {
            lappend placed [list $name tie $x]
            set tie_x $x
            set x [expr {$x + $grid(tie)}]
            continue
        }
        set p $plan($child)
        lappend placed [list $name $child $x $flip]
        lappend extents [list $x [expr {$x + [dict get $p width]}] [dict get $p bottom]]
        foreach {port sx} [dict get $p stubs] {
            set net [dict get $map $port]
            set ax [expr {$flip eq "h" ? $x + [dict get $p width] - $sx : $x + $sx}]
            dict lappend pins $net [list $ax [dict get $p bottom]]
            lappend taken $ax
        }
        set x [expr {$x + [dict get $p width]}]
    }
    set width $x
    set top [expr {-$grid(margin)}]

    # matched nets sit nearest the row, each between two vss shields and lengthened to the
    # longest of them
    set tracks [dict create]
    set depth 0.0
    set floor 0.0
    if {[llength $matched]} {
        set low 1e9
        set high -1e9
        set longest 0.0
        foreach net $matched {
            set xs {}
            foreach pin [dict get $pins $net] { lappend xs [lindex $pin 0] }
            set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
            set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
            set run($net) [list $x1 $x2]
            set low [expr {min($low, $x1)}]
            set high [expr {max($high, $x2)}]
            set longest [expr {max($longest, $x2 - $x1)}]
        }
        puts [format "%s: matched runs %.1f um" $cell $longest]
        set shield_x1 [expr {$tie_x + 1.55}]
        set depth [expr {[clearance $extents $shield_x1 $high] - $grid(pitch) / 2}]
        foreach net $matched {
            lassign $run($net) x1 x2
            if {$x1 + $longest <= $high} {
                set x2 [expr {$x1 + $longest}]
            } else {
                set x1 [expr {$x2 - $longest}]
            }
            set depth [expr {$depth + $grid(matched)}]
            dict lappend tracks VSS [list $depth $shield_x1 $high $grid(narrow)]
            set depth [expr {$depth + $grid(matched)}]
            dict set tracks $net [list [list $depth $x1 $x2 $grid(narrow)]]
        }
        set depth [expr {$depth + $grid(matched)}]
        dict lappend tracks VSS [list $depth $shield_x1 $high $grid(narrow)]
        set floor $depth
    }

    # own port verticals, clear of the members' ones
    set verticals [dict create]
    if {$exported} {
        foreach port $ports {
            if {$port in {VDD VSS}} continue
            set xs {}
            foreach pin [dict get $pins $port] { lappend xs [lindex $pin 0] }
            set want [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2}]
            set best ""
            for {set sx 0.35} {$sx < $width - 0.35} {set sx [expr {$sx + 0.05}]} {
                set free 1
                foreach other $taken {
                    if {abs($other - $sx) < $grid(slot)} { set free 0; break }
                }
                if {$free && ($best eq "" || abs($sx - $want) < abs($best - $want))} { set best $sx }
            }
            if {$best eq ""} { error "$cell: no room for the vertical of $port" }
            lappend taken $best
            dict set verticals $port [on_grid $best]
        }
    }

    # the rest by left edge; rail nets reach the straps in the tie column
    set spans {}
    dict for {net list} $pins {
        if {$net in $matched} continue
        if {[llength $list] < 2 && $net ni $ports && $net ni {VDD VSS}} continue
        set xs {}
        foreach pin $list { lappend xs [lindex $pin 0] }
        if {[dict exists $verticals $net]} { lappend xs [dict get $verticals $net] }
        if {$net eq "VDD"} { lappend xs [expr {$tie_x + 1.1}] }
        if {$net eq "VSS"} { lappend xs [expr {$tie_x + 1.8}] }
        lappend spans [list $net [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]]
    }
    # a track passes under a deeper member only below that member's own channel
    set ends {}
    set depths {}
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net x1 x2
        set need [clearance $extents $x1 $x2]
        set chosen -1
        for {set i 0} {$i < [llength $ends]} {incr i} {
            if {[lindex $ends $i] + 0.2 < $x1 && [lindex $depths $i] >= $need} { set chosen $i; break }
        }
        if {$chosen < 0} {
            set below [expr {[llength $depths] ? [lindex $depths end] : $depth}]
            lappend depths [expr {max($below + $grid(pitch), $need)}]
            lappend ends $x2
            set chosen [expr {[llength $ends] - 1}]
        } else {
            lset ends $chosen $x2
        }
        dict lappend tracks $net [list [lindex $depths $chosen] $x1 $x2]
    }
    if {[llength $depths]} { set depth [lindex $depths end] }
    # room below the last track for a met3 stub of minimum area
    set bottom [expr {$top - $depth - $grid(pitch) / 2 - 0.5}]

    set plan($cell) [dict create kind assembly width $width placed $placed pins $pins \
        tracks $tracks verticals $verticals ports $ports top $top bottom $bottom floor $floor \
        matched $matched]
    return $plan($cell)
}

proc draw_assembly {cell} {
    global plan grid height
    set p $plan($cell)
    set width [on_grid [dict get $p width]]
    dict set plan($cell) width $width
    set top [dict get $p top]
    set bottom [on_grid [dict get $p bottom]]
    set cell_top $height(cell)
    load $cell

    foreach item [dict get $p placed] {
        lassign $item name child x flip
        if {$child eq "tie"} {
            set tie_x $x
            continue
        }
        if {$flip eq "h"} {
            set x [expr {$x + [dict get $plan($child) width]}]
            box values [on_grid $x]um 0um [on_grid $x]um 0um
            getcell $child h child 0 0
        } else {
            box values [on_grid $x]um 0um [on_grid $x]um 0um
            getcell $child child 0 0
        }
    }

    # tracks, and the members' verticals carried down to them
    set y_of [dict create]
    dict for {net list} [dict get $p tracks] {
        foreach track $list {
            lassign $track depth x1 x2 wide
            if {$wide eq ""} { set wide $grid(track) }
            set ty [expr {$top - $depth}]
            rect metal2 $x1 [expr {$ty - $wide / 2}] $x2 [expr {$ty + $wide / 2}]
            dict lappend y_of $net $ty
        }
    }
    dict for {net list} [dict get $p pins] {
        if {![dict exists $y_of $net]} continue
        set ty [lindex [dict get $y_of $net] 0]
        # matched nets all run their verticals to the last shield, for equal crossings
        set end [expr {$net in [dict get $p matched] ? $top - [dict get $p floor] : $ty}]
        foreach pin $list {
            lassign $pin px py
            rect metal3 [expr {$px - 0.19}] [expr {$end - 0.19}] [expr {$px + 0.19}] $py
            via2_at $px $ty
            rect metal2 [expr {$px - 0.19}] [expr {$ty - 0.16}] [expr {$px + 0.19}] [expr {$ty + 0.16}]
        }
    }

    # rail straps in the tie column
    if {[info exists tie_x]} {
        if {[dict exists $y_of VSS]} {
            set sx [expr {$tie_x + 1.8}]
            set ys [dict get $y_of VSS]
            rect metal1 [expr {$sx - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.16}] [expr {$sx + 0.15}] $grid(rail)
            foreach ty $ys {
                via1_at $sx $ty
                rect metal2 [expr {$sx - 0.16}] [expr {$ty - 0.16}] [expr {$sx + 0.16}] [expr {$ty + 0.16}]
            }
        }
        if {[dict exists $y_of VDD]} {
            # vdd comes down on met3 from the top rail, past the row
            set sx [expr {$tie_x + 1.1}]
            set ry [expr {$cell_top - $grid(rail) / 2}]
            via1_at [expr {$tie_x + 0.4}] $ry
            rect metal2 [expr {$tie_x + 0.24}] [expr {$ry - 0.16}] [expr {$sx + 0.2}] [expr {$ry + 0.16}]
            via2_at $sx $ry
            set ty [lindex [dict get $y_of VDD] 0]
            rect metal3 [expr {$sx - 0.19}] [expr {$ty - 0.19}] [expr {$sx + 0.19}] [expr {$ry + 0.19}]
            via2_at $sx $ty
        }
    }

    # rails and well across the whole row, ties included
    rect metal1 0 0 $width $grid(rail)
    rect metal1 0 [expr {$cell_top - $grid(rail)}] $width $cell_top
    rect nwell 0 $height(well) $width [expr {$cell_top + 0.1}]

    # ports
    set index 0
    set stubs {}
    foreach port [dict get $p ports] {
        incr index
        if {$port eq "VSS"} {
            pin VSS $index metal1 0 0 $width $grid(rail)
            continue
        } elseif {$port eq "VDD"} {
            pin VDD $index metal1 0 [expr {$cell_top - $grid(rail)}] $width $cell_top
            continue
        }
        set ty [lindex [dict get $y_of $port] 0]
        if {[dict exists $p verticals $port]} {
            set vx [dict get $p verticals $port]
            rect metal3 [expr {$vx - 0.19}] $bottom [expr {$vx + 0.19}] [expr {$ty + 0.19}]
            via2_at $vx $ty
            lappend stubs $port $vx
            set ly [expr {$ty - 0.45}]
        } else {
            set vx [lindex [dict get $p pins $port] 0 0]
            set ly [expr {$ty + 0.45}]
        }
        pin $port $index metal3 [expr {$vx - 0.1}] [expr {$ly - 0.1}] [expr {$vx + 0.1}] [expr {$ly + 0.1}]
    }
    dict set plan($cell) stubs $stubs
}

proc clearance {extents x1 x2} {
    global grid
    set need [expr {$grid(pitch) / 2}]
    foreach extent $extents {
        lassign $extent left right bottom
        if {$right > $x1 && $left < $x2} {
            set need [expr {max($need, $grid(pitch) / 2 - $bottom)}]
        }
    }
    return $need
}

proc identity {ports} {
    set map [dict create]
    foreach port $ports { dict set map $port $port }
    return $map
}

proc member {instance subckt {flip ""}} {
    global schematic
    lassign $instance name model nodes
    set map [dict create]
    foreach port [dict get $schematic($model) ports] node $nodes {
        dict set map $port $node
    }
    return [list $name $model $map $flip]
}

proc find_instance {subckt name} {
    global schematic
    foreach instance [dict get $schematic($subckt) instances] {
        if {[lindex $instance 0] eq $name} { return $instance }
    }
    error "$subckt has no $name"
}

proc main {} {
    global spice_dir gds_dir cells schematic plan height

    # schematics

    foreach name {tap_gate tap_buffer retime_ff select delay_cell mdll_core} {
        set schematic($name) [read_subckt $spice_dir/$name.spice $name]
        if {[llength [dict get $schematic($name) ideal]]} {
            puts "note: $name holds ideal elements [dict get $schematic($name) ideal]"
        }
    }

    # the select's own gates form a row cell beside its flip-flop
    set select_devices [dict get $schematic(select) devices]
    set select_nets [dict get $schematic(select) ports]
    foreach instance [dict get $schematic(select) instances] {
        lappend select_nets {*}[lindex $instance 2]
    }
    set gate_ports {}
    foreach dev $select_devices {
        foreach side {d g s} {
            set net [dict get $dev $side]
            if {$net in $select_nets && $net ni $gate_ports} { lappend gate_ports $net }
        }
    }
    set gate_ports [concat {VDD VSS} [lsearch -all -inline -not -regexp $gate_ports {^(VDD|VSS)$}]]

    # the outp half has more nfets and the outn half more pfets, so each row runs from
    # its fuller half to the other through the keepers, clamps and enable inverter
    set delay_order {
        XSP1 XPA1 XPB1 XPD1 XPE1 XKP2 XCL2 XENP XCL1 XKP1 XQA2 XTB2 XTC2 XPE2 XPD2 XPB2 XPA2 XSP2
        XSN1 XNA1 XNB1 XND1 XNE1 XQA1 XTB1 XTC1 XKN2 XCL3 XENN XCL4 XKN1 XNE2 XND2 XNB2 XNA2 XSN2
    }

    # the outputs and inputs alternate in nearness between the halves, for equal loads
    set delay_near {p {OUTP OUTN AN AP} n {OUTN OUTP AP AN}}

    # dummies copy the delay cell's outer devices with every terminal on its rail
    set dummies {}
    foreach dev [dict get $schematic(delay_cell) devices] {
        if {[dict get $dev name] ni {XSP1 XSN1}} continue
        set rail [rail_of [dict get $dev type]]
        lappend dummies [dict replace $dev name [dict get $dev name]_DUMMY d $rail g $rail s $rail]
    }

    set row_cells {tap_gate tap_buffer retime_ff select_gates delay_cell ring_dummy}
    foreach cell {tap_gate tap_buffer retime_ff delay_cell} {
        plan_row $cell [dict get $schematic($cell) devices] [dict get $schematic($cell) ports] \
            [expr {$cell eq "delay_cell" ? $delay_order : {}}] \
            [expr {$cell eq "delay_cell" ? $delay_near : {}}]
    }
    plan_row select_gates $select_devices $gate_ports {}
    plan_row ring_dummy $dummies {VDD VSS} {}
    set_height $row_cells
    foreach cell $row_cells {
        draw_row $cell
    }

    # select: flip-flop and gates
    plan_assembly select [list \
        [member [find_instance select XFF] select] \
        [list XGATES select_gates [identity $gate_ports]]] \
        [dict get $schematic(select) ports] {}
    draw_assembly select

    # core: one row, found by search over orders, mirrors and tap sides. the select sits
    # next to cell 1, which its sel and selb drive, at the cost of longer wires to tap 5
    # and tap gate 7, and of about 8 um on the longest phase run. every second-level gate
    # sits beside its tap buffer.
    set core_members [list [list TIE tie {}] [list XDL ring_dummy [identity {VDD VSS}]]]
    foreach {name flip} {XT2 "" XG2 "" XT6 "" XG6 "" X3 h X4 "" XT3 "" XG3 "" XT7 "" XG7 ""
            X2 "" XT1 "" XG1 "" XT5 "" X1 h XS h XT4 "" XG4 "" XT0 "" XG0 ""} {
        lappend core_members [member [find_instance mdll_core $name] mdll_core $flip]
    }
    lappend core_members [list XDR ring_dummy [identity {VDD VSS}]]
    plan_assembly mdll_core $core_members [dict get $schematic(mdll_core) ports] \
        {P0 P4 P1 P5 P2 P6 P3 P7} 0
    draw_assembly mdll_core

    # reports and gds
    foreach cell $cells {
        load $cell
        select top cell
        lassign [box values] x1 y1 x2 y2
        set w [expr {($x2 - $x1) * 0.005}]
        set h [expr {($y2 - $y1) * 0.005}]
        puts [format "cell %s %.2f x %.2f um, %.0f um2" $cell $w $h [expr {$w * $h}]]
        gds write $gds_dir/$cell.gds
    }
    puts "channel tracks per leaf $height(tracks), row height $height(cell) um"
}

if {[catch main message]} {
    puts stderr "layout: $message"
    exit 1
}
quit -noprompt
