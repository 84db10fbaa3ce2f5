# scan_pattern.test -- the scan register (issue 7), schematic view: the
# transistor-level pattern test (walking one through 8 bits, all ones, RSTB,
# all zeros; read back through SO; every selected mux checked at the sense
# pad) at tt, ss and ff, 10 MHz scan clock, on the kit's own HV MOS library
# (issue 21: no copy of a kit file is loaded); the register netlist generator.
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

# issue 21: the pattern test runs on the kit's own HV MOS library, not on a
# copy (the deck of the tt run above)
test scan-pattern-kit-models "the pattern deck loads the kit's own model files, no copy of one" -body {
    set dir [file join $env(STACKPAD_BUILD) scan pattern_schematic_tt_10MHz]
    set deck [::sp::sim::readfile [file join $dir pattern.sp]]
    set k [file normalize [::sp::sim::kit]]
    set files [::sp::sim::deck_files $deck [list $dir [file join $k libs.tech ngspice models]]]
    set libs [lmap f $files {expr {[string match *.lib $f] ? $f : [continue]}}]
    list [regexp -line {^\.lib cornerMOShv\.lib mos_tt$} $deck] \
        [expr {[file join $k libs.tech ngspice models sg13g2_moshv_parm.lib] in $files}] \
        [lmap f $libs {expr {[string first $k/ $f] == 0 ? [continue] : $f}}] \
        [::sp::sim::kit_copies $env(STACKPAD_BUILD)]
} -result {1 1 {} {}}

cleanupTests
