# input.test -- stack descriptions and tile plans: good ones load, each bad
# one is refused with the expected message, and nothing is written.
source [file join [file dirname [file normalize [info script]]] common.tcl]

# the thesis stacks: 8 fingers of 23.12 um; the three-series candidate of
# issue 15: 8 fingers of 20 um
foreach f [lsort [glob -directory $cases/stacks *.stack]] {
    set want [expr {[file tail $f] eq "s3x3.stack" ? {3 8 20 1} : "[string range [file rootname [file tail $f]] 1 [string first x [file tail $f]]-1] 8 23.12 1"}]
    test good-[file tail $f] "stack [file tail $f] validates" -body {
        set d [::sp::input::read_stack $f]
        list [dict get $d series] [dict get $d fingers] [dict get $d finger_w] [expr {[dict get $d name] eq [file rootname [file tail $f]]}]
    } -result $want
}

test good-plan "the tile plan validates: RF1..RF4 with the 4x4 on RF1" -body {
    set p [::sp::input::read_plan [file join $repo tile tile.plan]]
    list [dict keys $p] [dict get $p RF1 name]
} -result {{RF1 RF2 RF3 RF4} s4x4}

set nbad 0
foreach f [lsort [glob -directory $cases/bad *.stack *.plan]] {
    incr nbad
    set fh [open $f]; gets $fh first; close $fh
    regexp {^# expect: (.*)$} $first -> expect
    test bad-[file tail $f] "[file tail $f] is refused, naming file and field" -body {
        set out [file join $env(STACKPAD_BUILD) badcase]
        file delete -force $out
        set env(STACKPAD_BUILD) $out
        lassign [run_sp [expr {[string match *.plan $f] ? "validate" : "netlist"}] $f] rc msg
        set ok [expr {$rc != 0 && [string first $expect $msg] >= 0
                      && [string first [file tail [file rootname $f]] $msg] >= 0}]
        # nothing half-written: the build folder holds no file at all
        set written [llength [glob -nocomplain -directory $out -type f */* */*/*]]
        list $ok $written
    } -cleanup {
        set env(STACKPAD_BUILD) [file dirname $out]
    } -result {1 0}
}

test bad-count "at least ten bad inputs are kept" -body { expr {$nbad >= 10} } -result 1

test netlist-4x4 "the 4x4 netlist has 8 diodes, 4 per string, and the Kelvin pin" -body {
    set t [::sp::netlist::stack [::sp::input::read_stack $cases/stacks/s4x4.stack]]
    list [regexp -all {\nXF1_} $t] [regexp -all {\nXB1_} $t] \
        [regexp {\.subckt s4x4 PAD SENSE RET SUB} $t] [regexp -all {nf=8 w=23.12 l=1.26} $t]
} -result {4 4 1 8}

test netlist-asym "backward branch can differ (thesis Table 7)" -body {
    set d [::sp::input::read_stack $cases/stacks/s4x4.stack]
    dict set d finger_w_bwd 23.32
    dict set d fingers_bwd 6
    set t [::sp::netlist::stack $d]
    list [regexp -all {nf=6 w=23.32} $t] [regexp -all {nf=8 w=23.12} $t]
} -result {4 4}

cleanupTests
