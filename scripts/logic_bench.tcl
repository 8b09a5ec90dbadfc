# Set-up and builds of the Icarus logic benches (benches/logic.tcl, benches/logic_reset.tcl),
# which source this file from the project's root because the paths below are relative to it.
package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] model.tcl]

namespace eval logic_bench {
    # register delays in ps: clock to Q, and internal registers with the setup (slow) or less
    # the hold (fast) of the register that samples them
    # sky130_fd_sc_hd Liberty tables read at 0.1 ns clock and data slew and 5 fF on Q, the
    # worse of dfxtp_1 and dfrtp_1: ss_100C_1v60 dfrtp_1 CLK to Q falling 771.1 and setup of D
    # falling 281.1; ff_n40C_1v95 dfxtp_1 CLK to Q falling 209.4 and hold of D rising -20.5
    variable register_delays {slow {771.1 1052.2} fast {209.4 229.9}}
    variable sources {rtl/tdc_logic.sv rtl/tdc_cosim.sv model/tdc_model.sv}
}

# the run folder that signoff gives, or build/model/NAME outside it
proc logic_bench::folder {name} {
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set folder [file normalize $::env(SIGNOFF_DIR)]
    } else {
        set folder [file normalize [file join build model $name]]
    }
    file mkdir $folder
    return $folder
}

# Builds testbench module top of file bench with parameters (NAME=VALUE) around the timed
# model, and returns the image, or an empty string after printing the error under label.
proc logic_bench::build {label top bench image parameters} {
    variable sources
    set options [lmap parameter $parameters {string cat -P $top . $parameter}]
    if {[catch {exec iverilog -g2012 -DTDC_LOGIC_TIMED -I model -I tests/logic -s $top {*}$options \
            -o $image {*}$sources $bench 2>@1} message]} {
        puts "$label: build failed: $message"
        return ""
    }
    return $image
}
