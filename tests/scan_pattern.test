# scan_pattern.test -- the scan register (issue 7), schematic view: the
# transistor-level pattern test (walking one through 8 bits, all ones, RSTB,
# all zeros; read back through SO; every selected mux checked at the sense
# pad) at tt, ss and ff, 10 MHz scan clock; the register netlist generator.
source [file join [file dirname [file normalize [info script]]] common.tcl]
set env(STACKPAD_BUILD) [file join $env(STACKPAD_BUILD) scan_pattern]
file delete -force $env(STACKPAD_BUILD)

test scan-netlist-stages "register length: max(8, pads of the tile plan); bad length refused" -body {
    set t [::sp::scan::netlist [::sp::scan::stages]]
    list [::sp::scan::stages] [regexp -all -line {^XB\d+ } $t] \
        [catch {::sp::scan::netlist 0} m] $m
} -result {8 8 1 {scan register: stages '0' (allowed: integer 1..64)}}

foreach c {tt ss ff} {
    test scan-pattern-$c "pattern test passes at $c (132 checks)" -body {
        lassign [run_sp bench scan_pattern [file join $cases stacks s4x4.stack] -corners $c] rc out
        set fh [open $env(STACKPAD_BUILD)/report/scan/pattern_schematic_${c}_10MHz.tsv]; set r [read $fh]; close $fh
        if {$rc} { puts $out }
        list $rc [regexp {# 132 checks, 0 failed -> PASS} $r]
    } -result {0 1}
}

cleanupTests
