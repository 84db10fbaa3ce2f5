# sim_judge.test -- the ngspice runner (::sp::sim::run) judges every run:
# one small planted deck per failure kind must fail with its own message,
# the step limit fails a deck one point short of what it needs and passes
# it at exactly that count, and an operating point that gmin stepping
# misses but source stepping finds is a DC solution (passes).  Seconds.
source [file join [file dirname [file normalize [info script]]] common.tcl]

set env(STACKPAD_BUILD) [file join $env(STACKPAD_BUILD) sim_judge]
file delete -force $env(STACKPAD_BUILD)
set dir $env(STACKPAD_BUILD)

# run deck text; returns {rc message-or-results}.  @ROWS@ in the deck is
# its rows file NAME.rows (one deck text runs under several names here).
proc judged {name deck args} {
    set deck [string map [list @ROWS@ $name.rows] $deck]
    set rc [catch {::sp::sim::run $::dir $name $deck {*}$args} m]
    return [list $rc $m]
}

# a relaxation loop with no time scale (ideal threshold, 1 ohm, 1 fF) that
# starts at 6 ns: ngspice halves the step until it gives up
set deck_timestep {* planted: relaxation loop without a time scale
V1 in 0 pulse(0 1 5n 1n 1n 50n 100n)
B1 out 0 V = (v(a) > 0.5 || v(in) < 0.5) ? 0 : 1
R1 out a 1
C1 a 0 1f
.control
tran 0.01n 20n
echo RESULT a 1 >> @ROWS@
.endc
.end
}

# node a touches capacitors only: no DC path
set deck_singular {* planted: floating node
V1 in 0 1
R1 in 0 1k
C1 a 0 1p
C2 a in 1p
.control
op
echo RESULT a 1 >> @ROWS@
.endc
.end
}

# inverting feedback with a gain of 5e6: Newton cycles between the rails,
# gmin and source stepping fail, the transient op finds the DC point
set deck_tranop {* planted: steep feedback loop
B1 out 0 V = 0.5 - 0.5*tanh(1e7*(v(a)-0.5))
R1 out a 1k
C1 a 0 1p
.control
op
let va = v(a)
echo RESULT a $&va >> @ROWS@
.endc
.end
}

# the same loop with a swept reference: gmin stepping fails, source
# stepping completes (a DC solution at full sources and nominal gmin)
set deck_srcstep {* planted: gmin stepping fails, source stepping completes
V1 r 0 0.5
B1 out 0 V = v(r) - 0.5*tanh(1e9*(v(a)-0.5))
R1 out a 1k
C1 a 0 1p
.control
op
let va = v(a)
echo RESULT a $&va >> @ROWS@
.endc
.end
}

# a clean run that exits with code 3
set deck_exit {* planted: clean run, exit code 3
V1 in 0 1
R1 in 0 1k
.control
op
echo RESULT a 1 >> @ROWS@
quit 3
.endc
.end
}

# a linear transient: its point count is fixed
set deck_steps {* planted: linear transient, fixed point count
V1 in 0 pulse(0 1 1n 1n 1n 3n 10n)
R1 in out 1k
C1 out 0 1p
.control
tran 0.1n 10n
let n = length(time)
echo RESULT n $&n >> @ROWS@
.endc
.end
}

test judge-timestep "a collapsing transient step fails as Timestep too small" -body {
    lassign [judged timestep $deck_timestep] rc m
    list $rc [regexp {^ngspice deck \S+/timestep\.sp failed: Timestep too small: the transient step collapsed \(doAnalyses: TRAN:  Timestep too small; time = } $m] \
        [string match "*(see */timestep.log and */timestep.err)" $m]
} -result {1 1 1}

test judge-singular "a floating node fails as singular matrix, naming the node" -body {
    lassign [judged singular $deck_singular] rc m
    list $rc [string match "ngspice deck */singular.sp failed: singular matrix: a node without a DC path (Warning: singular matrix:  check node a)*(see */singular.log and */singular.err)" $m]
} -result {1 1}

test judge-tranop "a transient-op fallback fails: not a DC solution" -body {
    lassign [judged tranop $deck_tranop] rc m
    list $rc [string match "ngspice deck */tranop.sp failed: the DC operating point did not converge: ngspice fell back to a transient op (\"Transient op started\"), which is not a DC solution (see */tranop.log and */tranop.err)" $m]
} -result {1 1}

test judge-srcstep "gmin stepping failed, source stepping completed: a DC solution, the run passes" -body {
    lassign [judged srcstep $deck_srcstep] rc m
    set fh [open $dir/srcstep.err]; set log [read $fh]; close $fh
    list $rc [regexp {gmin stepping failed} $log] [regexp {Source stepping completed} $log] \
        [expr {abs([dict get $m a] - 0.5) < 1e-3}]
} -result {0 1 1 1}

test judge-exit "a non-zero exit code fails the run even with its RESULT lines" -body {
    lassign [judged exit $deck_exit] rc m
    list $rc [string match "ngspice deck */exit.sp failed: ngspice exit code 3 (see */exit.log and */exit.err)" $m]
} -result {1 1}

test judge-steps "step limit: one point short fails with its message, exactly the count passes" -body {
    # the count the deck needs (default limit), then that count less one and that count
    lassign [judged steps $deck_steps] rc0 r0
    set n [dict get $r0 n]
    lassign [judged steps_short $deck_steps [expr {$n - 1}]] rc1 m1
    lassign [judged steps_exact $deck_steps $n] rc2 r2
    set fh [open $dir/steps_short.sp]; set sp [read $fh]; close $fh
    list $rc0 [expr {$n > 50}] $rc1 \
        [string match "ngspice deck */steps_short.sp failed: step limit [expr {$n-1}] reached (tran simulation interrupted after [expr {$n-1}] points) (see */steps_short.log and */steps_short.err)" $m1] \
        $rc2 [expr {[dict get $r2 n] == $n}] [regexp "\n\\.control\nstop after [expr {$n-1}]\ntran " $sp]
} -result {0 1 1 1 0 1 1}

test judge-steps-reset "the limit is set again after 'reset' (which drops ngspice's breakpoints)" -body {
    lassign [judged steps_one $deck_steps] rc0 r0
    set n [dict get $r0 n]
    # a short transient first, then reset and the full one
    set deck [string map [list "tran 0.1n 10n" "tran 0.1n 0.3n\nreset\ntran 0.1n 10n"] $deck_steps]
    lassign [judged steps_reset $deck [expr {$n - 1}]] rc1 m1
    list $rc1 [string match "*step limit [expr {$n-1}] reached*" $m1]
} -result {1 1}

test judge-no-control "a deck without a .control section is refused (it cannot be bounded)" -body {
    lassign [judged noctl "* no control\nV1 a 0 1\nR1 a 0 1\n.op\n.end\n"] rc m
    list $rc $m
} -match glob -result {1 {ngspice deck */noctl.sp has no .control section: its step limit cannot be set}}

test judge-bad-limit "the step limit must be a positive integer" -body {
    judged bad $deck_steps 0
} -result {1 {::sp::sim::run: step limit '0' must be a positive integer}}

cleanupTests
