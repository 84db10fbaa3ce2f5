# mux_bench.test -- the Kelvin-sense mux slice (issue 7), schematic view:
# mux_ron and mux_off/mux_off_125 at tt, ss, ff through the checker, the Ron
# plot and the Monte Carlo report.
source [file join [file dirname [file normalize [info script]]] common.tcl]
set env(STACKPAD_BUILD) [file join $env(STACKPAD_BUILD) mux_bench]
file delete -force $env(STACKPAD_BUILD)
set s4 [file join $cases stacks s4x4.stack]

test mux-ron-3corners "mux_ron at tt ss ff passes; PNG and Monte Carlo written" -body {
    lassign [run_sp bench mux_ron $s4 -corners {tt ss ff}] rc1 out1
    lassign [run_sp check -require mux_ron -out $env(STACKPAD_BUILD)/report/ron.tsv $env(STACKPAD_BUILD)/results] rc2 out2
    puts $out2
    set png [file exists $env(STACKPAD_BUILD)/report/mux/mux_ron_schematic.png]
    set fh [open $env(STACKPAD_BUILD)/report/mux/mux_ron_mc_schematic.tsv]; set mc [read $fh]; close $fh
    list $rc1 $rc2 $png [regexp -line {^10\t} $mc] [llength [regexp -all -inline {mux_ron\t} $out1]]
} -result {0 0 1 1 3}

# mux_off / mux_off_125 FAIL at ff (pMOS GIDL, 813 pA at 27 C; 41 nA at 125 C):
# an open finding of issue 7 (docs/mux-review.md), not waived.  The tt and ss
# rows must pass; the ff rows must still be reported failing by the checker -
# when the design is fixed, this test flags it and is turned into a pass test.
test mux-off-3corners "mux_off (27 C) and mux_off_125 pass at tt and ss" -body {
    lassign [run_sp bench mux_off $s4 -corners {tt ss ff}] rc1 out1
    lassign [run_sp check -require {mux_off mux_off_125} -corners {tt ss} -out $env(STACKPAD_BUILD)/report/off.tsv \
        $env(STACKPAD_BUILD)/results/s4x4/mux_off_schematic_tt.tsv \
        $env(STACKPAD_BUILD)/results/s4x4/mux_off_schematic_ss.tsv] rc2 out2
    puts $out2
    list $rc1 $rc2
} -result {0 0}

test mux-off-ff-open "KNOWN FAILURE (issue 7 open): mux_off at ff is reported failing" -body {
    lassign [run_sp check -require {mux_off mux_off_125} -corners ff -out $env(STACKPAD_BUILD)/report/off_ff.tsv \
        $env(STACKPAD_BUILD)/results/s4x4/mux_off_schematic_ff.tsv] rc out
    puts $out
    list $rc [regexp {mux_off\s+\S+\s+<=100 pA.*no} $out]
} -result {1 1}

cleanupTests
