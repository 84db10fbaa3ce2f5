# mux_layout.test -- layout sign-off of the mux slice and the scan register
# (issue 7): Magic generators, the kit's full KLayout DRC deck (0 errors),
# Magic DRC, netgen LVS (pins and sizes, comp.out parsed) and the kit's
# KLayout LVS (run_lvs.py, both must match), extraction with C;
# mux_ron and mux_off at tt ss ff and the pattern test (tt) on the extracted
# view; the mux slice's guard rings (issue 21 item 2: a p+ ring on VSS round
# the nMOS switch, an n+ ring on VDD round the pMOS switch, both tied to
# pads) pass the guard-ring check, and a copy with a gap cut in the p+ ring
# (tests/faults/ring_gap.tcl) fails it on 'closed', the gap named;
# the required faults (issue 45 item 2), edit scripts on copies of the two
# drawn layouts (plant_block, tests/common.tcl): on the mux slice an A strap
# shorted to its B neighbour (block_short.tcl), the A bus cut between the
# two switches (block_open.tcl) -> the copy's 'lvs mux' fails in netgen and
# the kit's LVS, naming A (and B); an A strap's Metal1 0.12 um from the B
# strap (block_spacing.tcl) -> both DRC decks name M1.b only; on the scan
# register the data line q2 cut between bits 2 and 3 (block_open.tcl) ->
# 'lvs scan' names q2 in both tools, the data line 0.12 um from CLK's track
# (block_spacing.tcl) -> both decks name M3.b only, bit 3's clock inverter
# nMOS at 80 % of its width (scan_size.tcl) -> both tools name the device
# and its w.  About 3.5 min (212 s beside two other test files on 4 cores,
# taskset -c 2-5; the six faults of issue 45 item 2 take 56 s of it).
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

# issue 45 item 2, the required faults on the drawn mux slice and scan
# register: each an edit script under tests/faults/ applied to a copy of the
# intact layout mux-signoff drew (plant_block, tests/common.tcl: the edited
# cell's GDS written again), judged by the copy's 'stackpad lvs mux|scan'
# (Magic's extraction of the edited cell, netgen, the kit's LVS) or by both
# DRC decks on it
proc mx_lvs {sub block} {
    set b $::env(STACKPAD_BUILD)
    set ::env(STACKPAD_BUILD) [file join $b $sub]
    set r [run_sp lvs $block]
    set ::env(STACKPAD_BUILD) $b
    return $r
}

test mux-layout-fault-short "planted (tests/faults/block_short.tcl on a copy of the drawn mux slice): an A strap of the nMOS switch shorted to the B strap beside it -> netgen and the kit's LVS both name A and B" -body {
    set b $env(STACKPAD_BUILD)
    set p [plant_block $b [file join $b short] mux sp_mux block_short.tcl]
    lassign [mx_lvs short mux] rc t
    list [regexp {^planted: sp_mux, a Metal1 bar x \S+ um, y \S+ um from the nMOS's A strap at x \S+ to its B strap} $p] $rc \
        [regexp -line {^lvs\tFAIL\t} $t] [regexp -line {^lvs_problem\tnet mismatch: layout - \| schematic A$} $t] \
        [regexp -line {^lvs_problem\tnet mismatch: layout B \| schematic B$} $t] \
        [regexp -line {^kit_lvs\tFAIL\t} $t] [regexp -line {^kit_lvs_problem\tnet mismatch: sp_mux: layout A,B \| schematic -$} $t] \
        [regexp -line {^kit_lvs_problem\tnet mismatch: sp_mux: layout - \| schematic A$} $t] \
        [regexp -line {^kit_lvs_problem\tnet mismatch: sp_mux: layout - \| schematic B$} $t] \
        [regexp {LVS failed \(netgen and kit and port order\)} $t]
} -result {1 1 1 1 1 1 1 1 1 1}

test mux-layout-fault-open "planted (tests/faults/block_open.tcl on a copy of the drawn mux slice): the A bus cut between the nMOS and the pMOS switch -> netgen and the kit's LVS both name A, the kit the nMOS NS" -body {
    set b $env(STACKPAD_BUILD)
    set p [plant_block $b [file join $b open] mux sp_mux block_open.tcl]
    lassign [mx_lvs open mux] rc t
    list [regexp {^planted: sp_mux, the A bus \(Metal2..Metal4, y \S+ um\) cut at x \S+ um, between the nMOS's A straps and the pMOS's$} $p] $rc \
        [regexp -line {^lvs\tFAIL\t} $t] [regexp -line {^lvs_problem\tnet mismatch: layout A \| schematic A$} $t] \
        [regexp -line {^lvs_problem\tnet mismatch: layout \S+ \| schematic -$} $t] \
        [regexp -line {^kit_lvs\tFAIL\t} $t] [regexp -line {^kit_lvs_problem\tnet mismatch: sp_mux: layout - \| schematic A$} $t] \
        [regexp -line {^kit_lvs_problem\tdevice mismatch: sp_mux: layout sg13_hv_nmos \S+ \(L=0.6 W=160 rfmode=0\) \| schematic sg13_hv_nmos NS } $t] \
        [regexp {LVS failed \(netgen and kit\)} $t]
} -result {1 1 1 1 1 1 1 1 1}

test mux-layout-fault-spacing "planted (tests/faults/block_spacing.tcl on a copy of the drawn mux slice): an A strap's Metal1 0.12 um from the B strap beside it -> the kit's full deck and Magic's name M1.b, and no other rule" -body {
    set b $env(STACKPAD_BUILD)
    set p [plant_block $b [file join $b spacing] mux sp_mux block_spacing.tcl 0.12]
    lassign [block_drc [file join $b spacing] mux sp_mux] nm why nk rules
    list [regexp {^planted: sp_mux, the nMOS's A strap at x \S+ widened to x \S+ um over y \S+ um, 0.12 um from its B strap} $p] \
        [expr {$nm > 0}] [llength $why] [string match {MAGIC-DRC: Metal1 spacing < 0.18 (M1.b): *} [lindex $why 0]] \
        [expr {$nk > 0}] [dict keys $rules]
} -result {1 1 1 1 1 M1.b}

test scan-layout-fault-open "planted (tests/faults/block_open.tcl on a copy of the drawn scan register): the data line cut between bit 2's Q and bit 3's D -> netgen and the kit's LVS both name q2" -body {
    set b $env(STACKPAD_BUILD)
    set p [plant_block $b [file join $b sopen] scan sp_scan8 block_open.tcl]
    lassign [mx_lvs sopen scan] rc t
    list [regexp {^planted: sp_scan8, the data line q2 \(Metal3 track 0, y \S+ um\) cut at x \S+ um, the boundary of bits 2 and 3$} $p] $rc \
        [regexp -line {^lvs\tFAIL\t} $t] [regexp -line {^lvs_problem\tnet mismatch: layout \S+ \| schematic q2$} $t] \
        [regexp -line {^lvs_problem\tnet mismatch: layout \S+ \| schematic -$} $t] \
        [regexp -line {^kit_lvs\tFAIL\t} $t] [regexp -line {^kit_lvs_problem\tnet mismatch: sp_scan8: layout \S+ \| schematic Q2$} $t] \
        [regexp {LVS failed \(netgen and kit\)} $t]
} -result {1 1 1 1 1 1 1 1}

test scan-layout-fault-spacing "planted (tests/faults/block_spacing.tcl on a copy of the drawn scan register): the data line's Metal3 0.12 um from CLK's track -> the kit's full deck and Magic's name M3.b, and no other rule" -body {
    set b $env(STACKPAD_BUILD)
    set p [plant_block $b [file join $b sspacing] scan sp_scan8 block_spacing.tcl 0.12]
    lassign [block_drc [file join $b sspacing] scan sp_scan8] nm why nk rules
    list [regexp {^planted: sp_scan8, the data line q2 \(track 0\) widened to y \S+ um over x \S+ um, 0.12 um from CLK's track} $p] \
        [expr {$nm > 0}] [llength $why] [string match {MAGIC-DRC: Metal3 spacing < 0.21 (M3.b): *} [lindex $why 0]] \
        [expr {$nk > 0}] [dict keys $rules]
} -result {1 1 1 1 1 M3.b}

test scan-layout-fault-size "planted (tests/faults/scan_size.tcl on a copy of the drawn scan register): bit 3's clock inverter nMOS at 80 % of its width -> netgen and the kit's LVS both name the device and its w" -body {
    set b $env(STACKPAD_BUILD)
    set p [plant_block $b [file join $b ssize] scan sp_scan8 scan_size.tcl 0.8]
    lassign [mx_lvs ssize scan] rc t
    list [regexp {^planted: sp_scan8, bit 3's clock inverter nMOS \(CLK -> b3_cb\) at x \S+ um: channel y \S+ um, w 0.96 um \(drawn 1.20 um\)$} $p] $rc \
        [regexp -line {^lvs\tFAIL\t} $t] \
        [regexp -line {^lvs_problem\tproperty w: layout sg13_hv_nmos:\S+ 9.6e-07, schematic sp_sbit:B3/sp_dff:F/sp_inv2:C1/sg13_hv_nmos:N 1.2e-06 \(delta=22.2%, cutoff=1%\)$} $t] \
        [regexp -line {^kit_lvs\tFAIL\t} $t] \
        [regexp -line {^kit_lvs_problem\tdevice parameters differ: sp_scan8: layout sg13_hv_nmos \S+ \(L=0.45 W=0.96 rfmode=0\) \| schematic sg13_hv_nmos B3.F.C1.N \(L=0.45 W=1.2 rfmode=0\): W layout 0.96 schematic 1.2 \(\+25 %\)$} $t] \
        [regexp {LVS failed \(netgen and kit\)} $t]
} -result {1 1 1 1 1 1 1}

cleanupTests
