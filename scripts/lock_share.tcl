package require Tcl 8.6
package require md5
package provide lock_share 1.0

# One lock search for each corner or seed in a sign-off run. The convert, settle and model
# jobs of one corner or seed simulate the same netlist at the same models, seed, supply and
# temperature, and each began with the same lock search (open-loop secant steps, closed-loop
# passes, the arbiter block run). The first of them to start claims the search and runs it;
# the others wait for its result. The result's key is a digest of every input of the search,
# so a job whose circuit, models, seed or scripts differ (a planted fault's copy, say) never
# takes another job's result. The place is inside the sign-off run's own folder, which
# signoff empties at every run, so no result outlives its run.
namespace eval lock_share {
    # a claimed search that has not been published after this many polls of 2 s fails
    variable polls 1800
    variable poll_ms 2000
}

# the sign-off run's folder: the nearest folder above dir that holds signoff's marker file
# .signoff; empty when there is none (a bench run by hand), and the job then searches alone
proc lock_share::run_root {dir} {
    set dir [file normalize $dir]
    for {set level 0} {$level < 8} {incr level} {
        if {[file exists [file join $dir .signoff]]} {
            return $dir
        }
        set parent [file dirname $dir]
        if {$parent eq $dir} {
            break
        }
        set dir $parent
    }
    return ""
}

# digest of the search's inputs: the corner's variables, the kit header and the netlist
# (comment lines dropped, since the netlist's first line names the bench), and the project's
# files that the search's decks and scripts read
proc lock_share::key {header netlist files variables} {
    set token [md5::MD5Init]
    dict for {name value} [lsort -stride 2 -index 0 $variables] {
        md5::MD5Update $token "var $name=$value\n"
    }
    foreach path [list $header $netlist] {
        set channel [open $path r]
        foreach line [split [read $channel] \n] {
            if {![string match {\**} $line]} {
                md5::MD5Update $token "$line\n"
            }
        }
        close $channel
    }
    foreach path [lsort $files] {
        set channel [open $path rb]
        md5::MD5Update $token "file [file tail $path] [file size $path]\n"
        md5::MD5Update $token [read $channel]
        close $channel
    }
    return [string tolower [md5::Hex [md5::MD5Final $token]]]
}

# claims the search in folder; 1 for the first caller, 0 when another has claimed it
proc lock_share::claim {folder who} {
    file mkdir $folder
    if {[catch {open [file join $folder claim] {WRONLY CREAT EXCL}} channel]} {
        if {[file exists [file join $folder claim]]} {
            return 0
        }
        error "lock share: cannot claim $folder: $channel"
    }
    puts $channel [list [pid] $who]
    close $channel
    return 1
}

proc lock_share::write_atomic {path text} {
    set channel [open $path.new w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $path.new $path
}

proc lock_share::publish {folder result} {
    write_atomic [file join $folder result] $result
}

proc lock_share::fail {folder message} {
    write_atomic [file join $folder failed] $message
}

# the claim's process and job, as {pid who}; fails on a garbled claim
proc lock_share::owner {folder} {
    set channel [open [file join $folder claim] r]
    set claim [read $channel]
    close $channel
    if {[catch {lassign $claim owner who}] || ![string is integer -strict $owner]} {
        error "lock share: garbled claim in $folder"
    }
    return [list $owner $who]
}

# waits for the claimant's result; fails when the claimant failed, when its process is gone
# with nothing published, or after the polls run out
proc lock_share::await {folder} {
    variable polls
    variable poll_ms
    for {set poll 0} {$poll < $polls} {incr poll} {
        if {[file exists [file join $folder result]]} {
            set channel [open [file join $folder result] r]
            set result [read $channel]
            close $channel
            if {[catch {dict size $result}] || ![dict exists $result vlock]} {
                error "lock share: unreadable result in $folder"
            }
            return $result
        }
        if {[file exists [file join $folder failed]]} {
            set channel [open [file join $folder failed] r]
            set message [read $channel]
            close $channel
            error "lock share: the claiming job failed: $message"
        }
        lassign [owner $folder] owner who
        if {![file exists /proc/$owner]} {
            # the result may have landed between the two looks
            if {[file exists [file join $folder result]] || [file exists [file join $folder failed]]} {
                continue
            }
            error "lock share: the claiming job ($who, process $owner) ended without a result"
        }
        after $poll_ms
    }
    error "lock share: no result in $folder after $polls polls"
}
