set crossing 0.3125
set ring_period [expr {8 * $crossing}]
set ref_period [expr {64 * $crossing}]

# clocks
# ck_a steps on phase 7 at crossing 8c and ck_b on phase 3 at 8c + 4. The ring is locked to the
# reference, so ref_ck is timed against both.
create_clock -name ck_a -period $ring_period -waveform [list 0 [expr {4 * $crossing}]] [get_ports ck_a]
create_clock -name ck_b -period $ring_period -waveform [list [expr {4 * $crossing}] $ring_period] [get_ports ck_b]
create_clock -name ref_ck -period $ref_period [get_ports ref_ck]

# The stop is asynchronous to the ring, with at most one edge a reference period. Every path
# between stop_ck and the other clocks carries its own max and min delay below.
create_clock -name stop_ck -period $ref_period [get_ports stop_ck]

# drive and load
# ck_a, ck_b, ref_ck and arb come from inverters about the size of inv_1, stop_ck from the
# stop tree's last stage.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 [get_ports {ck_a ck_b ref_ck arb[*] rst}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_4 [get_ports stop_ck]
set_load 0.005 [get_ports {tc hold pfd_clr}]
set_load 0.010 [get_ports {code[*] valid}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# registers
# A pattern that matches nothing would leave its exception without a start or an end, so it
# stops the SDC instead.
proc matching_registers {args} {
    set cells {}
    foreach pattern $args {
        set matches [get_cells $pattern]
        if {![llength $matches]} {
            error "tdc_logic.sdc: no register matches $pattern"
        }
        lappend cells {*}$matches
    }
    return $cells
}

set count_a [matching_registers {count_a[*]*}]
set count_b [matching_registers {count_b[*]*}]
set stop_a [matching_registers {stop_a[*]*}]
set stop_b [matching_registers {stop_b[*]*}]
set stop_toggle [matching_registers {stop_toggle$*}]
set stop_capture [concat $stop_a $stop_b $stop_toggle]
set stop_first [matching_registers {stop_sync[0]*}]
set stop_copies [matching_registers {stop_a_held[*]*} {stop_b_held[*]*} {same_frame_a$*} {same_frame_b$*}]
set arb_copies [matching_registers {fine_held[*]*} {one_edge_held[*]*} {half_without_edge$*}]
set ref_fell [matching_registers {ref_fell$*}]
set hold [matching_registers {launched$*}]
set counter_b [concat $count_b [matching_registers {tc$*}]]

# coarse split
# B is read for f of 0 to 3 and A for f of 4 to 7, so a counter's new value must be in the stop
# capture four crossings after its own edge, and its old value must last until that edge. Clock
# latency counts on both sides, because the split must absorb the skew of the trees.
set_max_delay [expr {4 * $crossing}] -from $count_a -to $stop_a
set_min_delay 0 -from $count_a -to $stop_a
set_max_delay [expr {4 * $crossing}] -from $count_b -to $stop_b
set_min_delay 0 -from $count_b -to $stop_b

# terminal count
# The select's retime flip-flop samples tc on the next ck_b edge, which also clears tc. With no
# measured figure for that flip-flop, 150 ps is taken for its setup and for its hold.
set retime_setup 0.150
set retime_hold 0.150
set_output_delay -clock ck_b -max $retime_setup [get_ports tc]
set_output_delay -clock ck_b -min [expr {-$retime_hold}] [get_ports tc]

# synchroniser and decode
# CODE and VALID must settle within 10 ns of the stop. Catching the toggle takes up to one ck_a
# period and the decode two more, which leaves one period for the toggle's path to the first
# stage and the outputs' clock-to-output, half each.
set toggle_budget [expr {4 * $crossing}]
set output_budget [expr {$ring_period - $toggle_budget}]
set_max_delay $toggle_budget -from $stop_toggle -to $stop_first
set_min_delay 0 -ignore_clock_latency -from $stop_toggle -to $stop_first
set_output_delay -clock ck_a -max [expr {$ring_period - $output_budget}] [get_ports {code[*] valid}]
set_output_delay -clock ck_a -min 0 [get_ports {code[*] valid}]

# The decode reads the copies of the capture and the arbiters taken one ck_a period after the
# first stage takes the toggle. Clock latency is left out, because the copies share the first
# stage's tree and the capture leaves the stop tree with the toggle. Stops at least 10 ns apart
# hold the capture and arb still around that copy, so the copies need no more than a positive
# delay.
set arbiter_delay 0.5
set_input_delay -clock stop_ck -max $arbiter_delay [get_ports {arb[*]}]
set_input_delay -clock stop_ck -min 0 [get_ports {arb[*]}]
set_max_delay $ring_period -ignore_clock_latency -from [concat $stop_a $stop_b] -to $stop_copies
set_min_delay 0 -ignore_clock_latency -from [concat $stop_a $stop_b] -to $stop_copies
set_max_delay $ring_period -ignore_clock_latency -from [get_ports {arb[*]}] -to $arb_copies
set_min_delay 0 -ignore_clock_latency -from [get_ports {arb[*]}] -to $arb_copies

# launch
# hold releases the stop capture at the launching edge. A stop that meets the release falls in
# the hold-off, so a release within one ring period is enough.
set_max_delay $ring_period -ignore_clock_latency -from $hold -to $stop_capture
set_min_delay 0 -ignore_clock_latency -from $hold -to $stop_capture

# ref_fell releases counter B at a falling reference edge, and the parked ring gives ck_b its
# first rising edge four crossings after the next rising one, five ck_b periods later.
set_multicycle_path 5 -setup -from $ref_fell -to $counter_b
set_multicycle_path 4 -hold -from $ref_fell -to $counter_b

# hold falls at the launching edge and must reach the select within four crossings, while both
# mux inputs are still high.
set_output_delay -clock ref_ck -max [expr {$ref_period - 4 * $crossing}] [get_ports hold]
set_output_delay -clock ref_ck -min 0 [get_ports hold]

# pfd_clr moves at crossings 16 and 24 of a frame, far from the edges that the detector
# compares, so settling within the ring period is enough.
set_output_delay -clock ck_a -max 0 [get_ports pfd_clr]
set_output_delay -clock ck_a -min 0 [get_ports pfd_clr]

# rst has no input delay. It is asynchronous, and every register that it releases is still
# held by hold or ref_fell until a reference edge.
