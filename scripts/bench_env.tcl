# The folder of a command bench's run, from the variables that signoff sets for it; exits 2
# when one of them is missing, since the bench cannot include the kit or the netlist then.
proc bench_dir {} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)]} {
            puts stderr "$name is not set"
            exit 2
        }
    }
    return $::env(SIGNOFF_DIR)
}
