# mux_bench.test -- the Kelvin-sense mux slice (issue 7), schematic view:
# mux_ron and mux_off/mux_off_125 at tt, ss, ff through the checker, the Ron
# plot and the Monte Carlo report.
source [file join [file dirname [file normalize [info script]]] common.tcl]
set env(STACKPAD_BUILD) [file join $env(STACKPAD_BUILD) mux_bench]
file delete -force $env(STACKPAD_BUILD)
set s4 [file join $cases stacks s4x4.stack]

test mux-ron-3corners "mux_ron at tt ss ff passes; PNG and the Monte Carlo written at every corner (issue 24: tt the global statistics and the mismatch, ss and ff the mismatch, 10 runs each, every run's worst point under the limit; the mismatch mean within 2 % of the nominal figure)" -body {
    lassign [run_sp bench mux_ron $s4 -corners {tt ss ff}] rc1 out1
    lassign [run_sp check -require mux_ron -out $env(STACKPAD_BUILD)/report/ron.tsv $env(STACKPAD_BUILD)/results] rc2 out2
    puts $out2
    set png [file exists $env(STACKPAD_BUILD)/report/mux/mux_ron_schematic.png]
    set r {}
    foreach c {tt ss ff} kinds {{stat mismatch} mismatch mismatch} {
        set fh [open $env(STACKPAD_BUILD)/report/mux/mux_ron_mc_schematic_$c.tsv]; set mc [read $fh]; close $fh
        regexp "mux\\s+schematic\\s+$c\\s+\\S+\\s+mux_ron\\s+(\\S+)" $out1 -> nom
        set got {}
        foreach l [split [string trim $mc] \n] {
            set f [split $l \t]
            if {[lindex $f 2] ne "10"} continue
            lappend got [lindex $f 0]
            if {[lindex $f 5] > 50} { lappend got over }
            if {[lindex $f 0] eq "mismatch" && abs([lindex $f 3]/$nom - 1) > 0.02} { lappend got far }
        }
        lappend r [expr {$got eq $kinds}]
    }
    list $rc1 $rc2 $png {*}$r [llength [regexp -all -inline {mux_ron\t} $out1]]
} -result {0 0 1 1 1 1 3}

# mux_off / mux_off_125 at tt, ss and ff, judged against the list of unmet
# figures: rows that fail must be on spec/open.tsv (today the ff rows, pMOS
# GIDL, docs/mux-review.md), rows that pass must not be.
test mux-off-3corners "mux_off (27 C) and mux_off_125 at tt ss ff agree with spec/open.tsv" -body {
    lassign [run_sp bench mux_off $s4 -corners {tt ss ff}] rc1 out1
    lassign [run_sp check -require {mux_off mux_off_125} -open [file join $repo spec open.tsv] \
        -out $env(STACKPAD_BUILD)/report/off.tsv $env(STACKPAD_BUILD)/results] rc2 out2
    puts $out2
    list $rc1 $rc2 [regexp -all {\mmux\s+schematic\s+(tt|ss|ff)\s+\S+\s+mux_off(_125)?\M} $out2]
} -result {0 0 6}

cleanupTests
