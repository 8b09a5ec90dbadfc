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
# and met3 verticals join the two halves. blocks stack rows of leaf cells and wire them
# on met2 bands laid over the device rows, which hold no met2 of their own.
array set grid {
    rail     0.40
    gap      0.34
    pitch    0.48
    wire     0.20
    column   0.16
    clear    0.28
    slot     0.70
    margin   0.15
    band     0.60
    abut     0.20
    split    0.60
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

proc plan_row {cell devices ports style {order {}} {flipped {}} {near {}}} {
    global plan grid

    # placement, in the given order and then the schematic's. a flipped device swaps its
    # source and drain, which LVS permutes.
    set ranked {}
    foreach dev $devices {
        set index [lsearch -exact $order [dict get $dev name]]
        if {$index < 0} { set index [expr {1000 + [llength $ranked]}] }
        if {[dict get $dev name] in $flipped} {
            set dev [dict replace $dev s [dict get $dev d] d [dict get $dev s]]
        }
        lappend ranked [list $index $dev]
    }
    set cursor(p) 0.0
    set cursor(n) 0.0
    set placed {}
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
        lappend placed [list $dev $geo $x $columns]
    }
    set width [expr {max($cursor(p), $cursor(n)) + 0.17 + $grid(gap)}]

    # a drain that faces its neighbour's source on the same net is joined to it on met1
    # across the shared ring side, and only the drain is routed further
    set jumpers {}
    set joined [dict create]
    set previous(p) -1
    set previous(n) -1
    set index 0
    foreach item $placed {
        set dev [lindex $item 0]
        set type [dict get $dev type]
        if {$previous($type) >= 0} {
            set net [dict get [lindex $placed $previous($type) 0] d]
            if {$net eq [dict get $dev s] && $net ne [rail_of $type]} {
                lappend jumpers [list $previous($type) $index]
                dict set joined $index,s 1
            }
        }
        set previous($type) $index
        incr index
    }

    # terminals off the rails
    set nets [dict create]
    set index 0
    foreach item $placed {
        lassign $item dev geo x columns
        set type [dict get $dev type]
        foreach {side cx} $columns {
            set net [dict get $dev $side]
            if {$net eq [rail_of $type]} continue
            if {$net in {VDD VSS}} {
                error "$cell: [dict get $dev name] ties $side to the other rail"
            }
            if {[dict exists $joined $index,$side]} continue
            dict lappend nets $net [list $type $cx $index $side]
        }
        incr index
    }
    foreach port $ports {
        if {$port ni {VDD VSS} && ![dict exists $nets $port]} {
            error "$cell: port $port has no device"
        }
    }

    # a net needs a vertical where it has both halves or is a port, and a track in each
    # half that it must join or leave; a single terminal that is no port needs neither
    set routed [dict create]
    set slots {}
    set verticals [dict create]
    set halves [dict create]
    dict for {net items} $nets {
        set count(p) 0
        set count(n) 0
        foreach item $items { incr count([lindex $item 0]) }
        set vertical [expr {$net in $ports || ($count(p) && $count(n))}]
        set used {}
        foreach type {p n} {
            if {$count($type) && ($vertical || $count($type) > 1)} { lappend used $type }
        }
        if {![llength $used]} continue
        dict set halves $net $used
        set xs {}
        foreach item $items {
            lassign $item type cx index side
            if {$type in $used} {
                dict set routed $index,$side 1
                lappend xs $cx
            }
        }
        if {!$vertical} continue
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
    dict for {net used} $halves {
        foreach type $used {
            set xs {}
            foreach item [dict get $nets $net] {
                if {[lindex $item 0] eq $type} { lappend xs [lindex $item 1] }
            }
            if {[dict exists $verticals $net]} { lappend xs [dict get $verticals $net] }
            lappend spans($type) [list $net [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] \
                [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]]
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

    set plan($cell) [dict create kind row style $style width $width placed $placed \
        verticals $verticals tracks $tracks lower $count(n) upper $count(p) ports $ports \
        jumpers $jumpers routed $routed]
    return $plan($cell)
}

# row heights of a style, from its tallest devices and busiest channel

proc set_height {style cells} {
    global plan grid heights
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
    set channel [expr {$grid(rail) / 2 + $ntop + 0.085 + $grid(margin)}]
    set well [expr {$channel + $count * $grid(pitch) + $grid(margin)}]
    set top [on_grid [expr {$well + 0.085 + $pheight + $grid(rail) / 2}]]
    set heights($style) [dict create channel $channel tracks $count well [expr {$well - 0.25}] cell $top]
}

proc track_y {style type index} {
    global grid heights
    set channel [dict get $heights($style) channel]
    if {$type eq "n"} {
        return [expr {$channel + ($index + 0.5) * $grid(pitch)}]
    }
    # upper tracks count down from the top of the channel
    set count [dict get $heights($style) tracks]
    return [expr {$channel + ($count - $index - 0.5) * $grid(pitch)}]
}

proc draw_row {cell} {
    global plan grid heights
    set p $plan($cell)
    set style [dict get $p style]
    set channel [dict get $heights($style) channel]
    set count [dict get $heights($style) tracks]
    set width [on_grid [dict get $p width]]
    dict set plan($cell) width $width
    set top [dict get $heights($style) cell]
    set tracks [dict get $p tracks]
    set routed [dict get $p routed]
    set placed [dict get $p placed]
    load $cell
    set half [expr {$grid(column) / 2}]

    # devices, body ties and terminals
    set index 0
    set metals {}
    set pads [dict create]
    foreach item $placed {
        lassign $item dev geo x columns
        set type [dict get $dev type]
        lassign [dict get $geo ring] rx1 ry1 rx2 ry2
        # devices hang from the channel to keep the terminal columns short, and a strap
        # takes each guard ring to its rail
        if {$type eq "n"} {
            set y [expr {$channel - $grid(margin) - 0.085 - $ry2}]
            set rail_y [expr {$y + $ry1}]
            set edge [expr {$y + $ry2}]
            rect metal1 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] [expr {$rail_y + 0.15}]
        } else {
            set y [expr {$channel + $count * $grid(pitch) + $grid(margin) + 0.085 - $ry1}]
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
            dict set metals $index,$side [list $mx1 $my1 $mx2 $my2]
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
            if {![dict exists $routed $index,$side]} continue
            set cx [dict get $columns $side]
            lassign [dict get $tracks $net $type] track
            set ty [track_y $style $type $track]
            # a source or drain leaves its metal at the channel end only
            if {$side ne "g"} {
                if {$type eq "n"} {
                    set my1 [expr {$my2 - 0.3}]
                } else {
                    set my2 [expr {$my1 + 0.3}]
                }
            }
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
            dict lappend pads $net,$type [list [expr {$cx - 0.16}] [expr {$cx + 0.16}] $ty]
        }
        incr index
    }

    # jumpers, a short bar at the channel end of both metals
    foreach jumper [dict get $p jumpers] {
        lassign $jumper left right
        lassign [dict get $metals $left,d] ax1 ay1 ax2 ay2
        lassign [dict get $metals $right,s] bx1 by1 bx2 by2
        if {[dict get [lindex $placed $left 0] type] eq "n"} {
            set y2 [expr {min($ay2, $by2)}]
            set y1 [expr {$y2 - 0.3}]
        } else {
            set y1 [expr {max($ay1, $by1)}]
            set y2 [expr {$y1 + 0.3}]
        }
        rect metal1 $ax1 $y1 $bx2 $y2
    }

    # channel
    set pins {}
    dict for {net halves} $tracks {
        set ys {}
        dict for {type track} $halves {
            lassign $track index x1 x2
            set ty [track_y $style $type $index]
            rect metal2 $x1 [expr {$ty - $grid(wire) / 2}] $x2 [expr {$ty + $grid(wire) / 2}]
            lappend ys $ty
            if {[dict exists $p verticals $net]} {
                set vx [dict get $p verticals $net]
                dict lappend pads $net,$type [list [expr {$vx - 0.19}] [expr {$vx + 0.19}] $ty]
            }
        }
        if {[dict exists $p verticals $net]} {
            set vx [dict get $p verticals $net]
            foreach ty $ys { via2_at $vx $ty }
            set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.19}]
            set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.19}]
            # a port on one track is lengthened to the met3 minimum area
            if {$y2 - $y1 < 0.7} { set y1 [expr {$y2 - 0.7}] }
            rect metal3 [expr {$vx - 0.19}] $y1 [expr {$vx + 0.19}] $y2
            if {$net in [dict get $p ports]} {
                dict set pins $net [list $vx $y1 $y2 [tcl::mathfunc::min {*}$ys]]
            }
        }
    }

    # via pads on the narrow tracks, merged where they would leave a notch
    dict for {key list} $pads {
        set merged {}
        foreach pad [lsort -real -index 0 $list] {
            lassign $pad x1 x2 ty
            if {[llength $merged] && $x1 - [lindex $merged end 1] < 0.3} {
                lset merged end 1 [expr {max([lindex $merged end 1], $x2)}]
            } else {
                lappend merged [list $x1 $x2 $ty]
            }
        }
        foreach pad $merged {
            lassign $pad x1 x2 ty
            rect metal2 $x1 [expr {$ty - 0.16}] $x2 [expr {$ty + 0.16}]
        }
    }

    # rails and well
    rect metal1 0 0 $width $grid(rail)
    rect metal1 0 [expr {$top - $grid(rail)}] $width $top
    rect nwell 0 [dict get $heights($style) well] $width [expr {$top + 0.1}]

    # ports, labelled on the lowest via of each vertical
    set index 0
    set stubs {}
    foreach port [dict get $p ports] {
        incr index
        if {$port eq "VSS"} {
            pin VSS $index metal1 0 0 $width $grid(rail)
        } elseif {$port eq "VDD"} {
            pin VDD $index metal1 0 [expr {$top - $grid(rail)}] $width $top
        } else {
            lassign [dict get $pins $port] vx y1 y2 ly
            pin $port $index metal3 [expr {$vx - 0.1}] [expr {$ly - 0.1}] [expr {$vx + 0.1}] [expr {$ly + 0.1}]
            lappend stubs [list $port $vx $y1 $y2]
        }
    }
    dict set plan($cell) stubs $stubs
}

# blocks: rows of leaf cells stacked from the top, upright or flipped, joined on met2 bands
# that lie over the device rows between two channels. a met3 vertical drops from a band
# track to each pin, the met3 vertical of a leaf port. straps in the end columns join the
# rails, and feeds carry nets across a middle row.

proc build_block {cell rows ports {options {}}} {
    global plan grid heights
    set below [expr {[dict exists $options below] ? [dict get $options below] : 0}]
    set priority [expr {[dict exists $options first] ? [dict get $options first] : {}}]

    # end columns: straps at both ends, feeds at the left
    set feeds {}
    foreach row $rows {
        if {[dict exists $row feeds]} { lappend feeds {*}[dict get $row feeds] }
    }
    set left [expr {(2 + [llength $feeds]) * $grid(slot)}]
    set right [expr {2 * $grid(slot)}]

    # a middle row may move by up to 0.7 um to break a cycle of vertical constraints
    set nudge [expr {[dict exists $options nudge] ? [dict get $options nudge] : -1}]
    for {set attempt 0} {$attempt < 15} {incr attempt} {
        set shift [expr {($attempt + 1) / 2 * 0.1 * ($attempt % 2 ? 1 : -1)}]
        set routed 1

        # members and their pins, with y taken from the bottom of the row as drawn
        set pins [dict create]
        set inner 0.0
        set count [llength $rows]
        for {set k 0} {$k < $count} {incr k} {
            set row [lindex $rows $k]
            set style [dict get $row style]
            set h($k) [dict get $heights($style) cell]
            set orient($k) [dict get $row orient]
            set channel [dict get $heights($style) channel]
            set span [expr {[dict get $heights($style) tracks] * $grid(pitch)}]
            if {$orient($k) eq "up"} {
                set low($k) $channel
                set high($k) [expr {$channel + $span}]
            } else {
                set low($k) [expr {$h($k) - $channel - $span}]
                set high($k) [expr {$h($k) - $channel}]
            }
            set x [expr {$left + [dict get $row start] + ($k == $nudge ? $shift : 0.0)}]
            set placed($k) {}
            foreach member [dict get $row members] {
                lassign $member name child map flip
                set w [dict get $plan($child) width]
                lappend placed($k) [list $child $x $flip]
                foreach stub [dict get $plan($child) stubs] {
                    lassign $stub port vx y1 y2
                    set net [dict get $map $port]
                    set ax [expr {$flip eq "h" ? $x + $w - $vx : $x + $vx}]
                    if {$orient($k) eq "down"} {
                        lassign [list [expr {$h($k) - $y2}] [expr {$h($k) - $y1}]] y1 y2
                    }
                    dict lappend pins $net [list $k $ax $y1 $y2]
                }
                set x [expr {$x + $w}]
            }
            set inner [expr {max($inner, $x)}]
            set feed_x [expr {2 * $grid(slot)}]
            if {[dict exists $row feeds]} {
                foreach net [dict get $row feeds] {
                    set fx [expr {$feed_x + $grid(slot) / 2}]
                    dict lappend pins $net [list $k $fx 0.0 $h($k) feed]
                    set feed_x [expr {$feed_x + $grid(slot)}]
                }
            }
        }
        set width [on_grid [expr {$inner + $right}]]
        # each end has the strap of one net inside the other, and every tie of that net
        # runs to it, so that no tie track crosses a via stack of the other net
        set strap_x(VSS) [list [expr {1.5 * $grid(slot)}] [expr {$width - $grid(slot) / 2}]]
        set strap_x(VDD) [list [expr {$grid(slot) / 2}] [expr {$width - 1.5 * $grid(slot)}]]

        # bands: band k lies below row k. a net is wired in every band between its rows, and a
        # net of one row in the band below it, or above it in the last row.
        set last_band [expr {$below ? $count - 1 : $count - 2}]
        set points [dict create]
        dict for {net list} $pins {
            set members {}
            foreach pin $list { lappend members [lindex $pin 0] }
            set members [lsort -integer -unique $members]
            if {$net in {VDD VSS}} {
                foreach k $members {
                    set band [expr {$k <= $last_band ? $k : $k - 1}]
                    set sx [lindex $strap_x($net) [expr {$net eq "VDD"}]]
                    dict lappend points $band [list $net $sx strap 0 0]
                    foreach pin $list {
                        if {[lindex $pin 0] == $k} {
                            dict lappend points $band [list $net [lindex $pin 1] \
                                [expr {$band == $k ? "above" : "below"}] {*}[lrange $pin 2 3]]
                        }
                    }
                }
                continue
            }
            set first [lindex $members 0]
            set final [lindex $members end]
            if {$final - $first + 1 != [llength $members]} {
                error "$cell: $net skips a row"
            }
            if {$first == $final} {
                set bands [list [expr {$first <= $last_band ? $first : $first - 1}]]
            } else {
                set bands {}
                for {set b $first} {$b < $final} {incr b} { lappend bands $b }
            }
            foreach band $bands {
                set found 0
                foreach pin $list {
                    set k [lindex $pin 0]
                    if {$k == $band} {
                        dict lappend points $band [list $net [lindex $pin 1] above {*}[lrange $pin 2 3]]
                        incr found
                    } elseif {$k == $band + 1} {
                        dict lappend points $band [list $net [lindex $pin 1] below {*}[lrange $pin 2 3]]
                        incr found
                    }
                }
                if {$found < 2 && $net ni $ports} {
                    dict set points $band [lrange [dict get $points $band] 0 end-$found]
                }
            }
        }

        # tracks of each band
        for {set band 0} {$band <= $last_band} {incr band} {
            set tracks($band) [dict create]
            set depth($band) 0
            if {![dict exists $points $band]} continue
            set spans [dict create]
            foreach point [dict get $points $band] {
                lassign $point net px
                if {[dict exists $spans $net]} {
                    lassign [dict get $spans $net] x1 x2
                    dict set spans $net [list [expr {min($x1, $px - 0.25)}] [expr {max($x2, $px + 0.25)}]]
                } else {
                    dict set spans $net [list [expr {$px - 0.25}] [expr {$px + 0.25}]]
                }
            }
            # a port's track runs on past its last via, for the label
            dict for {net span} $spans {
                if {$net in $ports && $net ni {VDD VSS}} {
                    dict set spans $net [list [lindex $span 0] [expr {[lindex $span 1] + 0.5}]]
                }
            }
            set packed [pack_band [dict get $points $band] $spans $priority]
            if {$packed eq ""} {
                set routed 0
                set left_over [dict keys $spans]
                break
            }
            lassign $packed order depth($band)
            set tracks($band) $order
            set span_of($band) $spans
        }
        if {$routed} break
    }
    if {!$routed} {
        error "$cell: a band has a cycle among $left_over"
    }

    # rows from the top down: a row sits under the band above it, and under the row above
    # it on a shared rail or apart from it where the rails differ
    set bottom(0) 0.0
    for {set k 0} {$k < $count} {incr k} {
        if {$k > 0} {
            set band [expr {$k - 1}]
            set floor [expr {$bottom($band) + $low($band) - $grid(band) - \
                ($depth($band) - 1) * $grid(pitch) - $grid(band)}]
            if {!$depth($band)} { set floor [expr {$bottom($band) + $low($band)}] }
            set upper_rail [expr {$orient($band) eq "up" ? "VSS" : "VDD"}]
            set lower_rail [expr {$orient($k) eq "up" ? "VDD" : "VSS"}]
            set shared($k) [expr {$upper_rail eq $lower_rail}]
            set apart [expr {$shared($k) ? $grid(abut) : $grid(split)}]
            set bottom($k) [on_grid [expr {min($bottom($band) - $apart - $h($k), $floor - $high($k))}]]
        }
        if {$k <= $last_band} {
            set band_top($k) [expr {$bottom($k) + $low($k) - $grid(band)}]
        }
    }

    load $cell
    for {set k 0} {$k < $count} {incr k} {
        foreach item $placed($k) {
            lassign $item child x flip
            set w [dict get $plan($child) width]
            if {$orient($k) eq "up"} {
                set at [list $x $bottom($k)]
                set turn [expr {$flip eq "h" ? "h" : "0"}]
            } else {
                set at [list $x [expr {$bottom($k) + $h($k)}]]
                set turn [expr {$flip eq "h" ? "180" : "v"}]
            }
            if {$flip eq "h"} { lset at 0 [expr {$x + $w}] }
            box values [on_grid [lindex $at 0]]um [on_grid [lindex $at 1]]um \
                [on_grid [lindex $at 0]]um [on_grid [lindex $at 1]]um
            if {$turn eq "0"} {
                getcell $child child 0 0
            } else {
                getcell $child $turn child 0 0
            }
        }

        # rails and well across the whole row, end columns included
        set y0 $bottom($k)
        set y1 [expr {$y0 + $h($k)}]
        set style [dict get [lindex $rows $k] style]
        set well [dict get $heights($style) well]
        if {$orient($k) eq "up"} {
            set rail_y(VSS,$k) [expr {$y0 + $grid(rail) / 2}]
            set rail_y(VDD,$k) [expr {$y1 - $grid(rail) / 2}]
            rect nwell 0 [expr {$y0 + $well}] $width [expr {$y1 + 0.1}]
        } else {
            set rail_y(VDD,$k) [expr {$y0 + $grid(rail) / 2}]
            set rail_y(VSS,$k) [expr {$y1 - $grid(rail) / 2}]
            rect nwell 0 [expr {$y0 - 0.1}] $width [expr {$y1 - $well}]
        }
        foreach net {VDD VSS} {
            set ry $rail_y($net,$k)
            rect metal1 0 [expr {$ry - $grid(rail) / 2}] $width [expr {$ry + $grid(rail) / 2}]
        }
        # a shared rail is filled across the gap
        if {$k > 0 && $shared($k) && $bottom([expr {$k - 1}]) - $y1 < $grid(split)} {
            rect metal1 0 $y1 $width $bottom([expr {$k - 1}])
        }
    }

    # via stacks of the straps, one where two rails of a net meet
    foreach net {VSS VDD} {
        set stacks($net) {}
        for {set k 0} {$k < $count} {incr k} {
            set ry $rail_y($net,$k)
            if {[llength $stacks($net)] && abs([lindex $stacks($net) end] - $ry) < 1.0} continue
            lappend stacks($net) $ry
        }
    }

    # feeds across their row
    dict for {net list} $pins {
        foreach pin $list {
            lassign $pin k px y1 y2 kind
            if {$kind eq "feed"} {
                rect metal3 [expr {$px - 0.19}] $bottom($k) [expr {$px + 0.19}] [expr {$bottom($k) + $h($k)}]
            }
        }
    }

    # band tracks and their verticals
    set labels [dict create]
    set wire [dict create]
    for {set band 0} {$band <= $last_band} {incr band} {
        if {!$depth($band)} continue
        dict for {net index} $tracks($band) {
            set ty [expr {$band_top($band) - $index * $grid(pitch)}]
            lassign [dict get $span_of($band) $net] x1 x2
            rect metal2 $x1 [expr {$ty - $grid(wire) / 2}] $x2 [expr {$ty + $grid(wire) / 2}]
            if {![dict exists $wire $net]} { dict set wire $net 0.0 }
            dict set wire $net [expr {[dict get $wire $net] + $x2 - $x1}]
            if {![dict exists $labels $net]} {
                dict set labels $net [list [expr {$x2 - 0.2}] $ty]
            }
        }
        set vias [dict create]
        foreach point [lsort -real -index 1 [dict get $points $band]] {
            lassign $point net px side y1 y2
            set ty [expr {$band_top($band) - [dict get $tracks($band) $net] * $grid(pitch)}]
            # a tie track that meets its strap next to a via stack on a rail joins that stack
            # on met2, because a second via there would be too close
            if {$side eq "strap"} {
                set stack ""
                foreach ry $stacks($net) {
                    if {abs($ry - $ty) < 0.8} { set stack $ry }
                }
                if {$stack ne ""} {
                    rect metal2 [expr {$px - 0.19}] [expr {min($ty, $stack) - 0.16}] \
                        [expr {$px + 0.19}] [expr {max($ty, $stack) + 0.16}]
                    continue
                }
            }
            # points of one net closer than a slot share a via and a bridge
            set near ""
            if {[dict exists $vias $net]} {
                set near [lindex [dict get $vias $net] end]
                if {$px - $near >= $grid(slot) - 0.01} { set near "" }
            }
            if {$near eq ""} {
                via2_at $px $ty
                rect metal2 [expr {$px - 0.19}] [expr {$ty - 0.16}] [expr {$px + 0.19}] [expr {$ty + 0.16}]
                dict lappend vias $net $px
            } else {
                rect metal3 [expr {$near - 0.19}] [expr {$ty - 0.19}] [expr {$px + 0.19}] [expr {$ty + 0.19}]
            }
            if {$side eq "above"} {
                set end [expr {$bottom($band) + $y1 + 0.19}]
                rect metal3 [expr {$px - 0.19}] [expr {$ty - 0.19}] [expr {$px + 0.19}] $end
            } elseif {$side eq "below"} {
                set end [expr {$bottom([expr {$band + 1}]) + $y2 - 0.19}]
                rect metal3 [expr {$px - 0.19}] $end [expr {$px + 0.19}] [expr {$ty + 0.19}]
            } else {
                continue
            }
            dict set wire $net [expr {[dict get $wire $net] + abs($end - $ty)}]
        }
    }

    # straps from the lowest rail to the highest
    set low_y [expr {$bottom([expr {$count - 1}]) + $grid(rail) / 2}]
    set high_y [expr {$bottom(0) + $h(0) - $grid(rail) / 2}]
    if {$below} {
        set low_y [expr {min($low_y, $band_top($last_band) - $depth($last_band) * $grid(pitch))}]
    }
    foreach net {VSS VDD} {
        foreach sx $strap_x($net) {
            rect metal3 [expr {$sx - 0.19}] [expr {$low_y - 0.19}] [expr {$sx + 0.19}] [expr {$high_y + 0.19}]
            foreach ry $stacks($net) {
                via1_at $sx $ry
                rect metal2 [expr {$sx - 0.19}] [expr {$ry - 0.16}] [expr {$sx + 0.19}] [expr {$ry + 0.16}]
                via2_at $sx $ry
            }
        }
    }

    # ports, on a rail or on a band track of the block's own
    set index 0
    foreach port $ports {
        incr index
        if {$port in {VDD VSS}} {
            set ry $rail_y($port,0)
            pin $port $index metal1 0 [expr {$ry - $grid(rail) / 2}] $width [expr {$ry + $grid(rail) / 2}]
            continue
        }
        if {![dict exists $labels $port]} {
            error "$cell: port $port has no track"
        }
        lassign [dict get $labels $port] lx ly
        pin $port $index metal2 [expr {$lx - 0.1}] [expr {$ly - 0.1}] [expr {$lx + 0.1}] [expr {$ly + 0.1}]
    }

    set plan($cell) [dict create kind block width $width]
    set summary {}
    for {set band 0} {$band <= $last_band} {incr band} { lappend summary $depth($band) }
    puts "$cell: band tracks $summary"
    if {[llength $priority]} {
        set lengths {}
        foreach net $priority { lappend lengths [format %.1f [dict get $wire $net]] }
        puts "$cell: band wire of $priority: $lengths um"
    }
}

# tracks of a band by left edge under vertical constraints: a net that drops from above
# near a net that rises from below takes a track at least two above it, which keeps the
# met3 ends apart. nets with more pins below are packed upward from the bottom, the rest
# downward from the top, to keep their verticals short. nets named first take the tracks
# nearest their side. returns {net index ...} and the track count, or nothing for a cycle.

proc pack_band {points spans first} {
    global grid
    set over [dict create]
    set under [dict create]
    set lean [dict create]
    foreach net [dict keys $spans] {
        dict set over $net {}
        dict set under $net {}
        dict set lean $net 0
    }
    foreach a $points {
        lassign $a net_a xa side_a
        if {$side_a eq "above"} { dict incr lean $net_a 1 }
        if {$side_a eq "below"} { dict incr lean $net_a -1 }
        if {$side_a ne "above"} continue
        foreach b $points {
            lassign $b net_b xb side_b
            if {$side_b ne "below" || $net_a eq $net_b} continue
            if {abs($xa - $xb) < $grid(slot) - 0.01} {
                dict lappend over $net_b $net_a
                dict lappend under $net_a $net_b
            }
        }
    }

    # the lower group takes every net that must lie under one of its own
    set lower {}
    dict for {net value} $lean {
        if {$value < 0} { lappend lower $net }
    }
    set queue $lower
    while {[llength $queue]} {
        set net [lindex $queue 0]
        set queue [lrange $queue 1 end]
        foreach other [dict get $under $net] {
            if {$other ni $lower} {
                lappend lower $other
                lappend queue $other
            }
        }
    }

    # each group by left edge, the upper from the top and the lower from the bottom
    set index [dict create]
    foreach group {upper lower} {
        set left_over {}
        foreach net [dict keys $spans] {
            if {($net in $lower) == ($group eq "lower")} { lappend left_over $net }
        }
        set constraints [expr {$group eq "upper" ? $over : $under}]
        set count 0
        while {[llength $left_over]} {
            set ready {}
            foreach net $left_over {
                set free 1
                foreach other [dict get $constraints $net] {
                    if {$other in $left_over || ([dict exists $index $other] && \
                            [lindex [dict get $index $other] 0] eq $group && \
                            [lindex [dict get $index $other] 1] > $count - 2)} {
                        set free 0
                        break
                    }
                }
                if {$free} { lappend ready [list $net {*}[dict get $spans $net]] }
            }
            if {![llength $ready]} { return "" }
            set preferred {}
            foreach span $ready {
                if {[lindex $span 0] in $first} { lappend preferred $span }
            }
            if {[llength $preferred]} { set ready $preferred }
            set end -1e9
            foreach span [lsort -real -index 1 $ready] {
                lassign $span net x1 x2
                if {$x1 > $end + 0.2} {
                    dict set index $net [list $group $count]
                    set end $x2
                    set left_over [lsearch -all -inline -not -exact $left_over $net]
                }
            }
            incr count
        }
        set depth($group) $count
    }

    # the lower group goes under the upper one, one track further where a constraint
    # across them would be too tight
    set gap 0
    dict for {net item} $index {
        lassign $item group k
        if {$group ne "upper"} continue
        foreach other [dict get $under $net] {
            lassign [dict get $index $other] other_group other_k
            if {$other_group eq "lower"} {
                set distance [expr {$depth(upper) + $depth(lower) - 1 - $other_k - $k}]
                set gap [expr {max($gap, 2 - $distance)}]
            }
        }
    }
    set order [dict create]
    dict for {net item} $index {
        lassign $item group k
        if {$group eq "upper"} {
            dict set order $net $k
        } else {
            dict set order $net [expr {$depth(upper) + $gap + $depth(lower) - 1 - $k}]
        }
    }
    return [list $order [expr {$depth(upper) + $gap + $depth(lower)}]]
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

# a member's member, mapped to the block's nets, with its own inner nets prefixed

proc nested {outer inner prefix} {
    set map [dict create]
    dict for {port net} $inner {
        if {[dict exists $outer $net]} {
            dict set map $port [dict get $outer $net]
        } else {
            dict set map $port $prefix[string tolower $net]
        }
    }
    return $map
}

proc main {} {
    global spice_dir gds_dir cells schematic plan heights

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

    # delay cell: order and source-drain flips from an annealing search over the track
    # wire of the phase nets, their pins' distance from the right edge, where the cells
    # meet, and the channel height. OUTP and OUTN, and AP and AN, were held to equal
    # wire so that the eight phase nodes carry equal loads. the phase nets take the tracks
    # next to the devices, with an input between OUTP and OUTN to cut their coupling.
    set delay_order {
        XPB1 XSP2 XPB2 XSP1 XPA1 XCL2 XPE1 XPA2 XKP1 XKP2 XPD1 XPD2 XENP XPE2 XQA2 XCL1 XTB2 XTC2
        XTB1 XSN2 XTC1 XNA2 XSN1 XNE1 XNB1 XQA1 XCL3 XKN1 XKN2 XND1 XENN XND2 XCL4 XNE2 XNA1 XNB2
    }
    set delay_flipped {
        XCL3 XCL4 XENN XENP XNA1 XNA2 XNB1 XND1 XND2 XNE2 XPA1 XPB1 XPD1 XSN1 XSP2 XTB1 XTB2 XTC1
    }
    set delay_near {p {OUTP AN OUTN AP} n {OUTN AP OUTP AN}}

    # dummies copy the delay cell's outer devices with every terminal on its rail
    set dummies {}
    foreach dev [dict get $schematic(delay_cell) devices] {
        if {[dict get $dev name] ni {XSP1 XSN1}} continue
        set rail [rail_of [dict get $dev type]]
        lappend dummies [dict replace $dev name [dict get $dev name]_DUMMY d $rail g $rail s $rail]
    }

    # leaf cells, the ring's and the taps' rows each with their own height
    plan_row delay_cell [dict get $schematic(delay_cell) devices] [dict get $schematic(delay_cell) ports] \
        ring $delay_order $delay_flipped $delay_near
    plan_row ring_dummy $dummies {VDD VSS} ring
    foreach cell {tap_gate tap_buffer} {
        plan_row $cell [dict get $schematic($cell) devices] [dict get $schematic($cell) ports] tap
    }
    # orders from a search for the fewest channel tracks, which sets the tap row's height
    plan_row retime_ff [dict get $schematic(retime_ff) devices] [dict get $schematic(retime_ff) ports] tap {
        XC1P XC2P XT1P XM1P XT2P XM2P XT3P XT4P XS2P XS1P
        XC1N XM1N XT1N XT2N XM2N XC2N XT3N XT4N XS2N XS1N
    } {XC2P XM2N XM2P XS1N XS1P XS2N XS2P XT1N XT1P XT3N XT3P}
    plan_row select_gates $select_devices $gate_ports tap {
        XC2 XA4 XA5 XA6 XW3 XW4 XW6 XC1 XA1 XA2 XA3 XW2 XW1 XW5
    } {XA1 XA2 XA3 XA5 XA6 XC1 XC2 XW1 XW5 XW6}
    set_height ring {delay_cell ring_dummy}
    set_height tap {tap_gate tap_buffer retime_ff select_gates}
    foreach cell {tap_gate tap_buffer retime_ff select_gates delay_cell ring_dummy} {
        draw_row $cell
    }

    # select: flip-flop and gates over one band
    set flop [member [find_instance select XFF] select]
    build_block select [list [dict create style tap orient up start 0.0 members [list $flop \
        [list XGATES select_gates [identity $gate_ports] ""]]]] \
        [dict get $schematic(select) ports] {below 1}

    # core: cells 1 and 2 in the upper ring row and 4 and 3 in the lower one, flipped, with
    # ring dummies at both ends. cells 2 and 3 are mirrored, so every cell's phase pins meet
    # in the middle, where 1 feeds 2 and 3 feeds 4 across one band, and 2 feeds 3 and 4
    # feeds 1 through the inputs of the tap buffers between them. both ring rows face the
    # tap row with their nfet rows, the shorter ones.
    set ring_top [list [list XDL ring_dummy [identity {VDD VSS}] ""]]
    foreach {name flip} {X1 "" X2 h} {
        lappend ring_top [member [find_instance mdll_core $name] mdll_core $flip]
    }
    lappend ring_top [list XDR ring_dummy [identity {VDD VSS}] ""]
    set ring_bottom [list [list XDL ring_dummy [identity {VDD VSS}] ""]]
    foreach {name flip} {X4 "" X3 h} {
        lappend ring_bottom [member [find_instance mdll_core $name] mdll_core $flip]
    }
    lappend ring_bottom [list XDR ring_dummy [identity {VDD VSS}] ""]

    # tap buffers under the meeting of the cells, each between the pins of its phase. they
    # follow the midpoints of those pins, and the block moves to the least wire outside
    # them. the second-level gates stand outside the block.
    set centre [expr {[dict get $plan(ring_dummy) width] + [dict get $plan(delay_cell) width]}]
    set cell_width [dict get $plan(delay_cell) width]
    foreach stub [dict get $plan(delay_cell) stubs] {
        set reach([lindex $stub 0]) [expr {$cell_width - [lindex $stub 1]}]
    }
    set ends {}
    foreach {phase from to} {
        0 -OUTP AP  4 -OUTN AN  1 OUTP AP  5 OUTN AN
        2 OUTP -AP  6 OUTN -AN  3 -OUTP -AN  7 -OUTN -AP
    } {
        set a [expr {[string index $from 0] eq "-" ? -$reach([string trimleft $from -]) : $reach($from)}]
        set b [expr {[string index $to 0] eq "-" ? -$reach([string trimleft $to -]) : $reach($to)}]
        lappend ends [list $phase [expr {($a + $b) / 2}] [expr {min($a, $b)}] [expr {max($a, $b)}]]
    }
    set ends [lsort -real -index 1 $ends]
    set pitch [dict get $plan(tap_buffer) width]
    set inlet [lindex [lsearch -inline -index 0 [dict get $plan(tap_buffer) stubs] IN] 1]
    set best ""
    for {set step 0} {$step <= 500} {incr step} {
        set start [expr {-25.0 + $step * 0.05}]
        set outside 0.0
        foreach end $ends slot {0 1 2 3 4 5 6 7} {
            lassign $end phase mid low high
            set x [expr {$start + $slot * $pitch + $inlet}]
            set outside [expr {$outside + max(0.0, $low - $x) + max(0.0, $x - $high)}]
        }
        if {$best eq "" || $outside < [lindex $best 1] - 1e-6} { set best [list $start $outside] }
    }
    set buffers {}
    foreach end $ends { lappend buffers XT[lindex $end 0] }
    set names {}
    foreach buffer [lreverse [lrange $buffers 0 3]] {
        lappend names XG[string index $buffer end]
    }
    lappend names {*}$buffers
    foreach buffer [lreverse [lrange $buffers 4 7]] {
        if {$buffer ne "XT5"} { lappend names XG[string index $buffer end] }
    }

    # the select and its flip-flop head the tap row, under cell 1, whose enables they drive.
    # tap 5, the select's w input, then takes a much longer track than the other taps.
    set select_map [lindex [member [find_instance mdll_core XS] mdll_core] 2]
    set taps [list \
        [list XFF retime_ff [nested $select_map [lindex $flop 2] xs_] ""] \
        [list XGATES select_gates [nested $select_map [identity $gate_ports] xs_] ""]]
    foreach name $names {
        lappend taps [member [find_instance mdll_core $name] mdll_core]
    }
    set offset [expr {-[lindex $best 0]}]
    foreach item [lrange $taps 0 [expr {[lsearch -index 0 $taps [lindex $buffers 0]] - 1}]] {
        set offset [expr {$offset + [dict get $plan([lindex $item 1]) width]}]
    }
    set shift [expr {$offset - $centre}]
    set ring_start [expr {max(0.0, $shift)}]
    set tap_start [expr {max(0.0, -$shift)}]
    puts "tap buffers $buffers"

    # en, pb and nb cross the tap row in the left end column
    set rows [list \
        [dict create style ring orient up start $ring_start members $ring_top] \
        [dict create style tap orient down start $tap_start members $taps feeds {EN PB NB}] \
        [dict create style ring orient down start $ring_start members $ring_bottom]]
    build_block mdll_core $rows [dict get $schematic(mdll_core) ports] \
        [dict create nudge 1 first {P0 P1 P2 P3 P4 P5 P6 P7}]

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
    foreach style {ring tap} {
        puts "$style rows: [dict get $heights($style) tracks] channel tracks, [dict get $heights($style) cell] um high"
    }
}

if {[catch main message]} {
    puts stderr "layout: $message"
    exit 1
}
quit -noprompt
