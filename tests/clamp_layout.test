# clamp_layout.test -- layout sign-off of the RC rail clamp (issue 5):
#   * clamp/magic/clamp.tcl drawn; the kit's full KLayout deck (main + extra
#     rules + antenna) and Magic's deck report 0 errors; netgen LVS against
#     clamp/clamp.spice matches with pins and device sizes; the kit's KLayout
#     LVS (issue 13) matches every device, the 21 rhigh included; the
#     extracted R+C view runs the leakage bench and passes clamp_leak through
#     the checker;
#   * the guard rings (issue 21 item 2): six rings (p+ on VSS round each
#     nMOS, n+ on VDD round each pMOS) closed, contacted along their length
#     within the 6 um pitch, each on its pin's net alone; a copy of the cell
#     with a gap cut in MB's ring (tests/faults/ring_gap.tcl) fails 'closed'
#     and the gap is named;
#   * planted faults are edit scripts on a copy (issue 45; the layout
#     commands take no -fault): bigfet (tests/faults/clamp_bigfet.tcl on a
#     copy of the tree), the big nMOS drawn with 90 fingers instead of 100
#     -> both LVS runs name MB (netgen: w 0.0018 against 0.002; kit: W 1800
#     against 2000) and the command fails; the required faults (issue 45
#     item 2) as Magic edit scripts on a copy of the drawn clamp
#     (plant_block, tests/common.tcl), judged by the copy's 'lvs clamp' or
#     both DRC decks: N2's Metal3 track shorted to G's (block_short.tcl) ->
#     netgen and the kit name G and N2; G's track cut before MB's gate
#     (block_open.tcl) -> both name G; N1's track 0.12 um from N2's
#     (block_spacing.tcl) -> both decks name M3.b and nothing else.
#   * the rhigh layers (docs/layout.md "Resistors as fabricated"): the clean
#     GDS carries nSD and EXTBlock over all 21 resistors, and the kit's LVS
#     sees all 21 as rhigh of the drawn sizes; planted fault rnolayers
#     (tests/faults/clamp_rnolayers.py on a copy of the drawn GDS) leaves
#     them off XR16 only (Magic and netgen cannot see it): the kit's LVS
#     names the missing resistor; on that GDS, with XRG's EXTBlock one 5 nm
#     grid step short, the kit's full deck runs and reports exactly Rhi.e
#     once: the rhigh rules apply to the layers the GDS step adds.
#   * phase 2, the central block (floorplan of issue 31: MB under the stack's
#     RET, the double guard ring): central_layout clean (DRC both decks,
#     netgen LVS, kit LVS including both rings' substrate ties to VSS, the
#     double-ring check, every part of the discharge path carrying the HBM
#     current, its IR drop stated); planted faults (tests/faults/central_*.tcl
#     on a copy of the tree) noret (the stack's RET not
#     strapped to VDD) -> LVS fails; nosub (the stack ring's tie to VSS open)
#     -> netgen cannot see it (one substrate node), the kit's LVS fails on
#     the ring's tie device and the stack's SUB, the guard-ring check finds
#     the stack's ring on no pin's net (its SUB label inside the stack's
#     cell names no net of the block); bighalf (MB drawn at half
#     its width in the block) -> both LVS runs name MB and its width;
#     on a copy of the drawn block (plant_block) the n-well ring shorted to
#     the outer p+ ring (block_short.tcl) -> netgen and the kit name VDD and
#     VSS; the n-well ring's Metal1 0.12 um from the p+ ring's
#     (block_spacing.tcl) -> both decks name M1.b and nothing else.
#   * the R+C extraction (issue 21 item 6): the clean run's pex line passes
#     and its extracted view carries the resistors; planted
#     (tests/faults/clamp_no_extresist.tcl on a copy) a netlist without
#     extresist's resistors fails the pex line and writes no extracted view;
#     a signoff.txt without a pex line fails clamp_signoff's reading of it.
# About 5 min (288 s beside two other test files on 4 cores, taskset -c
# 2-5; the five faults of issue 45 item 2 take 87 s of it).  The benches at three corners on the extracted
# view are 'tclsh stackpad clamp_signoff' (long: ~15 min, not in CI).
source [file join [file dirname [file normalize [info script]]] common.tcl]
set base [file join $env(STACKPAD_BUILD) clamp_layout]
file delete -force $base

proc cl_in {sub args} {
    set ::env(STACKPAD_BUILD) [file join $::base $sub]
    return [run_sp {*}$args]
}
# A planted fault (tests/faults/SCRIPT on a copy of the source tree, issue
# 45): the copy's driver runs args with build folder base/sub.
proc cl_fault {sub script args} {
    set root [copy_tree [file join $::base $sub tree]]
    puts [plant $root $script]
    return [run_copy $root [file join $::base $sub] {*}$args]
}
proc cl_report {sub} {
    set fh [open [file join $::base $sub clamp layout signoff.txt]]; set t [read $fh]; close $fh
    return $t
}

test clamp-layout-clean "clamp: full KLayout DRC 0, Magic DRC 0, LVS match" -body {
    lassign [cl_in ok clamp_layout] rc out
    if {$rc} { puts $out }
    set t [cl_report ok]
    list $rc [regexp -line {^klayout_drc_full\t0$} $t] [regexp -line {^magic_drc\t0$} $t] \
        [regexp -line {^lvs\tmatch} $t] [regexp -line {^mb\t100 fingers} $t] \
        [regexp -line {^gds_rhigh\t21 of 21 rhigh with nSD and EXTBlock \(3 cells\)$} $t]
} -result {0 1 1 1 1 1}

# the guard rings (issue 21 item 2, layout/guardring.py): a p+ ring on VSS
# round each of the three nMOS, an n+ ring on VDD round each of the three
# pMOS, each closed, contacted along its length within the 6 um pitch and on
# its pin's net alone; on a copy of the clean cell with a 2 um gap cut
# across MB's ring (tests/faults/ring_gap.tcl) the check fails on 'closed'
# and names the gap's place
test clamp-layout-ring "clamp: six rings closed, contacted within the pitch, each on its pin's net alone" -body {
    set t [cl_report ok]
    list [regexp -line {^guard\tpass } $t] [regexp -line {^guard_item\tRESULT p_VSS_closed 1 rings 3$} $t] \
        [regexp -line {^guard_item\tRESULT n_VDD_closed 1 rings 3$} $t] \
        [regexp -all -line {^guard_item\tRESULT [pn]_(VSS|VDD)_\d_contacts 1 longest 0\.\d+ um \(pitch 6\.00 um\)} $t] \
        [regexp -all -line {^guard_item\tRESULT p_VSS_\d_net 1 VSS$} $t] [regexp -all -line {^guard_item\tRESULT n_VDD_\d_net 1 VDD$} $t] \
        [regexp -all -line {^guard_item\tRESULT fail} $t]
} -result {1 1 1 6 3 3 0}

test clamp-layout-ring-gap "clamp: MB's ring with a 2 um gap (tests/faults/ring_gap.tcl on a copy): the check fails on 'closed' and names the gap" -body {
    set src [file join $base ok clamp layout]
    set dest [file join $base ringgap clamp layout]
    plant_cell $src $dest clamp ring_gap.tcl
    lassign [cl_in ringgap guard clamp] rc out
    set info {}
    source [file join $dest clamp.layout.tcl]
    lassign [dict get $info mb_bbox] x1 y1 x2 y2
    set ym [expr {($y1 + $y2) / 2.0}]
    set m [regexp -line {^  RESULT fail clamp ring p:VSS: closed: not closed: a gap in the p\+ tap at \(([-0-9.]+), ([-0-9.]+)\)-\(([-0-9.]+), ([-0-9.]+)\) um \(the tap round ndiff at } $out -> a b c d]
    # the gap: the ring's left side (0.5 um wide), 2 um half way up
    set near [expr {$m && abs($a - $x1) < 0.011 && abs($c - $x1 - 0.5) < 0.011 && abs($b - $ym + 1) < 0.011 && abs($d - $ym - 1) < 0.011}]
    list $rc $m $near [regexp -line {^  RESULT p_VSS_closed 0 rings 2$} $out] [regexp -line {^  RESULT n_VDD_closed 1 rings 3$} $out] \
        [regexp {guard-ring check of clamp failed: clamp ring p:VSS: closed: not closed} $out]
} -result {1 1 1 1 1 1}

# the kit's LVS of the same layout: every device matches, the 21 rhigh as
# rhigh of the drawn sizes (the GDS step's nSD and EXTBlock over them)
test clamp-layout-kit-lvs "clamp: kit LVS matches, 21 rhigh among the devices" -body {
    set t [cl_report ok]
    list [regexp -line {^kit_lvs	match	} $t] [regexp -all -line {^kit_lvs_problem	} $t] \
        [regexp -line {^kit_lvs_matched	cap_cmim 1, rhigh 21, sg13_hv_nmos 3, sg13_hv_pmos 3$} $t]
} -result {1 0 1}

test clamp-layout-extracted-leak "extracted clamp view: clamp_leak at tt passes the checker" -body {
    lassign [cl_in ok bench clamp_leak [file join $cases stacks s4x4.stack] -corners tt -view extracted] rc out
    if {$rc} { puts $out }
    lassign [cl_in ok check -require clamp_leak -corners tt -out [file join $base ok leak.tsv] \
        [file join $base ok results s4x4 clamp_leak_extracted_tt.tsv]] rc2 out2
    if {$rc2} { puts $out2 }
    list $rc $rc2 [regexp {clamp\s+extracted\s+tt\s+27\s+clamp_leak} $out]
} -result {0 0 1}

# issue 21 item 6: the clamp's extracted view has parasitic R and C, or
# there is none and the sign-off fails
test clamp-layout-pex "clamp: the R+C extraction passes (pex line), the extracted view carries resistors" -body {
    set t [cl_report ok]
    list [regexp -line {^pex\tpass \(parasitic R and C\)$} $t] \
        [expr {[regexp -line {^extracted_view\t\S+clamp.ext.spice \(parasitic R and C: (\d+) resistors, \d+ capacitors\)$} $t -> nr] && $nr > 100}] \
        [::sp::layout::signoff_txt_fails [file join $base ok clamp layout signoff.txt] {pex guard}] \
        [apply {{f} {
            # the same signoff.txt without its pex line: the check says it did not run
            set t [::sp::sim::readfile $f]
            regsub -line {^pex\t.*\n} $t {} t
            set g [file join [file dirname $f] signoff_nopex.txt]
            ::sp::sim::write_atomic $g $t
            lsearch -all -inline -glob [::sp::layout::signoff_txt_fails $g {pex}] "pex not run*"
        }} [file join $base ok clamp layout signoff.txt]]
} -result [list 1 1 {} [list "pex not run: no 'pex' line in [file join $base ok clamp layout signoff_nopex.txt]"]]

test clamp-layout-fault-no-extresist "planted (tests/faults/clamp_no_extresist.tcl on a copy): the R+C netlist written without extresist's resistors -> the pex line fails, no extracted view is written, the command and clamp_signoff's reading of signoff.txt name it" -body {
    set dir [file join $base no_extresist]
    set root [copy_tree [file join $dir tree]]
    puts [plant $root clamp_no_extresist.tcl]
    lassign [run_copy $root [file join $dir build] clamp_layout -drc 0] rc out
    set f [file join $dir build clamp layout signoff.txt]
    set t [::sp::sim::readfile $f]
    set fails [::sp::layout::signoff_txt_fails $f {pex}]
    list $rc [regexp {clamp layout sign-off failed \(DRC, netgen LVS, kit LVS, guard ring or the R\+C extraction\)} $out] \
        [regexp -line {^pex\tFAIL: resistance extraction wrote no resistor into \S+clamp.pex.spice} $t] \
        [regexp -line {^extracted_view\tnone$} $t] [file exists [file join $dir build clamp layout clamp.ext.spice]] \
        [regexp -line {^lvs\tmatch} $t] [llength [lsearch -all -glob $fails "pex: FAIL: resistance extraction wrote no resistor*"]]
} -result {1 1 1 1 0 1 1}

test clamp-layout-fault-bigfet "planted (tests/faults/clamp_bigfet.tcl on a copy): MB with 90 fingers -> both LVS runs name MB, command fails" -body {
    lassign [cl_fault bigfet clamp_bigfet.tcl clamp_layout -drc 0] rc out
    set t [cl_report bigfet]
    list $rc [regexp -line {^lvs\tFAIL} $t] [regexp -line {^lvs_problem\tproperty errors$} $t] \
        [regexp -line {^lvs_problem\tproperty error: layout sg13_hv_nmos:\S+ vs\. schematic sg13_hv_nmos:MB: w circuit1: 0.0018 circuit2: 0.002 } $t] \
        [regexp -line {^kit_lvs\tFAIL\t} $t] \
        [regexp -line {^kit_lvs_problem\tdevice parameters differ: clamp: layout sg13_hv_nmos \S+ \(L=0.45 W=1800 rfmode=0\) \| schematic sg13_hv_nmos MB \(L=0.45 W=2000 rfmode=0\): W layout 1800 schematic 2000 \(\+11.1111 %\)$} $t] \
        [regexp -line {^mb\t90 fingers} $t]
} -result {1 1 1 1 1 1 1}

# issue 45 item 2, the required faults on the clamp's drawn layout: each an
# edit script under tests/faults/ applied to a copy of the intact layout the
# 'ok' run drew (plant_block, tests/common.tcl: the edited cell's GDS
# written again, the rhigh layers added), judged by the copy's 'stackpad
# lvs clamp' (Magic's extraction of the edited cell, netgen, the kit's LVS)
# or by both DRC decks on it
test clamp-layout-fault-short "planted (tests/faults/block_short.tcl on a copy of the drawn clamp): N2's Metal3 track shorted to G's -> netgen and the kit's LVS both name G and N2" -body {
    set p [plant_block [file join $base ok] [file join $base short] clamp clamp block_short.tcl]
    lassign [cl_in short lvs clamp] rc t
    list [regexp {^planted: clamp, a Metal3 bar x \S+ um from N2's track} $p] $rc [regexp -line {^lvs\tFAIL\t} $t] \
        [regexp -line {^lvs_problem\tnet mismatch: layout - \| schematic G$} $t] \
        [regexp -line {^lvs_problem\tnet mismatch: layout N2 \| schematic N2$} $t] \
        [regexp -line {^kit_lvs\tFAIL\t} $t] \
        [regexp -line {^kit_lvs_problem\tnet mismatch: clamp: layout G,N2 \| schematic N2$} $t] \
        [regexp -line {^kit_lvs_problem\tnet mismatch: clamp: layout - \| schematic G$} $t] \
        [regexp {LVS failed \(netgen and kit\)} $t]
} -result {1 1 1 1 1 1 1 1 1}

test clamp-layout-fault-open "planted (tests/faults/block_open.tcl on a copy of the drawn clamp): G's Metal3 track cut before MB's gate -> netgen and the kit's LVS both name G, the kit MB" -body {
    set p [plant_block [file join $base ok] [file join $base open] clamp clamp block_open.tcl]
    lassign [cl_in open lvs clamp] rc t
    list [regexp {^planted: clamp, G's Metal3 track cut at x \S+ um, between its drops at x \S+ and \S+ \(MB's gate\)$} $p] $rc \
        [regexp -line {^lvs\tFAIL\t} $t] [regexp -line {^lvs_problem\tnet mismatch: layout G \| schematic G$} $t] \
        [regexp -line {^lvs_problem\tnet mismatch: layout \S+ \| schematic -$} $t] \
        [regexp -line {^kit_lvs\tFAIL\t} $t] [regexp -line {^kit_lvs_problem\tnet mismatch: clamp: layout G \| schematic G$} $t] \
        [regexp -line {^kit_lvs_problem\tdevice mismatch: clamp: layout sg13_hv_nmos \S+ \(L=0.45 W=2000 rfmode=0\) \| schematic sg13_hv_nmos MB } $t] \
        [regexp {LVS failed \(netgen and kit\)} $t]
} -result {1 1 1 1 1 1 1 1 1}

test clamp-layout-fault-spacing "planted (tests/faults/block_spacing.tcl on a copy of the drawn clamp): N1's Metal3 track 0.12 um from N2's -> the kit's full deck and Magic's name M3.b, and no other rule" -body {
    set p [plant_block [file join $base ok] [file join $base spacing] clamp clamp block_spacing.tcl 0.12]
    lassign [block_drc [file join $base spacing] clamp clamp] nm why nk rules
    list [regexp {^planted: clamp, N1's Metal3 track widened to y \S+ um over x \S+ um, 0.12 um from N2's} $p] \
        [expr {$nm > 0}] [llength $why] [string match {MAGIC-DRC: Metal3 spacing < 0.21 (M3.b): *} [lindex $why 0]] \
        [expr {$nk > 0}] [dict keys $rules]
} -result {1 1 1 1 1 M3.b}

test clamp-layout-options "the layout commands take no planted fault (issue 45): -fault is refused, naming the one option" -body {
    lassign [cl_in bad clamp_layout -fault bigfet -drc 0] rc out
    lassign [cl_in bad central_layout -fault noret -drc 0] rc2 out2
    list $rc [regexp {clamp_layout: unknown option -fault \(allowed: -drc\)} $out] $rc2 [regexp {central_layout: unknown option -fault \(allowed: -drc\)} $out2]
} -result {1 1 1 1}

# The rhigh layers of each named instance's cell in a GDS: "NAME CELL nsd ext"
# per line (nsd/ext: 1 when the cell has nSD 7/0 / EXTBlock 111/0 over its
# PolyRes 128/0).  With plant=INST: that instance's EXTBlock is cut one 5 nm
# grid step short at its top end, written to out.
proc cl_rhigh {gds {plant {}} {out {}}} {
    set code {
import sys, klayout.db as db
gds, plant, out = sys.argv[1], sys.argv[2], sys.argv[3]
ly = db.Layout(); ly.read(gds)
top = ly.top_cell()
pr, ns, ex = ly.layer(128, 0), ly.layer(7, 0), ly.layer(111, 0)
for i in top.each_inst():
    c = i.cell
    body = db.Region(c.shapes(pr))
    if body.is_empty():
        continue
    def has(li):
        r = db.Region(c.shapes(li))
        return int(not r.is_empty() and (body - r).is_empty())
    print(i.property(61), c.name, has(ns), has(ex))
    if i.property(61) == plant:
        e = db.Region(c.shapes(ex))
        b = e.bbox()
        e -= db.Region(db.Box(b.left, b.top - int(round(0.005 / ly.dbu)), b.right, b.top))
        c.shapes(ex).clear()
        c.shapes(ex).insert(e)
if out:
    ly.write(out)
}
    return [exec [::sp::layout::pyexe] -c $code $gds $plant $out]
}

# planted on a copy of the intact clamp's drawn layout (the 'ok' run above):
# tests/faults/clamp_rnolayers.py strips nSD and EXTBlock off XR16 in the
# copied GDS, then the copy's 'lvs clamp' runs both LVS tools on it
test clamp-layout-fault-rnolayers "planted (tests/faults/clamp_rnolayers.py on a copy of the drawn GDS): XR16 without nSD and EXTBlock, the other 20 with them; the kit's LVS names R16 (XR16), Magic's side still matches" -body {
    set dir [file join $::base rnolayers clamp layout]
    file delete -force $dir
    file mkdir [file dirname $dir]
    file copy [file join $::base ok clamp layout] $dir
    set gds [file join $dir clamp.gds]
    puts [::sp::hexec klayout -b -r [file join $here faults clamp_rnolayers.py] -rd gds=$gds]
    lassign [cl_in rnolayers lvs clamp] rc t
    set lines [split [cl_rhigh $gds] \n]
    set with 0; set without {}
    foreach l $lines {
        lassign $l inst cell nsd ext
        if {$nsd && $ext} { incr with } elseif {!$nsd && !$ext} { lappend without $inst $cell }
    }
    list $rc [llength $lines] $with [lindex $without 0] [string match *_nolayers [lindex $without 1]] \
        [regexp -line {^lvs\tmatch} $t] [regexp -line {^kit_lvs\tFAIL\t} $t] \
        [regexp -line {^kit_lvs_problem\tdevice mismatch: clamp: layout - \| schematic RHIGH R16 \(w=0.5 l=20 } $t] \
        [regexp -all -line {^kit_lvs_problem\tdevice } $t] [regexp {LVS failed \(kit\)} $t]
} -result {1 21 20 XR16 1 1 1 1 1 1}

test clamp-layout-rhi-applies "kit's full deck on the rnolayers GDS with XRG's EXTBlock 5 nm short: exactly Rhi.e, once" -body {
    set dir [file join $::base rnolayers rhi]
    file mkdir $dir
    set gds [file join $dir clamp.gds]
    cl_rhigh [file join $::base rnolayers clamp layout clamp.gds] XRG $gds
    set ::env(STACKPAD_BUILD) [file join $::base rnolayers]
    ::sp::layout::drc_klayout [dict create name clamp dir $dir gds $gds]
} -result {1 {Rhi.e 1}}

# phase 2: the central block (4x4 stack + clamp as one cell, layout/central.tcl,
# hand netlist layout/central.spice)
proc ce_report {sub} {
    set fh [open [file join $::base $sub central layout signoff.txt]]; set t [read $fh]; close $fh
    return $t
}

test central-layout-clean "central block: full KLayout DRC 0, Magic DRC 0, LVS match, double ring, discharge path" -body {
    lassign [cl_in central central_layout] rc out
    if {$rc} { puts $out }
    set t [ce_report central]
    list $rc [regexp -line {^klayout_drc_full\t0$} $t] [regexp -line {^magic_drc\t0$} $t] \
        [regexp -line {^lvs\tmatch} $t] [regexp -line {^kit_lvs\tmatch\t} $t] \
        [regexp -line {^kit_lvs_matched\tcap_cmim 1, dpantenna 8, ptap1 2, res_topmetal1 1, rhigh 21, sg13_hv_nmos 3, sg13_hv_pmos 3$} $t] \
        [regexp -line {^guard\tpass } $t] [regexp -line {^mb\t100 fingers} $t] \
        [regexp -all -line {^guard_item\tRESULT (n_VDD|p_VSS|p_VSS_stack_\d)_net 1 (VDD|VSS)$} $t]
} -result {0 1 1 1 1 1 1 1 4}

# the discharge path PAD -> stack -> RET -> VDD bus -> MB -> VSS: every part
# carries the 2 kV HBM peak by the current rule, and its metal's IR drop is
# stated; the block's wiring outside the stack stays under 0.35 ohm (0.73
# ohm by the same figure for the floorplan before issue 31, docs/layout.md)
test central-layout-discharge "central block: the discharge path carries 1.333 A, IR drop stated" -body {
    set t [ce_report central]
    set parts [regexp -all -line {^hbm_path\t.* carries [0-9.]+ A \(needs 1\.33 A\)$} $t]
    set ok [expr {[regexp -line {^ir_drop\tPAD -> stack -> RET -> VDD bus -> MB -> VSS at 1\.333 A, metal only: ([0-9.]+) ohm, ([0-9.]+) V \(the block's wiring outside the stack ([0-9.]+) ohm} $t -> r v rb]}]
    list $parts [regexp -line {SHORT} $t] $ok [expr {$ok && abs($v - 4.0/3.0*$r) < 0.002}] [expr {$ok && $rb < 0.35}]
} -result {9 0 1 1 1}

# The stack's ring as the kit's LVS measures the tie ptap1 (area and perimeter
# of the closed p+ ring, width w, outer box W x H): A = 2w(W+H) - 4w^2,
# P = 4(W+H) - 8w, from the stack's layout info (the drawing may change).
proc ring_ap {sub} {
    set fh [open [file join $::base $sub stacks s4x4 layout s4x4.layout.tcl]]; set src [read $fh]; close $fh
    eval $src
    lassign [dict get $info ring] x1 y1 x2 y2
    set w [dict get $info ringw]
    set s [expr {($x2 - $x1) + ($y2 - $y1)}]
    return [format "A=%g P=%g" [expr {2*$w*$s - 4*$w*$w}] [expr {4*$s - 8*$w}]]
}

# the ring's tie to VSS is compared: the kit's LVS sees the ring as its
# substrate tie ptap1 (SUB metal to substrate); with the Metal1 jumper from
# the riser onto the ring left out, the ring's metal is a net of its own
# (with the block's outer p+ ring, a second ptap1 on VSS, the kit's deck
# pairs the stack ring's schematic tie with the outer ring's and leaves the
# stack ring's layout tie without a partner: both lines name it by its size)
test central-layout-fault-nosub "planted (tests/faults/central_nosub.tcl on a copy): the ring's tie to VSS open -> kit LVS names the ring's tie and SUB; netgen cannot see it; the guard-ring check finds the stack's ring on no pin's net" -body {
    lassign [cl_fault nosub central_nosub.tcl central_layout -drc 0] rc out
    set t [ce_report nosub]
    set ap [string map {. \\.} [ring_ap nosub]]
    list $rc [regexp -line {^lvs\tmatch} $t] [regexp -line {^kit_lvs\tFAIL\t} $t] \
        [regexp -line "^kit_lvs_problem\tdevice mismatch: central: layout ptap1 \\S+ \\($ap\\) \\| schematic -\$" $t] \
        [regexp -line "^kit_lvs_problem\tdevice \[a-z \]+: central: layout ptap1 \\S+ \\(\[^)\]*\\) \\| schematic PTAP1 XSTK.RING \\($ap\\)(: \[^\\n\]*)?\$" $t] \
        [regexp -line {^kit_lvs_problem\tnet mismatch: central: layout \S+\.SUB \| schematic -$} $t] \
        [regexp {central block layout sign-off failed} $out] \
        [regexp -line {^guard\tFAIL } $t] \
        [regexp -line {^guard_item\tRESULT fail central ring p:VSS \(stack\) at \([^)]*\)-\([^)]*\) um: net: the ring reaches no pin of central through drawn conductors \(expected VSS\)$} $t]
} -result {1 1 1 1 1 1 1 1 1}

test central-layout-fault-noret "planted (tests/faults/central_noret.tcl on a copy): RET sheet left out -> LVS fails" -body {
    lassign [cl_fault noret central_noret.tcl central_layout -drc 0] rc out
    set t [ce_report noret]
    list $rc [regexp -line {^lvs\tFAIL} $t] [regexp -line {^kit_lvs\tFAIL\t} $t]
} -result {1 1 1}

# the clamp drawn with MB at half its width (50 of 100 fingers of 20 um) in
# the central block: netgen (hierarchical, the clamp's subcircuit) and the
# kit's LVS (flat: the schematic device XCL.MB) name MB and both widths
test central-layout-fault-bighalf "planted (tests/faults/central_bighalf.tcl on a copy): MB at half its width in the central block -> both LVS runs name MB and its width, command fails" -body {
    lassign [cl_fault bighalf central_bighalf.tcl central_layout -drc 0] rc out
    set t [ce_report bighalf]
    list $rc [regexp -line {^mb\t50 fingers, w 1000\.0 um drawn} $t] [regexp -line {^lvs\tFAIL} $t] \
        [regexp -line {^lvs_problem\tproperty error: layout sg13_hv_nmos:\S+ vs\. schematic sg13_hv_nmos:MB: w circuit1: 0\.001 circuit2: 0\.002 } $t] \
        [regexp -line {^kit_lvs\tFAIL\t} $t] \
        [regexp -line {^kit_lvs_problem\tdevice parameters differ: central: layout sg13_hv_nmos \S+ \(L=0\.45 W=1000 rfmode=0\) \| schematic sg13_hv_nmos XCL\.MB \(L=0\.45 W=2000 rfmode=0\): W layout 1000 schematic 2000 \(\+100 %\)$} $t] \
        [regexp {central block layout sign-off failed} $out]
} -result {1 1 1 1 1 1 1}

# the required faults on the central block's drawn layout (issue 45 item 2),
# on a copy of the intact block the 'central' run drew (plant_block: the
# GDS written again, the rhigh layers and the rings' sub! texts added)
test central-layout-fault-short "planted (tests/faults/block_short.tcl on a copy of the drawn central block): the n-well ring (VDD) shorted to the outer p+ ring (VSS) -> netgen and the kit's LVS both name VDD and VSS" -body {
    set p [plant_block [file join $base central] [file join $base cshort] central central block_short.tcl]
    lassign [cl_in cshort lvs central] rc t
    list [regexp {^planted: central, a Metal1 bar x \S+ um, y \S+ um from the p\+ ring \(VSS\) to the n-well ring \(VDD\)$} $p] $rc \
        [regexp -line {^lvs\tFAIL\t} $t] [regexp -line {^lvs_problem\tnet mismatch: layout - \| schematic VDD$} $t] \
        [regexp -line {^lvs_problem\tnet mismatch: layout VSS \| schematic VSS$} $t] \
        [regexp -line {^kit_lvs\tFAIL\t} $t] [regexp -line {^kit_lvs_problem\tnet mismatch: central: layout VDD,VSS \| schematic VDD$} $t] \
        [regexp -line {^ports\tFAIL$} $t] [regexp {LVS failed \(netgen and kit and port order\)} $t]
} -result {1 1 1 1 1 1 1 1 1}

test central-layout-fault-spacing "planted (tests/faults/block_spacing.tcl on a copy of the drawn central block): the n-well ring's Metal1 0.12 um from the p+ ring's -> the kit's full deck and Magic's name M1.b, and no other rule" -body {
    set p [plant_block [file join $base central] [file join $base cspacing] central central block_spacing.tcl 0.12]
    lassign [block_drc [file join $base cspacing] central central] nm why nk rules
    list [regexp {^planted: central, the n-well ring's Metal1 widened out to x \S+ um over y \S+ um, 0.12 um from the p\+ ring's} $p] \
        [expr {$nm > 0}] [llength $why] [string match {MAGIC-DRC: Metal1 spacing < 0.18 (M1.b): *} [lindex $why 0]] \
        [expr {$nk > 0}] [dict keys $rules]
} -result {1 1 1 1 1 M1.b}

cleanupTests
