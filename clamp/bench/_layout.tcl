# clamp/bench/_layout.tcl -- layout and sign-off of the rail clamp (issue 5).
# Driver commands (defined here, sourced by the driver):
#
#   tclsh stackpad clamp_layout [-drc 0|1]
#        Magic generator clamp/magic/clamp.tcl -> <build>/clamp/layout/clamp.gds,
#        the GDS step that adds nSD and EXTBlock over the 21 rhigh
#        (::sp::layout::rhigh_implants, docs/layout.md "Resistors as
#        fabricated"), PNG; Magic extraction (LVS netlist; R+C simulation view
#        <build>/clamp/layout/clamp.ext.spice, what '-view extracted' of the
#        clamp benches reads); DRC: the kit's full KLayout deck (main + extra
#        rules + antenna, ::sp::layout::drc_klayout) and Magic's deck; LVS:
#        netgen with the kit setup against clamp/clamp.spice, comp.out judged
#        by ::sp::layout::judge_comp (final result, property errors, pins).
#        Report <dir>/signoff.txt; exit 1 on any DRC error or LVS failure,
#        and when the resistance extraction fails or writes no resistor (no
#        C-only fallback: the pex line, issue 21 item 6).
#   tclsh stackpad clamp_signoff [-form short|long] [-corners C] [-benches B] [-run 0|1]
#        clamp_layout, then the clamp benches (clamp_leak, clamp_ftrig,
#        clamp_tlp, clamp_hbm) on both views; figures against the schematic
#        view appended to signoff.txt; the table of the spec rows measured
#        (::sp::spec::verdict), non-zero on a failing row spec/open.tsv does
#        not list.
#   tclsh stackpad central_signoff [-form short|long] [-corners C] [-benches B] [-run 0|1]
#        central_layout, central_pex, benches on view 'central', the table of
#        their spec rows (below).

namespace eval ::sp::cllay {}

proc ::sp::cllay::target {} {
    set dir [file join [::sp::build] clamp layout]
    dict create name clamp dir $dir gds [file join $dir clamp.gds] \
        mag [file join $dir clamp.mag] src clamp
}

# The clamp generator into target tg; returns the GDS step's result.
proc ::sp::cllay::gen {tg} {
    set root [::sp::root]
    return [::sp::layout::generate $tg [list [file join $root layout magic_util.tcl] [file join $root clamp magic clamp.tcl]] \
        "::clamp::main [list [dict get $tg dir]]"]
}

# LVS netlist (no parasitics) and the simulation view with R and C:
# {ok what nr nc}; ok 0 (what: why) when the resistance extraction fails.
proc ::sp::cllay::extract {tg} {
    set dir [dict get $tg dir]
    ::sp::layout::magic $dir extract [join [list "load clamp" "select top cell" \
        "extract do capacitance" "extract do coupling" "extract all" \
        "ext2spice lvs" "ext2spice -o [file join $dir clamp.lvs.spice]"] \n]
    # the simulation view with parasitic R and C (extresist): no fallback to
    # the C-only netlist (issue 21 item 6): when the resistance extraction
    # fails or writes no resistor, no extracted view is written and the
    # sign-off fails (pex line of signoff.txt)
    set src [file join $dir clamp.pex.spice]
    file delete -force $src [file join $dir clamp.ext.spice]
    if {[catch {::sp::layout::magic $dir extres [join [list "load clamp" "select top cell" \
            "extract do capacitance" "extract do coupling" "extract do resistance" "extract all" \
            "ext2sim labels on" "ext2sim" "extresist tolerance 10" "extresist all" \
            "ext2spice lvs" "ext2spice cthresh 0" "ext2spice extresist on" \
            "ext2spice -o $src"] \n]} msg]} {
        return [list 0 "resistance extraction failed: $msg" 0 0]
    }
    if {![file exists $src]} {
        return [list 0 "resistance extraction wrote no $src (see [file join $dir extres.log])" 0 0]
    }
    set what "parasitic R and C"
    set fh [open $src r]; set t [read $fh]; close $fh
    if {![regexp -line {^R} $t]} {
        return [list 0 "resistance extraction wrote no resistor into $src (extresist did not run; see [file join $dir extres.log])" 0 0]
    }
    set t [fix_bodies [fix_wells $t]]
    lassign [fix_substrate $t [substrate_net [file join $dir clamp.ext]]] t ndrop cdrop
    no_negative_c $t $src
    set nc [regexp -all -line {^C} $t]
    set nr [regexp -all -line {^R} $t]
    set nd [regexp -all -line {^X\S*\s.*(sg13_hv|rhigh|cap_cmim)} $t]
    set hdr "* clamp -- extracted view (Magic extraction of the generated layout, $what); build product, do not edit\n* $nr resistors, $nc capacitors\n"
    if {$ndrop} {
        append hdr "* dropped: $ndrop capacitors of the substrate net to the substrate (sum [format %.4g [expr {$cdrop*1e15}]] fF; ::sp::cllay::fix_substrate)\n"
    }
    ::sp::sim::write_atomic [file join $dir clamp.ext.spice] "$hdr$t"
    return [list 1 $what $nr $nc]
}

# extresist splits the rhigh cells' well/substrate terminal into a node
# ".t0" behind a substrate resistor to a node ".n0" that is not the cell's
# pin (the pin keeps the name with '#'): the body would float.  Map every
# split well node back onto its pin and drop the resistors that become loops.
proc ::sp::cllay::fix_wells {t} {
    regsub -all {\m(w_[^\s.#]+)\.[tn][0-9]+\M} $t {\1#} t
    set out {}
    foreach line [split $t \n] {
        if {[regexp {^R\S*\s+(\S+)\s+(\S+)\s} $line -> a b] && $a eq $b} continue
        lappend out $line
    }
    return [join $out \n]
}

# Magic's extraction gives each rhigh cell its resistor body (the xres
# region, pin 'a_...#' of the cell) as a node of its own that only
# capacitors touch: body to substrate, to neighbouring bodies and wires, and
# to the cell's own contact heads.  At DC nothing defines its potential (a
# singular matrix, and ngspice falls back to a transient operating point).
# Physically the body is the resistor itself, at potentials between its two
# terminals: its capacitance is distributed along the resistor, and its
# lumped (pi) form puts half of every body capacitance on each terminal (as
# the kit's own rhigh model does with its body-to-substrate area and
# perimeter, a1 = a2, p1 = p2).  So: every capacitor to a body becomes two
# of half the value, one on each terminal of that resistor (a quarter on
# each pair between two bodies); a body's capacitance to its own terminals
# (contact heads, 4 and 31 aF) would become a loop on its terminal and is
# dropped; the body pin goes from the cell and its instances.  The body's
# total capacitance to everything else is kept.
proc ::sp::cllay::fix_bodies {t} {
    # one line per element: join continuation lines
    regsub -all {\n\+} $t { } t
    set lines [split $t \n]
    # the rhigh cells: body pin index and the pins of its two terminals
    set cells [dict create]
    set sub {}
    foreach line $lines {
        if {[regexp {^\.subckt\s+(\S+)\s+(.*)$} $line -> sub pins]} {
            set pins [regexp -all -inline {\S+} $pins]
            set blk {}
            continue
        }
        if {$sub eq ""} continue
        if {![regexp -nocase {^\.ends} $line]} { lappend blk $line; continue }
        set dev {}
        foreach l $blk {
            if {[regexp {^X\S*\s+(\S+)\s+(\S+)\s+\S+\s+rhigh\M} $l -> t1 t2]} { set dev [list $t1 $t2] }
        }
        if {[llength $dev]} {
            # a pin touched by capacitors only is the body; a terminal pin is
            # the device's terminal itself or its contact resistor's far end
            set used {}
            foreach l $blk { if {![string match C* $l]} { lappend used {*}[lrange [regexp -all -inline {\S+} $l] 1 end] } }
            set body [lmap p $pins { if {$p in $used} continue; set p }]
            set term {}
            foreach td $dev {
                set tp [expr {$td in $pins ? $td : ""}]
                foreach l $blk {
                    if {[regexp {^R\S*\s+(\S+)\s+(\S+)\s} $l -> a b]} {
                        if {$a eq $td && $b in $pins} { set tp $b }
                        if {$b eq $td && $a in $pins} { set tp $a }
                    }
                }
                lappend term [lsearch -exact $pins $tp]
            }
            if {[llength $body] == 1 && -1 ni $term} {
                dict set cells $sub [list [lsearch -exact $pins $body] {*}$term]
            }
        }
        set sub {}
    }
    # body nets -> their terminal nets: the cells' own pins, and per instance
    set bodies [dict create]
    set out {}
    set sub {}
    foreach line $lines {
        if {[regexp {^\.subckt\s+(\S+)\s+(.*)$} $line -> sub pins]} {
            if {[dict exists $cells $sub]} {
                set pins [regexp -all -inline {\S+} $pins]
                lassign [dict get $cells $sub] ib i1 i2
                dict set bodies $sub [lindex $pins $ib] [list [lindex $pins $i1] [lindex $pins $i2]]
                set line ".subckt $sub [join [lreplace $pins $ib $ib] { }]"
            }
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set sub {}
        } elseif {[regexp {^X\S*\s} $line]} {
            set w [regexp -all -inline {\S+} $line]
            set cell [lindex $w end]
            if {[dict exists $cells $cell]} {
                lassign [dict get $cells $cell] ib i1 i2
                set nets [lrange $w 1 end-1]
                dict set bodies $sub [lindex $nets $ib] [list [lindex $nets $i1] [lindex $nets $i2]]
                set line [join [concat [lindex $w 0] [lreplace $nets $ib $ib] [list $cell]] { }]
            }
        }
        lappend out $line
    }
    # the capacitors (each block's bodies: the cell's own inside a cell, the
    # instances' at the top level)
    set res {}
    set sub {}
    foreach line $out {
        if {[regexp {^\.subckt\s+(\S+)} $line -> sub]} {
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set sub {}
        } elseif {[regexp {^(C\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> name a b v]} {
            set bmap [expr {[dict exists $bodies $sub] ? [dict get $bodies $sub] : {}}]
            if {[dict exists $bmap $a] || [dict exists $bmap $b]} {
                set na [expr {[dict exists $bmap $a] ? [dict get $bmap $a] : [list $a]}]
                set nb [expr {[dict exists $bmap $b] ? [dict get $bmap $b] : [list $b]}]
                # own terminals: a body with one of its own terminals
                if {([dict exists $bmap $a] && $b in $na) || ([dict exists $bmap $b] && $a in $nb)} continue
                set c [expr {[value $v]/([llength $na]*[llength $nb])}]
                set k 0
                foreach x $na {
                    foreach y $nb {
                        if {$x ne $y} { lappend res [format "%s_%d %s %s %.6g" $name [incr k] $x $y $c] }
                    }
                }
                continue
            }
        }
        lappend res $line
    }
    return [join $res \n]
}

# The net Magic takes for the substrate: the .ext file's 'substrate "NAME"
# ...' line (the clamp: VSS, tied to the p-substrate by its taps).
proc ::sp::cllay::substrate_net {ext} {
    set fh [open $ext r]; set t [read $fh]; close $fh
    if {![regexp -line {^substrate\s+"([^"]+)"} $t -> net]} {
        return -code error "$ext: no 'substrate' line: cannot tell the substrate net"
    }
    return $net
}

# The substrate net's capacitance to the substrate (issue 37).  Magic gives
# the net that is the substrate no capacitance to it (clamp.ext: 'substrate
# "VSS" 0 0 ...', resistance 0, capacitance 0).  extresist splits that net
# into its resistor network's nodes (VSS.t<n>, VSS.n<n>) and ext2spice writes
# each node's share of the net's substrate capacitance as a capacitor to the
# substrate node 0: shares of that zero from which each piece's coupling
# capacitances were subtracted, so 364 of them are 0 and 110 negative (down
# to -0.124 fF at VSS.t154; sum -0.28 fF).  A negative capacitance at a node
# held by ohms of metal is a pole in the right half plane: 9 of those nodes
# touch no device (VSS.n305..n317), time constants 1.2e-21..4.4e-18 s.  A
# step cut to that scale does not come back ('Timestep too small; time =
# 5.10155e-08, timestep = 1.25e-22: trouble with node "xc8.vss.t155"', the
# long form's TLP at ff when its 30 amplitudes shared one deck).  They are
# not physical (a conductor has no capacitance to itself): every capacitor
# between a node of net and node 0 is dropped, every other one is kept.
# Returns {text ndropped sum_of_dropped_F}.
proc ::sp::cllay::fix_substrate {t net} {
    set out {}
    set n 0
    set sum 0.0
    set re "^[regsub -all {[][\\.*+?(){}^$|]} $net {\\&}](\\.\[tn\]\[0-9\]+)?$"
    foreach line [split $t \n] {
        if {[regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> a b v]
                && (($a eq "0" && [regexp $re $b]) || ($b eq "0" && [regexp $re $a]))} {
            incr n
            set sum [expr {$sum + [value $v]}]
            continue
        }
        lappend out $line
    }
    return [list [join $out \n] $n $sum]
}

# No capacitor of the simulation view may be negative (see fix_substrate):
# an error naming the first one, and how many there are.
proc ::sp::cllay::no_negative_c {t src} {
    set bad {}
    foreach line [split $t \n] {
        if {[regexp {^(C\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> name a b v] && [value $v] < 0} {
            lappend bad "$name $a $b $v"
        }
    }
    if {[llength $bad]} {
        return -code error "extracted clamp ($src): [llength $bad] negative capacitor(s), first: [lindex $bad 0]\
 (a negative capacitance is a right-half-plane pole: the transient step collapses)"
    }
}

# A SPICE number with its scale suffix (Magic writes e.g. 0.03065f).
proc ::sp::cllay::value {v} {
    if {![regexp -nocase {^([-+0-9.eE]+?)(meg|[tgkmunpfa])?$} $v -> x s]} {
        return -code error "fix_bodies: cannot read capacitance '$v'"
    }
    set m [dict get {"" 1 t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18} [string tolower $s]]
    return [expr {$x*$m}]
}

# signoff.txt line of the GDS step's result (::sp::layout::rhigh_implants)
proc ::sp::cllay::rhigh_line {rh} {
    return "gds_rhigh\t[dict get $rh fixed] of [dict get $rh instances] rhigh with nSD and EXTBlock ([dict get $rh cells] cells)"
}

proc ::sp::cllay::lvs {tg} {
    set dir [dict get $tg dir]
    set lay [file join $dir clamp.lvs.spice]
    set sch [file join [::sp::root] clamp clamp.spice]
    return [::sp::layout::netgen $dir $lay $sch clamp]
}

# The kit's LVS of the clamp against clamp/clamp.spice (lib/kitlvs.tcl).
proc ::sp::cllay::kit_lvs {tg} {
    set fh [open [file join [::sp::root] clamp clamp.spice] r]; set t [read $fh]; close $fh
    return [::sp::kitlvs::check [dict get $tg dir] [dict get $tg gds] clamp $t]
}

# The clamp's three LVS terms on its extracted LVS netlist clamp.lvs.spice:
# {netgen kit ports} (netgen's {ok reasons}, the kit's result,
# ::sp::layout::ports_term's {ok lines}).
proc ::sp::cllay::lvs_all {tg} {
    set dir [dict get $tg dir]
    set lv [lvs $tg]
    set kit [kit_lvs $tg]
    set pt [::sp::layout::ports_term clamp clamp [file join [::sp::root] clamp clamp.spice] $kit [file join $dir clamp.lvs.spice]]
    return [list $lv $kit $pt]
}

# Sum of drawn MOS widths and counts of the kit devices in an LVS netlist.
proc ::sp::cllay::census {path} {
    set fh [open $path r]; set t [read $fh]; close $fh
    set c [dict create]
    foreach line [split $t \n] {
        if {![regexp {^X\S*\s.*\s(sg13_hv_nmos|sg13_hv_pmos|rhigh|cap_cmim)\s(.*)$} $line -> dev p]} continue
        dict incr c n_$dev
        if {[regexp {(?:^|\s)w=([0-9.]+)u} $p -> w]} {
            dict set c w_$dev [expr {([dict exists $c w_$dev] ? [dict get $c w_$dev] : 0) + $w}]
        }
    }
    return $c
}

# Both DRC decks of target tg (drc 0: not run, the counts "not run", which
# signoff.txt shows as "DRC not run (-drc 0)"); returns {nmag why nkl rules}.
# KLayout 0.30.8 occasionally dies (SIGSEGV, multi-threaded boolean in the
# maximal deck) on the clamp; a deck that did not complete is run once more
# before it counts as a failure.
proc ::sp::cllay::drc {tg drc} {
    if {!$drc} { return [list "not run" {} "not run" {}] }
    lassign [::sp::layout::drc_magic $tg] nmag why
    if {[catch {::sp::layout::drc_klayout $tg} r]} {
        puts stderr "KLayout DRC: $r; running it once more"
        set r [::sp::layout::drc_klayout $tg]
    }
    lassign $r nkl rules
    return [list $nmag $why $nkl $rules]
}

proc ::sp::cllay::run {drc} {
    # the LVS reference is a signed-off netlist: no ideal element (its port
    # order: LVS's own term)
    ::sp::clamp::lint [file join [::sp::root] clamp clamp.spice] {}
    set tg [target]
    set dir [dict get $tg dir]
    set t0 [clock milliseconds]
    set rh [gen $tg]
    set info {}
    source [file join $dir clamp.layout.tcl]
    lassign [extract $tg] pok what nr nc
    set dr [::sp::cllay::drc $tg $drc]
    lassign $dr nmag - nkl
    lassign [lvs_all $tg] lv kit pt
    set lok [expr {[lindex $lv 0] && [lindex $pt 0]}]
    # the rings: a p+ ring on VSS round every nMOS, an n+ ring on VDD round
    # every pMOS (::sp::layout::RINGS clamp)
    lassign [::sp::layout::guard $tg] gok glines
    set L [list "# layout sign-off clamp (issue 5)" \
        [::sp::layout::cell_line [dict get $info bbox_um]] \
        "mb\t[dict get $info mb_nf] fingers, w [dict get $info mb_w] um drawn" \
        [expr {$pok ? "extracted_view\t[file join $dir clamp.ext.spice] ($what: $nr resistors, $nc capacitors)" : "extracted_view\tnone"}] \
        "pex\t[expr {$pok ? {pass (parasitic R and C)} : "FAIL: $what"}]" \
        [rhigh_line $rh] {*}[::sp::layout::check_lines $dr $lv [file join $dir comp.out] $kit $pt] \
        "guard\t[expr {$gok ? {pass} : {FAIL}}] (p+ ring on VSS round every nMOS, n+ ring on VDD round every pMOS: closed, contacts within $::sp::layout::RING_PITCH um along each, each on its pin's net alone)"]
    foreach g $glines { lappend L "guard_item\t$g" }
    dict for {k v} [census [file join $dir clamp.lvs.spice]] { lappend L "layout_$k\t$v" }
    lappend L "time_s\t[format %.1f [expr {([clock milliseconds]-$t0)/1000.0}]]"
    ::sp::sim::write_atomic [file join $dir signoff.txt] [join $L \n]\n
    set ok [expr {(!$drc || ($nmag == 0 && $nkl == 0)) && $lok && [dict get $kit ok] && $pok && $gok}]
    return [list $ok $L]
}

proc ::sp::cmd_clamp_layout {argv} {
    ::sp::layout::command clamp_layout ::sp::cllay::run clamp "DRC, netgen LVS, kit LVS, guard ring or the R+C extraction" $argv
}

# The layout, then the clamp benches on the extracted view (and the
# schematic view beside it); pre/post figures appended to signoff.txt; then
# the verdict of every spec row the row benches measured on both views
# (::sp::spec::verdict; clamp_tlp has no spec row).  Every option is
# checked before anything is drawn, run or deleted.
# -run 0: no layout and no bench, only the pre/post rows and the verdict of
# the results the job pool's clamp jobs wrote (measure runs the layout and
# every bench, view and corner as jobs of their own, then this); the
# layout's own verdict is then clamp_layout's (its exit code, signoff.txt).
namespace eval ::sp::cllay {
    variable BENCHES {clamp_leak clamp_ftrig clamp_tlp clamp_hbm}
    # the benches that measure spec rows (clamp_leak, clamp_ftrig: block
    # clamp; clamp_hbm: hbm_peak of the protected DC pad, block dcpad)
    variable ROW_BENCHES {clamp_leak clamp_ftrig clamp_hbm}
}
proc ::sp::cmd_clamp_signoff {argv} {
    variable ::sp::cllay::BENCHES
    variable ::sp::cllay::ROW_BENCHES
    set o [::sp::layout::signoff_opts $argv [list form short corners {tt ss ff} benches $BENCHES run 1] \
        [list form {one {short long}} corners [list some [::sp::corners::names]] \
            benches [list any $BENCHES] run {one {0 1}}]]
    if {[llength [dict get $o args]]} {
        return -code error -errorcode {STACKPAD INPUT} "clamp_signoff takes no arguments (given: [dict get $o args])"
    }
    set form [dict get $o form]
    set run [dict get $o run]
    set corners [dict get $o corners]
    set s4 [file join [::sp::root] tests cases stacks s4x4.stack]
    set fails {}
    set lfail [expr {$run && [catch {::sp::cmd_clamp_layout {}} msg]}]
    if {$lfail} { lappend fails $msg }
    # the layout's verdicts as its signoff.txt holds them (with -run 0 the
    # clamp layout job wrote it): both DRC decks 0, netgen and the kit's
    # LVS match; a deck not run (-drc 0) or a line missing is a failure
    if {!$lfail} {
        lappend fails {*}[::sp::layout::signoff_txt_fails [file join [dict get [::sp::cllay::target] dir] signoff.txt] {pex guard}]
    }
    set d [::sp::input::read_stack $s4]
    # clamp_hbm's extracted view zaps the RF pad through the 4x4's extracted
    # view too: drawn and extracted here when it is not there yet
    if {$run && "clamp_hbm" in [dict get $o benches]
        && ![file exists [file join [::sp::stackdir [dict get $d name]] [dict get $d name].ext.spice]]
        && [catch {::sp::cmd_layout [list $s4]; ::sp::cmd_pex [list $s4]} msg]} {
        lappend fails "4x4 extracted view for clamp_hbm: $msg"
    }
    # and the DC pad through its own extracted view (issue 50)
    if {$run && "clamp_hbm" in [dict get $o benches]
        && ![file exists [file join [::sp::build] dcpad layout dcpad.ext.spice]]
        && [catch {::sp::cmd_dcpad_layout {}} msg]} {
        lappend fails "DC pad extracted view for clamp_hbm: $msg"
    }
    set rows {}
    foreach b [dict get $o benches] {
        foreach view [expr {$run ? {schematic extracted} : {}}] {
            if {[catch {::sp::cmd_bench [list $b $s4 -corners $corners -view $view -form $form]} msg]} {
                lappend fails "$b $view: $msg"
                continue
            }
        }
        foreach c $corners {
            set s [::sp::layout::results [::sp::cllay::block $b] $b schematic $c]
            set e [::sp::layout::results [::sp::cllay::block $b] $b extracted $c]
            dict for {p v} $e {
                set sv [expr {[dict exists $s $p] ? [dict get $s $p] : "-"}]
                set ch -
                if {[string is double -strict $sv] && $sv != 0 && [string is double -strict $v]} {
                    set ch [format %+.1f%% [expr {100.0*($v-$sv)/$sv}]]
                }
                lappend rows "prepost\t$b\t$c\t$p\tschematic $sv\textracted $v\t$ch"
            }
        }
    }
    foreach r $rows { puts $r }
    set rb [lmap b [dict get $o benches] {expr {$b in $ROW_BENCHES ? $b : [continue]}}]
    set vf [::sp::spec::verdict [concat {*}[lmap b $rb {
        ::sp::layout::verdict_items [::sp::cllay::block $b] [list $b] {schematic extracted} $corners}]]]
    set f [file join [dict get [::sp::cllay::target] dir] signoff.txt]
    file mkdir [file dirname $f]
    set fh [open $f a]
    foreach r $rows { puts $fh $r }
    foreach x $fails { puts $fh "failure\t$x" }
    foreach r $vf {
        puts $fh "[expr {[dict get $r listed] ? {listed_miss} : {failure}}]\trow [dict get $r name]: [dict get $r why]"
    }
    close $fh
    ::sp::spec::verdict_close "clamp sign-off" $vf $fails [expr {$run
        ? "clamp signoff: DRC clean, LVS match, benches on the extracted view ($f)"
        : "clamp signoff: DRC clean, LVS match (-run 0: the layout's verdicts in $f as the clamp layout job wrote them, the rows of the results the clamp's bench jobs wrote)"}]
}

# results folder (block name) of a clamp bench: the stack file's name
proc ::sp::cllay::block {b} { return s4x4 }

# ---------------------------------------------------------------- central block
# tclsh stackpad central_layout [-drc 0|1]
#   the 4x4 stack (tests/cases/stacks/s4x4.stack, layout/stack.tcl) and the
#   clamp drawn, then cell `central` (layout/central.tcl) placing both whole
#   and wiring them as layout/central.spice says (MB under the stack's RET,
#   the double guard ring round the stack: docs/layout.md "Central block");
#   full KLayout DRC + Magic DRC, netgen LVS against stack LVS netlist +
#   clamp/clamp.spice + central.spice, the kit's LVS (flat), the guard-ring
#   check of the double ring, the discharge path's metal (current rule and
#   IR drop at the HBM peak).  Report <build>/central/layout/signoff.txt;
#   exit 1 on any failure.
namespace eval ::sp::cllay {
    # sheet resistances (ohm/sq, metal 1..7) and resistance per cut (ohm)
    # of the kit's Magic extraction table, default (typical) style:
    # libs.tech/magic/ihp-sg13g2-extract.tech ('resist (allmN)/metalN',
    # 'contact ...'), as ::sp::layout::wire_hand uses them
    variable RSQ {{} 0.110 0.088 0.088 0.088 0.088 0.018 0.011}
    variable RCUT {cont 17.0 via1 9.0 via2 9.0 via3 9.0 via4 9.0 tv1 2.2 tv2 1.1}
    # the GDS layers of the cuts
    variable CUTL {cont {6 0} via1 {19 0} via2 {29 0} via3 {49 0} via4 {66 0} tv1 {125 0} tv2 {133 0}}
}

# No ideal element in the central block (issue 21 item 5): its own netlist
# layout/central.spice holds its two cells and nothing else, and each cell
# is linted on its own (the stack's simulation view by ::sp::stack_netlist,
# the clamp by ::sp::clamp::lint).  stg: the stack's layout target.
proc ::sp::cllay::lint {stg} {
    set root [::sp::root]
    ::sp::stack_netlist [dict get $stg d] schematic
    ::sp::clamp::lint [file join $root clamp clamp.spice] {}
    ::sp::netlist::lint [list [file join $root layout central.spice]] {} {central {}} \
        [list [dict get $stg d name] 4 clamp 2]
}

proc ::sp::cllay::central {drc} {
    set t0 [clock milliseconds]
    set root [::sp::root]
    set s4 [file join $root tests cases stacks s4x4.stack]
    set stg [::sp::layout::target $s4]
    lint $stg
    ::sp::layout::draw $stg
    set sinfo [::sp::layout::info_of $stg]
    set ctg [target]
    gen $ctg
    set cinfo [::sp::layout::info_of $ctg]
    set dir [file join [::sp::build] central layout]
    file delete -force $dir
    file mkdir $dir
    # the cells, and the stack's and the clamp's generator info beside them
    # (the block's extraction reads them here: ::sp::cllay::central_pex)
    foreach f [concat [glob -directory [dict get $stg dir] *.mag *.layout.tcl] \
            [glob -directory [dict get $ctg dir] *.mag *.layout.tcl]] {
        file copy -force $f $dir
    }
    set sub [dict filter $sinfo key bbox ring ringw pins strips]
    ::sp::layout::magic $dir draw [join [list \
        "source [list [file join $root layout magic_util.tcl]]" \
        "source [list [file join $root layout central.tcl]]" \
        "if {\[catch {::central::main [list $dir] [list $sub] [list $cinfo]} e\]} { puts \"STACKPAD-ERROR: \$e \$::errorInfo\" }"] \n]
    set tg [central_target]
    if {![file exists [dict get $tg gds]]} { return -code error "the generator wrote no [dict get $tg gds]" }
    set info {}
    source [file join $dir central.layout.tcl]
    # the rhigh layers over the clamp's resistors (Magic writes the clamp's
    # cells into central.gds again, without them)
    set rh [::sp::layout::rhigh_implants $tg]
    # the sub! text of the rings' substrate ties ptap1 for the kit's LVS
    # (the stack's ring and the block's outer p+ ring)
    ::sp::kitlvs::tie_labels [dict get $tg gds]
    catch {::sp::hexec klayout -b -r [file join $root layout render.py] \
        -rd gds=[dict get $tg gds] -rd png=[file join $dir central.png] >& [file join $dir render.log]}
    # LVS: netgen, the kit's, the port order
    lassign [central_lvs $tg] lv kit pt
    set lok [expr {[lindex $lv 0] && [lindex $pt 0]}]
    # the double guard ring and the stack's ring (::sp::layout::RINGS
    # central): the n-well ring on VDD round every NWell and Activ of the
    # stack, the p+ ring on VSS round the n-well ring (the NWell of the
    # rings' cell gring), the stack's p+ ring on VSS through the bridges
    lassign [::sp::layout::guard $tg] gok glines
    # the discharge path's metal: current rule and IR drop at the HBM peak
    lassign [discharge $tg $stg $sinfo $cinfo $info] pok plines
    set dr [::sp::cllay::drc $tg $drc]
    lassign $dr nmag - nkl
    set L [list "# layout sign-off central (issue 5, floorplan issue 31): 4x4 stack + rail clamp" \
        [::sp::layout::cell_line [dict get $info bbox_um]] \
        "mb\t[dict get $cinfo mb_nf] fingers, w [dict get $cinfo mb_w] um drawn, centred under the stack's RET strip" \
        [rhigh_line $rh] {*}[::sp::layout::check_lines $dr $lv [file join $dir comp.out] $kit $pt] \
        "guard\t[expr {$gok ? {pass} : {FAIL}}] (double ring round the stack: n-well ring on VDD, p+ ring on VSS; the stack's ring on VSS; [::sp::layout::guard_rings $tg])"]
    foreach g $glines { lappend L "guard_item\t$g" }
    lappend L {*}$plines
    lappend L "time_s\t[format %.1f [expr {([clock milliseconds]-$t0)/1000.0}]]"
    ::sp::sim::write_atomic [file join $dir signoff.txt] [join $L \n]\n
    return [list [expr {(!$drc || ($nmag == 0 && $nkl == 0)) && $lok && [dict get $kit ok] && $gok && $pok}] $L]
}

proc ::sp::cllay::central_target {} {
    set dir [file join [::sp::build] central layout]
    dict create name central dir $dir gds [file join $dir central.gds] mag [file join $dir central.mag] src central
}

# The central block's three LVS terms on its drawn layout (tg): Magic's
# extraction, netgen against the stack's LVS form + clamp/clamp.spice +
# layout/central.spice, the kit's LVS of the same sources, the port order.
# Returns {netgen kit ports} as ::sp::cllay::lvs_all.
proc ::sp::cllay::central_lvs {tg} {
    set root [::sp::root]
    set dir [dict get $tg dir]
    set stg [::sp::layout::target [file join $root tests cases stacks s4x4.stack]]
    set info {}
    source [file join $dir central.layout.tcl]
    ::sp::layout::magic $dir extract [join [list "load central" "select top cell" "extract all" \
        "ext2spice lvs" "ext2spice -o [file join $dir central.lvs.spice]"] \n]
    set ref [file join $dir central.lvs_ref.spice]
    set fh [open [file join $root clamp clamp.spice]]; set cl [read $fh]; close $fh
    set fh [open [file join $root layout central.spice]]; set ce [read $fh]; close $fh
    ::sp::sim::write_atomic $ref "[::sp::netlist::stack [dict get $stg d] lvs]\n$cl\n$ce"
    set lv [::sp::layout::netgen $dir [file join $dir central.lvs.spice] $ref central]
    # the kit's LVS: the same three sources, flat (the stack's substrate
    # body is the block's substrate, tied to VSS by the clamp's taps and the
    # outer ring: the ptap1 WELL terminal sub! is VSS; docs/layout.md, Kit
    # LVS), with the two substrate ties only the kit's deck extracts: the
    # stack's ring (on SUB) and the block's outer p+ ring (on VSS), each
    # with its drawn area and perimeter.  The n-well ring is no device of
    # the kit's deck (an n+ tap in NWell without a 'well' text is a plain
    # tie: its NWell is the VDD net).
    set fh [open $ref r]; set reftext [read $fh]; close $fh
    lassign [lrange [::sp::layout::kit_netlist $stg] 1 end] - metal - extra
    dict set extra central [list [::sp::layout::ring_tie \
        [dict create ring [dict get $info pring] ringw [dict get $info pring_w]] XGRP VSS]]
    set kit [::sp::kitlvs::check $dir [dict get $tg gds] central $reftext \
        -metal $metal -extra $extra -flat central -global {sub! VSS}]
    # the port order of the block, and of its two cells as the block's
    # netlist defines them (the stack's LVS form, clamp/clamp.spice)
    set lay [file join $dir central.lvs.spice]
    set pt [::sp::layout::ports_term central central $ref $kit $lay]
    set sname [dict get $stg name]
    foreach {cell kind} [list $sname stack clamp clamp] {
        lassign [::sp::ports::check $cell $kind [list [list "netgen's [file tail $ref]" $reftext]] \
            [list "Magic's [file tail $lay]" [::sp::sim::readfile $lay]]] ok lines
        if {!$ok} { set pt [list 0 [concat [lindex $pt 1] [lrange $lines 1 end]]] }
    }
    if {![lindex $pt 0]} { set pt [list 0 [concat [list "ports\tFAIL"] [lsearch -all -inline -not [lindex $pt 1] "ports\t*"]]] }
    return [list $lv $kit $pt]
}

# Cuts of each via layer (CUTL) inside each named box of the flattened GDS
# (KLayout, one flat Region per layer, single-threaded).  boxes: dict name
# -> {x1 y1 x2 y2} (um).  Returns dict name -> dict layer -> count (a cut
# counts in a box when its centre lies inside).
proc ::sp::cllay::cut_counts {gds boxes} {
    variable CUTL
    set code {
import sys, klayout.db as db
ly = db.Layout(); ly.read(sys.argv[1]); top = ly.top_cell()
layers = dict(a.split("=") for a in sys.argv[2].split())
boxes = [b.split(":") for b in sys.argv[3].split()]
for name, lspec in layers.items():
    l, d = (int(v) for v in lspec.split("/"))
    li = ly.find_layer(l, d)
    pts = []
    if li is not None:
        pts = [p.bbox().center() for p in db.Region(top.begin_shapes_rec(li)).each()]
    for bn, bs in boxes:
        x1, y1, x2, y2 = (float(v) / ly.dbu for v in bs.split(","))
        n = sum(1 for c in pts if x1 <= c.x <= x2 and y1 <= c.y <= y2)
        print("COUNT", bn, name, n)
}
    set ls [join [lmap {k v} $CUTL {string cat $k = [join $v /]}] { }]
    set bs [join [lmap {k v} $boxes {string cat $k : [join $v ,]}] { }]
    set out [exec [::sp::layout::pyexe] -c $code $gds $ls $bs]
    set r [dict create]
    foreach {- b l n} [regexp -all -inline -line {^COUNT (\S+) (\S+) (\d+)$} $out] { dict set r $b $l $n }
    return $r
}

# Effective resistance (energy: the dissipated power / I^2) of a bus of r
# ohm per um carrying a current that enters it spread evenly over x in
# {a1 a2} and leaves it spread evenly over {b1 b2}: the current along the
# bus at x is I(x) = share entered left of x - share left left of x.
proc ::sp::cllay::bus_r {r a1 a2 b1 b2} {
    set lo [expr {min($a1, $b1)}]; set hi [expr {max($a2, $b2)}]
    set n 2000
    set dx [expr {($hi - $lo)/$n}]
    set e 0.0
    for {set i 0} {$i < $n} {incr i} {
        set x [expr {$lo + ($i + 0.5)*$dx}]
        set fa [expr {min(1.0, max(0.0, ($x - $a1)/($a2 - $a1)))}]
        set fb [expr {min(1.0, max(0.0, ($x - $b1)/($b2 - $b1)))}]
        set e [expr {$e + ($fa - $fb)**2 * $r * $dx}]
    }
    return $e
}

# A stack of via arrays in series (cut types cuts, counted in region key by
# the command prefix cnt): {R what capacities}, R the sum of each type's
# cut resistance (RCUT) over its count, what "<count> <type>" per type,
# capacities the current each array carries (icut per cut).
proc ::sp::cllay::cut_series {cnt RCUT icut key cuts} {
    set rv 0.0
    set what {}
    set capv {}
    foreach c $cuts {
        set k [{*}$cnt $key $c]
        set rv [expr {$rv + [dict get $RCUT $c]/$k}]
        lappend what "$k $c"
        lappend capv [expr {$k*[dict get $icut $c]}]
    }
    return [list $rv $what $capv]
}

# The discharge path of the central block, PAD -> stack -> RET -> VDD bus ->
# MB -> VSS, at the 2 kV HBM peak (::lay::stack::I_HBM): each part's metal
# against the project's current rule (docs/layout.md "HBM current rule":
# 0.2 A/um^2 of metal section, 50 x the kit's DC limit per cut, the
# constants of ::lay::stack) and its resistance from the drawn geometry, the
# cuts counted in the GDS and the kit's sheet and cut resistances (RSQ,
# RCUT); the stack's own string wiring is ::sp::layout::wire_hand's hand
# figure.  The junctions (the diodes, MB's channel) are not in it: metal
# only.  Returns {ok lines}: hbm_path lines (a part that falls short is a
# failure) and ir_drop lines.
proc ::sp::cllay::discharge {tg stg sinfo cinfo info} {
    variable RSQ; variable RCUT
    set hand [::sp::layout::wire_hand [dict get $stg d]]
    set I $::lay::stack::I_HBM
    set J $::lay::stack::J_ESD
    set th $::lay::THICK
    set ok 1
    set L {}
    lassign [dict get $info clamp_origin] ox oy
    lassign [dict get $cinfo mb_diff] mx0 my0 mx1 myd1
    set yt [dict get $cinfo yt]
    set nf [dict get $cinfo mb_nf]
    set bh [dict get $cinfo bus_h]
    set mbx [list [expr {$ox+$mx0}] [expr {$ox+$mx1}]]
    set ret [dict get $info ret_sheet]
    lassign [dict get [dict get $sinfo strips] ret] rx1 ry1 rx2 ry2
    # where the RET current lands on the VDD bus: the sheet's width (the
    # strip's when no sheet is drawn)
    lassign [expr {[llength $ret] ? $ret : [list $rx1 - $rx2 -]}] ex1 - ex2 -
    lassign [dict get $info vdd_bus] - bus1 - bus2
    lassign [dict get $info vss_bus] - vss1 - vss2
    set boxes [dict create \
        pad_plate [dict get [dict get $sinfo plates] pad] \
        ret_plate [dict get [dict get $sinfo plates] ret] \
        ret_strip [list $rx1 $ry1 $rx2 $ry2] \
        vdd_under [list $ex1 $bus1 $ex2 $bus2] \
        vss_mb [list [lindex $mbx 0] $vss1 [lindex $mbx 1] $vss2] \
        mb [list [lindex $mbx 0] [expr {$oy+$my0}] [lindex $mbx 1] [expr {$oy+$myd1}]]]
    set n [cut_counts [dict get $tg gds] $boxes]
    set cnt [list apply {{n b l} { dict get $n $b $l }} $n]
    # capacity (A) of metals lo..hi w um wide; of k cuts of one kind
    set cap [list apply {{th J lo hi w} {
        set t 0.0
        for {set m $lo} {$m <= $hi} {incr m} { set t [expr {$t + [lindex $th $m]}] }
        expr {$J*$t*$w}
    }} $th $J]
    set icut [dict create tv2 $::lay::stack::I_TV2 tv1 $::lay::stack::I_TV1 via4 $::lay::stack::I_VIA \
        via2 $::lay::stack::I_VIA via1 $::lay::stack::I_VIA cont $::lay::stack::I_CNT]
    # sheet resistance of metals lo..hi in parallel
    set rsq [list apply {{RSQ lo hi} {
        set g 0.0
        for {set m $lo} {$m <= $hi} {incr m} { set g [expr {$g + 1.0/[lindex $RSQ $m]}] }
        expr {1.0/$g}
    }} $RSQ]
    # ---- the parts: {name what capacity_A current_A R_ohm}
    set P {}
    # PAD landing (TopMetal2) to the stack's PAD plate: current spread over
    # the landing, each side to the plate's edge (R = Rsq L / 3W, two sides)
    lassign [dict get $info pad_landing] lx1 ly1 lx2 ly2
    lassign [dict get [dict get $sinfo plates] pad] qx1 qy1 qx2 qy2
    set hl [expr {$ly2 - $ly1}]
    set ls [expr {max($qx1 - $lx1, $lx2 - $qx2)}]
    lappend P [list pad_landing [format "TopMetal2 %.1f x %.1f um" [expr {$lx2-$lx1}] $hl] \
        [{*}$cap 7 7 $hl] $I [expr {[lindex $RSQ 7]*$ls/(3.0*$hl)/2.0}]]
    set k [{*}$cnt pad_plate tv2]
    lappend P [list pad_plate_tv2 "$k TopVia2 (the stack's PAD plate)" [expr {$k*[dict get $icut tv2]}] $I \
        [expr {[dict get $RCUT tv2]/$k}]]
    lassign [dict get $sinfo force] fx1 fy1 fx2 fy2
    lappend P [list force_metal [format "TopMetal1 %.2f um x %.3f um (Rforce)" [expr {$fx2-$fx1}] [expr {$fy2-$fy1}]] \
        [{*}$cap 6 6 [expr {$fx2-$fx1}]] $I [expr {[lindex $RSQ 6]*($fy2-$fy1)/($fx2-$fx1)}]]
    # the stack's string (hand figure without its plates' TopVia2, the RET
    # joint and the RET strip's run to the joint: the sheet takes the current
    # over the strip's whole length)
    set rs [expr {[dict get $hand total] - [dict get $hand tv2] - [dict get $hand joint] - [dict get $hand strips]/2.0}]
    lappend P [list stack_string "one string's wiring, hand figure (::sp::layout::wire_hand)" {} $I $rs]
    if {[llength $ret]} {
        # RET: TopVia2 row on the strip, in parallel with the stack's own
        # joint (TopMetal1) and RET plate TopVia2
        set k [{*}$cnt ret_strip tv2]
        set kp [{*}$cnt ret_plate tv2]
        set rrow [expr {[dict get $RCUT tv2]/$k}]
        set rold [expr {[dict get $hand joint] + [dict get $RCUT tv2]/$kp}]
        lappend P [list ret_tv2 "$k TopVia2 on the RET strip (|| joint + $kp on the plate)" \
            [expr {($k+$kp)*[dict get $icut tv2]}] $I [expr {1.0/(1.0/$rrow + 1.0/$rold)}]]
        lappend P [list ret_sheet [format "TopMetal2 %.1f um wide, %.1f um down to the VDD bus" [expr {$ex2-$ex1}] [expr {$ry1-$bus2}]] \
            [{*}$cap 7 7 [expr {$ex2-$ex1}]] $I [expr {[lindex $RSQ 7]*($ry1-$bus2)/($ex2-$ex1)}]]
    }
    # VDD bus: down from TopMetal2 to Metal4 under the sheet, along the bus
    # (Metal2..TopMetal2) from the sheet's span to MB's drain straps
    lassign [cut_series $cnt $RCUT $icut vdd_under {tv2 tv1 via4}] rv what capv
    set rbus [expr {[{*}$rsq 2 7]/$bh}]
    set rl [bus_r $rbus $ex1 $ex2 {*}$mbx]
    lappend P [list vdd_bus "cuts under the sheet [join $what {, }]; Metal2..TopMetal2 ${bh} um to MB's span" \
        [tcl::mathfunc::min {*}$capv [{*}$cap 2 7 $bh]] $I [expr {$rv + $rl}]]
    # MB: the straps Metal2..Metal4 0.5 um between bus and finger, over the
    # finger with Metal1 (current taken off evenly: L/3), Via1 and contacts
    # of each column; nd drain and ns source columns in parallel
    set nd [expr {$nf/2}]; set nsc [expr {$nf/2 + 1}]
    set kc [expr {double([{*}$cnt mb cont])/($nf+1)}]
    set kv [expr {double([{*}$cnt mb via1])/($nf+1)}]
    set w [expr {$myd1 - $my0}]
    set rcol [expr {[{*}$rsq 1 4]*$w/(3.0*0.5) + [dict get $RCUT cont]/$kc + [dict get $RCUT via1]/$kv}]
    set s3 [{*}$rsq 2 4]
    lappend P [list mb_drain [format "%d drain straps Metal2..Metal4 0.5 x %.1f um, %.0f contacts + %.0f Via1 per column" $nd [expr {$yt-$myd1}] $kc $kv] \
        [expr {$nd*min([{*}$cap 2 4 0.5], $kc*[dict get $icut cont])}] $I [expr {($s3*($yt-$myd1)/0.5 + $rcol)/$nd}]]
    lappend P [list mb_source [format "%d source straps Metal2..Metal4 0.5 x %.1f um" $nsc $my0] \
        [expr {$nsc*min([{*}$cap 2 4 0.5], $kc*[dict get $icut cont])}] $I [expr {($s3*$my0/0.5 + $rcol)/$nsc}]]
    # VSS bus: up from Metal4 (the straps' Metal2 and Metal3 join it through
    # their own via strips) to TopMetal2 over MB's span, along the bus to the
    # VSS pin over MB's middle
    lassign [cut_series $cnt $RCUT $icut vss_mb {via4 tv1 tv2}] rv what capv
    lassign [dict get [dict get $info pins] VSS] vx1 - vx2 -
    set rl [bus_r $rbus {*}$mbx $vx1 $vx2]
    lappend P [list vss_bus "cuts over MB [join $what {, }]; Metal2..TopMetal2 ${bh} um to the VSS pin" \
        [tcl::mathfunc::min {*}$capv [{*}$cap 2 7 $bh]] $I [expr {$rv + $rl}]]
    # ---- lines
    set tot 0.0
    set parts {}
    foreach p $P {
        lassign $p name what c i r
        set tot [expr {$tot + $r}]
        lappend parts [format "%s %.4f" $name $r]
        if {$c eq ""} continue
        if {$c < $i} { set ok 0 }
        lappend L [format "hbm_path\t%s: %s carries %.2f A (needs %.2f A)%s" $name $what $c $i [expr {$c < $i ? " SHORT" : ""}]]
    }
    set rb [expr {$tot - $rs}]
    lappend L [format "ir_drop\tPAD -> stack -> RET -> VDD bus -> MB -> VSS at %.3f A, metal only: %.3f ohm, %.3f V (the block's wiring outside the stack %.3f ohm, %.3f V; the stack's string %.3f ohm, %.3f V)" \
        $I $tot [expr {$I*$tot}] $rb [expr {$I*$rb}] $rs [expr {$I*$rs}]] \
        "ir_parts\t[join $parts {, }] (ohm; sheet and cut resistances: kit libs.tech/magic/ihp-sg13g2-extract.tech)"
    if {![llength $ret]} { lappend L "ir_drop_note\tno RET sheet drawn: the path is open" }
    return [list $ok $L]
}

proc ::sp::cmd_central_layout {argv} {
    ::sp::layout::command central_layout ::sp::cllay::central \
        "central block" "DRC, netgen LVS, kit LVS, guard ring or discharge path" $argv
}

# ---------------------------------------------------------------- central block: extracted view
# tclsh stackpad central_pex   (after central_layout, whose folder it reads)
#   The central block's extracted view <build>/central/central.ext.spice:
#   the stack with the block's own wiring extracted as one cell, the clamp's
#   own extracted view, and the capacitances between the two, every element
#   from Magic (docs/layout.md "Central block: extracted view"):
#   * cstack: a flat copy of cell central without the clamp instance and
#     without the block's paint inside the clamp's bounding box (the RET
#     sheet's and the pins' TopMetal2 over the clamp's buses, the n-well
#     drops' and the VSS bus extension's overlaps: the clamp's own metal is
#     there), so the stack, the PAD landing, the RET sheet with its TopVia2
#     row over the RET strip, the double ring (gring), the bridges, the
#     riser and the VSS extension are one cell in the stack's coordinates;
#     extracted by the stack's own flow (::sp::layout::pex_view: R+C, the
#     fingers spd_pn, the tubs spd_nw, Rforce, the substrate merged into SUB)
#   * the clamp's extracted view (::sp::cllay::extract of a copy of its
#     cells), its substrate node 0 (Magic's substrate, the clamp's benches'
#     ground) on the block's substrate, cstack's SUB
#   * joined where the cells abut, node to node (no element): the RET sheet's
#     lower edge and each n-well drop onto the clamp's VDD bus, the VSS
#     extension onto the clamp's VSS bus, each at the two extracted
#     networks' nodes nearest the joint (::sp::layout::nearest_rnode)
#   * the capacitances between the two parts: Magic's plain flat extraction
#     of the block (cstack with the clamp placed back) less those of cstack
#     alone and of the clamp alone, per pair of nets, between the nets'
#     nodes (a pair inside one net of the block, e.g. the RET sheet over the
#     n-well ring, is cstack's own and stays as cstack has it)
#   * the n-well ring's junction to the substrate: spd_nw with its drawn
#     area and perimeter, as the stack's tubs (neither Magic's nor the kit's
#     deck has an n-well/p-sub device)
#   Two subcircuits of the same body (::sp::cllay::central_faces): s4x4
#   PAD SENSE RET SUB, the stack's own pins (RET the stack's RET, which the
#   RET sheet joins to the clamp's VDD bus at the block's VDD pin: one node;
#   SUB the stack's SUB, the substrate with the rings, joined to the clamp's
#   VSS bus at its right end, 45 um from the block's VSS pin: the stack
#   benches' view 'central', ::sp::stack_netlist) and clamp VDD VSS, the
#   clamp's pins (the block's VDD and VSS pins; the stack's PAD and SENSE
#   open: the clamp benches' view 'central', ::sp::clamp::netlist).

# The flat copy cstack: the labels it keeps (flatten prefixes a subcell's
# labels with its instance name): the stack's pins and the n-well ring's
# (NWR); the outer ring's VSS label goes (it is the stack's SUB net there).
namespace eval ::sp::cllay {
    variable CSTACK_LABELS {PAD PAD SENSE SENSE s4x4_0.SENSE SENSE s4x4_0.RET RET s4x4_0.SUB SUB gring_0.VDD NWR}
}

proc ::sp::cllay::relabel {mag} {
    variable CSTACK_LABELS
    set out {}
    set skip 0
    foreach line [split [::sp::sim::readfile $mag] \n] {
        if {$skip && [string match "port *" $line]} { set skip 0; continue }
        set skip 0
        if {[regexp {^(rlabel \S+ \S+ \S+ \S+ \S+ \S+ )(\S+)$} $line -> head txt]} {
            if {![dict exists $CSTACK_LABELS $txt]} { set skip 1; continue }
            set line $head[dict get $CSTACK_LABELS $txt]
        }
        lappend out $line
    }
    ::sp::sim::write_atomic $mag [join $out \n]
}

# Capacitors of a flat ext2spice netlist: list of {a b farad}.
proc ::sp::cllay::flat_caps {path} {
    set t [::sp::sim::readfile $path]
    regsub -all {\n\+} $t { } t
    set out {}
    foreach line [split $t \n] {
        if {[regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> a b v]} { lappend out [list $a $b [value $v]] }
    }
    return $out
}

# The node tokens' indices of one element line (words w): R and C their two
# nodes, X every word before the subcircuit name (the last before the
# first parameter); any other element is an error.
proc ::sp::cllay::node_idx {w} {
    switch -glob -- [string toupper [string index [lindex $w 0] 0]] {
        R - C { return {1 2} }
        X {
            set n [llength $w]
            for {set i 1} {$i < [llength $w]} {incr i} {
                if {[string match *=* [lindex $w $i]] || [string match "\{*" [lindex $w $i]]} { set n $i; break }
            }
            set r {}
            for {set i 1} {$i < $n - 1} {incr i} { lappend r $i }
            return $r
        }
    }
    return -code error "central extracted view: element '[lindex $w 0]' is not R, C or X"
}

# A node name as it is (the no-change mapping of ::sp::cllay::rename).
proc ::sp::cllay::same {n} { return $n }

# One element line with its nodes through map (a dict; a node not in it
# through the command prefix f) and its name prefixed after its first
# letter by pfx.
proc ::sp::cllay::rename {line map f pfx} {
    set w [regexp -all -inline {\S+} $line]
    set idx [node_idx $w]
    # the value of an R line {max(v, spd_rmin)} has a space: only the
    # element name and the node words are replaced, the rest kept as text
    regexp {^(\S+)\s+(.*)$} $line -> name rest
    set nodes {}
    set tail $rest
    foreach i $idx {
        regexp {^(\S+)\s*(.*)$} $tail -> n tail
        lappend nodes [expr {[dict exists $map $n] ? [dict get $map $n] : [{*}$f $n]}]
    }
    set name [string index $name 0]$pfx[string range $name 1 end]
    return [string trimright "$name [join $nodes { }] $tail"]
}

proc ::sp::cllay::central_pex {} {
    set ldir [file join [::sp::build] central layout]
    set dir [file join [::sp::build] central pex]
    foreach f {central.mag central.layout.tcl s4x4.layout.tcl clamp.layout.tcl} {
        if {![file exists [file join $ldir $f]]} {
            return -code error "no [file join $ldir $f]: run 'tclsh stackpad central_layout' first"
        }
    }
    set t0 [clock milliseconds]
    file delete -force $dir
    file mkdir [file join $dir clamp]
    foreach f [glob -directory $ldir *.mag *.layout.tcl] { file copy $f $dir }
    set info {}
    source [file join $dir central.layout.tcl]
    set binfo $info
    set s4 [file join [::sp::root] tests cases stacks s4x4.stack]
    set d [::sp::input::read_stack $s4]
    set sinfo [::sp::layout::info_of [dict create dir $dir name [dict get $d name]]]
    set cinfo [::sp::layout::info_of [dict create dir $dir name clamp]]
    lassign [dict get $binfo clamp_origin] ox oy
    lassign [dict get $cinfo bbox_um] cx1 cy1 cx2 cy2
    set cbox [list [expr {$ox+$cx1}] [expr {$oy+$cy1}] [expr {$ox+$cx2}] [expr {$oy+$cy2}]]
    lassign $cbox bx1 by1 bx2 by2
    set um [list apply {{b} { join [lmap v $b {format %.3fum $v}] { } }}]

    # ---- cstack: the block less the clamp, flat, in the stack's coordinates
    ::sp::layout::magic $dir cstack [join [list "load central" "select top cell" \
        "select cell clamp_0" "delete" "box values [{*}$um $cbox]" "erase" "erase labels" \
        "flatten cstack" "load cstack" "select top cell" "save cstack"] \n]
    relabel [file join $dir cstack.mag]
    file copy -force [file join $dir [dict get $d name].layout.tcl] [file join $dir cstack.layout.tcl]
    # the joints (um, block coordinates): the RET sheet's lower edge over
    # the VDD pin, each n-well drop's foot, the VSS extension's end
    lassign [dict get [dict get $binfo pins] VDD] vx1 vy1 vx2 vy2
    lassign [dict get [dict get $binfo pins] VSS] wx1 wy1 wx2 wy2
    set xv [expr {($vx1+$vx2)/2.0}]
    lassign [dict get $binfo vss_bus] - vs1 - vs2
    set points [dict create ret [list RET $xv $by2]]
    set cpoints [dict create ret [list VDD $xv $by2] vdd [list VDD $xv [expr {($vy1+$vy2)/2.0}]] \
        vss [list VSS [expr {($wx1+$wx2)/2.0}] [expr {($wy1+$wy2)/2.0}]] sub [list VSS $bx2 [expr {($vs1+$vs2)/2.0}]]]
    # (the drops nearest the VDD pin first: a node of the n-well ring that
    # is nearest to several of them is joined at the first)
    set i 0
    foreach xc [lsort -real -command [list apply {{x a b} {
            expr {abs($a-$x) < abs($b-$x) ? -1 : abs($a-$x) > abs($b-$x) ? 1 : 0}}} $xv] [dict get $binfo vdd_drops]] {
        incr i
        dict set points nwr$i [list NWR $xc $by2]
        dict set cpoints nwr$i [list VDD $xc $by2]
    }
    set stg [dict create name cstack dir $dir mag [file join $dir cstack.mag] d $d]
    lassign [::sp::layout::pex_view $stg $points] stext snodes

    # ---- the clamp's extracted view, of the block's copy of its cells
    foreach f [glob -directory $ldir clamp.mag rhigh_*.mag cap_cmim_*.mag] { file copy $f [file join $dir clamp] }
    set ctg [dict create name clamp dir [file join $dir clamp] mag [file join $dir clamp clamp.mag]]
    lassign [extract $ctg] cwhat
    set cnodes [dict create]
    dict for {k p} $cpoints {
        lassign $p net x y
        dict set cnodes $k [::sp::layout::nearest_rnode [file join $dir clamp clamp.res.ext] $net [expr {$x-$ox}] [expr {$y-$oy}]]
    }

    # ---- the capacitances between the two: flat plain extractions (with
    # coupling) of cstack as the stack's flow extracts it (its node labels,
    # the force metal's rm6 erased: ::sp::layout::pex_view), of cstack with
    # the clamp placed back, and of the clamp alone
    set pre {}
    foreach l [dict get $sinfo nodelabels] {
        lassign $l n layer x1 y1 x2 y2
        lappend pre "box values ${x1}um ${y1}um ${x2}um ${y2}um" "label $n c $layer"
    }
    lappend pre "box values [{*}$um [dict get $sinfo force]]" "erase [dict get $sinfo forcelayer]"
    set flat {"extract do capacitance" "extract do coupling" "extract all" "ext2spice lvs" "ext2spice hierarchy off" "ext2spice cthresh 0"}
    ::sp::layout::magic $dir caps [join [list "load cstack" "select top cell" {*}$pre {*}$flat \
        "ext2spice -o [file join $dir cstack.flat.spice]" \
        "box values 0 0 0 0" "getcell clamp child 0 0 parent [format %.3fum $ox] [format %.3fum $oy]" \
        "select top cell" {*}$flat "ext2spice -o [file join $dir block.flat.spice]" \
        "load clamp" "select top cell" {*}$flat "ext2spice -o [file join $dir clamp.flat.spice]"] \n]
    # each name -> the block's net: the nets that meet at the joints (RET,
    # NWR and the clamp's VDD; SUB and the clamp's VSS) by their pin; the
    # clamp's others as cl:NAME, cstack's by name
    set cls [list apply {{part n} {
        if {$part eq "block" && [string match clamp_0/* $n]} { set part clamp; set n [string range $n 8 end] }
        if {$part eq "clamp"} {
            if {$n in {VDD VSS}} { return $n }
            return cl:$n
        }
        if {$n in {RET NWR}} { return VDD }
        if {$n eq "SUB"} { return VSS }
        return $n
    }}]
    set delta [dict create]
    foreach {part f sign} [list block block.flat.spice 1 cstack cstack.flat.spice -1 clamp clamp.flat.spice -1] {
        foreach c [flat_caps [file join $dir $f]] {
            lassign $c a b v
            set a [{*}$cls $part $a]; set b [{*}$cls $part $b]
            if {$a eq $b} continue
            set k [lsort [list $a $b]]
            dict set delta $k [expr {([dict exists $delta $k] ? [dict get $delta $k] : 0.0) + $sign*$v}]
        }
    }

    # ---- the block's body, one node name space: the stack's nodes as
    # cstack's network names them (its RET root RET.root), the clamp's
    # prefixed cl_, the block's pins PAD SENSE VDD VSS (VDD and VSS the
    # clamp's nodes nearest its pins), SUB the substrate: cstack's SUB (the
    # stack's flow merges the substrate and every metal of the SUB net, the
    # rings, bridges, riser and VSS extension, into it), the clamp's node 0
    # (its substrate) and the clamp's VSS node at the extension's joint: one
    # substrate node, as in both parts' extractions.  The joints merge a
    # node of each side.
    if {[dict get $cnodes sub] eq [dict get $cnodes vss]} {
        return -code error "central extracted view: the VSS extension's joint is the clamp's VSS pin node ([dict get $cnodes vss])"
    }
    set cmap [dict create 0 SUB [dict get $cnodes vdd] VDD [dict get $cnodes vss] VSS [dict get $cnodes sub] SUB]
    set canon [list apply {{cmap n} { expr {[dict exists $cmap $n] ? [dict get $cmap $n] : "cl_$n"} }} $cmap]
    set smap [dict create RET RET.root]
    dict for {k n} $snodes {
        if {$k ne "ret" && [dict exists $smap $n]} continue
        dict set smap $n [{*}$canon [dict get $cnodes $k]]
    }
    set body {}
    set ns 0
    set sbody 0
    foreach line [split $stext \n] {
        if {[string match .subckt* $line]} { set sbody 1; continue }
        if {[string match .ends* $line]} { set sbody 0; continue }
        if {!$sbody || $line eq "" || [string match {\**} $line]} continue
        lappend body [rename $line $smap ::sp::cllay::same ""]
        incr ns
    }
    # the clamp: its cells' subcircuits (their substrate node 0 made a pin
    # SUBS, given the block's substrate SUB) and its top-level body
    set cells {}
    set cbody {}
    set in {}
    set ctext [::sp::sim::readfile [file join $dir clamp clamp.ext.spice]]
    regsub -all {\n\+} $ctext { } ctext
    set cellnames {}
    foreach line [split $ctext \n] {
        if {[regexp {^\.subckt\s+(\S+)\s*(.*)$} $line -> in pins]} {
            if {$in ne "clamp"} {
                lappend cellnames $in
                lappend cells ".subckt $in $pins SUBS"
            }
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            if {$in ne "clamp"} { lappend cells ".ends $in" }
            set in {}
            continue
        }
        if {$in eq "" || $line eq "" || [string match {\**} $line]} continue
        if {$in ne "clamp"} {
            lappend cells [rename $line {0 SUBS} ::sp::cllay::same ""]
            continue
        }
        set w [regexp -all -inline {\S+} $line]
        if {[lindex $w end] in $cellnames} { set line "[join [lrange $w 0 end-1] { }] 0 [lindex $w end]" }
        lappend cbody [rename $line $cmap {apply {{n} { string cat cl_ $n }}} cl_]
    }
    # the capacitances between the parts, at the nets' nodes: the pins, the
    # clamp's cl_ nodes, the stack's roots; a negative difference (none
    # today) is left out and named in the header
    set have [dict create]
    foreach line [concat $body $cbody] {
        set w [regexp -all -inline {\S+} $line]
        foreach i [node_idx $w] { dict set have [lindex $w $i] 1 }
    }
    # (the VDD class at the VDD pin's node, the VSS class at the substrate
    # node: Magic's capacitances to VSS are mostly to the substrate)
    set node [list apply {{smap n} {
        if {[string match cl:* $n]} { return cl_[string range $n 3 end] }
        if {$n eq "VSS"} { return SUB }
        if {[dict exists $smap $n]} { return [dict get $smap $n] }
        return $n
    }} $smap]
    set dl {}
    set k 0
    set dsum 0.0
    set dneg {}
    dict for {pair v} $delta {
        # (Magic prints capacitances to 1e-5 fF: a difference under 0.1 aF
        # is that rounding)
        if {abs($v) < 1e-19} continue
        lassign $pair a b
        set na [{*}$node $a]; set nb [{*}$node $b]
        foreach n [list $na $nb] x [list $a $b] {
            if {![dict exists $have $n]} {
                return -code error "central extracted view: capacitance between parts on net '$x' ($n), no node of the body"
            }
        }
        if {$v < 0} { lappend dneg [format "%s-%s %.4g fF" $a $b [expr {$v*1e15}]]; continue }
        lappend dl [format "C_B%d %s %s %.6gf" [incr k] $na $nb [expr {$v*1e15}]]
        set dsum [expr {$dsum + $v}]
    }
    # the n-well ring's junction (its NWell: the n+ tap's ring grown by the
    # enclosure; width and length of a strip of the same area)
    set enc [dict get $binfo nring_enc]
    lassign [dict get $binfo nring] n1 m1 n2 m2
    set t [expr {[dict get $binfo nring_w] + 2*$enc}]
    set W [expr {$n2 - $n1 + 2*$enc}]; set H [expr {$m2 - $m1 + 2*$enc}]
    set anw [expr {$W*$H - ($W-2*$t)*($H-2*$t)}]
    set pnw [expr {2*($W+$H) + 2*($W-2*$t + $H-2*$t)}]
    set ring [format "XTNWR NWR SUB spd_nw wnw=%.3f lnw=%.3f anw=%.3f pnw=%.3f" $t [expr {$anw/$t}] $anw $pnw]

    set hdr [list "* central -- extracted view of the central block (4x4 stack + clamp, layout/central.tcl); build product, do not edit" \
        "* ::sp::cllay::central_pex: the stack with the block's wiring as one flat cell (the stack's flow), the clamp's" \
        "* extracted view ($cwhat), joined node to node where they abut; [llength $dl] capacitors between the two" \
        "* ([format %.4g [expr {$dsum*1e15}]] fF; Magic's flat block less its parts)[expr {[llength $dneg] ? ", [llength $dneg] pair(s) whose difference is negative left out: [join $dneg {, }]" : ""}];" \
        "* the n-well ring's junction spd_nw; joints (stack node = block node): [join [lmap {k v} $smap {string cat $k = $v}] {, }]," \
        "* SUB = clamp [dict get $cnodes sub] (VSS extension) and clamp 0 (its substrate); pins VDD = clamp [dict get $cnodes vdd], VSS = clamp [dict get $cnodes vss]"]
    set text [join [concat $hdr $cells [central_faces [concat $body [list $ring] $cbody $dl]]] \n]\n
    ::sp::sim::write_atomic [file join [::sp::build] central central.ext.spice] $text
    set nd [llength [lsearch -all -regexp $body {^X\S* .* spd_pn }]]
    set L [list "extracted_view\t[file join [::sp::build] central central.ext.spice]: stack part $ns elements ($nd fingers),\
 clamp part [llength $cbody] elements ($cwhat), [llength $dl] capacitors between them ([format %.4g [expr {$dsum*1e15}]] fF),\
 [llength $dneg] negative differences left out" \
        "time_s\t[format %.1f [expr {([clock milliseconds]-$t0)/1000.0}]]"]
    ::sp::sim::write_atomic [file join $dir pex.txt] [join $L \n]\n
    return $L
}

# The two subcircuits of the block's body (node names: the stack's as
# cstack's network has them, the clamp's cl_<name>, pins PAD SENSE VDD
# VSS, the substrate SUB): s4x4 PAD SENSE RET SUB (VDD -> RET; the stack's
# element and node names as in its own extracted view: the benches' string
# nodes f<k>_<j>, b<k>_<j> and tubs XT<n>) and clamp VDD VSS (the clamp's
# names as in its own extracted view, its roots VDD and VSS VDD.root and
# VSS.root where they are not the pins' nodes; the stack's stk_<name>).
proc ::sp::cllay::central_faces {body} {
    set out {}
    foreach face {s4x4 clamp} {
        if {$face eq "s4x4"} {
            lappend out ".subckt s4x4 PAD SENSE RET SUB"
            set map [dict create VDD RET]
        } else {
            lappend out ".subckt clamp VDD VSS"
            set map [dict create VDD VDD VSS VSS]
        }
        foreach line $body {
            set w [regexp -all -inline {\S+} $line]
            set cl [string match ?cl_* [lindex $w 0]]
            if {$face eq "s4x4"} {
                lappend out [rename $line $map ::sp::cllay::same ""]
                continue
            }
            # clamp face: strip cl_ from the clamp's names, stk_ on the stack's
            regexp {^(\S)(\S*)\s+(.*)$} $line -> l0 lr rest
            set name [expr {$cl ? "$l0[string range $lr 3 end]" : "${l0}stk_$lr"}]
            set f {apply {{n} {
                if {[string match cl_* $n]} {
                    set n [string range $n 3 end]
                    return [expr {$n in {VDD VSS} ? "$n.root" : $n}]
                }
                return stk_$n
            }}}
            lappend out [rename "$name $rest" $map $f ""]
        }
        lappend out ".ends $face"
    }
    return $out
}

proc ::sp::cmd_central_pex {argv} {
    if {[llength $argv]} { return -code error -errorcode {STACKPAD INPUT} "central_pex takes no arguments (given: $argv)" }
    foreach l [::sp::cllay::central_pex] { puts $l }
}

# ---------------------------------------------------------------- central block: sign-off
# tclsh stackpad central_signoff [-form short|long] [-corners C] [-benches B] [-run 0|1]
#   central_layout, central_pex, then each bench of -benches (default
#   stack_sp and clamp_leak) on view 'central' at the corners, then the
#   verdict of the spec rows they measured against spec/spec.tsv
#   (::sp::spec::verdict).  spec/open.tsv cannot list a row of view
#   'central' (its row lines take schematic, extracted, model), so a failing
#   row here is an unlisted failure and the command exits non-zero, naming
#   it.  Every option is checked before anything is drawn, run or deleted.
#   -run 0: no layout and no bench, the verdict of the results there.  Not
#   a job of 'measure' (the checker does not take view 'central').
namespace eval ::sp::cllay {
    # the benches that run on view central and measure spec rows
    variable CENTRAL_BENCHES {stack_sp stack_leak stack_hbm stack_harm clamp_leak clamp_ftrig clamp_hbm}
}
proc ::sp::cmd_central_signoff {argv} {
    variable ::sp::cllay::CENTRAL_BENCHES
    set o [::sp::layout::signoff_opts $argv {form short corners {tt ss ff} benches {stack_sp clamp_leak} run 1} \
        [list form {one {short long}} corners [list some [::sp::corners::names]] \
            benches [list any $CENTRAL_BENCHES] run {one {0 1}}]]
    if {[llength [dict get $o args]]} {
        return -code error -errorcode {STACKPAD INPUT} "central_signoff takes no arguments (given: [dict get $o args])"
    }
    set corners [dict get $o corners]
    set benches [dict get $o benches]
    set s4 [file join [::sp::root] tests cases stacks s4x4.stack]
    set name [dict get [::sp::input::read_stack $s4] name]
    set items [::sp::layout::verdict_items $name $benches central $corners]
    set fails {}
    if {[dict get $o run]} {
        # the rows are measured again: an earlier run's results go first (a
        # failed layout or extraction leaves none to judge)
        foreach it $items { file delete -force [lindex $it 0] [lindex $it 0].inputs }
        if {[catch {::sp::cmd_central_layout {}} msg]} { lappend fails "central_layout: $msg" }
        if {[catch {::sp::cmd_central_pex {}} msg]} {
            lappend fails "central_pex: $msg (no bench run)"
        } else {
            foreach b $benches {
                if {[catch {::sp::cmd_bench [list $b $s4 -corners $corners -view central -form [dict get $o form]]} msg]} {
                    lappend fails "$b central: $msg"
                }
            }
        }
    }
    set vf [::sp::spec::verdict $items]
    ::sp::spec::verdict_close "central block sign-off" $vf $fails [expr {[dict get $o run]
        ? "central signoff: DRC clean, netgen and kit LVS match, guard ring and discharge path proven, extracted view [file join [::sp::build] central central.ext.spice]"
        : "central signoff -run 0: the rows of the results on view central; the layout's verdict is central_layout's"}]
}
