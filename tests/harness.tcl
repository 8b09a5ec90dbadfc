# Counters and the refusal check shared by the Tcl unit tests that keep their own 'check'.
set passed 0
set failed 0

# script must fail with a message that matches pattern
proc refused {name script pattern} {
    if {[catch {uplevel 1 $script} message] && [string match $pattern $message]} {
        incr ::passed
    } else {
        incr ::failed
        puts "FAIL $name: not refused as '$pattern' ($message)"
    }
}
