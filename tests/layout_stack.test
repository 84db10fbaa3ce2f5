# layout_stack.test -- layout and sign-off of the diode stack (issue 5).
#   * the 4x4: drawn, DRC clean on the kit's full KLayout deck (main + extra
#     rules + antenna) and in Magic, LVS match with pins and sizes on both
#     netgen and the kit's KLayout LVS (run_lvs.py, issue 13), guard ring
#     proven, extracted view simulated (cpad_2g4, rl_5g at tt through the
#     checker with the one list, spec/open.tsv);
#   * the planted faults, each caught by its check.  short, open, spacing
#     and size are Magic edit scripts (tests/faults/layout_*.tcl) run on a
#     copy of the drawn cell of the 4x4 (the product stack, RF1 of
#     tile/tile.plan) and of tiny, in a build folder of their own
#     (plant_layout, tests/common.tcl); the copy's lvs or drc judges it:
#       short one series diode (F1_2)  -> LVS fails, both tools name F1_2
#                                         (::sp::layout::diode_census),
#                                         netgen the merged nets; on the 4x4
#                                         the extracted hd2_hd3 and rl_5g
#                                         break at every corner, cpad_2g4
#                                         (failing without the fault,
#                                         spec/open.tsv) rises above its
#                                         listed figure
#       open a series node (f1_1)      -> LVS fails, both tools name the net
#                                         f1_1, the kit the diode F1_2_1
#       spacing below M1.b (F1_2)      -> DRC fails, the kit's full KLayout
#                                         deck naming M1.b only, Magic's
#                                         M1.b (and M1.e)
#       one finger mis-sized (F1_2)    -> LVS: netgen's property error on
#                                         F1_2_1's w, the kit's parameters of
#                                         F1_2_1 and of the short finger
#   * the guard-ring check (issue 21 item 2) on copies of the drawn 4x4
#     edited by Magic scripts tests/faults/ring_{gap,nocont,wrongnet}.tcl:
#     a gap -> 'closed' fails, naming the gap; one side without contacts ->
#     'contacts' fails, naming the stretch; the ring tied to RET -> 'net'
#     fails, naming RET; a stretch just inside the 6 um pitch passes, one
#     just past it fails; a GDS cut short, and none, fail with their lines;
#   * clear errors on bad requests.
# tiny = tests/cases/layout/tiny.stack (2 diodes per string: fast checks).
source [file join [file dirname [file normalize [info script]]] common.tcl]

set base [file join $env(STACKPAD_BUILD) layout]
file delete -force $base
set s4 [file join $cases stacks s4x4.stack]
set tiny [file join $cases layout tiny.stack]

# run the driver in its own build folder
proc sp_in {sub args} {
    set ::env(STACKPAD_BUILD) [file join $::base $sub]
    return [run_sp {*}$args]
}

test layout-4x4-clean "4x4: layout, full DRC, LVS, guard ring all pass" -body {
    set res {}
    foreach step {layout drc lvs guard} {
        lassign [sp_in ok $step $s4] rc out
        if {$rc} { puts $out }
        lappend res $rc
        set ::out_$step $out
    }
    set res
} -result {0 0 0 0}

test layout-4x4-drc-count "4x4: both DRC decks report zero errors" -body {
    list [regexp {Magic DRC s4x4: 0 error} $::out_drc] \
        [regexp {KLayout DRC \(main \+ extra rules \+ antenna\) s4x4: 0 error} $::out_drc]
} -result {1 1}

test layout-4x4-lvs-pins "4x4: LVS compares the four pins and the device sizes" -body {
    set fh [open [file join $base ok stacks s4x4 layout comp.out]]; set t [read $fh]; close $fh
    list [regexp {Circuits match uniquely} $t] \
        [regexp {PAD\s+\|PAD} $t] [regexp {SENSE\s+\|SENSE} $t] [regexp {RET\s+\|RET} $t] [regexp {SUB\s+\|SUB} $t] \
        [regexp {dpantenna \(64->8\)} $t]
} -result {1 1 1 1 1 1}

test layout-4x4-kit-lvs "4x4: the kit's LVS matches: diodes, force metal, the ring's substrate tie, the four pins" -body {
    set fh [open [file join $base ok stacks s4x4 layout lvs.txt]]; set t [read $fh]; close $fh
    set fh [open [file join $base ok stacks s4x4 layout kit_lvs s4x4_extracted.cir]]; set x [read $fh]; close $fh
    list [regexp -line {^lvs\tmatch$} $t] [regexp -line {^kit_lvs\tmatch$} $t] \
        [regexp {kit LVS s4x4: match \(run_lvs.py --run_mode=deep} $::out_lvs] \
        [regexp -line {^\.SUBCKT s4x4( (SUB|RET|SENSE|PAD)){4}$} $x] \
        [regexp -all -line {^D\S+ .* dpantenna A=29.1312p P=48.76u m=8$} $x] \
        [regexp -line {^\S+ SENSE PAD res_topmetal1 .*L=7.335u W=4u} $x] \
        [regexp -line {^R\S+ SUB \S+ ptap1 } $x]
} -result {1 1 1 1 8 1 1}

test layout-4x4-extracted "4x4: extracted view at tt: cpad_2g4 above the schematic's, judged with the one list (spec/open.tsv: it fails, issue 30)" -body {
    lassign [sp_in ok pex $s4] rc1 out1
    lassign [sp_in ok bench stack_sp $s4 -view extracted -corners tt] rc2 out2
    lassign [sp_in ok check -require {cpad_2g4 rl_5g} -corners tt] rc3 out3
    lassign [sp_in ok check -require {cpad_2g4 rl_5g} -corners tt -open [file join [::sp::root] spec open.tsv]] rc4 out4
    if {$rc1 || $rc2 || !$rc3 || $rc4} { puts "$out1\n$out2\n$out3\n$out4" }
    # the schematic's 199.7 fF (ddnwpsub tubs) plus the drawn wiring
    list $rc1 $rc2 $rc3 $rc4 [regexp {extracted\s+tt\s+27\s+cpad_2g4} $out2] \
        [expr {[regexp {cpad_2g4\s+([0-9.]+)} $out2 -> c] && $c > 200 && $c < 260}]
} -result {0 0 1 0 1 1}

test layout-4x4-extracted-netlist "extracted view: subckt name and pins as the schematic, tubs mapped" -body {
    set fh [open [file join $base ok stacks s4x4 s4x4.ext.spice]]; set t [read $fh]; close $fh
    list [regexp -line {^\.subckt s4x4 PAD SENSE RET SUB$} $t] \
        [regexp -all -line {^X\S+ \S+ \S+ spd_pn } $t] \
        [regexp -all -line {^XT\d+ \S+ SUB spd_nw } $t] \
        [regexp -line {^Rforce PAD SENSE\S* } $t]
} -result {1 64 8 1}

# The drawn cells the planted faults copy: the 4x4's of layout-4x4-clean,
# tiny's of layout-tiny-clean.
set src4 [file join $base ok stacks s4x4 layout]
set srct [file join $base tiny stacks tiny layout]

test layout-tiny-clean "the tiny stack itself is clean (the faults below are the only difference)" -body {
    set res {}
    foreach step {layout lvs guard} {
        lassign [sp_in tiny $step $tiny] rc out
        lappend res $rc
    }
    lassign [sp_in tiny drc $tiny -deck magic] rc out
    lappend res $rc
} -result {0 0 0 0}

test layout-fault-short "short one series diode of the 4x4 (F1_2, tests/faults/layout_short.tcl on a copy): both LVS tools name it, netgen the merged nets f1_1 and f1_2; the extracted hd2_hd3 and rl_5g break at tt, ss and ff, cpad_2g4 rises above the listed figure" -body {
    set rc0 [regexp {^planted: F1_2 shorted} [plant_layout $src4 [file join $base short] s4x4 layout_short.tcl F1_2]]
    lassign [sp_in short lvs $s4] rc1 out1
    lassign [sp_in short pex $s4] rc2 out2
    lassign [sp_in short bench stack_harm $s4 -view extracted -corners {tt ss ff}] rc3 out3
    lassign [sp_in short bench stack_sp $s4 -view extracted -corners {tt ss ff}] rc4 out4
    lassign [sp_in short check -require {hd2_hd3 rl_5g cpad_2g4} -corners {tt ss ff}] rc5 out5
    puts "$out3\n$out4"
    set r [list $rc0 $rc1 [regexp {LVS s4x4: FAIL} $out1] [regexp {kit LVS s4x4: FAIL} $out1]]
    # each tool names the diode, and no other
    lappend r [regexp {\n  diode F1_2 \(8 fingers, [^\n]*\): 8 finger\(s\) with anode and cathode on one net \([^)]+\) in Magic's layout netlist \(shorted\)} $out1] \
        [regexp {\n  diode F1_2 \(8 fingers, [^\n]*\): no device in the kit's layout netlist \(missing: shorted or not drawn\)} $out1] \
        [regexp -all {\n  diode } $out1]
    # netgen: f1_2 and f1_1 one net in the layout; the kit: a net of the
    # schematic missing (its matcher picks one by symmetry)
    lappend r [regexp {\n  net mismatch: layout \S+ \| schematic f1_2\n} $out1] \
        [regexp {\n  net mismatch: layout - \| schematic f1_1\n} $out1] \
        [regexp {\n  net mismatch: s4x4: layout - \| schematic \S+\n} $out1]
    lappend r $rc2 $rc3 $rc4 $rc5
    set fails {}
    foreach line [split $out5 \n] {
        if {[regexp {^s4x4\s+extracted\s+(tt|ss|ff)\s+\S+\s+(\S+)\s.*\sno\s*$} $line -> c p]} { dict incr fails $p }
    }
    foreach p {hd2_hd3 rl_5g cpad_2g4} { lappend r [expr {[dict exists $fails $p] ? [dict get $fails $p] : 0}] }
    # the shorted diode raises the pad capacitance above today's figure on
    # the list at every corner
    set open [::sp::spec::read_open [file join [::sp::root] spec open.tsv] [::sp::spec::read_table [file join [::sp::root] spec spec.tsv]]]
    set up 0
    foreach c {tt ss ff} {
        regexp "s4x4\textracted\t$c\t\\S+\tcpad_2g4\t(\\S+)" $out4 -> f
        set listed [dict get [dict get $open [list s4x4 extracted $c cpad_2g4]] measured]
        incr up [expr {$f > $listed + 10}]
    }
    lappend r $up
} -result {1 1 1 1 1 1 2 1 1 1 0 0 0 1 3 3 3 3}

test layout-fault-short-tiny "short F1_2 of tiny (tests/faults/layout_short.tcl on a copy): both LVS tools name F1_2, netgen f1_1 (merged into RET)" -body {
    set p [plant_layout $srct [file join $base short_tiny] tiny layout_short.tcl F1_2]
    lassign [sp_in short_tiny lvs $tiny] rc out
    list [regexp {^planted: F1_2 shorted} $p] $rc [regexp {LVS tiny: FAIL} $out] [regexp {kit LVS tiny: FAIL} $out] \
        [regexp {\n  net mismatch: layout - \| schematic f1_1\n} $out] \
        [regexp {\n  diode F1_2 \(8 fingers, [^\n]*\): 8 finger\(s\) with anode and cathode on one net \([^)]+\) in Magic's layout netlist \(shorted\)} $out] \
        [regexp {\n  diode F1_2 \(8 fingers, [^\n]*\): no device in the kit's layout netlist \(missing: shorted or not drawn\)} $out] \
        [regexp -all {\n  diode } $out]
} -result {1 1 1 1 1 1 1 2}

# The diode census (::sp::layout::diode_census) at its edges, on a drawn
# pair of 8-finger diodes (pitch 2 um, 20 um fingers: F1_1 at y 0..16,
# F1_2 at y 21..37): every finger present -> no line; one finger short ->
# named with its count; one finger with one net -> named as shorted; no
# device -> named as missing; the kit's combined device (m = 8) counts as
# eight fingers; a device 0.5 um past the drawn x counts, 0.6 um past does not.
test layout-diode-census "diode census: the counts and nets just inside and just past each case" -body {
    set info [dict create rules {pitch 2.0} diodes {{0 0 8 20 SENSE f1_1} {0 21 8 20 f1_1 f1_2}} \
        tubs {{f1_1 F 1 0} {f1_2 F 1 1}}]
    set fingers [list apply {{y0 n {x 1.0} {nets {a b}}} {
        set out {}
        for {set i 0} {$i < $n} {incr i} { lappend out [list $x [expr {$y0 + 2.0*$i}] 1 $nets] }
        return $out
    }}]
    set full [concat [{*}$fingers 0 8] [{*}$fingers 21 8]]
    set r {}
    lappend r [llength [::sp::layout::diode_census $info $full t]]
    lappend r [::sp::layout::diode_census $info [concat [{*}$fingers 0 7] [{*}$fingers 21 8]] t]
    lappend r [::sp::layout::diode_census $info [concat [{*}$fingers 0 7] [{*}$fingers 14 1 1.0 {n n}] [{*}$fingers 21 8]] t]
    lappend r [::sp::layout::diode_census $info [{*}$fingers 0 8] t]
    lappend r [llength [::sp::layout::diode_census $info [list {10 1 8 {a b}} {10 22 8 {c d}}] t]]
    lappend r [llength [::sp::layout::diode_census $info [concat [{*}$fingers 0 7] [{*}$fingers 14 1 20.5] [{*}$fingers 21 8]] t]]
    lappend r [llength [::sp::layout::diode_census $info [concat [{*}$fingers 0 7] [{*}$fingers 14 1 20.6] [{*}$fingers 21 8]] t]]
    join $r \n
} -result [join [list 0 \
    {{diode F1_1 (8 fingers, drawn at x 0.00..20.00, y 0.00..16.00 um): 7 finger(s) in t}} \
    {{diode F1_1 (8 fingers, drawn at x 0.00..20.00, y 0.00..16.00 um): 1 finger(s) with anode and cathode on one net (n) in t (shorted)}} \
    {{diode F1_2 (8 fingers, drawn at x 0.00..20.00, y 21.00..37.00 um): no device in t (missing: shorted or not drawn)}} \
    0 0 1] \n]

# open: the node f1_1 cut between F1_1 and F1_2 (tests/faults/layout_open.tcl
# on a copy of cell name's layout in src); LVS of the copy in build folder sub
proc fault_open {src sub stack name} {
    set p [plant_layout $src [file join $::base $sub] $name layout_open.tcl f1_1]
    lassign [sp_in $sub lvs $stack] rc out
    list [regexp {^planted: node f1_1 open: [1-9]} $p] $rc [regexp "LVS $name: FAIL" $out] [regexp "kit LVS $name: FAIL" $out] \
        [regexp {stackpad lvs: LVS failed \(netgen and kit\)} $out] \
        [regexp {\n  net mismatch: layout \S+ \| schematic f1_1\n} $out] \
        [regexp {\n  net mismatch: layout \S+ \| schematic -\n} $out] \
        [regexp "\n  net mismatch: $name: layout \\S+ \\| schematic F1_1\n" $out] \
        [regexp "\n  device mismatch: $name: layout dpantenna \\S+ \\(\[^)\]*\\) \\| schematic DPANTENNA F1_2_1 " $out] \
        [regexp -all {\n  diode } $out]
}

test layout-fault-open "open the series node f1_1 of tiny (tests/faults/layout_open.tcl on a copy): LVS fails, netgen and the kit name f1_1, the kit F1_2_1" -body {
    fault_open $srct open $tiny tiny
} -result {1 1 1 1 1 1 1 1 1 0}

test layout-fault-open-4x4 "open the series node f1_1 of the 4x4 (tests/faults/layout_open.tcl on a copy): LVS fails, netgen and the kit name f1_1, the kit F1_2_1" -body {
    fault_open $src4 open4 $s4 s4x4
} -result {1 1 1 1 1 1 1 1 1 0}

# spacing: F1_2's first p+ finger's Metal1 0.12 um from the n+ finger's
# (tests/faults/layout_spacing.tcl on a copy); each deck on its own: the
# kit's full deck names M1.b and no other rule, Magic's deck M1.b
proc fault_spacing {src sub stack name} {
    set p [plant_layout $src [file join $::base $sub] $name layout_spacing.tcl F1_2 0.12]
    lassign [sp_in $sub drc $stack -deck magic] rc1 out1
    lassign [sp_in $sub drc $stack -deck full] rc2 out2
    set n -1; set nb -2
    regexp {KLayout DRC \(main \+ extra rules \+ antenna\) \S+: (\d+) error} $out2 -> n
    regexp {\n  M1\.b: (\d+)} $out2 -> nb
    list [regexp {^planted: F1_2's first p\+ finger's Metal1 widened to y \S+ um, 0.12 um from} $p] \
        $rc1 [regexp {M1\.b} $out1] [regexp {\n  MAGIC-DRC: Metal1 spacing < 0.18 \(M1\.b\): [1-9]} $out1] \
        $rc2 [regexp {M1\.b: [1-9]} $out2] [expr {$n == $nb}]
}

test layout-fault-spacing "a Metal1 spacing below M1.b on tiny (tests/faults/layout_spacing.tcl on a copy): Magic and KLayout DRC fail naming M1.b" -body {
    fault_spacing $srct spacing $tiny tiny
} -result {1 1 1 1 1 1 1}

test layout-fault-spacing-4x4 "a Metal1 spacing below M1.b on the 4x4 (tests/faults/layout_spacing.tcl on a copy): the kit's full KLayout deck fails naming M1.b only, Magic's deck M1.b" -body {
    fault_spacing $src4 spacing4 $s4 s4x4
} -result {1 1 1 1 1 1 1}

# The guard-ring check (layout/guardring.py, issue 21 item 2) on copies of
# the 4x4 drawn above, each edited by a Magic script of tests/faults/ and
# its GDS written again: a gap, one side without contacts, the ring tied to
# RET; contacts left out over a stretch just inside the pitch (passes) and
# just past it; a GDS cut short and none at all.  Each asserts its own line.
proc ring_copy {sub script args} {
    set src [file join $::base ok stacks s4x4 layout]
    if {![file exists [file join $src s4x4.gds]]} { sp_in ok layout $::s4 }
    set dest [file join $::base $sub stacks s4x4 layout]
    plant_cell $src $dest s4x4 $script {*}$args
    set info {}
    source [file join $dest s4x4.layout.tcl]
    return $info
}
# the 4x4's ring as drawn: its outer box and the failure line's name of it
proc ring_name {info} {
    lassign [dict get $info ring] x1 y1 x2 y2
    return [format {p:SUB at (%.2f, %.2f)-(%.2f, %.2f) um} $x1 $y1 $x2 $y2]
}
proc ring_re {s} { return [string map {( \\( ) \\) . \\. + \\+ | \\|} $s] }

test layout-ring-clean "4x4 ring: closed, contacts along it within the 6 um pitch, Metal1 over it, on SUB's net alone" -body {
    set t [::sp::sim::readfile [file join $base ok stacks s4x4 layout guard.txt]]
    list [regexp -line {^RESULT p_SUB_closed 1 rings 1$} $t] \
        [expr {[regexp -line {^RESULT p_SUB_contacts 1 longest ([0-9.]+) um \(pitch 6\.00 um\)} $t -> l] && $l < 1.0}] \
        [regexp -line {^RESULT p_SUB_metal1 1$} $t] \
        [regexp -line {^RESULT p_SUB_net 1 SUB \(pin SUB on the ring itself\)$} $t] \
        [regexp -line {^RESULT guard pass$} $t] [regexp {guard ring s4x4: closed} $::out_guard]
} -result {1 1 1 1 1 1}

test layout-ring-gap "4x4 ring with a 2 um gap (tests/faults/ring_gap.tcl): the check fails on 'closed' and names the gap" -body {
    set info [ring_copy ringgap ring_gap.tcl]
    lassign [sp_in ringgap guard $s4] rc out
    lassign [dict get $info ring] x1 y1 x2 y2
    set w [dict get $info ringw]
    set ym [expr {($y1 + $y2) / 2.0}]
    set gap [format {(%.2f, %.2f)-(%.2f, %.2f) um} $x1 [expr {$ym - 1}] [expr {$x1 + $w}] [expr {$ym + 1}]]
    list $rc [regexp -line "^  RESULT fail s4x4 ring p:SUB: closed: not closed: a gap in the p\\+ tap at [ring_re $gap] " $out] \
        [regexp -line {^  RESULT p_SUB_closed 0 rings 0$} $out] \
        [regexp {guard-ring check of s4x4 failed: s4x4 ring p:SUB: closed: not closed} $out] \
        [regexp {contacts:|net:} $out]
} -result {1 1 1 1 0}

test layout-ring-nocont "4x4 ring without contacts over its left side (tests/faults/ring_nocont.tcl): the check fails on 'contacts' and names the stretch" -body {
    set info [ring_copy ringnocont ring_nocont.tcl side]
    lassign [sp_in ringnocont guard $s4] rc out
    lassign [dict get $info ring] x1 y1 x2 y2
    set xm [format %.2f [expr {$x1 + [dict get $info ringw] / 2.0}]]
    set m [regexp -line "^  RESULT fail s4x4 ring [ring_re [ring_name $info]]: contacts: (\[0-9.\]+) um of ring without a contact \\(longest spacing along the ring, centre to centre\\) from \\([ring_re $xm], (\[-0-9.\]+)\\) to \\([ring_re $xm], (\[-0-9.\]+)\\) um; pitch 6\\.00 um$" $out -> l ya yb]
    # the stretch runs along the left side, nearly its whole length
    list $rc $m [expr {$m && $l > ($y2 - $y1) - 3.0 && $ya < $y1 + 1.5 && $yb > $y2 - 1.5}] \
        [regexp -line {^  RESULT p_SUB_closed 1 rings 1$} $out] [regexp -line {^  RESULT p_SUB_net 1 SUB} $out]
} -result {1 1 1 1 1}

test layout-ring-pitch-edge "4x4 ring: contacts left out over 5.0 um (spacing 5.44 um, just inside the 6 um pitch) pass; over 5.5 um (6.12 um) fail" -body {
    ring_copy ringin ring_nocont.tcl 5.0
    lassign [sp_in ringin guard $s4] rc1 out1
    set info [ring_copy ringout ring_nocont.tcl 5.5]
    lassign [sp_in ringout guard $s4] rc2 out2
    list $rc1 [regexp -line {^  RESULT p_SUB_contacts 1 longest 5\.44 um \(pitch 6\.00 um\)} $out1] \
        $rc2 [regexp -line "^  RESULT fail s4x4 ring [ring_re [ring_name $info]]: contacts: 6\\.12 um of ring without a contact " $out2]
} -result {0 1 1 1}

test layout-ring-wrongnet "4x4 ring tied to RET (tests/faults/ring_wrongnet.tcl): the check fails on 'net' and names RET" -body {
    set info [ring_copy ringnet ring_wrongnet.tcl]
    lassign [sp_in ringnet guard $s4] rc out
    list $rc [regexp -line "^  RESULT fail s4x4 ring [ring_re [ring_name $info]]: net: the ring is on the net of RET, SUB: tied to RET besides SUB$" $out] \
        [regexp -line {^  RESULT p_SUB_net 0 RET\|SUB } $out] \
        [regexp -line {^  RESULT p_SUB_contacts 1 } $out] [regexp -line {^  RESULT p_SUB_closed 1 } $out]
} -result {1 1 1 1 1}

test layout-ring-input "the check's input cut short or missing: each fails with its own line, never a pass" -body {
    set src [file join $base ok stacks s4x4 layout s4x4.gds]
    if {![file exists $src]} { sp_in ok layout $s4 }
    set dir [file join $base ringinput]
    file mkdir $dir
    set cut [file join $dir s4x4.gds]
    set fh [open $src rb]; set b [read $fh]; close $fh
    set fh [open $cut wb]; puts -nonewline $fh [string range $b 0 [expr {[string length $b] / 2}]]; close $fh
    lassign [::sp::layout::guard [dict create name s4x4 dir $dir gds $cut kind stack]] ok1 l1
    lassign [::sp::layout::guard [dict create name s4x4 dir $dir gds [file join $dir none.gds] kind stack]] ok2 l2
    list $ok1 [regexp {^RESULT error s4x4: cannot read the GDS \S+s4x4\.gds: Unexpected end-of-file} [lindex $l1 0]] \
        [lindex $l1 end] $ok2 [lindex $l2 0] [lindex $l2 end]
} -result [list 0 1 {RESULT guard fail} 0 "RESULT error s4x4: no GDS file [file join $base ringinput none.gds]" {RESULT guard fail}]

# size: F1_2's first p+ stripe cut to 80 % of its length
# (tests/faults/layout_size.tcl on a copy).  The figures each tool must name,
# from the copy's own geometry (the generator's info, the planted line):
# netgen F1_2_1's w, the sum of its fingers (7 as drawn + the short one)
# against 8 as drawn; the kit F1_2_1 (A, P of one finger, m=8) against the
# layout's 7 fingers (m=7) and the short finger (m=1) with its A and P.
proc fault_size {src sub stack name} {
    set p [plant_layout $src [file join $::base $sub] $name layout_size.tcl F1_2 0.8]
    lassign [sp_in $sub lvs $stack] rc out
    set dir [file join $::base $sub stacks $name layout]
    set fh [open [file join $dir comp.out]]; set t [read $fh]; close $fh
    set f [dict get [::sp::layout::info_of [dict create dir $dir name $name]] fingers F1_2]
    lassign [lindex [dict get $f pplus] 0] x1 y1 x2 y2
    set nf [llength [dict get $f pplus]]
    set xe $x2
    regexp {x \S+\.\.(\S+) um \(drawn} $p -> xe
    set w [expr {$x2 - $x1}]; set l [expr {$y2 - $y1}]; set ws [expr {$xe - $x1}]
    set near [list apply {{a b} {expr {abs($a - $b) <= 1e-4 * abs($b)}}}]
    set r [list [regexp {^planted: F1_2's first p\+ stripe} $p] [expr {$ws > 0.79*$w && $ws < 0.81*$w}] \
        $rc [regexp {property errors} $out] [regexp {Property errors were found} $t]]
    # netgen: F1_2_1's w (m), layout against schematic
    lappend r [expr {[regexp {property error: layout dpantenna:\S+ vs\. schematic dpantenna:F1_2_1: w circuit1: (\S+) circuit2: (\S+) } $out -> wl wsch]
        && [{*}$near [expr {$wl*1e6}] [expr {($nf-1)*$w + $ws}]] && [{*}$near [expr {$wsch*1e6}] [expr {$nf*$w}]]}]
    # the kit: F1_2_1 as drawn, the 7 fingers, the short finger
    lappend r [expr {[regexp "schematic DPANTENNA F1_2_1 \\(A=(\\S+) P=(\\S+) m=$nf\\)" $out -> a pp]
        && [{*}$near $a [expr {$w*$l}]] && [{*}$near $pp [expr {2*($w + $l)}]]}]
    lappend r [expr {[regexp "\n  device \[^\n\]*: $name: layout dpantenna \\S+ \\(A=(\\S+) P=(\\S+) m=[expr {$nf-1}]\\)" $out -> a pp]
        && [{*}$near $a [expr {$w*$l}]] && [{*}$near $pp [expr {2*($w + $l)}]]}]
    lappend r [expr {[regexp "\n  device \[^\n\]*: $name: layout dpantenna \\S+ \\(A=(\\S+) P=(\\S+) m=1\\)" $out -> a pp]
        && [{*}$near $a [expr {$ws*$l}]] && [{*}$near $pp [expr {2*($ws + $l)}]]}]
    lappend r [regexp "\n  diode F1_2 \\($nf fingers, \[^\n\]*\\): [expr {$nf-1}] finger\\(s\\) in the kit's layout netlist" $out]
    return [list $r $out]
}

test layout-fault-size "one finger of tiny's F1_2 20 % short (tests/faults/layout_size.tcl on a copy): netgen's property error on F1_2_1's w, the kit's parameters of F1_2_1 and of the short finger" -body {
    lassign [fault_size $srct size $tiny tiny] r out
    # tiny's figures as drawn (fingers of 12 um x 1.26 um)
    lappend r [regexp {property error: layout dpantenna:\S+ vs\. schematic dpantenna:F1_2_1: w circuit1: 9.36e-05 circuit2: 9.6e-05} $out] \
        [regexp {device parameters differ: tiny: layout dpantenna \S+ \(A=15.12 P=26.52 m=7\) \| schematic DPANTENNA F1_2_1 \(A=15.12 P=26.52 m=8\)} $out]
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

test layout-fault-size-4x4 "one finger of the 4x4's F1_2 20 % short (tests/faults/layout_size.tcl on a copy): netgen's property error on F1_2_1's w, the kit's parameters of F1_2_1 and of the short finger" -body {
    lindex [fault_size $src4 size4 $s4 s4x4] 0
} -result {1 1 1 1 1 1 1 1 1 1}

test layout-options "the layout command takes no planted fault (issue 45): -fault is refused" -body {
    lassign [sp_in bad layout $tiny -fault melt] rc out
    list $rc [regexp {stackpad layout: unknown option -fault \(the command takes no option\)} $out]
} -result {1 1}

test layout-bad-target "unknown target: clear error" -body {
    lassign [sp_in bad lvs nothing.txt] rc out
    list $rc [regexp {unknown LVS block 'nothing.txt' \(allowed: a stack description \*.stack, clamp, dcpad, mux, scan, central\)} $out]
} -result {1 1}

test layout-no-layout "a check before the layout: clear error" -body {
    file delete -force [file join $base none]
    lassign [sp_in none drc $tiny] rc out
    list $rc [regexp {no layout .*: run 'stackpad layout} $out]
} -result {1 1}

test layout-too-small "a stack whose fingers cannot carry the HBM current: clear error" -body {
    set f [file join $base small.stack]
    file mkdir $base
    set fh [open $f w]
    puts $fh "name small\nseries 2\nparallel 1\nfingers 2\nfinger_w 5\nfinger_l 1.26\njunction pnw"
    close $fh
    lassign [sp_in small layout $f] rc out
    list $rc [regexp {no strap plan carries 0.667 A per finger} $out]
} -result {1 1}

cleanupTests
