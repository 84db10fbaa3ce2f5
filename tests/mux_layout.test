# mux_layout.test -- layout sign-off of the mux slice and the scan register
# (issue 7): Magic generators, the kit's full KLayout DRC deck (0 errors),
# Magic DRC, netgen LVS (pins and sizes, comp.out parsed), extraction with C;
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
            [regexp -line {^lvs\tmatch} $t]
    }
    set fh [open $env(STACKPAD_BUILD)/report/scan/pattern_extracted_tt_10MHz.tsv]; set p [read $fh]; close $fh
    list $rc {*}$r [regexp {0 failed -> PASS} $p]
} -result {0 1 1 1 1 1 1 1}

test mux-extracted-ron "mux_ron on the extracted view passes at tt ss ff" -body {
    lassign [run_sp check -require mux_ron -out $env(STACKPAD_BUILD)/report/ron.tsv \
        {*}[glob $env(STACKPAD_BUILD)/results/s4x4/mux_ron_extracted_*.tsv]] rc out
    puts $out
    list $rc [regexp -all {mux_ron\s+\S+\s+<=50 ohm\s+\S+\s+\S+\s+yes} $out]
} -result {0 3}

# ff fails (pMOS GIDL): an open finding of issue 7, see tests/mux_bench.test.
test mux-extracted-off "mux_off and mux_off_125 on the extracted view pass at tt and ss" -body {
    lassign [run_sp check -require {mux_off mux_off_125} -corners {tt ss} -out $env(STACKPAD_BUILD)/report/off.tsv \
        $env(STACKPAD_BUILD)/results/s4x4/mux_off_extracted_tt.tsv \
        $env(STACKPAD_BUILD)/results/s4x4/mux_off_extracted_ss.tsv] rc out
    puts $out
    list $rc
} -result {0}

test mux-extracted-off-ff-open "KNOWN FAILURE (issue 7 open): extracted mux_off at ff is reported failing" -body {
    lassign [run_sp check -require {mux_off mux_off_125} -corners ff -out $env(STACKPAD_BUILD)/report/off_ff.tsv \
        $env(STACKPAD_BUILD)/results/s4x4/mux_off_extracted_ff.tsv] rc out
    list $rc
} -result {1}

cleanupTests
