# mux_layout.test -- layout sign-off of the mux slice and the scan register
# (issue 7): Magic generators, the kit's full KLayout DRC deck (0 errors),
# Magic DRC, netgen LVS (pins and sizes, comp.out parsed) and the kit's
# KLayout LVS (run_lvs.py, both must match), extraction with C;
# mux_ron and mux_off at tt ss ff and the pattern test (tt) on the extracted
# view.
source [file join [file dirname [file normalize [info script]]] common.tcl]
set env(STACKPAD_BUILD) [file join $env(STACKPAD_BUILD) mux_layout]
file delete -force $env(STACKPAD_BUILD)

test mux-signoff "both layouts clean, extracted benches run, pattern passes" -body {
    lassign [run_sp mux_signoff -form short] rc out
    puts $out
    set r {}
    foreach b {mux scan} n {sp_mux sp_scan8} {
        set fh [open $env(STACKPAD_BUILD)/$b/layout/signoff.txt]; set t [read $fh]; close $fh
        lappend r [regexp -line {^klayout_drc_full\t0$} $t] [regexp -line {^magic_drc\t0$} $t] \
            [regexp -line {^lvs\tmatch} $t] [regexp -line {^kit_lvs\tmatch\t} $t] \
            [regexp -all -line {^kit_lvs_problem} $t]
    }
    set fh [open $env(STACKPAD_BUILD)/report/scan/pattern_extracted_tt_10MHz.tsv]; set p [read $fh]; close $fh
    list $rc {*}$r [regexp {0 failed -> PASS} $p]
} -result {0 1 1 1 1 0 1 1 1 1 0 1}

test mux-extracted-ron "mux_ron on the extracted view passes at tt ss ff" -body {
    lassign [run_sp check -require mux_ron -out $env(STACKPAD_BUILD)/report/ron.tsv \
        {*}[glob $env(STACKPAD_BUILD)/results/s4x4/mux_ron_extracted_*.tsv]] rc out
    puts $out
    list $rc [regexp -all {mux_ron\s+\S+\s+<=50 ohm\s+\S+\s+\S+\s+yes} $out]
} -result {0 3}

# mux_off / mux_off_125 on the extracted view at tt, ss and ff, judged
# against spec/open.tsv (failing rows listed, passing rows not).
test mux-extracted-off "extracted mux_off and mux_off_125 at tt ss ff agree with spec/open.tsv" -body {
    lassign [run_sp check -require {mux_off mux_off_125} -open [file join $repo spec open.tsv] \
        -out $env(STACKPAD_BUILD)/report/off.tsv \
        {*}[glob $env(STACKPAD_BUILD)/results/s4x4/mux_off_extracted_*.tsv]] rc out
    puts $out
    list $rc [regexp -all {\mmux\s+extracted\s+(tt|ss|ff)\s+\S+\s+mux_off(_125)?\M} $out]
} -result {0 6}

cleanupTests
