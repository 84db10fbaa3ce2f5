# measure.test -- every spec row that `make` reports, measured in the short
# form of its bench (issue 12): each stack of tile/tile.plan, the protected DC
# pad, the rail clamp, the mux slice and the tile standby, on every view
# `make` checks (schematic and extracted) at every corner of spec/spec.tsv,
# with the layout sign-offs (DRC, LVS, guard ring, extraction) they need.
# `tclsh stackpad measure -form short` runs it; its check compares the report
# with spec/open.tsv: a failing row that is not listed, a listed row that
# passes, a missing or a stale measurement fail this test.  The combined
# report of these rows is left at build/report/spec.tsv.
source [file join [file dirname [file normalize [info script]]] common.tcl]
set env(STACKPAD_BUILD) [file join $env(STACKPAD_BUILD) measure]
file delete -force $env(STACKPAD_BUILD)
set report [file join $repo build report spec.tsv]
file delete -force $report

test measure-short "every row of every block, view and corner: measured, and failing rows listed in spec/open.tsv" -body {
    set t0 [clock seconds]
    lassign [run_sp measure -form short -out $report] rc out
    puts $out
    puts "measure -form short: [expr {[clock seconds]-$t0}] s"
    list $rc [regexp {spec check: \d+ rows, \d+ open \(listed in \S+open.tsv\), 0 failing or missing -> PASS} $out]
} -result {0 1}

test measure-blocks "the report holds each block of the tile in each view at tt, ss and ff" -body {
    set fh [open $report]; set rows [lrange [split [string trim [read $fh]] \n] 1 end]; close $fh
    set have [dict create]
    foreach r $rows { lassign [split $r \t] b v c; dict set have "$b $v" $c 1 }
    set want {}
    foreach {pad d} [::sp::input::read_plan [file join $repo tile tile.plan]] {
        lappend want "[dict get $d name] schematic" "[dict get $d name] extracted"
    }
    lappend want "dcpad schematic" "dcpad extracted" "clamp schematic" "clamp extracted" \
        "mux schematic" "mux extracted" "tile schematic"
    set miss {}
    foreach w $want {
        foreach c {tt ss ff} {
            if {![dict exists $have $w $c]} { lappend miss "$w $c" }
        }
    }
    set miss
} -result {}

cleanupTests
