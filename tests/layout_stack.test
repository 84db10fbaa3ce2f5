# layout_stack.test -- layout and sign-off of the diode stack (issue 5).
#   * the 4x4: drawn, DRC clean on the kit's full KLayout deck (main + extra
#     rules + antenna) and in Magic, LVS match with pins and sizes on both
#     netgen and the kit's KLayout LVS (run_lvs.py, issue 13), guard ring
#     proven, extracted view simulated (cpad_2g4, rl_5g at tt through the
#     checker with the one list, spec/open.tsv);
#   * the five planted faults, each caught by its check:
#       short one series diode (4x4)   -> LVS fails, both tools name F1_2
#                                         (::sp::layout::diode_census); the
#                                         extracted hd2_hd3 and rl_5g break at
#                                         every corner, cpad_2g4 (failing
#                                         without the fault, spec/open.tsv)
#                                         rises above its listed figure
#       open a series node (tiny)      -> LVS fails (netgen and kit)
#       spacing below M1.b (tiny)      -> DRC fails (Magic and KLayout)
#       no guard ring (tiny)           -> guard-ring check fails; netgen still
#                                         matches, the kit's LVS misses the
#                                         ring's substrate tie ptap1
#       one finger mis-sized (tiny)    -> LVS property error (netgen), the
#                                         finger's parameters (kit)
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

test layout-fault-short "short one series diode of the 4x4 (F1_2): both LVS tools name it; the extracted hd2_hd3 and rl_5g break at tt, ss and ff, cpad_2g4 rises above the listed figure" -body {
    lassign [sp_in short layout $s4 -fault short] rc0 out0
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
} -result {0 1 1 1 1 1 2 0 0 0 1 3 3 3 3}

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

test layout-fault-open "open a series node: LVS fails" -body {
    sp_in open layout $tiny -fault open
    lassign [sp_in open lvs $tiny] rc out
    list $rc [regexp {LVS tiny: FAIL} $out] [regexp {kit LVS tiny: FAIL} $out] \
        [regexp {stackpad lvs: LVS failed \(netgen and kit\)} $out]
} -result {1 1 1 1}

test layout-fault-spacing "a Metal1 spacing below M1.b: Magic and KLayout DRC fail" -body {
    sp_in spacing layout $tiny -fault spacing
    lassign [sp_in spacing drc $tiny -deck magic] rc1 out1
    lassign [sp_in spacing drc $tiny -deck full] rc2 out2
    list $rc1 [regexp {M1\.b} $out1] $rc2 [regexp {M1\.b: [1-9]} $out2]
} -result {1 1 1 1}

test layout-fault-noring "no guard ring: the ring check fails; netgen matches, the kit's LVS misses the ring's tie" -body {
    sp_in noring layout $tiny -fault noring
    lassign [sp_in noring guard $tiny] rc1 out1
    lassign [sp_in noring lvs $tiny] rc2 out2
    list $rc1 [regexp {RESULT p_SUB_closed 0} $out1] $rc2 [regexp {LVS tiny: match} $out2] \
        [regexp {kit LVS tiny: FAIL} $out2] \
        [regexp {device mismatch: tiny: layout - \| schematic PTAP1 RING } $out2] \
        [regexp {stackpad lvs: LVS failed \(kit\)} $out2]
} -result {1 1 1 1 1 1 1}

test layout-fault-size "one finger 20 % short: LVS property error" -body {
    sp_in size layout $tiny -fault size
    lassign [sp_in size lvs $tiny] rc out
    set fh [open [file join $base size stacks tiny layout comp.out]]; set t [read $fh]; close $fh
    list $rc [regexp {property errors} $out] [regexp {Property errors were found} $t] \
        [regexp {property error: layout dpantenna:\S+ vs\. schematic dpantenna:F1_2_1: w circuit1: 9.36e-05 circuit2: 9.6e-05} $out] \
        [regexp {device parameters differ: tiny: layout dpantenna \S+ \(A=15.12 P=26.52 m=7\) \| schematic DPANTENNA F1_2_1 \(A=15.12 P=26.52 m=8\)} $out]
} -result {1 1 1 1 1}

test layout-tiny-clean "the tiny stack itself is clean (the faults above are the only difference)" -body {
    set res {}
    foreach step {layout lvs guard} {
        lassign [sp_in tiny $step $tiny] rc out
        lappend res $rc
    }
    lassign [sp_in tiny drc $tiny -deck magic] rc out
    lappend res $rc
} -result {0 0 0 0}

test layout-bad-fault "unknown fault: clear error" -body {
    lassign [sp_in bad layout $tiny -fault melt] rc out
    list $rc [regexp {unknown fault 'melt' \(allowed: short, open, spacing, noring, size\)} $out]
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
