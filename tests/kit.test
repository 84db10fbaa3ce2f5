# kit.test -- no kit, no pass (issue 12): with PDK_ROOT at an empty folder,
# or PDK=nokit (on make's command line or in the environment), 'make' and
# 'make test' stop at once -- before the venv, the tests or any tool -- with
# a message naming what is missing, and exit non-zero; 'tclsh stackpad
# doctor' follows the same rule.  A PDK from the environment that names
# another kit folder under PDK_ROOT (a machine default) is overridden with a
# one-line note.  Kits here are folders we make: an empty PDK_ROOT, a fake
# one holding ihp-sg13g2/libs.tech/ngspice/models only (where PDK=nokit
# names no kit) and one that also holds a made-up kit folder 'nokit' (the
# machine-default case).  'nokit' is the only made-up kit name.
source [file join [file dirname [file normalize [info script]]] common.tcl]

set ::kt [file join $env(STACKPAD_BUILD) kit]
file delete -force $::kt
set ::empty [file join $::kt empty]
set ::bare [file join $::kt kits]
set ::fake [file join $::kt kits_other]
file mkdir $::empty [file join $::bare ihp-sg13g2 libs.tech ngspice models] \
    [file join $::fake ihp-sg13g2 libs.tech ngspice models] [file join $::fake nokit]
# where a venv would go if the stop came too late: a path that cannot be made
set ::novenv /proc/stackpad-no-venv/venv

# Run a command with make's and the kit's variables cleared from the
# environment, then the settings in 'set' (VAR=value ...).  Returns
# {exitcode output}; TESTS matches no file, so a run that got past the kit
# check would not start the test suite again.
proc run_env {set args} {
    set clear {}
    foreach v {MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES STACKPAD_PDK_ORIGIN PDK PDK_ROOT} {
        lappend clear -u $v
    }
    set rc [catch {exec env {*}$clear TESTS=kit-test-runs-nothing-*.test {*}$set {*}$args 2>@1} out]
    return [list $rc $out]
}

proc make_run {set goal args} {
    set g [expr {$goal eq "all" ? {} : [list $goal]}]
    run_env $set make -C $::repo {*}$g VENV=$::novenv {*}$args
}

# a stop: non-zero, the message, and nothing after the kit check ran (no
# venv, no test file, no tool check)
proc stopped {rc out msg} {
    list [expr {$rc != 0}] [expr {[string first $msg $out] >= 0}] \
        [regexp -- {-m venv|====|tool: } $out] [file exists $::novenv]
}

foreach goal {all test} {
    test kit-empty-$goal "make $goal with PDK_ROOT at an empty folder stops, naming the kit" -body {
        lassign [make_run {} $goal PDK_ROOT=$::empty] rc out
        stopped $rc $out "IHP SG13G2 kit not found under PDK_ROOT=$::empty (need $::empty/ihp-sg13g2/libs.tech/ngspice/models)"
    } -result {1 1 0 0}

    test kit-cmdline-$goal "make $goal PDK=nokit stops: the make command line must name ihp-sg13g2" -body {
        lassign [make_run {} $goal PDK=nokit PDK_ROOT=$::fake] rc out
        stopped $rc $out "PDK=nokit given on the make command line: this flow supports only PDK=ihp-sg13g2"
    } -result {1 1 0 0}

    test kit-env-$goal "PDK=nokit make $goal stops: nokit names no kit under PDK_ROOT" -body {
        lassign [make_run {PDK=nokit} $goal PDK_ROOT=$::bare] rc out
        stopped $rc $out "PDK=nokit (environment) names no kit under PDK_ROOT=$::bare: this flow needs PDK=ihp-sg13g2 (or PDK unset)"
    } -result {1 1 0 0}

    test kit-env-root-$goal "PDK_ROOT=<empty> in the environment: make $goal stops the same way" -body {
        lassign [make_run [list PDK_ROOT=$::empty] $goal] rc out
        stopped $rc $out "IHP SG13G2 kit not found under PDK_ROOT=$::empty"
    } -result {1 1 0 0}
}

test kit-make-other "a PDK in the environment naming another kit is overridden with a note; on the command line it stops" -body {
    lassign [make_run {PDK=nokit} kit PDK_ROOT=$::fake] rc1 out1
    lassign [make_run {} kit PDK=nokit PDK_ROOT=$::fake] rc2 out2
    list $rc1 [regexp -line {^note: PDK=nokit from the environment is another kit; overridden: this flow uses PDK=ihp-sg13g2$} $out1] \
        [string match "*kit: $::fake/ihp-sg13g2*" $out1] \
        [expr {$rc2 != 0}] [string match "*PDK=nokit given on the make command line*" $out2]
} -result {0 1 1 1 1}

test kit-doctor "tclsh stackpad doctor: the same rule, exit code and message" -body {
    set sp [file join $::repo stackpad]
    set r {}
    lassign [run_env [list PDK_ROOT=$::empty] tclsh $sp doctor] rc out
    lappend r [expr {$rc != 0}] [string match "*MISSING: IHP SG13G2 kit not found under PDK_ROOT=$::empty*" $out]
    lassign [run_env [list PDK=nokit PDK_ROOT=$::bare] tclsh $sp doctor] rc out
    lappend r [expr {$rc != 0}] [string match "*MISSING: PDK=nokit (environment) names no kit under PDK_ROOT=$::bare*" $out]
    lassign [run_env [list PDK=nokit PDK_ROOT=$::bare] tclsh $sp doctor kit] rc out
    lappend r [expr {$rc != 0}]
    lassign [run_env [list PDK=nokit PDK_ROOT=$::fake] tclsh $sp doctor kit] rc out
    lappend r $rc [regexp -line {^note: PDK=nokit from the environment is another kit} $out] \
        [regexp -line "^kit: [string map {. \\.} $::fake]/ihp-sg13g2\$" $out]
    lassign [run_env [list PDK=ihp-sg13g2 PDK_ROOT=$::fake] tclsh $sp doctor kit] rc out
    lappend r $rc [regexp {note:} $out]
    lassign [run_env [list PDK_ROOT=$::fake] tclsh $sp doctor kit] rc out
    lappend r $rc
} -result {1 1 1 1 1 0 1 1 0 0 0}

test kit-doctor-proc "::sp::sim::kit sets PDK=ihp-sg13g2 for the children and returns the kit" -body {
    set save {}
    foreach v {PDK PDK_ROOT STACKPAD_PDK_ORIGIN} {
        if {[info exists env($v)]} { lappend save $v $env($v) }
    }
    try {
        set env(PDK_ROOT) $::fake
        set env(PDK) nokit
        unset -nocomplain env(STACKPAD_PDK_ORIGIN)
        set k [::sp::sim::kit]
        list [expr {$k eq [file join $::fake ihp-sg13g2]}] $env(PDK)
    } finally {
        foreach v {PDK PDK_ROOT STACKPAD_PDK_ORIGIN} { unset -nocomplain env($v) }
        array set env $save
    }
} -result {1 ihp-sg13g2}

file delete -force $::kt
cleanupTests
