# pool.tcl -- the driver's job pool (issue 18).
#
# A job is one 'tclsh stackpad ...' command in a process of its own, with
# the run folders it writes declared, the jobs it needs first, and its
# output in a log file of its own (<build>/jobs/<id>.log, stdout and stderr;
# the job's figures never come from there: each bench writes its results
# file).  The pool runs the jobs on N workers (Tcl's open |... with
# fileevent: no server, no thread), at most N at a time, each job as soon
# as every job it needs has ended well.  A job whose need failed is not run
# (skipped, named); the jobs that do not depend on a failure run on.  No
# two jobs may declare the same run folder (refused before anything runs:
# two workers never share one).  Progress: one line per job as it starts
# and as it ends, with its number, the seconds it took, its verdict, the
# jobs left and the time since the pool started.
#
# Why processes and not a generated Makefile: the driver already is the
# one entry point of every step; a job here is exactly the command a
# designer types, its exit code and its log are the job's verdict, and the
# pool needs no file of its own to stay consistent with the driver.

namespace eval ::sp::pool {
    variable seq 0
}

# A job: id (unique word), label (one line), cmd (arguments of the
# driver), dirs (run folders it writes, relative to the build folder),
# needs (ids of jobs that must end well first).  A job whose cmd starts
# with "-exec" runs the command that follows instead of the driver (the
# test runner's test files).  done: a command prefix called at the global
# level with the job's id, exit code, log and wall time (s) when it ends
# (the test runner prints each file's output then and keeps the time).
proc ::sp::pool::job {id label cmd {dirs {}} {needs {}} {done {}}} {
    return [dict create id $id label $label cmd $cmd dirs $dirs needs $needs done $done]
}

# Worker count: JOBS/STACKPAD_JOBS when set (a whole number 1..64),
# otherwise the machine's cores.
proc ::sp::pool::workers {} {
    global env
    set n ""
    if {[info exists env(STACKPAD_JOBS)] && $env(STACKPAD_JOBS) ne ""} { set n $env(STACKPAD_JOBS) }
    if {$n eq ""} {
        # GNU nproc honours OMP_NUM_THREADS, which the runner sets to 1 for
        # ngspice (lib/sim.tcl): ask it without
        if {[catch {exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc} n]} { set n 1 }
    }
    if {![string is integer -strict $n] || $n < 1 || $n > 64} {
        return -code error -errorcode {STACKPAD INPUT} "STACKPAD_JOBS: '$n' is not a worker count (allowed: integer 1..64)"
    }
    return $n
}

# Refuse a job list that cannot run: an id twice, a need that is no job
# (or comes after the job: the list is in an order that runs), two jobs
# declaring one run folder.
proc ::sp::pool::validate {jobs} {
    set ids [dict create]
    set dirs [dict create]
    foreach j $jobs {
        set id [dict get $j id]
        if {![regexp {^[A-Za-z0-9_.-]+$} $id]} { return -code error "job id '$id' (allowed: letters, digits, _ . -)" }
        if {[dict exists $ids $id]} { return -code error "job id '$id' given twice" }
        foreach n [dict get $j needs] {
            if {![dict exists $ids $n]} { return -code error "job $id needs '$n', which is no earlier job" }
        }
        dict set ids $id 1
        foreach d [dict get $j dirs] {
            if {[dict exists $dirs $d]} {
                return -code error "jobs [dict get $dirs $d] and $id both write the run folder '$d': two workers never share one"
            }
            dict set dirs $d $id
        }
    }
}

# Run the jobs on n workers; returns the list of {id label verdict log}
# of every job that did not end well (verdict: FAILED (exit N) or
# skipped (needs ...)).  tag: the prefix of the progress lines.
proc ::sp::pool::run {jobs n {tag pool}} {
    variable seq
    validate $jobs
    set st [dict create]
    set jdir [file join [::sp::build] jobs]
    file mkdir $jdir
    set p [namespace current]::p[incr seq]
    upvar #0 $p P
    array set P [list todo $jobs running 0 done 0 total [llength $jobs] t0 [clock milliseconds] \
        bad {} tag $tag n $n]
    foreach j $jobs { set P(state,[dict get $j id]) wait }
    while {1} {
        start_ready $p $jdir
        if {!$P(running)} break
        vwait ${p}(tick)
    }
    set bad $P(bad)
    unset P
    return $bad
}

proc ::sp::pool::start_ready {p jdir} {
    upvar #0 $p P
    set keep {}
    foreach j $P(todo) {
        set id [dict get $j id]
        set ready 1
        set why {}
        foreach nd [dict get $j needs] {
            switch -- $P(state,$nd) {
                ok {}
                failed - skipped { lappend why $nd }
                default { set ready 0 }
            }
        }
        if {[llength $why]} {
            set P(state,$id) skipped
            incr P(done)
            lappend P(bad) [list $id [dict get $j label] "skipped (needs [join $why {, }])" -]
            puts [format "%s \[%3d/%d\] %s  skipped: needs %s" $P(tag) $P(done) $P(total) [dict get $j label] [join $why {, }]]
            flush stdout
            continue
        }
        if {!$ready || $P(running) >= $P(n)} { lappend keep $j; continue }
        set log [file join $jdir $id.log]
        set fh [open $log w]
        set P(log,$id) $fh
        set P(t,$id) [clock milliseconds]
        set P(state,$id) running
        set cmd [dict get $j cmd]
        if {[lindex $cmd 0] eq "-exec"} {
            set cmd [lrange $cmd 1 end]
        } else {
            set cmd [list [info nameofexecutable] [file join [::sp::root] stackpad] {*}$cmd]
        }
        set pipe [open |[concat $cmd [list 2>@1]] r]
        fconfigure $pipe -blocking 0 -translation binary
        fconfigure $fh -translation binary
        fileevent $pipe readable [list [namespace current]::collect $p $pipe $j $log]
        incr P(running)
        puts [format "%s \[start\] %s  (log %s)" $P(tag) [dict get $j label] $log]
        flush stdout
    }
    # one pass in list order settles every skip: a job's needs come before it
    set P(todo) $keep
}

proc ::sp::pool::collect {p pipe j log} {
    upvar #0 $p P
    set id [dict get $j id]
    puts -nonewline $P(log,$id) [read $pipe]
    if {![eof $pipe]} return
    fconfigure $pipe -blocking 1
    set code 0
    if {[catch {close $pipe} msg opts]} {
        set ec [dict get $opts -errorcode]
        set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 1}]
    }
    close $P(log,$id)
    incr P(running) -1
    incr P(done)
    set dt [expr {([clock milliseconds] - $P(t,$id))/1000.0}]
    set el [expr {([clock milliseconds] - $P(t0))/1000.0}]
    if {$code == 0} {
        set P(state,$id) ok
        set v ok
    } else {
        set P(state,$id) failed
        set v "FAILED (exit $code, log $log)"
        lappend P(bad) [list $id [dict get $j label] "FAILED (exit $code)" $log]
    }
    if {[dict get $j done] ne ""} { uplevel #0 [list {*}[dict get $j done] $id $code $log $dt] }
    puts [format "%s \[%3d/%d\] %-44s %6.0f s  %s  (%d left, %.0f s elapsed)" $P(tag) $P(done) $P(total) \
        [dict get $j label] $dt $v [expr {$P(total) - $P(done)}] $el]
    flush stdout
    set P(tick) 1
}
