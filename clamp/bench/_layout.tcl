# clamp/bench/_layout.tcl -- layout and sign-off of the rail clamp (issue 5).
# Driver commands (defined here, sourced by the driver):
#
#   tclsh stackpad clamp_layout [-fault bigfet|rnolayers] [-drc 0|1]
#        Magic generator clamp/magic/clamp.tcl -> <build>/clamp/layout/clamp.gds,
#        the GDS step that adds nSD and EXTBlock over the 21 rhigh
#        (::sp::layout::rhigh_implants, docs/layout.md "Resistors as
#        fabricated"), PNG; Magic extraction (LVS netlist; R+C simulation view
#        <build>/clamp/layout/clamp.ext.spice, what '-view extracted' of the
#        clamp benches reads); DRC: the kit's full KLayout deck (main + extra
#        rules + antenna, ::sp::layout::drc_klayout) and Magic's deck; LVS:
#        netgen with the kit setup against clamp/clamp.spice, comp.out judged
#        by ::sp::layout::judge_comp (final result, property errors, pins).
#        Report <dir>/signoff.txt; exit 1 on any DRC error or LVS failure.
#   tclsh stackpad clamp_signoff [-form short|long] [-corners C]
#        clamp_layout, then the clamp benches (clamp_leak, clamp_ftrig,
#        clamp_hbm) on the extracted view; figures against the schematic view
#        appended to signoff.txt.
# Planted faults (tests/clamp_layout.test): bigfet = MB drawn with 90 fingers
# instead of 100 -> LVS must report the property error (w 1800u vs 2000u);
# rnolayers = the GDS of XR16 without nSD and EXTBlock (below).

namespace eval ::sp::cllay {}

proc ::sp::cllay::target {} {
    set dir [file join [::sp::build] clamp layout]
    dict create name clamp dir $dir gds [file join $dir clamp.gds] \
        mag [file join $dir clamp.mag] src clamp
}

# Planted faults of the clamp layout: bigfet (the generator draws MB with 90
# fingers) and rnolayers (the GDS step leaves nSD and EXTBlock off the one
# resistor RNOLAYERS names, XR16, the trigger resistor's segment at X: Magic's
# database and netgen LVS do not see it, the kit's LVS finds one rhigh fewer).
namespace eval ::sp::cllay {
    variable FAULTS {bigfet rnolayers}
    variable RNOLAYERS XR16
}

proc ::sp::cllay::draw {tg fault} {
    variable FAULTS
    variable RNOLAYERS
    if {$fault ni [concat {""} $FAULTS]} {
        return -code error "unknown fault '$fault' (allowed: [join $FAULTS {, }])"
    }
    set root [::sp::root]
    set gfault [expr {$fault eq "bigfet" ? $fault : ""}]
    return [::sp::layout::generate $tg [list [file join $root layout magic_util.tcl] [file join $root clamp magic clamp.tcl]] \
        "::clamp::main [list [dict get $tg dir]] [list $gfault]" [expr {$fault eq "rnolayers" ? $RNOLAYERS : ""}]]
}

# LVS netlist (no parasitics) and the simulation view with R and C.
# extresist (R) is tried; if Magic fails on it the view has C only (said in
# the header and the report).
proc ::sp::cllay::extract {tg} {
    set dir [dict get $tg dir]
    ::sp::layout::magic $dir extract [join [list "load clamp" "select top cell" \
        "extract do capacitance" "extract do coupling" "extract all" \
        "ext2spice lvs" "ext2spice -o [file join $dir clamp.lvs.spice]" \
        "ext2spice lvs" "ext2spice cthresh 0" "ext2spice -o [file join $dir clamp.rc.spice]"] \n]
    set what "parasitic C"
    set src [file join $dir clamp.rc.spice]
    if {![catch {::sp::layout::magic $dir extres [join [list "load clamp" "select top cell" \
            "extract do capacitance" "extract do coupling" "extract do resistance" "extract all" \
            "ext2sim labels on" "ext2sim" "extresist tolerance 10" "extresist all" \
            "ext2spice lvs" "ext2spice cthresh 0" "ext2spice extresist on" \
            "ext2spice -o [file join $dir clamp.pex.spice]"] \n]}] \
        && [file exists [file join $dir clamp.pex.spice]]} {
        set what "parasitic R and C"
        set src [file join $dir clamp.pex.spice]
    }
    set fh [open $src r]; set t [read $fh]; close $fh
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
    return [list $what $nr $nc]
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
    return "gds_rhigh\t[dict get $rh fixed] of [dict get $rh instances] rhigh with nSD and EXTBlock ([dict get $rh cells] cells); without: [dict get $rh skipped]"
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

# Both DRC decks of target tg (drc 0: not run); returns {nmag why nkl rules}.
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

proc ::sp::cllay::run {fault drc} {
    set tg [target]
    set dir [dict get $tg dir]
    set t0 [clock milliseconds]
    set rh [draw $tg $fault]
    set info {}
    source [file join $dir clamp.layout.tcl]
    lassign [extract $tg] what nr nc
    set dr [::sp::cllay::drc $tg $drc]
    lassign $dr nmag - nkl
    set lv [lvs $tg]
    set lok [lindex $lv 0]
    set kit [kit_lvs $tg]
    set L [list "# layout sign-off clamp (issue 5), fault '[expr {$fault eq {} ? {none} : $fault}]'" \
        [::sp::layout::cell_line [dict get $info bbox_um]] \
        "mb\t[dict get $info mb_nf] fingers, w [dict get $info mb_w] um drawn" \
        "extracted_view\t[file join $dir clamp.ext.spice] ($what: $nr resistors, $nc capacitors)" \
        [rhigh_line $rh] {*}[::sp::layout::check_lines $dr $lv [file join $dir comp.out] $kit]]
    dict for {k v} [census [file join $dir clamp.lvs.spice]] { lappend L "layout_$k\t$v" }
    lappend L "time_s\t[format %.1f [expr {([clock milliseconds]-$t0)/1000.0}]]"
    ::sp::sim::write_atomic [file join $dir signoff.txt] [join $L \n]\n
    set ok [expr {(!$drc || ($nmag == 0 && $nkl == 0)) && $lok && [dict get $kit ok]}]
    return [list $ok $L]
}

proc ::sp::cmd_clamp_layout {argv} {
    ::sp::layout::command clamp_layout bigfet|rnolayers ::sp::cllay::run clamp "DRC, netgen LVS or kit LVS" $argv
}

# The layout, then the clamp benches on the extracted view (and the
# schematic view beside it); pre/post figures appended to signoff.txt.
# -run 0: no layout and no bench, only the pre/post rows of the results the
# job pool's clamp jobs wrote (measure runs the layout and every bench,
# view and corner as jobs of their own, then this).
proc ::sp::cmd_clamp_signoff {argv} {
    set o [::sp::opts $argv {form short corners {tt ss ff} benches {clamp_leak clamp_ftrig clamp_tlp clamp_hbm} run 1}]
    set form [dict get $o form]
    set run [::sp::flag $o run]
    set s4 [file join [::sp::root] tests cases stacks s4x4.stack]
    set fails {}
    if {$run && [catch {::sp::cmd_clamp_layout {}} msg]} { lappend fails $msg }
    set d [::sp::input::read_stack $s4]
    set rows {}
    foreach b [dict get $o benches] {
        foreach view [expr {$run ? {schematic extracted} : {}}] {
            if {[catch {::sp::cmd_bench [list $b $s4 -corners [dict get $o corners] -view $view -form $form]} msg]} {
                lappend fails "$b $view: $msg"
                continue
            }
        }
        foreach c [dict get $o corners] {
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
    set f [file join [dict get [::sp::cllay::target] dir] signoff.txt]
    set fh [open $f a]
    foreach r $rows { puts $fh $r }
    foreach x $fails { puts $fh "failure\t$x" }
    close $fh
    foreach r $rows { puts $r }
    if {[llength $fails]} { return -code error "clamp sign-off: [join $fails {; }]" }
    puts "clamp signoff: DRC clean, LVS match, benches on the extracted view ($f)"
}

# results folder (block name) of a clamp bench: the stack file's name
proc ::sp::cllay::block {b} { return s4x4 }

# ---------------------------------------------------------------- central block
# tclsh stackpad central_layout [-fault noret|nosub] [-drc 0|1]
#   the 4x4 stack (tests/cases/stacks/s4x4.stack, layout/stack.tcl) and the
#   clamp drawn, then cell `central` (layout/central.tcl) placing both whole and
#   wiring them as layout/central.spice says; full KLayout DRC + Magic DRC,
#   netgen LVS against stack LVS netlist + clamp/clamp.spice + central.spice.
#   Report <build>/central/layout/signoff.txt; exit 1 on any failure.
proc ::sp::cllay::central {drc {fault {}}} {
    set t0 [clock milliseconds]
    set root [::sp::root]
    set s4 [file join $root tests cases stacks s4x4.stack]
    set stg [::sp::layout::target $s4]
    ::sp::layout::draw $stg ""
    set sinfo [::sp::layout::info_of $stg]
    set ctg [target]
    draw $ctg ""
    set dir [file join [::sp::build] central layout]
    file delete -force $dir
    file mkdir $dir
    foreach f [concat [glob -directory [dict get $stg dir] *.mag] [glob -directory [dict get $ctg dir] *.mag]] {
        file copy -force $f $dir
    }
    # RET terminal: the stack's TopMetal2 landing (10 x 10 um) at its bottom edge
    lassign [dict get $sinfo bbox] sx1 sy1 sx2 sy2
    set ret [ret_box [dict get $stg gds]]
    ::sp::layout::magic $dir draw [join [list \
        "source [list [file join $root layout magic_util.tcl]]" \
        "source [list [file join $root layout central.tcl]]" \
        "if {\[catch {::central::main [list $dir] [list [dict get $sinfo bbox]] [list $ret] [list [dict get $sinfo ring]] [list $fault] [list [dict get $sinfo pins]]} e\]} { puts \"STACKPAD-ERROR: \$e \$::errorInfo\" }"] \n]
    set tg [dict create name central dir $dir gds [file join $dir central.gds] mag [file join $dir central.mag] src central]
    if {![file exists [dict get $tg gds]]} { return -code error "the generator wrote no [dict get $tg gds]" }
    # the rhigh layers over the clamp's resistors (Magic writes the clamp's
    # cells into central.gds again, without them)
    set rh [::sp::layout::rhigh_implants $tg]
    # the stack ring's sub! text for the kit's LVS (its substrate tie ptap1)
    ::sp::kitlvs::tie_labels [dict get $tg gds]
    catch {::sp::hexec klayout -b -r [file join $root layout render.py] \
        -rd gds=[dict get $tg gds] -rd png=[file join $dir central.png] >& [file join $dir render.log]}
    # LVS
    ::sp::layout::magic $dir extract [join [list "load central" "select top cell" "extract all" \
        "ext2spice lvs" "ext2spice -o [file join $dir central.lvs.spice]"] \n]
    set ref [file join $dir central.lvs_ref.spice]
    set fh [open [file join $root clamp clamp.spice]]; set cl [read $fh]; close $fh
    set fh [open [file join $root layout central.spice]]; set ce [read $fh]; close $fh
    ::sp::sim::write_atomic $ref "[::sp::netlist::stack [dict get $stg d] lvs]\n$cl\n$ce"
    set lv [::sp::layout::netgen $dir [file join $dir central.lvs.spice] $ref central]
    set lok [lindex $lv 0]
    # the kit's LVS: the same three sources, flat (the stack's substrate
    # body is the block's substrate, tied to VSS by the clamp's taps: the
    # ring's ptap1 WELL terminal sub! is VSS; docs/layout.md, Kit LVS)
    set fh [open $ref r]; set reftext [read $fh]; close $fh
    lassign [lrange [::sp::layout::kit_netlist $stg] 1 end] - metal - extra
    set kit [::sp::kitlvs::check $dir [dict get $tg gds] central $reftext \
        -metal $metal -extra $extra -flat central -global {sub! VSS}]
    set dr [::sp::cllay::drc $tg $drc]
    lassign $dr nmag - nkl
    set info {}
    source [file join $dir central.layout.tcl]
    set L [list "# layout sign-off central (issue 5): 4x4 stack + rail clamp, fault '[expr {$fault eq {} ? {none} : $fault}]'" \
        [::sp::layout::cell_line [dict get $info bbox_um]] \
        [rhigh_line $rh] {*}[::sp::layout::check_lines $dr $lv [file join $dir comp.out] $kit]]
    lappend L "time_s\t[format %.1f [expr {([clock milliseconds]-$t0)/1000.0}]]"
    ::sp::sim::write_atomic [file join $dir signoff.txt] [join $L \n]\n
    return [list [expr {(!$drc || ($nmag == 0 && $nkl == 0)) && $lok && [dict get $kit ok]}] $L]
}

# The stack's RET landing: the TopMetal2 (134/0) shape touching the bottom
# edge of the cell, from the GDS (KLayout).  Single-threaded: a flat Region merge
# of one layer (no tiling, no deep mode).
proc ::sp::cllay::ret_box {gds} {
    set py [::sp::layout::pyexe]
    set code {
import sys, klayout.db as db
ly = db.Layout(); ly.read(sys.argv[1]); top = ly.top_cell()
li = ly.find_layer(134, 0)
r = db.Region(top.begin_shapes_rec(li)).merged()
bb = top.bbox()
best = min(r.each(), key=lambda p: p.bbox().bottom)
b = best.bbox()
print("RET %.3f %.3f %.3f %.3f" % (b.left*ly.dbu, b.bottom*ly.dbu, b.right*ly.dbu, b.top*ly.dbu))
}
    set out [exec $py -c $code $gds]
    if {![regexp {RET (\S+) (\S+) (\S+) (\S+)} $out -> a b c d]} { return -code error "no RET landing in $gds" }
    return [list $a $b $c $d]
}

proc ::sp::cmd_central_layout {argv} {
    ::sp::layout::command central_layout noret|nosub {apply {{fault drc} {::sp::cllay::central $drc $fault}}} \
        "central block" "DRC, netgen LVS or kit LVS" $argv
}
