# cpad_ladder.test -- cpad_2g4 by a second route (issue 43 item 5): the
# capacitive ladder of docs/design-review.md c and f, computed here from the
# kit's model cards, against the S-parameter bench's figure with the row's
# tub model (ddnwpsub, ::sp::stackb::TUB_ROW; design review g), 4x4 on the
# schematic view at tt 27 C, ss 125 C, ff -40 C.
#
# The ladder.  With pad DC = RET = VDD no DC voltage lies across a string
# (the strings carry no DC current but the tubs' leakage), so each string is
# N series p+/n-well junctions at 0 V whose inner nodes each carry their
# tub's n-well/p-sub junction to SUB, VDD - VSS reverse; the backward
# string's last n-well is the pad node, so its tub (the pad-end tub) hangs on
# the pad directly.  At 2.4 GHz every element is a capacitance: the
# p+/n-well junctions' conductance near 0 V (24 pS at 27 C, 6.6 nS at
# 125 C; design review f) is below 1e-5 of their susceptance and their
# series resistance rs/area (1.24 ohm) puts omega R C at 0.4 %, each moving
# C by about the square of that; the force metal (Rforce, 0.033 ohm) is in
# series with the whole stack and leaves -1/(omega Im Z21) as it is.  RET
# and SUB are AC ground.  Per string the AC node
# voltages v_k (pad = 1) follow from the capacitive divider, and the current
# into the string is what leaves it: sum over its inner tubs of Cs v_k
# (each tub weighted by its AC voltage) plus the last junction's Cd v_(N-1)
# into RET.  cpad = pad-end tub + forward string + backward string, per
# string pair ('parallel').
#
# The elements, every parameter read at run time from the kit's model files
# (libs.tech/ngspice/models, parsed here; nothing typed in):
#   p+/n-well junction: diodevdd_mod (sg13g2_esd.lib), area = fingers x
#     finger_w x finger_l (um^2), its depletion capacitance at 0 V (cj0);
#   tub: the kit's subcircuit ddnwpsub (diodes.lib) with w, l = the tub's
#     (lib/geometry.tcl), its .params evaluated, its .if branch taken at
#     xd = 0 (xds < 0.6), and every diode element of it summed: each
#     element's area term (cj on its area) and sidewall term (cjsw on its
#     pj), its model's expressions ('(471.3008-320.939*xds+...)*1e-18') at
#     xds = 0.  Of the four, doutcaparea (area cj/mj/vj, sidewall
#     cjsw/mjsw/php on pb) and doutcapcorner (sidewall on pj = 14.4) carry
#     capacitance; douter and douteredge0 have no cj or cjsw (zero).
# The row's bias is read from the bench's own deck (Vsub, Vret, the pad
# source's dc): tub reverse = V(RET) - V(SUB).
#
# Temperature: ngspice's level-1 diode law, tlevc = 0 (the ngspice manual,
# chapter 7 "Diodes", section 7.3 "Diode Equations", "Temperature
# dependence", eqs. 7.6-7.7 and 7.11-7.14, read with the search tool; the
# form implemented is that of ngspice's src/spicelib/devices/dio/diotemp.c,
# which is the manual's for TNOM = 27 C, ngspice's REFTEMP of 300.15 K):
#   EG(T)  = 1.16 - 7.02e-4 T^2 / (T + 1108)    (eV, fixed in diotemp.c)
#   VJ(T)  = VJ T/TNOM - 3 Vt(T) ln(T/TNOM) - EG(TNOM) T/TNOM + EG(T)
#   CJ(T)  = CJ [1 + MJ (4e-4 (T - TNOM) - (VJ(T) - VJ)/VJ)]
#   the same for the sidewall with PHP, MJSW, CJSW;
#   C(V)   = CJ(T) area (1 - V/VJ(T))^-MJ + CJSW(T) pj (1 - V/PHP(T))^-MJSW
#            below FC VJ(T) (FCS PHP(T)), linear above (manual eqs. 7.4-7.5).
# T in kelvin, Vt = kT/q, with the constants of ngspice's const.h (k =
# 1.3806226e-23 J/K, q = 1.6021918e-19 C).  Of the cards' temperature
# parameters only tnom (27 C on every card) and tlevc (0 on the ddnwpsub
# cards, the default on diodevdd_mod) enter a capacitance; eg and xti scale
# the saturation currents, and tlev (2 on the ddnwpsub cards) selects the
# breakdown voltage's law only (diotemp.c): the bandgap of VJ(T) is the
# fixed law above, not the cards' eg.  A card with another tlevc, a level
# other than 1, or tm1/tm2 is refused, not guessed.  The manual's eq. 7.7 in
# the copy read prints TNOM + 1108 in the denominator; with that the same
# ladder at the bench's operating point is 0.55 % low at 125 C and 0.07 %
# at -40 C, with T + 1108 (diotemp.c) within 0.001 % at every corner (a
# check run of this computation, not kept as a test).
#
# The comparison: the ladder against the bench's cpad_2g4 (its results file,
# six significant digits) at each corner, unrounded, within 1 % of the
# bench.  The bench runs here: tclsh stackpad bench stack_sp
# tests/cases/stacks/s4x4.stack -corners "tt ss ff" (view schematic, short
# form).  At 125 C the tubs' leakage (5.0 nA into SUB in the ss deck's
# operating point) drawn through the p+/n-well junctions puts the strings'
# inner nodes up to 0.26 V below the ends; the ladder at 0 V is then 0.6 %
# below the bench, and the same ladder at the bench's own operating point
# (op.csv) is within 0.01 % of it at every corner (test ladder-op): the
# difference is the operating point, not the temperature law.
#
# Planted faults: a factor on one tub's capacitance is an argument of the
# ladder's own computation (plant {INSTANCE FACTOR}: the tub of that diode
# of the stack netlist, e.g. B1_4, the pad-end tub); on the bench side an
# edit script on a copy of the tree (tests/faults/tub_factor.tcl).
source [file join [file dirname [file normalize [info script]]] common.tcl]

set env(STACKPAD_BUILD) [file join $env(STACKPAD_BUILD) cpad_ladder]
file delete -force $env(STACKPAD_BUILD)
set ::s4x4 [file join $::cases stacks s4x4.stack]

namespace eval ::ladder {
    variable TOL 0.01          ;# relative to the bench's figure
    # ngspice's constants (src/include/ngspice/const.h) and REFTEMP
    variable CHARGE 1.6021918e-19
    variable BOLTZ 1.3806226e-23
    variable REFTEMP 300.15
    variable CTOK 273.15
    variable cache [dict create]
}

proc ::ladder::seq {n} { set r {}; for {set i 1} {$i <= $n} {incr i} { lappend r $i }; return $r }

proc ::ladder::readf {f} { set h [open $f r]; set t [read $h]; close $h; return $t }

# SPICE text -> logical cards: '+' lines joined to the card before, '*'
# comment lines and blank lines dropped.
proc ::ladder::cards {text} {
    set out {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {[llength $out]} { lset out end "[lindex $out end] [string range $line 1 end]" }
            continue
        }
        lappend out $line
    }
    return $out
}

# name=value pairs of a parameter list (spaces around '=' allowed, values
# '...' or {...} quoted or without blanks; one outer pair of parentheses
# dropped) -> dict, lower-case names, values as written.
proc ::ladder::pairs {s} {
    set s [string trim $s]
    if {[regexp {^\((.*)\)$} $s -> in]} { set s $in }
    set s [regsub -all {\s*=\s*} $s =]
    set d [dict create]
    foreach {- k v} [regexp -all -inline {([A-Za-z_][A-Za-z0-9_]*)=('[^']*'|\{[^\}]*\}|\S+)} $s] {
        dict set d [string tolower $k] [string trim $v "'{}"]
    }
    return $d
}

# a SPICE number (suffixes t g meg k m u n p f) or "" when s is not one
proc ::ladder::num {s} {
    set sfx {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {[regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*$} $s -> x u]} {
        if {$u eq ""} { return [expr {double($x)}] }
        return [expr {$x * [dict get $sfx [string tolower $u]]}]
    }
    return ""
}

# value of a SPICE expression with the parameters vars (dict): every name
# not followed by '(' is a parameter, ln() is Tcl's log(), ** is Tcl's.
proc ::ladder::ev {e vars} {
    set n [num $e]
    if {$n ne ""} { return $n }
    set e [string map {ln( log(} [string tolower $e]]
    set out ""; set i 0
    foreach m [regexp -all -inline -indices {[a-z_][a-z0-9_]*} $e] {
        lassign $m a b
        # the exponent letter of a number (1e-18) is not a name
        if {$a > 0 && [regexp {[0-9.]} [string index $e $a-1]]} continue
        append out [string range $e $i $a-1]
        set w [string range $e $a $b]
        if {[string index [string trimleft [string range $e $b+1 end]] 0] eq "("} {
            append out $w
        } elseif {[dict exists $vars $w]} {
            append out "([dict get $vars $w])"
        } else {
            return -code error "expression '$e': no parameter '$w'"
        }
        set i [expr {$b + 1}]
    }
    append out [string range $e $i end]
    return [expr $out]
}

# the diode .model cards of a file: dict name -> parameter dict (as written)
proc ::ladder::models {text} {
    set m [dict create]
    foreach c [cards $text] {
        if {[regexp -nocase {^\.model\s+(\S+)\s+d\M(.*)$} $c -> name rest]} {
            dict set m [string tolower $name] [pairs $rest]
        }
    }
    return $m
}

# subcircuit name of text with the parameter overrides over: {vars
# elements}; vars its .params evaluated in order, elements its diode lines
# in the active .if/.else branches, each {name anode cathode model area pj}.
proc ::ladder::subckt {text name over} {
    set in 0; set vars [dict create]; set els {}; set stack {}; set active 1
    foreach c [cards $text] {
        if {!$in} {
            if {[regexp -nocase "^\\.subckt\\s+$name\\M" $c]} { set in 1 }
            continue
        }
        if {[regexp -nocase {^\.ends} $c]} { return [list $vars $els] }
        if {[regexp -nocase {^\.params?\M(.*)$} $c -> rest]} {
            dict for {k v} [pairs $rest] {
                dict set vars $k [expr {[dict exists $over $k] ? [dict get $over $k] : [ev $v $vars]}]
            }
        } elseif {[regexp -nocase {^\.if\s*(.*)$} $c -> cond]} {
            lappend stack $active
            set active [expr {$active && [ev $cond $vars]}]
        } elseif {[regexp -nocase {^\.else} $c]} {
            set active [expr {[lindex $stack end] && !$active}]
        } elseif {[regexp -nocase {^\.endif} $c]} {
            set active [lindex $stack end]
            set stack [lrange $stack 0 end-1]
        } elseif {$active && [regexp -nocase {^(d\S*)\s+(\S+)\s+(\S+)\s+(\S+)(.*)$} $c -> el a k mod rest]} {
            set p [pairs $rest]
            set area [expr {[dict exists $p area] ? [ev [dict get $p area] $vars] : 1.0}]
            set pj [expr {[dict exists $p pj] ? [ev [dict get $p pj] $vars] : 0.0}]
            lappend els [list [string tolower $el] $a $k [string tolower $mod] $area $pj]
        }
    }
    return -code error "no subcircuit $name"
}

# the kit's two model files, parsed once: dict esd, dio (model cards),
# diotext (diodes.lib, for ddnwpsub)
proc ::ladder::kit {} {
    variable cache
    if {![dict exists $cache kit]} {
        set dir [file join [::sp::sim::kit] libs.tech ngspice models]
        set diot [readf [file join $dir diodes.lib]]
        dict set cache kit [dict create esd [models [readf [file join $dir sg13g2_esd.lib]]] \
            dio [models $diot] diotext $diot]
    }
    return [dict get $cache kit]
}

# a model parameter of card by its name or ngspice's alias, evaluated with
# vars; def when the card does not give it (ngspice's default)
proc ::ladder::mp {card names def vars} {
    foreach k $names { if {[dict exists $card $k]} { return [ev [dict get $card $k] $vars] } }
    return $def
}

# Depletion capacitance (F) of one diode element of model card, instance
# area and pj, at vd (anode - cathode, V) and tc (C): {area_term
# sidewall_term}, ngspice's level-1 law (head of this file).
proc ::ladder::dcap {card area pj vd tc vars {bound 0}} {
    variable CHARGE; variable BOLTZ; variable REFTEMP; variable CTOK
    if {[set lev [mp $card level 1 $vars]] != 1} { return -code error "diode level $lev: only level 1 is implemented" }
    if {[set tlevc [mp $card tlevc 0 $vars]] != 0} { return -code error "tlevc $tlevc: only tlevc 0 is implemented" }
    foreach k {tm1 tm2} { if {[mp $card $k 0 $vars] != 0} { return -code error "$k given: not implemented" } }
    set cj   [mp $card {cj cj0 cjo} 0.0 $vars]
    set mj   [mp $card {m mj} 0.5 $vars]
    set vj   [mp $card {vj pb} 1.0 $vars]
    set cjsw [mp $card {cjsw cjp} 0.0 $vars]
    set mjsw [mp $card mjsw 0.33 $vars]
    set php  [mp $card {php vjsw} 1.0 $vars]
    set fc   [mp $card fc 0.5 $vars]
    set fcs  [mp $card fcs 0.5 $vars]
    set tnom [expr {[mp $card {tnom tref} 27.0 $vars] + $CTOK}]
    set T [expr {$tc + $CTOK}]
    set koq [expr {$BOLTZ / $CHARGE}]
    set vt [expr {$koq * $T}]
    set vtnom [expr {$koq * $tnom}]
    set fact2 [expr {$T / $REFTEMP}]
    set egfet [expr {1.16 - (7.02e-4*$T*$T) / ($T + 1108)}]
    set arg [expr {-$egfet / (2*$BOLTZ*$T) + 1.1150877 / ($BOLTZ*2*$REFTEMP)}]
    set pbfact [expr {-2*$vt * (1.5*log($fact2) + $CHARGE*$arg)}]
    set fact1 [expr {$tnom / $REFTEMP}]
    set egfet1 [expr {1.16 - (7.02e-4*$tnom*$tnom) / ($tnom + 1108)}]
    set arg1 [expr {-$egfet1 / (2*$BOLTZ*$tnom) + 1.1150877 / (2*$BOLTZ*$REFTEMP)}]
    set pbfact1 [expr {-2*$vtnom * (1.5*log($fact1) + $CHARGE*$arg1)}]
    set out {}
    foreach c0 [list [expr {$cj*$area}] [expr {$cjsw*$pj}]] p [list $vj $php] g [list $mj $mjsw] f [list $fc $fcs] {
        if {$c0 == 0} { lappend out 0.0; continue }
        if {$bound} {
            # the hot bound (issue 43; stack/bench/tub.tcl, written here again
            # from its definition): the card's term at its tnom, reverse
            # biased, with its built-in potential gone: c0 (p / |vd|)^g
            if {$vd >= 0} { return -code error "bound: reverse bias only (vd $vd V)" }
            lappend out [expr {$c0 * pow($p / (-$vd), $g)}]
            continue
        }
        set pbo [expr {($p - $pbfact1) / $fact1}]
        set gmaold [expr {($p - $pbo) / $pbo}]
        set ct [expr {$c0 / (1 + $g*(400e-6*($tnom - $REFTEMP) - $gmaold))}]
        set pt [expr {$pbfact + $fact2*$pbo}]
        set gmanew [expr {($pt - $pbo) / $pbo}]
        set ct [expr {$ct * (1 + $g*(400e-6*($T - $REFTEMP) - $gmanew))}]
        if {$vd < $f*$pt} {
            lappend out [expr {$ct * pow(1 - $vd/$pt, -$g)}]
        } else {
            lappend out [expr {$ct / pow(1 - $f, 1 + $g) * (1 - $f*(1 + $g) + $g*$vd/$pt)}]
        }
    }
    return $out
}

# the p+/n-well junction of a diode with nf fingers of w x l um: diodevdd_mod,
# area nf*w*l, at vd and tc: capacitance (F)
proc ::ladder::junction {nf w l vd tc} {
    set card [dict get [kit] esd diodevdd_mod]
    lindex [dcap $card [expr {$nf*$w*$l}] 0 $vd $tc {}] 0
}

# the tub (ddnwpsub, w x l um) at reverse bias vr and tc: dict total (F) and
# terms {element area_F sidewall_F} per diode element of the subcircuit
proc ::ladder::tub {wnw lnw vr tc {bound 0}} {
    variable cache
    set key [list tub $wnw $lnw $vr $tc $bound]
    if {[dict exists $cache $key]} { return [dict get $cache $key] }
    set k [kit]
    lassign [subckt [dict get $k diotext] ddnwpsub [dict create w [expr {$wnw*1e-6}] l [expr {$lnw*1e-6}]]] vars els
    set tot 0.0; set terms {}
    foreach e $els {
        lassign $e el a c mod area pj
        lassign [dcap [dict get $k dio $mod] $area $pj [expr {-$vr}] $tc $vars $bound] ca cs
        lappend terms [list $el $ca $cs]
        set tot [expr {$tot + $ca + $cs}]
    }
    set r [dict create total $tot terms $terms xds [dict get $vars xds]]
    dict set cache $key $r
    return $r
}

# A chain from the pad (v = 1) to RET (v = 0): series capacitances c (N),
# shunts to AC ground s (N-1) at the inner nodes in order from the pad.
# Returns {cin voltages}: the chain's input capacitance and the inner nodes'
# AC voltages.
proc ::ladder::chain {c s} {
    set n [llength $c]
    if {[llength $s] != $n - 1} { return -code error "chain: [llength $c] series, [llength $s] shunts" }
    set y [lindex $c end]
    for {set k [expr {$n - 2}]} {$k >= 0} {incr k -1} {
        set yn [expr {[lindex $s $k] + $y}]
        set ck [lindex $c $k]
        set y [expr {$ck*$yn / ($ck + $yn)}]
    }
    set i $y; set v 1.0; set vs {}
    for {set k 0} {$k < $n - 1} {incr k} {
        set v [expr {$v - $i / [lindex $c $k]}]
        lappend vs $v
        set i [expr {$i - [lindex $s $k]*$v}]
    }
    return [list $y $vs]
}

# The row's bias from the bench's deck (pad, RET and SUB sources): dict
# pad ret sub (V), temp (C), lib (the model section the deck loads).
proc ::ladder::deck_bias {deck} {
    set t [readf $deck]
    set r [dict create]
    foreach {key re} {
        sub {(?n)^Vsub\s+sub\s+0\s+(\S+)$}
        ret {(?n)^Vret\s+ret\s+0\s+(\S+)$}
        pad {(?n)^V1\s+pad\s+0\s+dc\s+(\S+)\s}
        temp {(?n)^\.temp\s+(\S+)$}
        lib {(?n)^\.lib\s+\S+/models/stackpad\.lib\s+(\S+)$}
    } {
        if {![regexp $re $t -> v]} { return -code error "$deck: no '$key' line ($re)" }
        dict set r $key [expr {$key eq "lib" ? $v : [num $v]}]
    }
    return $r
}

# cpad_2g4 (F) by the ladder for stack d at corner (temperature tc) with the
# row's bias bias (deck_bias) or, when op is given (dict node -> volts above
# SUB, the bench's op.csv), at that operating point: every junction at its
# DC voltage, every tub at its node's.  plant: {INSTANCE FACTOR ...}, a
# factor on the tub of that diode of the stack netlist (F1_2, B1_4, ...):
# the planted fault of the test's own computation.  Returns a dict: cpad,
# padtub, strings {F1 {cin tubs ret v} B1 ...}, cd (junction at the row's
# bias, F), cs (tub, F), tubterms.
proc ::ladder::cpad {d tc bias {op {}} {plant {}} {bound 0}} {
    set n [dict get $d series]
    set np [dict get $d parallel]
    set fl [dict get $d finger_l]
    set vr [expr {[dict get $bias ret] - [dict get $bias sub]}]
    if {[dict get $bias pad] != [dict get $bias ret]} {
        return -code error "pad DC [dict get $bias pad] V, RET [dict get $bias ret] V: the ladder needs no DC voltage across the strings"
    }
    foreach {inst f} $plant {
        if {![regexp {^[FB]([0-9]+)_([0-9]+)$} $inst -> p i] || $p < 1 || $p > $np || $i < 1 || $i > $n} {
            return -code error "plant: no diode $inst in stack [dict get $d name]"
        }
    }
    # volts above SUB of a node: the operating point's, or the row's (every
    # string node at the ends' potential: 0 V across each junction)
    set V [list apply {{op vr node} {
        expr {[dict size $op] ? [dict get $op $node] : $vr}
    }} $op $vr]
    set out [dict create cpad 0.0 padtub 0.0 strings {}]
    foreach dir {F B} nfk {fingers fingers_bwd} wk {finger_w finger_w_bwd} {
        set nf [dict get $d $nfk]; set w [dict get $d $wk]
        set g [::sp::geom::diode $nf $w $fl]
        set wnw [dict get $g wnw]; set lnw [dict get $g lnw]
        for {set p 1} {$p <= $np} {incr p} {
            # the string's nodes in order from the pad (netlist names,
            # lib/netlist.tcl), and the diode instance whose tub hangs on
            # each inner node
            set inner [lmap i [seq [expr {$n - 1}]] {string cat [string tolower $dir] $p _ $i}]
            set tubi [lmap i [seq [expr {$n - 1}]] {string cat $dir $p _ $i}]
            if {$dir eq "B"} { set inner [lreverse $inner]; set tubi [lreverse $tubi] }
            set nodes [list pad {*}$inner ret]
            set c {}
            foreach a [lrange $nodes 0 end-1] b [lrange $nodes 1 end] {
                # anode - cathode: the forward string's anodes face the pad,
                # the backward string's face RET
                set vd [expr {$dir eq "F" ? [{*}$V $a] - [{*}$V $b] : [{*}$V $b] - [{*}$V $a]}]
                lappend c [junction $nf $w $fl $vd $tc]
            }
            set sh {}
            foreach node $inner inst $tubi {
                set cs [dict get [tub $wnw $lnw [{*}$V $node] $tc $bound] total]
                if {[dict exists $plant $inst]} { set cs [expr {$cs * [dict get $plant $inst]}] }
                lappend sh $cs
            }
            lassign [chain $c $sh] cin vs
            set tubs 0.0
            foreach cs $sh v $vs { set tubs [expr {$tubs + $cs*$v}] }
            # the last junction into RET, from the last inner node (the pad
            # itself for a single diode)
            set ret [expr {[lindex $c end] * ([llength $vs] ? [lindex $vs end] : 1.0)}]
            dict set out strings $dir$p [dict create cin $cin tubs $tubs ret $ret v $vs nodes $inner]
            dict set out cpad [expr {[dict get $out cpad] + $cin}]
            if {$dir eq "B"} {
                # the pad-end tub: the last diode's (B_N), its n-well the pad
                set inst B${p}_$n
                set cs [dict get [tub $wnw $lnw [{*}$V pad] $tc $bound] total]
                if {[dict exists $plant $inst]} { set cs [expr {$cs * [dict get $plant $inst]}] }
                dict set out padtub [expr {[dict get $out padtub] + $cs}]
                dict set out cpad [expr {[dict get $out cpad] + $cs}]
            }
            if {$dir eq "F" && $p == 1} {
                set t [tub $wnw $lnw $vr $tc]
                dict set out cd [junction $nf $w $fl 0.0 $tc]
                dict set out cs [dict get $t total]
                dict set out tubterms [dict get $t terms]
            }
        }
    }
    return $out
}

# The comparison: ladder and bench (dicts corner -> fF), tolerance tol
# relative to the bench, unrounded.  Returns {failing rows}: failing the
# corners outside (or missing), rows per corner {corner ladder bench
# difference relative verdict}.
proc ::ladder::judge {ladder bench {tol {}}} {
    if {$tol eq ""} { set tol $::ladder::TOL }
    set bad {}; set rows {}
    foreach corner [dict keys $bench] {
        set b [dict get $bench $corner]
        if {![dict exists $ladder $corner]} {
            lappend bad $corner
            lappend rows [list $corner - $b - - missing]
            continue
        }
        set l [dict get $ladder $corner]
        set rel [expr {($l - $b) / $b}]
        set ok [expr {abs($rel) <= $tol}]
        if {!$ok} { lappend bad $corner }
        lappend rows [list $corner $l $b [expr {$l - $b}] $rel [expr {$ok ? "pass" : "FAIL"}]]
    }
    return [list $bad $rows]
}

proc ::ladder::show {title rows} {
    puts $title
    foreach r $rows {
        lassign $r corner l b dl rel v
        if {$l eq "-"} { puts [format "  %-3s ladder -  bench %.6g fF  %s" $corner $b $v]; continue }
        puts [format "  %-3s ladder %.4f fF  bench %.6g fF  ladder - bench %+.4f fF (%+.5f %%)  %s" \
            $corner $l $b $dl [expr {100*$rel}] $v]
    }
}

# ---------------------------------------------------------------- the bench
# stack_sp of the 4x4 at tt ss ff (schematic, short form), run once: dict
# corner -> {cpad (fF, the results file's) deck op.csv}
proc ::ladder::bench {{build {}} {root {}}} {
    variable cache
    if {$build eq ""} { set build $::env(STACKPAD_BUILD) }
    if {[dict exists $cache bench $build]} { return [dict get $cache bench $build] }
    if {$root eq ""} {
        lassign [run_sp bench stack_sp $::s4x4 -corners "tt ss ff"] rc out
    } else {
        # the copy's driver in its own build folder (run_copy sets it)
        set keep $::env(STACKPAD_BUILD)
        lassign [run_copy $root $build bench stack_sp $::s4x4 -corners "tt ss ff"] rc out
        set ::env(STACKPAD_BUILD) $keep
    }
    if {$rc} { return -code error "stack_sp failed: $out" }
    set r [dict create]
    foreach corner {tt ss ff} {
        # the kit model's own figure of TUB_ROW (ddnwpsub) and, above 27 C,
        # its hot bound (issue 43), as stack_sp writes them beside the row
        # (tub_variant.tsv: tub, basis kit or bound); the row itself is the
        # worse of all (the results file)
        set dir [file join $build stacks s4x4 sp_schematic_$corner]
        set f [file join $dir tub_variant.tsv]
        set v ""; set vb ""
        foreach line [lrange [split [string trim [readf $f]] \n] 1 end] {
            lassign [split $line \t] tub basis role c t cp rl
            if {$tub ne $::sp::stackb::TUB_ROW || $c ne $corner} continue
            if {$basis eq "kit"} { set v $cp } elseif {$basis eq "bound"} { set vb $cp }
        }
        if {$v eq ""} { return -code error "$f: no $::sp::stackb::TUB_ROW kit cpad_2g4 at $corner" }
        set kd [file join $dir tub_$::sp::stackb::TUB_ROW\_kit]
        dict set r $corner [dict create cpad $v bound $vb deck [file join $kd sp.sp] op [file join $kd op.csv]]
    }
    dict set cache bench $build $r
    return $r
}

# op.csv of a run folder: dict node -> volts above SUB
proc ::ladder::op {f} {
    set d [dict create]
    foreach line [lrange [split [string trim [readf $f]] \n] 1 end] {
        lassign [split $line ,] n v
        dict set d $n $v
    }
    return $d
}

# the ladder (fF) at every corner of the bench run b: dict corner -> fF;
# with atop 1 at the bench's operating point; plant as ::ladder::cpad
proc ::ladder::figures {b {atop 0} {plant {}}} {
    set d [::sp::input::read_stack $::s4x4]
    set r [dict create]
    dict for {corner x} $b {
        set tc [dict get [::sp::corners::get $corner] temp]
        set bias [deck_bias [dict get $x deck]]
        set o [expr {$atop ? [op [dict get $x op]] : {}}]
        dict set r $corner [expr {[dict get [cpad $d $tc $bias $o $plant] cpad] * 1e15}]
    }
    return $r
}

proc ::ladder::benchfigs {b} {
    set r [dict create]
    dict for {corner x} $b { dict set r $corner [dict get $x cpad] }
    return $r
}

# ---------------------------------------------------------------- tests

test ladder-model "the ladder models the row's devices: the bench's deck loads the section of TUB_ROW (ddnwpsub), whose spd_pnw is diodevdd_mod area nf*w*l and the tub ddnwpsub w/l with the PWell:block gap xd (issue 44; none on the 4x4, so the ladder's xd = 0 holds); pad DC = RET, the tubs at the deck's VDD - VSS" -body {
    set b [::ladder::bench]
    set r {}
    lappend r $::sp::stackb::TUB_ROW
    set sec [dict get $::sp::stackb::TUB_SECTION $::sp::stackb::TUB_ROW]
    dict for {corner x} $b {
        set bias [::ladder::deck_bias [dict get $x deck]]
        lappend r [expr {[dict get $bias lib] eq $sec}] \
            [expr {[dict get $bias temp] == [dict get [::sp::corners::get $corner] temp]}] \
            [expr {[dict get $bias pad] == [dict get $bias ret]}] \
            [expr {[dict get $bias ret] - [dict get $bias sub]}]
    }
    # the section's junctions (models/stackpad.lib): which kit devices the
    # ladder must take, and with which size
    set t [::ladder::readf [file join $::repo models stackpad.lib]]
    regexp "(?s)\n\\.lib esd_junctions_ddnw\n(.*?)\n\\.endl esd_junctions_ddnw" $t -> body
    set sub [lrange [::ladder::cards [lindex [regexp -inline {(?s)\.subckt spd_pnw .*?\.ends spd_pnw} $body] 0]] 1 2]
    lappend r {*}[lmap line $sub {regsub -all {\s+} $line " "}]
    # the spec row's condition names the same VDD
    set spec [::ladder::readf [file join $::repo spec spec.tsv]]
    lappend r [regexp {(?n)^cpad_2g4\t[^\t]*\t[^\t]*pad DC = VDD = 3\.3 V} $spec]
} -result {ddnwpsub 1 1 1 3.3 1 1 1 3.3 1 1 1 3.3 {D_pn A C diodevdd_mod area={nf*w*l}} {X_sub C SUB ddnwpsub w={wnw*1e-6} l={lnw*1e-6} xd={xd*1e-6}} 1}
# (3.3: the deck's V(RET) - V(SUB), read from it; the last check ties it to
# the spec row's words)

test ladder-kit "ddnwpsub at xd = 0 from the kit's cards: four diode elements, capacitance only in doutcaparea (area and sidewall) and doutcapcorner (sidewall, pj 14.4); douter and douteredge0 carry none" -body {
    set k [::ladder::kit]
    set d [::sp::input::read_stack $::s4x4]
    set g [::sp::geom::diode [dict get $d fingers] [dict get $d finger_w] [dict get $d finger_l]]
    lassign [::ladder::subckt [dict get $k diotext] ddnwpsub \
        [dict create w [expr {[dict get $g wnw]*1e-6}] l [expr {[dict get $g lnw]*1e-6}]]] vars els
    set r [list xds [dict get $vars xds]]
    foreach e $els {
        lassign $e el a c mod area pj
        set card [dict get $k dio $mod]
        set hascap [expr {[llength [lmap p {cj cj0 cjo cjsw cjp} {expr {[dict exists $card $p] ? $p : [continue]}}]] > 0}]
        lappend r $el $mod $hascap
        if {$el eq "doutcapcorner"} { lappend r pj $pj }
    }
    set r
} -result {xds 0.0 douter dsub_mod 0 douteredge0 dsubedge0_mod 0 doutcapcorner doutcapcorner_mod 1 pj 14.4 doutcaparea doutcaparea_mod 1}

test ladder-vs-bench "cpad_2g4 by the ladder within 1 % of the bench (ddnwpsub tubs) at tt, ss and ff (4x4, schematic)" -body {
    set b [::ladder::bench]
    set d [::sp::input::read_stack $::s4x4]
    # each term per corner
    dict for {corner x} $b {
        set tc [dict get [::sp::corners::get $corner] temp]
        set bias [::ladder::deck_bias [dict get $x deck]]
        set l [::ladder::cpad $d $tc $bias]
        set vr [expr {[dict get $bias ret] - [dict get $bias sub]}]
        set terms [lmap t [dict get $l tubterms] {
            lassign $t el ca csw
            format "%s area %.4f sidewall %.4f" $el [expr {$ca*1e15}] [expr {$csw*1e15}]
        }]
        puts [format "%s %d C: junction diodevdd_mod at 0 V Cd = %.4f fF; tub ddnwpsub at %g V reverse Cs = %.4f fF (%s)" \
            $corner $tc [expr {[dict get $l cd]*1e15}] $vr [expr {[dict get $l cs]*1e15}] [join $terms ", "]]
        set parts [list [format "pad-end tub %.4f" [expr {[dict get $l padtub]*1e15}]]]
        dict for {s y} [dict get $l strings] {
            lappend parts [format "%s: tubs %.4f (AC %s) + last junction into RET %.4f = %.4f" $s \
                [expr {[dict get $y tubs]*1e15}] \
                [join [lmap nd [dict get $y nodes] v [dict get $y v] {format "%s %.4f" $nd $v}] ", "] \
                [expr {[dict get $y ret]*1e15}] [expr {[dict get $y cin]*1e15}]]
        }
        puts "   [join $parts {; }] fF"
    }
    lassign [::ladder::judge [::ladder::figures $b] [::ladder::benchfigs $b]] bad rows
    ::ladder::show "cpad_2g4, ladder against the bench (tclsh stackpad bench stack_sp tests/cases/stacks/s4x4.stack -corners \"tt ss ff\"), tolerance 1 %:" $rows
    set bad
} -result {}

test ladder-op "why ss is below the bench: at the bench's own operating point (op.csv) the same ladder is within 0.01 % at every corner" -body {
    set b [::ladder::bench]
    set d [::sp::input::read_stack $::s4x4]
    dict for {corner x} $b {
        set o [::ladder::op [dict get $x op]]
        set off [lmap n [lsearch -all -inline -regexp [dict keys $o] {^[fb][0-9]+_[0-9]+$}] {format "%s %+.4f" $n [expr {[dict get $o $n] - [dict get $o ret]}]}]
        puts "$corner: string nodes against the ends (V): [join $off {, }]"
    }
    lassign [::ladder::judge [::ladder::figures $b 1] [::ladder::benchfigs $b] 1e-4] bad rows
    ::ladder::show "cpad_2g4, ladder at the bench's operating point against the bench, tolerance 0.01 %:" $rows
    set bad
} -result {}

test ladder-fault-tub "a factor of two on one tub in the ladder's computation fails the comparison at every corner: the pad-end tub (B1_4) and the inner tubs of the pad half of each string; the tubs next to RET move it less than 1 %" -body {
    set b [::ladder::bench]
    set bench [::ladder::benchfigs $b]
    set caught {}; set missed {}
    foreach inst {B1_4 F1_1 F1_2 F1_3 B1_3 B1_2 B1_1} {
        lassign [::ladder::judge [::ladder::figures $b 0 [list $inst 2.0]] $bench] bad rows
        ::ladder::show "tub of $inst x 2 (ladder side):" $rows
        if {$bad eq {tt ss ff}} { lappend caught $inst } elseif {$bad eq {}} { lappend missed $inst } else { lappend missed $inst:$bad }
    }
    list $caught $missed
} -result {{B1_4 F1_1 F1_2 B1_3 B1_2} {F1_3 B1_1}}

test ladder-fault-bench "the pad-end tub (B1_4) x 2 on the bench side (edit script on a copy): the intact ladder fails against it at every corner" -body {
    set base [file join $::env(STACKPAD_BUILD) fault_bench]
    set root [copy_tree [file join $base tree]]
    puts [plant $root tub_factor.tcl B1_4 2]
    set b2 [::ladder::bench [file join $base build] $root]
    set deck [::ladder::readf [dict get $b2 tt deck]]
    set spice [::ladder::readf [file join $base build stacks s4x4 s4x4.spice]]
    lassign [::ladder::judge [::ladder::figures [::ladder::bench]] [::ladder::benchfigs $b2]] bad rows
    ::ladder::show "intact ladder against the planted bench:" $rows
    list [regexp -all {tubm=2} $spice] $bad
} -result {1 {tt ss ff}}

test ladder-bound "above 27 C (ss, 125 C): the ladder with every tub at its hot bound (each capacitance term of the kit's card at its tnom, its built-in potential gone) within 1 % of the bench's bound" -body {
    set b [::ladder::bench]
    set d [::sp::input::read_stack $::s4x4]
    set lad [dict create]; set ben [dict create]
    dict for {corner x} $b {
        if {[dict get $x bound] eq ""} continue
        set tc [dict get [::sp::corners::get $corner] temp]
        dict set lad $corner [expr {[dict get [::ladder::cpad $d $tc [::ladder::deck_bias [dict get $x deck]] {} {} 1] cpad] * 1e15}]
        dict set ben $corner [dict get $x bound]
    }
    lassign [::ladder::judge $lad $ben] bad rows
    ::ladder::show "cpad_2g4 at the hot bound, ladder against the bench's (tub_variant.tsv, basis bound), tolerance 1 %:" $rows
    list [dict keys $ben] $bad
} -result {ss {}}

test ladder-judge-edge "the judgement: one corner just over 1 % fails, naming it, while the others pass; just inside 1 % passes" -body {
    set bench [::ladder::benchfigs [::ladder::bench]]
    set over [dict create]; set inside [dict create]
    dict for {c v} $bench {
        dict set over $c [expr {$c eq "ss" ? $v*(1 + 0.0100001) : $v}]
        dict set inside $c [expr {$c eq "ss" ? $v*(1 - 0.0099999) : $v*(1 + 0.0099999)}]
    }
    lassign [::ladder::judge $over $bench] bad1 rows1
    ::ladder::show "ss just over:" $rows1
    lassign [::ladder::judge $inside $bench] bad2 rows2
    ::ladder::show "every corner just inside:" $rows2
    lassign [::ladder::judge [dict remove $over ff] $bench] bad3
    list $bad1 $bad2 $bad3
} -result {ss {} {ss ff}}

cleanupTests
