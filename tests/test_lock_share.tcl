#!/usr/bin/env tclsh
# Tests of scripts/lock_share.tcl: the run folder, the key, the claim and the wait.
package require Tcl 8.6
cd [file dirname [file dirname [file normalize [info script]]]]
source scripts/lock_share.tcl

set cases tests/cases/lock_share
set scratch [file normalize build/lock_share_test]
file delete -force $scratch
file mkdir $scratch
source tests/harness.tcl

proc check {name got want} {
    if {$got eq $want} {
        incr ::passed
    } else {
        incr ::failed
        puts "FAIL $name: got '$got', expected '$want'"
    }
}

# a folder for one case, with a copy of a case file as name
proc place {folder case name} {
    file mkdir $folder
    file copy -force [file join $::cases $case] [file join $folder $name]
}

# the run folder: the nearest one above with signoff's marker
file mkdir $scratch/run/spec/convert/tt
close [open $scratch/run/.signoff w]
check "run folder from a job folder" [lock_share::run_root $scratch/run/spec/convert/tt] $scratch/run
check "run folder from itself" [lock_share::run_root $scratch/run] $scratch/run
file mkdir $scratch/alone/spec
check "no run folder" [lock_share::run_root $scratch/alone/spec] ""

# the key: the netlist's comment lines do not count, a device size and a variable do
set files [list $cases/result_ok.txt]
set tt [dict create SIGNOFF_CORNER tt SIGNOFF_SEED 1]
set a [lock_share::key $cases/header.spice $cases/netlist_a.spice $files $tt]
check "key is an md5 digest" [regexp {^[0-9a-f]{32}$} $a] 1
check "key of the same inputs" [lock_share::key $cases/header.spice $cases/netlist_a.spice $files $tt] $a
check "key of the variables in another order" \
    [lock_share::key $cases/header.spice $cases/netlist_a.spice $files [dict create SIGNOFF_SEED 1 SIGNOFF_CORNER tt]] $a
check "key without the netlist's title" \
    [lock_share::key $cases/header.spice $cases/netlist_a_other_title.spice $files $tt] $a
check "key of another device size" \
    [expr {[lock_share::key $cases/header.spice $cases/netlist_b.spice $files $tt] ne $a}] 1
check "key of another seed" \
    [expr {[lock_share::key $cases/header.spice $cases/netlist_a.spice $files [dict create SIGNOFF_CORNER tt SIGNOFF_SEED 2]] ne $a}] 1
check "key of another file" \
    [expr {[lock_share::key $cases/header.spice $cases/netlist_a.spice [list $cases/result_garbled.txt] $tt] ne $a}] 1
refused "key of a missing netlist" {lock_share::key $cases/header.spice $cases/no_such.spice $files $tt} \
    {couldn't open*}

# the claim: the first caller holds it, the second waits
set share $scratch/share
check "first claim" [lock_share::claim $share "convert at tt"] 1
check "second claim" [lock_share::claim $share "settle at tt"] 0

# the wait: the result as published, or the claimant's failure
set lock_share::polls 3
set lock_share::poll_ms 10
set result [dict create vlock 0.7128 estimate 0.7162 k8 2.5e-9 model_parameters {period_ps 20000.0}]
lock_share::publish $share $result
check "published result" [dict get [lock_share::await $share] vlock] 0.7128
check "published parameters" [dict get [lock_share::await $share] model_parameters period_ps] 20000.0

place $scratch/case_ok result_ok.txt result
close [open $scratch/case_ok/claim w]
check "result from a file" [dict get [lock_share::await $scratch/case_ok] k8] 2.5e-9

place $scratch/garbled result_garbled.txt result
refused "garbled result" {lock_share::await $scratch/garbled} {*unreadable result*}
place $scratch/no_vlock result_no_vlock.txt result
refused "result without vlock" {lock_share::await $scratch/no_vlock} {*unreadable result*}

lock_share::claim $scratch/failed "convert at ss_cold"
lock_share::fail $scratch/failed "prelock_1: Timestep too small"
refused "claimant failed" {lock_share::await $scratch/failed} {*claiming job failed: prelock_1: Timestep too small}

# a claimant that is gone without a result: the process of a shell that has ended
set gone [exec sh -c {echo $$}]
file mkdir $scratch/gone
set channel [open $scratch/gone/claim w]
puts $channel [list $gone "settle at ff_hot"]
close $channel
refused "claimant gone" {lock_share::await $scratch/gone} {*claiming job (settle at ff_hot, process *) ended without a result}

place $scratch/claim_garbled claim_garbled.txt claim
refused "garbled claim" {lock_share::await $scratch/claim_garbled} {*garbled claim*}

# a live claimant (this process) that publishes nothing within the polls
lock_share::claim $scratch/slow "model at tt"
refused "no result after the polls" {lock_share::await $scratch/slow} {*no result * after 3 polls}

refused "claim in an unwritable place" {lock_share::claim /proc/no_such/share "convert at tt"} {*}

file delete -force $scratch
puts "test_lock_share: $passed passed, $failed failed"
exit [expr {$failed > 0}]
