# tub.tcl -- the tub (n-well/p-substrate) junction's capacitance when hot,
# bounded (issue 43 item 2; docs/design-review.md g).
#
# Both of the kit's tub models lower their junction potentials linearly with
# temperature (level-1 diodes, tlevc 0), and with them their capacitance: the
# 4x4's ddnwpsub tub falls from 41.85 fF at 27 C to 35.00 fF at 125 C.  At a
# fixed reverse bias a depletion capacitance rises a little when hot.  The
# bound: each capacitance-only term of the tub at the cards' tnom (27 C),
#     C(V) = C0 / (1 + V/phi)^m  =  K (phi + V)^-m,  K = C0 phi^m (doping),
# raised to the most it can reach if its built-in potential fell to zero,
#     C_bound = K V^-m = C(V) ((V + phi)/V)^m = C0 (phi/V)^m,
# while everything that conducts stays at the corner's temperature.  In a
# bench the tub is the kit's model at the corner's temperature plus a linear
# capacitor from its cathode to SUB that lifts its capacitance to the bound:
#     C_hot = spd_hot_a anw + spd_hot_p pnw + spd_hot_k
# (models/stackpad.lib: spd_nw and spd_pnw; 0 unless a bench sets the three
# parameters).  The coefficients are the bound's per-term figures minus the
# kit model's own at the corner's temperature, which ngspice gives for three
# tub sizes (a capacitance linear in area, perimeter and a constant corner).
#
# Which elements carry the capacitance is read from the kit's files:
#   ddnwpsub (diodes.lib): doutcaparea (cj, mj, vj on the area abus; cjsw,
#     mjsw, php on the perimeter pbs) and doutcapcorner (cjsw, mjsw, php on
#     pj = 14.4 um); douter and douteredge0 conduct and carry no junction
#     capacitance (no cj or cjsw on their cards);
#   dsub_2kv (sg13g2_esd.lib): dsub_2kv_mod, cj and vj on the area (m the
#     level-1 default 0.5; no cjsw, so its pj adds nothing).
# The pWellBlock gap xd enters ddnwpsub's expressions (xds = xd / 1 um); the
# stacks draw none: xd = 0.

namespace eval ::sp::tub {
    variable VR 3.3        ;# the tubs' reverse bias (pad DC = VDD = 3.3 V above VSS)
    variable FREQ 2.4e9    ;# the row's frequency
    # tub model -> the model section of models/stackpad.lib with its junctions
    variable SECTION {dsub_2kv rf ddnwpsub rf_ddnw}
    # three tub sizes {wnw lnw} (um) for the kit's own coefficients
    variable SIZES {{10 10} {30 10} {20 40}}
}

# A .model card of a kit file as a dict (names lower case, values as
# written, quotes removed); an error naming the file when it is not there.
proc ::sp::tub::card {file name} {
    set path [file join [::sp::sim::kit] libs.tech ngspice models $file]
    set t [::sp::sim::readfile $path]
    regsub -all {\n\+} $t { } t
    set hit {}
    foreach l [split $t \n] {
        if {[regexp -nocase "^\\s*\\.model\\s+$name\\s+d\\s*(.*)$" $l -> rest]} { lappend hit $rest }
    }
    if {[llength $hit] != 1} {
        return -code error "tub model: $path has [llength $hit] cards '.model $name' (expected one)"
    }
    set rest [string map {( " " ) " "} [lindex $hit 0]]
    set d [dict create]
    foreach {- k v} [regexp -all -inline {(\w+)\s*=\s*('[^']*'|[^\s']+)} [lindex $hit 0]] {
        dict set d [string tolower $k] [string trim $v ']
    }
    return $d
}

# A card's value (an expression of xds in the kit's ngspice syntax) as a
# number; def when the card has no such key.
proc ::sp::tub::value {card key xds {def {}}} {
    if {![dict exists $card $key]} {
        if {$def eq ""} { return -code error "tub model: no '$key' on the card" }
        return $def
    }
    set e [dict get $card $key]
    set e [regsub -all {\mln\(} $e {log(}]
    set e [regsub -all {\mxds\M} $e {$xds}]
    if {[catch {expr $e} v] || ![string is double -strict $v]} {
        return -code error "tub model: cannot evaluate $key = '[dict get $card $key]' ($v)"
    }
    return $v
}

# The capacitance terms of a tub model at the cards' tnom: list of {term
# c0 phi m}, term area (c0 in F per um^2 of anw), perim (F per um of pnw)
# or corner (F).  xd: the pWellBlock gap (um).
proc ::sp::tub::terms {tub {xd 0}} {
    set xds [expr {double($xd)}]
    switch -- $tub {
        ddnwpsub {
            # the elements as the kit's subcircuit instantiates them
            set path [file join [::sp::sim::kit] libs.tech ngspice models diodes.lib]
            set t [::sp::sim::readfile $path]
            if {![regexp -line {^doutcaparea\s+bn\s+NWell\s+doutcaparea_mod\s+area=mf\*abus\s+pj=mf\*pbs\s*$} $t]} {
                return -code error "tub model: $path: doutcaparea is not 'area=mf*abus pj=mf*pbs' (the terms read here)"
            }
            if {![regexp -line {^doutcapcorner\s+bn\s+NWell\s+doutcapcorner_mod\s+area=(\S+)\s+pj=mf\*([0-9.]+)\s*$} $t -> ca pjc]} {
                return -code error "tub model: $path: doutcapcorner is not 'area=A pj=mf*P' (the terms read here)"
            }
            set a [card diodes.lib doutcaparea_mod]
            set c [card diodes.lib doutcapcorner_mod]
            foreach k {cj} { if {[dict exists $c $k] && [value $c $k $xds] != 0} { return -code error "tub model: doutcapcorner_mod has an area cj" } }
            set vj [value $a vj $xds]
            return [list \
                [list area   [value $a cj $xds]   $vj [value $a mj $xds 0.5]] \
                [list perim  [value $a cjsw $xds] [value $a php $xds] [value $a mjsw $xds]] \
                [list corner [expr {$pjc * [value $c cjsw $xds]}] [value $c php $xds] [value $c mjsw $xds]]]
        }
        dsub_2kv {
            set c [card sg13g2_esd.lib dsub_2kv_mod]
            if {[value $c cjsw 0 0] != 0} { return -code error "tub model: dsub_2kv_mod has a cjsw" }
            return [list [list area [value $c cj 0] [value $c vj 0] [value $c m 0 0.5]]]
        }
        default { return -code error -errorcode {STACKPAD INPUT} "tub model '$tub' (allowed: dsub_2kv, ddnwpsub)" }
    }
}

# The tub's capacitance coefficients at the cards' tnom and reverse bias VR
# from the terms ({a p k}: F/um^2, F/um, F), and the bound's: C0 (phi/VR)^m.
proc ::sp::tub::coeffs27 {terms} {
    variable VR
    set r [dict create a 0.0 p 0.0 k 0.0]
    set b [dict create a 0.0 p 0.0 k 0.0]
    foreach t $terms {
        lassign $t term c0 phi m
        set key [dict get {area a perim p corner k} $term]
        dict set r $key [expr {[dict get $r $key] + $c0 / pow(1.0 + $VR/$phi, $m)}]
        dict set b $key [expr {[dict get $b $key] + $c0 * pow($phi/$VR, $m)}]
    }
    return [list $r $b]
}

# The kit model's own coefficients {a p k} at corner's temperature: one
# ngspice run (dir/tubc_<tub>) of three tubs of SIZES at VR reverse, AC at
# FREQ; C = Im(I)/(2 pi f) of each, solved for a, p, k.
proc ::sp::tub::kit_coeffs {tub corner dir {temp {}} {xd 0} {neutral 0}} {
    variable SECTION; variable SIZES; variable VR; variable FREQ
    set c [::sp::corners::get $corner]
    if {$temp eq ""} { set temp [dict get $c temp] }
    set xdp [expr {$xd > 0 ? [format " xd=%g" $xd] : ""}]
    set L [list "* tub capacitance of $tub at $VR V reverse, corner $corner, $temp C (stack/bench/tub.tcl)" \
        [::sp::corners::spice $corner] \
        ".lib [::sp::root]/models/stackpad.lib [dict get $SECTION $tub]" ".temp $temp"]
    set i 0
    foreach s $SIZES {
        lassign $s w l
        incr i
        lappend L [format "X%d n%d 0 spd_nw wnw=%g lnw=%g anw=%g pnw=%g%s" $i $i $w $l [expr {$w*$l}] [expr {2.0*($w+$l)}] $xdp] \
            "V$i n$i 0 dc $VR ac 1"
    }
    lappend L ".control"
    if {$neutral} {
        for {set k 1} {$k <= $i} {incr k} { lappend L {*}[neutral_lines x$k.x_sub] }
    }
    lappend L "ac lin 1 $FREQ $FREQ"
    for {set k 1} {$k <= $i} {incr k} {
        lappend L "let c$k = -imag(i(v$k))/(2*pi*$FREQ)" "echo RESULT c$k \$&c$k >> tubc.rows"
    }
    lappend L ".endc" ".end"
    set why "the kit's model gives no capacitance (with a gap its sidewall junction potential falls below zero when hot, issue 44), so the hot bound cannot be referred to it"
    if {[catch {::sp::sim::run [::sp::sim::rundir [file join $dir tubc_${tub}_${corner}_$temp[expr {$xd > 0 ? "_xd$xd" : ""}][expr {$neutral ? "_neutral" : ""}]]] tubc [join $L \n]\n} r]} {
        if {[regexp {RESULT c\d+ (NAN|-?INF)} $r]} {
            return -code error "tub model $tub with a PWell:block gap of $xd um at $temp C: $why ($r)"
        }
        return -code error $r
    }
    for {set k 1} {$k <= $i} {incr k} {
        set v [dict get $r c$k]
        if {![string is double -strict $v] || $v != $v || ($v <= 0 && !$neutral) || ($neutral && abs($v) > 1e-18)} {
            return -code error "tub model $tub with a PWell:block gap of $xd um at $temp C: $why ('$v')"
        }
    }
    # C = a A + p P + k for the three sizes
    set rows {}
    set k 0
    foreach s $SIZES {
        incr k
        lassign $s w l
        lappend rows [list [expr {$w*$l}] [expr {2.0*($w+$l)}] 1.0 [dict get $r c$k]]
    }
    return [solve3 $rows]
}

# Solve a A + p P + k = C for three rows {A P 1 C} (Cramer's rule).
proc ::sp::tub::solve3 {rows} {
    lassign $rows r1 r2 r3
    set det [list apply {{m} {
        lassign $m a b c
        expr {[lindex $a 0]*([lindex $b 1]*[lindex $c 2]-[lindex $b 2]*[lindex $c 1]) \
            - [lindex $a 1]*([lindex $b 0]*[lindex $c 2]-[lindex $b 2]*[lindex $c 0]) \
            + [lindex $a 2]*([lindex $b 0]*[lindex $c 1]-[lindex $b 1]*[lindex $c 0])}
    }}]
    set m [list [lrange $r1 0 2] [lrange $r2 0 2] [lrange $r3 0 2]]
    set d [{*}$det $m]
    if {$d == 0} { return -code error "tub model: the three sizes do not separate area, perimeter and corner" }
    set out {}
    foreach col {0 1 2} key {a p k} {
        set mm {}
        foreach r [list $r1 $r2 $r3] { lappend mm [lreplace [lrange $r 0 2] $col $col [lindex $r 3]] }
        dict set out $key [expr {[{*}$det $mm] / $d}]
    }
    return $out
}

# The capacitance of one tub (anw um^2, pnw um) from coefficients {a p k}.
proc ::sp::tub::cap {co anw pnw} {
    expr {[dict get $co a]*$anw + [dict get $co p]*$pnw + [dict get $co k]}
}

# The hot bound of tub model tub at corner (at its temperature, or temp):
# dict with kit (the kit model's own coefficients there), bound (the
# bound's), c27 (the kit's terms at the cards' tnom), hot (bound minus kit,
# the bench's spd_hot_a/p/k; {} at or below 27 C, where the kit's figure is
# the row's), temp, and problems (::sp::tub::problems).
proc ::sp::tub::hot {tub corner dir {xd 0} {temp {}}} {
    set T [expr {$temp eq "" ? [dict get [::sp::corners::get $corner] temp] : $temp}]
    # with a PWell:block gap ddnwpsub has no capacitance when hot (its
    # sidewall junction potential falls below zero): the tub is then its
    # conduction alone (neutral_lines) and the bound carries all of its
    # capacitance
    set neutral [expr {$tub eq "ddnwpsub" && $xd > 0 && $T > 27}]
    set kit [kit_coeffs $tub $corner $dir $temp $xd $neutral]
    lassign [coeffs27 [terms $tub $xd]] c27 bound
    set hot {}
    if {$T > 27} {
        set hot [dict create a [expr {[dict get $bound a]-[dict get $kit a]}] \
            p [expr {[dict get $bound p]-[dict get $kit p]}] k [expr {[dict get $bound k]-[dict get $kit k]}]]
    }
    return [dict create kit $kit bound $bound c27 $c27 hot $hot temp $T neutral $neutral \
        problems [problems $tub $T $kit $bound]]
}

# A bound below the kit model's own figure at temperature T, for any tub
# of SIZES, each named (the bound must hold wherever the kit's model
# solves): list of messages.
proc ::sp::tub::problems {tub T kit bound} {
    variable SIZES
    set out {}
    foreach s $SIZES {
        lassign $s w l
        set A [expr {$w*$l}]; set P [expr {2.0*($w+$l)}]
        set cb [cap $bound $A $P]; set ck [cap $kit $A $P]
        if {$cb < $ck} {
            lappend out [format "%s tub %gx%g um at %s C: bound %.4f fF below the kit model's own %.4f fF" \
                $tub $w $l $T [expr {$cb*1e15}] [expr {$ck*1e15}]]
        }
    }
    return $out
}

# The deck line that sets the bench's hot capacitor (models/stackpad.lib).
proc ::sp::tub::hot_param {hot} {
    format ".param spd_hot_a=%.10e spd_hot_p=%.10e spd_hot_k=%.10e" [dict get $hot a] [dict get $hot p] [dict get $hot k]
}

# --- ddnwpsub in a forward-biased transient (issue 43, hd2_hd3) ---------
#
# ngspice's level-1 junction (ngspice-45) writes a sidewall's depletion
# charge past its forward transition fcs x php as czeroSW x F1 + ..., with F1
# the *bottom* junction's, phi (1 - (1 - fc)^(1 - m)) / (1 - m) of vj, m and
# fc, where the SPICE formula continues the sidewall's own charge (php, mjsw,
# fcs).  The charge therefore steps, at v = fcs x php, by
#     dq = czeroSW (F1(vj, m, fc) - F1(php, mjsw, fcs)).
# ddnwpsub's corner element doutcapcorner_mod has no bottom junction (cj 0,
# so vj and m keep the defaults 1 V and 0.5): its charge steps up by 1.7 fC
# (14.4 um x 389.8 aF/um x (0.586 - 0.281) V at 27 C) and ngspice's
# transient stops there ("timestep too small"), which is why ddnwpsub did
# not run a transient that forward-biases a tub.  With cj 0 the corner's vj
# and m enter nothing else (its bottom charge is czero x ... = 0): setting
# them by altermod to the corner's own php and mjsw (corner_fix) removes the
# step and changes no capacitance or current of the model (tests/
# tub_harm.test holds both).  doutcaparea_mod has a bottom junction of its
# own (vj 0.3357 V, mj 0.3874): its sidewall charge steps down by about
# cjsw P (0.190 - 0.348) V at 0.3186 V (27 C), which ngspice runs through;
# that step is not the kit's model and cannot be removed without changing the
# bottom junction, so the harmonic bench bounds its effect (stack/bench/
# harm.tcl, harm_step_bound; post/tub_step.py).

# The altermod settings that remove doutcapcorner_mod's step: list of
# {parameter value}, the corner's php and mjsw from the kit's card (xd).
proc ::sp::tub::corner_fix {{xd 0}} {
    foreach t [terms ddnwpsub $xd] {
        lassign $t term c0 phi m
        if {$term eq "corner"} { return [list [list vj $phi] [list m $m]] }
    }
    return -code error "tub model: ddnwpsub has no corner term"
}

# altermod lines for one ddnwpsub instance path inst (as ngspice names its
# subcircuit's models: xdut.xb1_4.x_sub).  ngspice's altermod sets only the
# first parameter of a line, so one line per parameter.
proc ::sp::tub::fix_lines {inst {xd 0}} {
    lmap pv [corner_fix $xd] { lassign $pv p v; format "altermod %s:doutcapcorner_mod %s=%.10g" $inst $p $v }
}

# The charge step of ddnwpsub as ngspice runs it (corner fixed) at corner's
# temperature for each tub size {wnw lnw} (um) of sizes: one ngspice run
# (dir/tubstep_<corner>_<temp>) ramping each tub 0 -> RAMP_V forward over
# RAMP_T through RAMP_R at a maximum step of RAMP_H (an ideal source across
# the step stops ngspice; RAMP_R C is about 5 fs).  The step shows as one
# current spike: the ramp's voltage at its leading edge (half its height)
# gives the threshold vth (volts forward; the tub's own node jumps with the
# spike), the change of the integrated current across it (+-STEP_W, long
# after the spike has settled) less the smooth capacitance's share over the
# same span (the charge's slope over the 2 STEP_W before) the step dq (C).  Returns a dict
# "wnw lnw" -> {vth dq}.
namespace eval ::sp::tub {
    variable RAMP_V 0.5
    variable RAMP_T 5e-9
    variable RAMP_H 1e-13
    variable STEP_W 1e-11
    variable RAMP_R 0.1
}
proc ::sp::tub::steps {corner dir sizes {temp {}}} {
    variable RAMP_V; variable RAMP_T; variable RAMP_H; variable STEP_W; variable RAMP_R
    set c [::sp::corners::get $corner]
    if {$temp eq ""} { set temp [dict get $c temp] }
    set L [list "* ddnwpsub's charge step in forward bias, corner $corner, $temp C (stack/bench/tub.tcl)" \
        [::sp::corners::spice $corner] ".temp $temp"]
    set i 0
    set sizes [lsort -unique $sizes]
    foreach s $sizes {
        lassign $s w l
        incr i
        lappend L [format "X%d 0 a%d ddnwpsub w=%gu l=%gu" $i $i $w $l] "R$i s$i a$i $RAMP_R" \
            "V$i s$i 0 pwl(0 0 $RAMP_T $RAMP_V)"
    }
    lappend L ".options reltol=1e-6 abstol=1e-15" ".control"
    for {set k 1} {$k <= $i} {incr k} { lappend L {*}[fix_lines x$k] }
    lappend L "tran $RAMP_H $RAMP_T 0 $RAMP_H"
    for {set k 1} {$k <= $i} {incr k} {
        lappend L "let id$k = -i(v$k)" "let q$k = integ(id$k)" "meas tran im$k min id$k" "let ih$k = im$k/2" "meas tran ts$k when id$k=\$&ih$k fall=1" \
            "let t0$k = ts$k - 3*$STEP_W" "let ta$k = ts$k - $STEP_W" "let tb$k = ts$k + $STEP_W" \
            "meas tran q0$k find q$k at=\$&t0$k" "meas tran qa$k find q$k at=\$&ta$k" "meas tran qb$k find q$k at=\$&tb$k" \
            "meas tran v0$k find v(s$k) at=\$&t0$k" "meas tran va$k find v(s$k) at=\$&ta$k" "meas tran vb$k find v(s$k) at=\$&tb$k" \
            "meas tran vth$k find v(s$k) at=\$&ts$k" "let dq$k = qb$k - qa$k - (qa$k - q0$k)*(vb$k - va$k)/(va$k - v0$k)" \
            "echo RESULT vth$k \$&vth$k >> tubstep.rows" "echo RESULT dq$k \$&dq$k >> tubstep.rows"
    }
    lappend L ".endc" ".end"
    set steps [expr {int(2.0*$RAMP_T/$RAMP_H) + 100}]
    set r [::sp::sim::run [::sp::sim::rundir [file join $dir tubstep_${corner}_$temp]] tubstep [join $L \n]\n $steps]
    set out [dict create]
    set k 0
    foreach s $sizes {
        incr k
        dict set out $s [list [dict get $r vth$k] [dict get $r dq$k]]
    }
    return $out
}

# --- ddnwpsub with a PWell:block gap when hot (issue 44) ----------------
#
# With a gap xd the kit's ddnwpsub has no solution when hot: the sidewall
# junction potential of doutcaparea (php 0.255 V at xd = 0.62 um, 27 C; of
# doutcapcorner at larger gaps) falls below zero under its temperature law
# (tlevc 0), and its depletion charge is then not a number.  Its capacitance
# elements carry nothing else (no conduction beyond is = 1e-25 A per um^2 of
# area, which no php or cj enters): setting cj and cjsw to zero, and php to
# the cards' value at xd = 0 so that it stays positive, leaves the tub's
# conduction exactly as the kit has it and removes its capacitance (the
# bench's C_hot then carries the bound's; ::sp::tub::hot).  ngspice's
# altermod sets one parameter per line.  tests/tub_hot_gap.test holds: the
# DC current unchanged, the capacitance zero.
proc ::sp::tub::neutral_lines {inst} {
    set a [card diodes.lib doutcaparea_mod]
    set c [card diodes.lib doutcapcorner_mod]
    list "altermod $inst:doutcaparea_mod cjo=0" "altermod $inst:doutcaparea_mod cjsw=0" \
        [format "altermod %s:doutcaparea_mod php=%.10g" $inst [value $a php 0]] \
        "altermod $inst:doutcapcorner_mod cjsw=0" \
        [format "altermod %s:doutcapcorner_mod php=%.10g" $inst [value $c php 0]]
}
