# mux_layout.test -- layout sign-off of the mux slice and the scan register
# (issue 7): Magic generators, the kit's full KLayout DRC deck (0 errors),
# Magic DRC, netgen LVS (pins and sizes, comp.out parsed) and the kit's
# KLayout LVS (run_lvs.py, both must match), extraction with C;
# mux_ron and mux_off at tt ss ff and the pattern test (tt) on the extracted
# view; the mux slice's guard rings (issue 21 item 2: a p+ ring on VSS round
# the nMOS switch, an n+ ring on VDD round the pMOS switch, both tied to
# pads) pass the guard-ring check, and a copy with a gap cut in the p+ ring
# (tests/faults/ring_gap.tcl) fails it on 'closed', the gap named.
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

test mux-ring "mux slice: both rings closed, contacted within the pitch, on VSS's and VDD's nets alone; the scan register has none" -body {
    set fh [open $env(STACKPAD_BUILD)/mux/layout/signoff.txt]; set t [read $fh]; close $fh
    set fh [open $env(STACKPAD_BUILD)/scan/layout/signoff.txt]; set u [read $fh]; close $fh
    list [regexp -line {^guard\tpass } $t] [regexp -line {^guard_item\tRESULT p_VSS_closed 1 rings 1$} $t] \
        [regexp -line {^guard_item\tRESULT n_VDD_closed 1 rings 1$} $t] \
        [regexp -all -line {^guard_item\tRESULT [pn]_(VSS|VDD)_contacts 1 longest 0\.\d+ um \(pitch 6\.00 um\)} $t] \
        [regexp -line {^guard_item\tRESULT p_VSS_net 1 VSS$} $t] [regexp -line {^guard_item\tRESULT n_VDD_net 1 VDD$} $t] \
        [regexp -line {^guard} $u]
} -result {1 1 1 2 1 1 0}

test mux-ring-gap "mux slice: the nMOS switch's ring with a 2 um gap (tests/faults/ring_gap.tcl on a copy): the check fails on 'closed' and names the gap" -body {
    set b $env(STACKPAD_BUILD)
    set dest [file join $b ringgap mux layout]
    plant_cell [file join $b mux layout] $dest sp_mux ring_gap.tcl
    set env(STACKPAD_BUILD) [file join $b ringgap]
    lassign [run_sp guard mux] rc out
    set env(STACKPAD_BUILD) $b
    set info {}
    source [file join $dest sp_mux.layout.tcl]
    lassign [dict get $info pring] x1 y1 x2 y2
    set ym [expr {($y1 + $y2) / 2.0}]
    set m [regexp -line {^  RESULT fail sp_mux ring p:VSS: closed: not closed: a gap in the p\+ tap at \(([-0-9.]+), ([-0-9.]+)\)-\(([-0-9.]+), ([-0-9.]+)\) um \(the tap round ndiff=A\+B at } $out -> a c d e]
    set near [expr {$m && abs($a - $x1) < 0.011 && abs($d - $x1 - 0.5) < 0.011 && abs($c - $ym + 1) < 0.011 && abs($e - $ym - 1) < 0.011}]
    list $rc $m $near [regexp -line {^  RESULT n_VDD_closed 1 rings 1$} $out] \
        [regexp {guard-ring check of sp_mux failed: sp_mux ring p:VSS: closed: not closed} $out]
} -result {1 1 1 1 1}

cleanupTests
