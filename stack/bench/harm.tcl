# stack/bench/harm.tcl -- large-signal harmonics of a stack (design review e).
#
# Bench (as the S-parameter bench, thesis Figure 22): 900 MHz single tone
#   from a 50 ohm source, 50 ohm load, the stack in shunt at the pad.  Pad
#   DC = VDD = RET = 3.3 V above SUB = VSS: the source's DC level is the
#   pad's and the load returns to it, so no DC flows.  Available power P_av =
#   Vemf^2/(8*50) swept 10..30 dBm (short form 10, 15, 20, 23, 25, 30 dBm,
#   on an extracted view 23 dBm only; long form 1 dB steps).  Harmonic k's power is the load's, |V_k(pad)|^2/(2*50).
# Operating point (issue 14; docs/design-review.md e, f), set by the devices
#   as stack_sp's (stack/bench/sp.tcl), in both the operating point and the
#   transient:
#  * gmin GMIN_HARM = 1e-22 S (ngspice's default 1e-12 S drew 3.3 pA per tub
#    and set the long strings' floating mid-nodes: the 4x4's sat 0.27 V and
#    the 16x16's 1.7 V below the ends at 27 C); 3.3e-22 A per junction at
#    3.3 V, below 0.2 % of the smallest device current of the stack (the
#    tub's 1.7e-19 A at -40 C).  The figures are the same at 1e-23 S (design
#    review e).
#  * the deck's reference is the string's potential: pad DC = RET = node 0,
#    SUB = -3.3 V (the same circuit; every source as before less 3.3 V; the
#    report's pad voltages are above SUB as before).
#  * every string node started at the ends' potential (::sp::stackb::nodesets),
#    the DC iteration limit ::sp::stackb::ITL1.
#  * the operating point is solved on its own (reltol HARM_OP_RELTOL = 1e-5,
#    abstol 1e-15, vntol 1e-9) in model section dc (models/stackpad.lib: the
#    extracted metal at least 100 ohm) and without the p+/n-well junctions'
#    own series resistance (altermod rs=0 on HARM_OP_RS0, diodevdd_mod).
#    Why: at 27 C a p+/n-well junction near 0 V conducts 24 pS (8 fingers; 3
#    pS per extracted finger) and the rounding of the Newton matrix at a
#    node beside a series conductance G is about u x G / g relative (u =
#    1.1e-16): with the junction's rs (1.24 ohm, 0.8 S; 9.95 ohm per finger)
#    or the extracted metal at 10 ohm that is 3.7e-6, within a factor of 3 of
#    reltol 1e-5.  The long strings' operating point then converged by chance:
#    the schematic 16x16 at tt in 381..1060 Newton iterations, one of its six
#    decks only by gmin stepping; the extracted 12x12 and 16x16 at tt not at
#    all (transient op, refused), with either reference.  Left out or floored,
#    the same operating points take 11..37 iterations.  At the operating
#    point these resistances carry the tubs' leakage only (1.2 pA per string
#    at 27 C, at most about 110 nA at 125 C): leaving out rs moves a node by
#    at most 0.14 uV, the 100 ohm metal floor by at most 11 uV (125 C).
#  * the transient (reltol 1e-6, abstol 1e-15, vntol 1e-9, the same gmin) is
#    the full model, section esd (the metal as extracted, the junctions' rs:
#    the 10 ohm floor of section rf would act on the large-signal currents
#    too), and starts from the operating point (.ic on the string nodes at
#    their solved voltages; the other nodes solved around them).
# Drive (issue 37): the source's EMF is the pad's DC + vamp*env(t)*sin(2 pi f0 t),
#   an ideal behavioural source (B element; bench only).  env is exactly 0
#   for the first HARM_HOLD = 1 period, rises as a raised cosine
#   0.5*(1 - cos(pi (t - Th)/Tr)) over the next HARM_RAMP = 10 periods and
#   is 1 after.  Why: ngspice starts a transient with a step of tstep/100 =
#   43 fs and doubles it up to the maximum step T/256 = 4.3 ps (about 9 ps
#   of circuit time).  At such steps a tub's capacitance over the step (C/h:
#   18 fF / 43 fs = 0.4 S) is large, and the kit's tub junction
#   (dsub_2kv_mod, rs = 4.759 ohm / area = 0.01 ohm to SUB) puts its internal
#   node at the edge of what the transient's Newton test (reltol 1e-6,
#   abstol 1e-15, vntol 1e-9) can resolve in double precision: a first step
#   that fails is cut by 8, which makes C/h larger still, down to the
#   minimum step ("Timestep too small ... trouble with node
#   ...d_sub#internal", or the source's branch).  Diagnosed on the failing
#   deck: it passes with that rs raised 1000 times, or with ngspice's default
#   abstol 1e-12; neither is used here.  Whether it happened depended on the
#   amplitude's last digits, not on the level's physics: the full sine from
#   t = 0 failed the 16x16's long form at 21 dBm (tt, 7.0963 V; 7.0997 V and
#   7.1 V passed, 7.15 V failed); over 10..30 dBm in 0.5 dB steps it failed
#   3 of 369 stack x corner x level runs (16x16: 21 and 24.5 dBm at tt, 11 dBm
#   at ff).  A ramp from t = 0 (drive ~1e-12 V during those steps) failed
#   as chaotically (4x4 at tt: 9 to 20 of 201 levels, 10..30 dBm in 0.1 dB
#   steps, shortened transients), a full sine switched on after 1 period
#   failed at its own onset (1 of 201).  Held at exactly the operating point
#   the first steps change nothing and pass; the drive then starts at the
#   maximum step with zero amplitude and zero slope (v(src) - its DC grows as
#   (t - Th)^3), and the envelope's slope is continuous at its end too, so
#   nothing is switched: 0 of 201 levels (same screen) failed for every
#   stack of the plan at tt ss ff, and 0 of 369 in the full bench at 0.5 dB
#   steps (extracted 16x16 at ss: 0 of 41).  Solver tolerances are those of
#   the bench before.  HARM_RAMP = 0 gives the
#   start before issue 37 (the full sine from t = HARM_HOLD; with
#   HARM_HOLD = 0 from t = 0), kept as the reference tests/harm_ramp.test
#   compares against.
# Transient: HARM_HOLD + HARM_RAMP + 60 periods = 71, maximum step T/256:
#   the hold and the ramp, then 40 periods at full amplitude that settle
#   (the stack's internal nodes find their large-signal DC levels: the
#   settle is extended by the hold and the ramp, so the full-amplitude
#   settle is the 40 periods it was before), then the last 20 are resampled
#   by ngspice 'linearize' on an exact T/256 grid and
#   Fourier transformed by post/harm.py: rectangular window over an integer
#   number of periods (coherent sampling: every harmonic sits on a bin, no
#   leakage).  Noise floor = the largest non-harmonic bin below 5.5 f0 (the
#   simulation's numerical floor, stated per power in harm.csv); the
#   thesis's measurement floor of -85 dBm is drawn on the plot for reference.
#   Settling check: the two 10-period halves of the window must give the
#   same harmonics (difference stated as settle_dB).
# Figures: hd2_hd3 = HD3 - HD2 = P3 - max(P2, floor) in dB at the top drive
#   level 23 dBm (spec row: the 4x4's 1 dB compression point at tt 27 C,
#   design review e; a lower bound when HD2 sits below the floor).  Report: harmonics
#   against P_av (harm.csv, harm.png) and the forward/backward width
#   asymmetry sweep 0..1 % (thesis Table 7: 0.86 % on the 4x4) at 23 dBm
#   (asym.csv): the kit has no statistical diode model, so matching is
#   covered by this deterministic sweep.
# Tub model (issue 43; docs/design-review.md g, 'One rule for every row'):
#   the curve and the sweep take dsub_2kv_mod tubs (sections dc, esd); the
#   row's level is run again with the kit's ddnwpsub tubs (sections dc_ddnw,
#   esd_ddnw; harm_ddnw), its corner element's ngspice charge step removed
#   (stack/bench/tub.tcl) and a bound over its area element's step
#   (post/tub_step.py), and the row takes the smaller margin of the two
#   (tub_judge), both written in tub_harm.csv and report.txt.

namespace eval ::sp::stackb {
    variable HARM_F0 900e6
    variable HARM_M 256
    variable HARM_SETTLE 40
    variable HARM_HOLD 1
    variable HARM_RAMP 10
    variable HARM_WIN 20
    variable HARM_TOP 23
    # Resolution of the hd2_hd3 figure, dB: twice the largest settle_dB at
    # 23 dBm of the short form's nine runs (the stacks of tile/tile.plan at
    # tt ss ff, schematic view): 0.022 dB (4x4 at tt 27 C), from either the
    # ramped start or the one from t = 0.  A change smaller than this cannot
    # be told from settling (hd2_hd3 is P3 - P2; the report prints 0.01 dB);
    # ten more settle periods moved it by at most 0.011 dB.
    variable HARM_RES 0.05
    # Step limit of each transient of the deck (::sp::sim::run's count, set
    # again after every 'reset'): ngspice counts the points of the
    # 20-period window from tstart on (hold, ramp and settle before it are not
    # counted; at least 20*256+1 = 5121).  Measured for issue 37 over 10..30
    # dBm in 0.5 dB steps, every stack of the plan at tt ss ff (schematic):
    # 5121..8457 (the most at 30 dBm and ss: 12x12 8457, 16x16 8446); about
    # twice the largest.
    variable HARM_STEPS 20000
    # gmin of the operating point and the transient (.options gmin; see the
    # header) and the operating point's reltol (the transient's is 1e-6)
    variable GMIN_HARM 1e-22
    variable HARM_OP_RELTOL 1e-5
    # kit junction models whose series resistance the operating point leaves
    # out (see the header)
    variable HARM_OP_RS0 diodevdd_mod
    # the bench's two tub models (issue 43; docs/design-review.md g, 'One
    # rule for every row'): model -> {operating point section, transient
    # section} of models/stackpad.lib
    variable HARM_TUBS {dsub_2kv {dc esd} ddnwpsub {dc_ddnw esd_ddnw}}
    # the most the pad's impedance can be at a harmonic, ohm: the source and
    # the load in parallel, and the factor on it for the stack's conversion
    # between harmonics (post/tub_step.py)
    variable HARM_ZH 25.0
    variable HARM_STEP_K 2.0
}

# The n-well tubs of stack d's netlist on view: list of {inst node wnw lnw},
# inst the path ngspice gives the tub's ddnwpsub in the bench
# (xdut.<instance>.x_sub), node its cathode as the bench names it (a port by
# its bench net, an internal node as xdut.<node>).  Every spd_pnw / spd_nw
# line must parse; a netlist without tubs is an error.
proc ::sp::stackb::tubs {d view} { tubs_file [::sp::stack_netlist $d $view] }
proc ::sp::stackb::tubs_file {f} {
    set ports {PAD pad SENSE sense RET ret SUB sub}
    set out {}
    foreach l [split [::sp::sim::readfile $f] \n] {
        if {![regexp -nocase {^\s*X\S*\s.*\mspd_(pnw|nw)\M} $l]} continue
        if {![regexp -nocase {^\s*(X\S+)\s+\S+\s+(\S+)\s+\S+\s+spd_pnw\s.*\mwnw=([0-9.eE+-]+)\s+lnw=([0-9.eE+-]+)} $l -> x c w ln]
            && ![regexp -nocase {^\s*(X\S+)\s+(\S+)\s+\S+\s+spd_nw\s.*\mwnw=([0-9.eE+-]+)\s+lnw=([0-9.eE+-]+)} $l -> x c w ln]} {
            return -code error "$f: tub line not understood (expected 'X A C SUB spd_pnw ... wnw= lnw=' or 'X C SUB spd_nw wnw= lnw='): $l"
        }
        set node [expr {[dict exists $ports $c] ? [dict get $ports $c] : "xdut.[string tolower $c]"}]
        lappend out [list "xdut.[string tolower $x].x_sub" $node $w $ln]
    }
    if {![llength $out]} { return -code error "$f: no n-well tub (spd_pnw or spd_nw)" }
    return $out
}

# The bench around stack d (instantiated as Xdut) without the model lines:
# the drive (a parameter vamp), source and load, RET and SUB.  The deck's
# reference is the string's potential (see the header): pad DC = RET = node
# 0, SUB = -3.3 V.
proc ::sp::stackb::harm_bench {d} {
    variable HARM_F0; variable HARM_HOLD; variable HARM_RAMP
    set T [expr {1.0/$HARM_F0}]
    set th [format %.12e [expr {$HARM_HOLD*$T}]]
    set tr [format %.12e [expr {$HARM_RAMP*$T}]]
    set te [format %.12e [expr {($HARM_HOLD+$HARM_RAMP)*$T}]]
    if {$HARM_RAMP > 0} {
        set src "Bs src 0 V = vamp*(time < $th ? 0 : (time < $te ? 0.5*(1 - cos(pi*(time - $th)/$tr)) : 1))*sin(2*pi*$HARM_F0*time)"
    } else {
        set src "Vs src 0 dc 0 sin(0 {vamp} $HARM_F0[expr {$HARM_HOLD > 0 ? " $th" : ""}])"
    }
    return [list ".param vamp=1" $src "Rs src pad 50" "Rl pad vl 50" "Vl vl 0 0" \
        [::sp::ports::inst Xdut [dict get $d name] stack {PAD pad SENSE sense RET ret SUB sub}] "Vret ret 0 0" "Vsub sub 0 -3.3"]
}

# The bench's operating point (see the header): deck dir/tag_op.sp, model
# section dc (or section, dc_ddnw for ddnwpsub tubs) without the p+/n-well junctions' series resistance, every
# string node started at the ends' potential.  Writes dir/tag_op.csv (pad,
# RET and every string node, volts above SUB) and returns the dict of the
# string nodes' voltages in the deck's reference (string node -> volts).
proc ::sp::stackb::harm_op {d corner view dir tag {section dc}} {
    variable GMIN_HARM; variable HARM_OP_RELTOL; variable HARM_OP_RS0
    set c [::sp::corners::get $corner]
    set nodes [string_nodes $d $view]
    set op [list "* operating point of the harmonic bench, stack [dict get $d name], corner $corner, [dict get $c temp] C, view $view" \
        {*}[preamble $d $corner $view $section] {*}[harm_bench $d] {*}[nodesets $d $view 0] \
        ".options reltol=$HARM_OP_RELTOL gmin=$GMIN_HARM abstol=1e-15 vntol=1e-9 itl1=$::sp::stackb::ITL1" ".control" \
        {*}[lmap m $HARM_OP_RS0 {string cat "altermod $m rs=0"}] "op" \
        "let vpad = v(pad)" "echo RESULT vpad \$&vpad >> ${tag}_op.rows"]
    set i 0
    foreach n $nodes { lappend op "let v$i = v(xdut.$n)" "echo RESULT v$i \$&v$i >> ${tag}_op.rows"; incr i }
    lappend op "echo RESULT done 1 >> ${tag}_op.rows" ".endc" ".end"
    set v [::sp::sim::run $dir ${tag}_op [join $op \n]]
    set out [dict create]
    set rows {}
    set i 0
    foreach n $nodes {
        dict set out $n [dict get $v v$i]
        lappend rows [list $n [format %.9g [expr {[dict get $v v$i] + 3.3}]]]
        incr i
    }
    csv $dir/${tag}_op.csv {node v_V} [list [list pad [format %.9g [expr {[dict get $v vpad] + 3.3}]]] {ret 3.3} \
        {*}[lsort -dictionary -index 0 $rows]]
    return $out
}

# Run the harmonic deck of stack d at the powers plist (dBm); returns the
# list of per-power dicts from post/harm.py's CSV (pav P1..P5 floor HD2 HD3
# hd2_hd3 settle, dat: the pad's data file) and writes dir/tag.csv (+
# dir/tag.png when png is set).  tub: the tubs' model (HARM_TUBS).  With
# ddnwpsub the corner element's charge step is removed after every reset
# (::sp::tub::fix_lines; stack/bench/tub.tcl) and the tubs' cathode nodes
# are written beside the pad (tubs_dat, in the order of ::sp::stackb::tubs).
proc ::sp::stackb::harm_run {d corner view dir tag plist {png {}} {tub dsub_2kv}} {
    variable HARM_F0; variable HARM_M; variable HARM_SETTLE; variable HARM_WIN
    variable HARM_HOLD; variable HARM_RAMP; variable HARM_STEPS; variable GMIN_HARM
    variable HARM_TUBS
    if {![dict exists $HARM_TUBS $tub]} {
        return -code error "harmonic bench: tub model '$tub' (allowed: [join [dict keys $HARM_TUBS] {, }])"
    }
    lassign [dict get $HARM_TUBS $tub] opsec trsec
    set fix {}
    set tubn {}
    if {$tub eq "ddnwpsub"} {
        foreach t [tubs $d $view] {
            lappend fix {*}[::sp::tub::fix_lines [lindex $t 0] [::sp::geom::gap $d]]
            lappend tubn "v([lindex $t 1])"
        }
    }
    set name [dict get $d name]
    set c [::sp::corners::get $corner]
    set T [expr {1.0/$HARM_F0}]
    set step [format %.12e [expr {$T/$HARM_M}]]
    set t0 [expr {$HARM_HOLD+$HARM_RAMP}]
    set tstart [format %.12e [expr {($t0+$HARM_SETTLE)*$T}]]
    set tstop [format %.12e [expr {($t0+$HARM_SETTLE+$HARM_WIN)*$T}]]
    # the starting point (see the header): the operating point, then the
    # transient from it (.ic on the string nodes), model section esd
    set ic [lmap {n x} [harm_op $d $corner $view $dir $tag $opsec] {string cat "v(xdut.$n)=$x"}]
    set lines [list "* harmonics of stack $name, corner $corner, [dict get $c temp] C, view $view, tubs $tub" \
        {*}[preamble $d $corner $view $trsec] {*}[harm_bench $d]]
    if {[llength $ic]} { lappend lines ".ic [join $ic { }]" }
    lappend lines ".options reltol=1e-6 gmin=$GMIN_HARM abstol=1e-15 vntol=1e-9" ".control"
    set files {}
    foreach p $plist {
        set vamp [expr {sqrt(8.0*50.0*1e-3*pow(10.0, $p/10.0))}]
        set f [file join $dir ${tag}_[string map {. p - m} $p]dBm.dat]
        set ft [file join $dir ${tag}_[string map {. p - m} $p]dBm_tubs.dat]
        lappend files $p $f
        lappend lines "alterparam vamp=$vamp" "reset" {*}$fix \
            "tran $step $tstop $tstart $step" \
            "meas tran vmin min v(pad)" "meas tran vmax max v(pad)" \
            "let vmin = vmin + 3.3" "let vmax = vmax + 3.3" \
            "echo PADV $p \$&vmin \$&vmax >> $tag.rows" \
            "linearize v(pad) [join $tubn]" "wrdata $f v(pad)"
        if {[llength $tubn]} { lappend lines "wrdata $ft [join $tubn]" }
        lappend lines "destroy all"
    }
    lappend lines "echo RESULT done 1 >> $tag.rows" ".endc" ".end"
    foreach {p f} $files { file delete -force $f [string map {.dat _tubs.dat} $f] }
    ::sp::sim::run $dir $tag [join $lines \n] $HARM_STEPS
    set args [list $dir/$tag.csv $HARM_F0 $HARM_M $HARM_WIN]
    if {$png ne ""} {
        lappend args --png $png --title "harmonics, stack $name, $view, corner $corner, [dict get $c temp] C, 900 MHz, 50 ohm"
    }
    foreach {p f} $files { lappend args $p:$f }
    ::sp::python post/harm.py {*}$args
    lassign [read_csv $dir/$tag.csv] hdr rows
    set padv [dict create]
    foreach r [::sp::sim::rows $dir $tag PADV {pav vmin vmax} [llength $plist]] { dict set padv [lindex $r 0] [lrange $r 1 2] }
    set out {}
    foreach r $rows {
        set x [dict create]
        foreach h $hdr v $r { dict set x $h $v }
        foreach {p f} $files {
            if {abs($p - [dict get $x pav_dBm]) < 1e-6} {
                lassign [dict get $padv $p] vmin vmax
                dict set x vpad_min $vmin
                dict set x vpad_max $vmax
                dict set x dat $f
                if {[llength $tubn]} { dict set x tubs_dat [string map {.dat _tubs.dat} $f] }
            }
        }
        lappend out $x
    }
    return $out
}

# The width asymmetry (%) at which hd2_hd3 falls below lim, from the sweep
# pts {{asym_pct hd2_hd3_dB} ...} (ascending asymmetry): {a at} linear
# between the last passing and the first failing point; {0 below} when the
# symmetric stack fails already; {amax above} when no point fails.
proc ::sp::stackb::asym_fail {pts lim} {
    lassign [lindex $pts 0] a0 h0
    if {$h0 < $lim} { return [list 0 below] }
    foreach p [lrange $pts 1 end] {
        lassign $p a h
        if {$h < $lim} {
            return [list [expr {$a0 + ($a - $a0)*double($h0 - $lim)/($h0 - $h)}] at]
        }
        lassign $p a0 h0
    }
    return [list $a0 above]
}

# What the silicon's strings can differ by (issue 24 item 3), against the
# asymmetry sweep's budget: a dict
#   local_3sigma_pct  three sigma of the forward/backward difference of the
#                     strings' p+ area from local width tolerance: each
#                     finger's p+ stripe (finger_l x finger_w) with one-sigma
#                     edge tolerances sw (its width) and sl (its length),
#                     sigma_A/A = sqrt((sw/finger_l)^2 + (sl/finger_w)^2),
#                     averaged over the string's series x fingers stripes,
#                     times sqrt(2) for the difference of two strings.  sw =
#                     sl = the kit's hv MOS width and length mismatch (dw_mm,
#                     dl_mm of sg13g2_moshv_mismatch.lib, one sigma; the kit
#                     has no diode mismatch model, so its Activ edge
#                     tolerance of the hv devices stands in for the p+
#                     stripe's).
#   extracted_c_pct   the extracted backward string's anode-cathode coupling
#                     against the forward's (layout/wire.tsv c_ak_mean, %),
#                     or "none" without an extraction: the drawn strings'
#                     asymmetry (wiring, not junction area).
#   extracted_r_pct   the same for the strings' wiring resistance (r_bwd
#                     against r_fwd).
proc ::sp::stackb::string_balance {d} {
    set f [file join [::sp::sim::kit] libs.tech ngspice models sg13g2_moshv_mismatch.lib]
    set t [::sp::sim::readfile $f]
    foreach k {dw dl} {
        if {![regexp -line "^\\.param\\s+sg13g2_hv_nmos_${k}_mm\\s*=\\s*(\\S+)\\s*$" $t -> v($k)] || ![string is double -strict $v($k)]} {
            return -code error "$f: no 'sg13g2_hv_nmos_${k}_mm' (the p+ edge tolerance of the string-balance estimate)"
        }
    }
    set fl [expr {[dict get $d finger_l]*1e-6}]
    set fw [expr {[dict get $d finger_w]*1e-6}]
    set sfin [expr {hypot($v(dw)/$fl, $v(dl)/$fw)}]
    set n [expr {[dict get $d series]*[dict get $d fingers]}]
    set out [dict create local_3sigma_pct [expr {300.0*$sfin*sqrt(2.0/$n)}] sw_m $v(dw) sl_m $v(dl) \
        extracted_c_pct none extracted_r_pct none]
    set w [file join [::sp::stackdir [dict get $d name]] layout wire.tsv]
    if {[file exists $w]} {
        set q [dict create]
        foreach {- r} [::sp::spec::read_tsv $w {block item quantity value unit}] {
            dict set q [dict get $r item],[dict get $r quantity] [dict get $r value]
        }
        if {[dict exists $q F1,c_ak_mean] && [dict exists $q B1,c_ak_mean]} {
            dict set out extracted_c_pct [expr {100.0*([dict get $q B1,c_ak_mean]/[dict get $q F1,c_ak_mean] - 1.0)}]
        }
        if {[dict exists $q F1,r_fwd] && [dict exists $q B1,r_bwd]} {
            dict set out extracted_r_pct [expr {100.0*([dict get $q B1,r_bwd]/[dict get $q F1,r_fwd] - 1.0)}]
        }
    }
    return $out
}

# The drive levels (available power, dBm) of a form of the bench, on a
# view.  The short form of an extracted view runs the row's level only
# (HARM_TOP): the curve over power is the schematic's and the long form's
# (datasheets come from long runs); on the 12x12 and 16x16 the extracted
# decks take about 1 min per level and corner, and CI's 60 minutes on
# 2 cores do not hold six levels of three extracted stacks (README, Time).
proc ::sp::stackb::harm_levels {form {view schematic}} {
    variable HARM_TOP
    if {[form $form] eq "short"} {
        if {$view ne "schematic"} { return [list $HARM_TOP] }
        return {10 15 20 23 25 30}
    }
    set plist {}
    for {set p 10} {$p <= 30} {incr p} { lappend plist $p }
    return $plist
}

# The value of field at power p from harm_run's list.
proc ::sp::stackb::harm_at {res p field} {
    foreach r $res {
        if {abs([dict get $r pav_dBm] - $p) < 1e-6} { return [dict get $r $field] }
    }
    return -code error "no harmonic result at $p dBm"
}

# hd2_hd3 at HARM_TOP with ddnwpsub tubs (issue 43; docs/design-review.md
# g, 'One rule for every row'): the deck tag harm_ddnw (the kit's ddnwpsub,
# its corner element's charge step removed), the steps of its area element
# at the corner's temperature (::sp::tub::steps) and the bound over them
# (post/tub_step.py).  Returns a dict: run (the deck's hd2_hd3, dB), bound
# (dB), delta (V), crossings, vpad_min, vpad_max.
proc ::sp::stackb::harm_ddnw {d corner view dir {tag harm_ddnw}} {
    variable HARM_TOP; variable HARM_F0; variable HARM_M; variable HARM_WIN; variable HARM_ZH; variable HARM_STEP_K
    set T [dict get [::sp::corners::get $corner] temp]
    if {[::sp::geom::gap $d] > 0 && $T > 27} {
        return -code error "stack_harm [dict get $d name] $view $corner: with a PWell:block gap ([::sp::geom::gap $d] um) the kit's ddnwpsub has no capacitance at $T C (its sidewall junction potential falls below zero), and no bound of the harmonic margin without it is built (spec/open.tsv, part.gap.hot.harm; issue 44)"
    }
    set r [lindex [harm_run $d $corner $view $dir $tag [list $HARM_TOP] {} ddnwpsub] 0]
    set tubs [tubs $d $view]
    set st [::sp::tub::steps $corner $dir [lsort -unique [lmap t $tubs {lrange $t 2 3}]]]
    set args [list $dir/${tag}_step.csv $HARM_F0 $HARM_M $HARM_WIN $HARM_ZH $HARM_STEP_K -3.3 [dict get $r dat] [dict get $r tubs_dat]]
    foreach t $tubs {
        lassign $t inst node w l
        lassign [dict get $st [list $w $l]] vth dq
        lappend args $inst:$vth:$dq
    }
    ::sp::python post/tub_step.py {*}$args
    lassign [read_csv $dir/${tag}_step.csv] hdr rows
    if {[llength $rows] != 1} { return -code error "$dir/${tag}_step.csv: [llength $rows] rows (expected 1)" }
    set x [dict create]
    foreach h $hdr v [lindex $rows 0] { dict set x $h $v }
    foreach k {hd2_hd3_run_dB hd2_hd3_bound_dB delta_V crossings} {
        if {![dict exists $x $k] || ![string is double -strict [dict get $x $k]]} {
            return -code error "$dir/${tag}_step.csv: no number in column $k"
        }
    }
    return [dict create run [dict get $x hd2_hd3_run_dB] bound [dict get $x hd2_hd3_bound_dB] \
        delta [dict get $x delta_V] crossings [dict get $x crossings] \
        vpad_min [dict get $r vpad_min] vpad_max [dict get $r vpad_max]]
}

# The row's hd2_hd3 from dsub_2kv_mod's figure and ddnwpsub's bound (dB):
# {figure model}, the smaller margin and the model that gives it (dsub_2kv
# on a tie).
proc ::sp::stackb::tub_judge {dsub ddnw} {
    foreach x [list $dsub $ddnw] {
        if {![string is double -strict $x] || $x != $x} { return -code error "hd2_hd3 by tub model: '$x' is not a number" }
    }
    if {$ddnw < $dsub} { return [list $ddnw ddnwpsub] }
    return [list $dsub dsub_2kv]
}

proc ::sp::bench::stack_harm {d corner view form} {
    variable ::sp::stackb::HARM_TOP
    ::sp::stackb::form $form
    set name [dict get $d name]
    set c [::sp::corners::get $corner]
    set temp [dict get $c temp]
    set dir [::sp::stackb::rundir $d harm $view $corner]
    file mkdir $dir
    set plist [::sp::stackb::harm_levels $form $view]
    # the width asymmetry sweep (thesis Table 7: 0.86 % on the 4x4), on to
    # 8 % so that the asymmetry at which the row fails is bracketed
    # (::sp::stackb::asym_fail; issue 15 holds the extracted strings'
    # asymmetry against it)
    if {$form eq "long"} {
        set alist {0 0.125 0.25 0.375 0.5 0.625 0.75 0.865 1.0 2 4 8}
    } else {
        set alist {0 0.25 0.5 0.865 1.0 2 4 8}
    }
    set res [::sp::stackb::harm_run $d $corner $view $dir harm $plist $dir/harm.png]
    set kit [::sp::stackb::harm_at $res $HARM_TOP hd2_hd3_dB]
    # the row by the worse of the two tub models (issue 43): dsub_2kv_mod's
    # figure and ddnwpsub's bound
    set dd [::sp::stackb::harm_ddnw $d $corner $view $dir]
    lassign [::sp::stackb::tub_judge $kit [dict get $dd bound]] top judge
    ::sp::stackb::csv $dir/tub_harm.csv {tub role hd2_hd3_dB} [list \
        [list dsub_2kv [expr {$judge eq "dsub_2kv" ? "row" : "beside"}] $kit] \
        [list ddnwpsub [expr {$judge eq "ddnwpsub" ? "row" : "beside"}] [dict get $dd bound]] \
        [list ddnwpsub run [dict get $dd run]]]
    set rep [list "harmonics of stack $name ([dict get $d file]), view $view, corner $corner, $temp C" \
        "900 MHz, 50 ohm source and load, stack in shunt at the pad, pad DC = VDD = RET = 3.3 V above SUB" \
        "operating point set by the devices: gmin $::sp::stackb::GMIN_HARM S (operating point and transient), reference at the string's potential, string nodes started at the ends' ($dir/harm_op.csv)" \
        "drive held at the operating point for $::sp::stackb::HARM_HOLD period(s), ramped in over $::sp::stackb::HARM_RAMP (raised cosine)" \
        "FFT: rectangular window over 20 settled periods (after 40 at full drive), T/256 grid; floor = largest non-harmonic bin" \
        "hd2_hd3 at $HARM_TOP dBm = [format %.2f $top] dB (limit >= 30 dB; resolution $::sp::stackb::HARM_RES dB), judged with the worse of the kit's two tub models ($judge; $dir/tub_harm.csv):" \
        [format "  dsub_2kv_mod tubs: %.2f dB (the table below)" $kit] \
        [format "  ddnwpsub tubs: %.2f dB bound (deck harm_ddnw: %.2f dB as ngspice runs it, %d crossings of the area element's charge step in the window, at most %.3g mV at a harmonic; pad %.3f .. %.3f V)" \
            [dict get $dd bound] [dict get $dd run] [dict get $dd crossings] [expr {1e3*[dict get $dd delta]}] [dict get $dd vpad_min] [dict get $dd vpad_max]] \
        "  (ddnwpsub: its corner element's charge step, an ngspice artefact that stopped the transient, removed by altermod of two parameters it does not use; its area element's step bounded, stack/bench/tub.tcl, post/tub_step.py)" "" \
        "powers in dBm into the 50 ohm load; Vmin/Vmax: pad voltage extremes (V) over the window" "" \
        [format "%-7s %8s %8s %8s %8s %8s %9s %8s %8s %7s %7s" P_av P1 P2 P3 P4 P5 floor HD3-HD2 settle Vmin Vmax]]
    foreach r $res {
        lappend rep [format "%-7s %8.2f %8.2f %8.2f %8.2f %8.2f %9.2f %8.2f %8.3f %7.3f %7.3f" \
            [dict get $r pav_dBm] [dict get $r P1_dBm] [dict get $r P2_dBm] [dict get $r P3_dBm] \
            [dict get $r P4_dBm] [dict get $r P5_dBm] [dict get $r floor_dBm] \
            [dict get $r hd2_hd3_dB] [dict get $r settle_dB] [dict get $r vpad_min] [dict get $r vpad_max]]
    }
    # deterministic matching: backward string wider by a percent (Table 7);
    # a netlist change, so schematic view only (the layout draws the
    # symmetric stack: an asymmetric one has no extracted netlist)
    if {$view ne "schematic"} { set alist {} }
    set arows {}
    lappend rep "" "width asymmetry (backward string wider), $HARM_TOP dBm ($dir/asym.csv; P2, P3 with dsub_2kv_mod tubs, HD3-HD2 the row's: the smaller of dsub_2kv_mod's and ddnwpsub's bound, issue 24):" \
        [format "  %-8s %-10s %8s %8s %8s %8s %8s" asym_% finger_w_bwd P2 P3 dsub ddnwpsub row]
    if {![llength $alist]} {
        lappend rep "  (schematic view only: the layout draws the symmetric stack, an asymmetric one has no $view netlist)"
    }
    foreach a $alist {
        set da [::sp::stackb::asym $d $a]
        set ra [::sp::stackb::harm_run $da $corner $view $dir asym_[dict get $da name] [list $HARM_TOP]]
        set r [lindex $ra 0]
        set dda [::sp::stackb::harm_ddnw $da $corner $view $dir asymd_[dict get $da name]]
        lassign [::sp::stackb::tub_judge [dict get $r hd2_hd3_dB] [dict get $dda bound]] arow -
        lappend arows [list $a [dict get $da finger_w_bwd] [dict get $r P2_dBm] [dict get $r P3_dBm] \
            [dict get $r hd2_hd3_dB] [dict get $dda bound] $arow]
        lappend rep [format "  %-8s %-10s %8.2f %8.2f %8.2f %8.2f %8.2f" {*}[lindex $arows end]]
    }
    ::sp::stackb::csv $dir/asym.csv {asym_pct finger_w_bwd_um P2_dBm P3_dBm hd2_hd3_dsub_dB hd2_hd3_ddnw_dB hd2_hd3_dB} $arows
    if {[llength $arows]} {
        lassign [::sp::stackb::asym_fail [lmap r $arows {list [lindex $r 0] [lindex $r 6]}] 30.0] af kind
        ::sp::stackb::csv $dir/asym_fail.csv {asym_fail_pct kind} [list [list $af $kind]]
        set sb [::sp::stackb::string_balance $d]
        ::sp::stackb::csv $dir/asym_silicon.csv {estimate asym_pct source} [list \
            [list local_3sigma [format %.4g [dict get $sb local_3sigma_pct]] "kit hv MOS edge mismatch dw_mm [dict get $sb sw_m] m / dl_mm [dict get $sb sl_m] m (one sigma) over the strings' p+ stripes"] \
            [list extracted_c [expr {[dict get $sb extracted_c_pct] eq "none" ? "none" : [format %.4g [dict get $sb extracted_c_pct]]}] "layout/wire.tsv c_ak_mean B1 against F1"] \
            [list extracted_r [expr {[dict get $sb extracted_r_pct] eq "none" ? "none" : [format %.4g [dict get $sb extracted_r_pct]]}] "layout/wire.tsv r_bwd against r_fwd"]]
        lappend rep "  the row (>= 30 dB) [dict get [list \
            at [format "fails at a width asymmetry of %.3g %% (linear between the sweep's points)" $af] \
            below "fails on the symmetric stack already" \
            above [format "passes over the whole sweep (to %g %%)" $af]] $kind] ($dir/asym_fail.csv)"
    }
    lappend rep "" "Monte Carlo: none for the stack.  The kit has no statistical model for these diodes\
 (cornerDIO.lib's dio_* corners and dio_tt_stat move only the Schottky; diodevdd_mod, dsub_2kv_mod, dpantenna and\
 ddnwpsub have no *_stat variant), so diode matching is covered by the deterministic width-asymmetry\
 sweep above (0..8 %, thesis Table 7's 0.86 % inside it).  The clamp and mux blocks run MC with the kit's MOS,\
 resistor and capacitor statistics."
    lappend rep "" "plot: $dir/harm.png"
    ::sp::sim::write_atomic $dir/report.txt [join $rep \n]\n
    return [list [::sp::stackb::row $d $view $corner $temp hd2_hd3 [format %.4g $top]]]
}
