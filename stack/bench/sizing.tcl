# stack/bench/sizing.tcl -- the four-series sizing study (issue 30 item 1):
# the capacitance budget (cpad_2g4, worst at ss) against the HBM peak
# (worst at ff) per sizing, with the wiring's share.  Not a bench of its
# own (nothing here is in ::sp::bench): two driver commands that run the
# stack benches' own procedures on a temporary stack description.
#
#   tclsh stackpad sizing [-view schematic|extracted] [-sizes "8x23.12 10x24 2x4x23.12 ..."]
#                         [-rwire "0 0.5 1.0"] [-cwire "0 10 30"] [-nbis 8] [-out F]
#
# A sizing is FINGERSxWIDTH (one string per direction) or
# PARALLELxFINGERSxWIDTH, always four in series, finger_l 1.26 um (the
# conduction-fitted p+ stripe, design review a).  For each sizing the
# command writes <build>/sizing/stacks/sz_<tag>.stack (validated like every
# stack description) and, for each wiring point (the i-th R of -rwire with
# the i-th C of -cwire), runs one job 'sizing_point' on the job pool
# (STACKPAD_JOBS workers): each measures
#   * cpad_2g4 at ss (125 C) with stack_sp's deck (::sp::stackb::sp_run)
#     by stack_sp's rule (issue 43; design review g): both tub models, each
#     at its hot bound (stack/bench/tub.tcl), the larger C the row's
#     (tub_row), the other beside it; rl_5g the smaller of the two;
#   * the 2 kV HBM peak at ff (-40 C), both polarities, and the zap
#     voltages at which the peak reaches 11.2 V (the hbm_peak limit, read
#     from spec/spec.tsv) and 9.3 V (the oxide's DC breakdown, design
#     review d), by stack_hbm's bisection (::sp::stackb::hbm_at_limit, 0..4 kV,
#     -nbis steps, the worse polarity at 2 kV).
# Wiring: on the schematic view a lumped R in series with each string and
# a C from the pad to RET per string (::sp::netlist::stack, key bench_wire:
# ideal elements of this study only, never in a signed-off netlist).  On
# the extracted view the drawn wiring is the layout's: the point draws the
# sizing's layout and extracts it ('stackpad layout' and 'stackpad pex' on
# the temporary description) and refuses a lumped R or C; 'sizing -view
# extracted' runs each sizing's bare schematic point first, so the table and
# the plot show the drawn wiring's share.
# Products: <build>/report/sizing.tsv (one line per sizing, view and
# wiring) and sizing.png (post/sizing_plot.py: C at 2.4 GHz, ss, against
# the zap voltage at which the peak reaches 11.2 V, ff; each sizing's
# wiring points joined to its zero-wiring point, the 200 fF and 2 kV lines)
# and sizing_budget.tsv: the wiring per string each schematic sizing with
# wired points affords, with each tub model (R from the 2 kV peak's rise per
# ohm, C from the capacitance budget).
# The HBM source is the spec's network (::sp::hbm); its calibration on a
# short is stack_hbm's (not repeated here).

namespace eval ::sp::sizing {
    variable SERIES 4
    variable FINGER_L 1.26
    variable SIZES {7x20 8x20 8x23.12 8x24 9x24 10x25 12x24 2x4x23.12}
    variable CPAD_CORNER ss
    variable HBM_CORNER ff
    variable NBIS 8
    variable COLUMNS {sizing parallel fingers finger_w_um ap_um2 view rwire_ohm cwire_fF
        cpad_corner cpad_temp_c cpad_2g4_fF cpad_2g4_other_fF tub_row tub_other rl_5g_dB
        hbm_corner hbm_temp_c hbm_peak_2kv_V zap_pol zap_11v2_V zap_9v3_V bisect_steps}
}

# A sizing token -> dict parallel fingers finger_w tag.
proc ::sp::sizing::parse {tok} {
    set p [split $tok x]
    if {[llength $p] == 2} { set p [linsert $p 0 1] }
    lassign $p np nf w
    if {[llength $p] != 3 || ![string is integer -strict $np] || ![string is integer -strict $nf]
        || ![string is double -strict $w]} {
        return -code error -errorcode {STACKPAD INPUT} \
            "sizing '$tok' (allowed: FINGERSxWIDTH or PARALLELxFINGERSxWIDTH, e.g. 8x23.12 or 2x4x23.12)"
    }
    set tag [string map {. p} [expr {$np == 1 ? "${nf}x$w" : "${np}x${nf}x$w"}]]
    return [dict create parallel $np fingers $nf finger_w $w tag $tag]
}

# Write the temporary stack description of a sizing; returns its path.
proc ::sp::sizing::stack_file {tok} {
    variable SERIES; variable FINGER_L
    set s [parse $tok]
    set dir [file join [::sp::build] sizing stacks]
    file mkdir $dir
    set f [file join $dir sz_[dict get $s tag].stack]
    set text [join [list \
        "# sizing study (tclsh stackpad sizing): $tok, four in series, generated; do not edit" \
        "name      sz_[dict get $s tag]" \
        "series    $SERIES" \
        "parallel  [dict get $s parallel]" \
        "fingers   [dict get $s fingers]" \
        "finger_w  [dict get $s finger_w]" \
        "finger_l  $FINGER_L" \
        "junction  pnw"] \n]\n
    ::sp::sim::write_atomic $f $text
    ::sp::input::read_stack $f
    return $f
}

# Name of one wiring point of a stack (run folders build/stacks/<name>/).
proc ::sp::sizing::point_name {name rw cw} {
    if {$rw == 0 && $cw == 0} { return $name }
    return [string map {. p} [format "%s_r%g_c%g" $name $rw $cw]]
}

# One point: the figures of stack description sfile on view with the
# lumped wiring rw (ohm) / cw (fF) per string.  Returns a dict of COLUMNS.
proc ::sp::sizing::point {sfile view rw cw nbis} {
    variable CPAD_CORNER; variable HBM_CORNER
    set d [::sp::input::read_stack $sfile]
    foreach {k v} [list rwire $rw cwire $cw] {
        if {![string is double -strict $v] || $v < 0} {
            return -code error -errorcode {STACKPAD INPUT} "-$k '$v' (allowed: a number >= 0)"
        }
    }
    if {![string is integer -strict $nbis] || $nbis < 1 || $nbis > 16} {
        return -code error -errorcode {STACKPAD INPUT} "-nbis '$nbis' (allowed: integer 1..16)"
    }
    switch -- $view {
        schematic {
            # a wired point under a name of its own (its netlist and run
            # folders never overwrite the stack's own)
            if {$rw != 0 || $cw != 0} {
                dict set d bench_wire [list $rw $cw]
                dict set d name [point_name [dict get $d name] $rw $cw]
            }
        }
        extracted {
            if {$rw != 0 || $cw != 0} {
                return -code error -errorcode {STACKPAD INPUT} \
                    "-view extracted takes the layout's own wiring: no lumped -rwire/-cwire (given $rw ohm, $cw fF)"
            }
            ::sp::timed "layout [dict get $d name]" { ::sp::cmd_layout [list $sfile] }
            ::sp::timed "pex [dict get $d name]" { ::sp::cmd_pex [list $sfile] }
        }
        default { return -code error -errorcode {STACKPAD INPUT} "view '$view' (allowed: schematic, extracted)" }
    }
    set lim [dict get [dict get [::sp::spec::read_table [file join [::sp::root] spec spec.tsv]] hbm_peak] value]
    set name [dict get $d name]
    set g [::sp::geom::diode [dict get $d fingers] [dict get $d finger_w] [dict get $d finger_l]]
    set r [dict create sizing [expr {[dict get $d parallel] == 1 ? "" : "[dict get $d parallel]x"}][dict get $d fingers]x[dict get $d finger_w] \
        parallel [dict get $d parallel] fingers [dict get $d fingers] finger_w_um [dict get $d finger_w] \
        ap_um2 [format %.2f [dict get $g ap]] view $view rwire_ohm $rw cwire_fF $cw]
    # capacitance at ss by stack_sp's rule (issue 43; design review g, 'One
    # rule for every row'): both tub models, above 27 C each at its hot bound
    # (stack/bench/tub.tcl), the row the larger C, the other beside it
    set cc [::sp::corners::get $CPAD_CORNER]
    set base [file join [::sp::stackdir $name] sizing_${view}]
    set figs {}
    foreach tub [dict keys $::sp::stackb::TUB_SECTION] {
        set hot {}
        if {[dict get $cc temp] > 27} {
            set h [::sp::tub::hot $tub $CPAD_CORNER $base [expr {$tub eq "ddnwpsub" ? [::sp::geom::gap $d] : 0}]]
            if {[llength [dict get $h problems]]} {
                return -code error "sizing $name: the hot bound is not a bound: [join [dict get $h problems] {; }]"
            }
            set hot [dict get $h hot]
            if {[dict get $h neutral]} { dict set hot neutral 1 }
        }
        lappend figs [list $tub [::sp::stackb::sp_run $d $CPAD_CORNER $view short $tub [::sp::sim::rundir $base/sp_$tub] $hot]]
    }
    set figs [lsort -decreasing -command {apply {{a b} {
        expr {[dict get [lindex $a 1] cpad_2g4] < [dict get [lindex $b 1] cpad_2g4] ? -1 : ([dict get [lindex $a 1] cpad_2g4] > [dict get [lindex $b 1] cpad_2g4] ? 1 : 0)}
    }}} $figs]
    lassign [lindex $figs 0] row sr
    lassign [lindex $figs 1] other so
    dict set r cpad_corner $CPAD_CORNER
    dict set r cpad_temp_c [dict get $cc temp]
    dict set r cpad_2g4_fF [dict get $sr cpad_2g4]
    dict set r cpad_2g4_other_fF [dict get $so cpad_2g4]
    dict set r tub_row $row
    dict set r tub_other $other
    dict set r rl_5g_dB [expr {min([dict get $sr rl_5g], [dict get $so rl_5g])}]
    # HBM at ff: the 2 kV peak, the worse polarity, the two zap voltages
    set hc [::sp::corners::get $HBM_CORNER]
    set hdir [::sp::sim::rundir $base/hbm]
    set peak 0.0; set pol 1
    foreach z [::sp::stackb::hbm_run $d $HBM_CORNER $view $hdir hbm2k {2000 -2000} float 0] {
        if {abs([dict get $z vpk]) > $peak} {
            set peak [expr {abs([dict get $z vpk])}]
            set pol [expr {[dict get $z vz] >= 0 ? 1 : -1}]
        }
    }
    lassign [::sp::stackb::hbm_at_limit $d $HBM_CORNER $view $hdir $pol $lim lim_hbm $nbis] z112 n112
    lassign [::sp::stackb::hbm_at_limit $d $HBM_CORNER $view $hdir $pol $::sp::stackb::V_OXIDE lim_ox $nbis] z93 n93
    dict set r hbm_corner $HBM_CORNER
    dict set r hbm_temp_c [dict get $hc temp]
    dict set r hbm_peak_2kv_V [format %.4g $peak]
    dict set r zap_pol [expr {$pol > 0 ? "+" : "-"}]
    foreach {k z} [list zap_11v2_V $z112 zap_9v3_V $z93] {
        dict set r $k [expr {[string is double -strict $z] ? [format %.1f [expr {abs($z)}]] : $z}]
    }
    dict set r bisect_steps [expr {max($n112, $n93)}]
    return $r
}

# sizing_point STACK [-view V] [-rwire R] [-cwire C] [-nbis N] [-out F]:
# one point of the study (a job of 'sizing'); prints its line and writes
# it (with the header) to F when given.
proc ::sp::cmd_sizing_point {argv} {
    variable ::sp::sizing::COLUMNS
    set o [::sp::opts $argv [list view schematic rwire 0 cwire 0 nbis $::sp::sizing::NBIS out {}]]
    if {[llength [dict get $o args]] != 1} {
        return -code error -errorcode {STACKPAD INPUT} \
            "usage: stackpad sizing_point STACK \[-view schematic|extracted\] \[-rwire OHM\] \[-cwire FF\] \[-nbis N\] \[-out F\]"
    }
    set r [::sp::sizing::point [lindex [dict get $o args] 0] [dict get $o view] \
        [dict get $o rwire] [dict get $o cwire] [dict get $o nbis]]
    set line [join [lmap k $COLUMNS {dict get $r $k}] \t]
    puts [join $COLUMNS \t]
    puts $line
    if {[dict get $o out] ne ""} {
        file mkdir [file dirname [dict get $o out]]
        ::sp::sim::write_atomic [dict get $o out] "[join $COLUMNS \t]\n$line\n"
    }
}

# sizing: every sizing and wiring point as a job on the pool, then the
# table and the plot.
proc ::sp::cmd_sizing {argv} {
    variable ::sp::sizing::COLUMNS
    set o [::sp::opts $argv [list view schematic sizes $::sp::sizing::SIZES rwire 0 cwire 0 \
        nbis $::sp::sizing::NBIS out [file join [::sp::build] report sizing.tsv]]]
    if {[llength [dict get $o args]]} {
        return -code error -errorcode {STACKPAD INPUT} "sizing takes no arguments (given: [dict get $o args])"
    }
    set view [dict get $o view]
    if {$view ni {schematic extracted}} {
        return -code error -errorcode {STACKPAD INPUT} "-view '$view' (allowed: schematic, extracted)"
    }
    set rws [dict get $o rwire]; set cws [dict get $o cwire]
    if {[llength $rws] != [llength $cws]} {
        return -code error -errorcode {STACKPAD INPUT} \
            "-rwire and -cwire pair up: [llength $rws] R against [llength $cws] C"
    }
    if {$view eq "extracted" && ([lsort -unique $rws] ne "0" || [lsort -unique $cws] ne "0")} {
        return -code error -errorcode {STACKPAD INPUT} \
            "-view extracted takes the layout's own wiring: no lumped -rwire/-cwire"
    }
    set pdir [file join [::sp::build] sizing points]
    file mkdir $pdir
    set J {}; set outs {}
    foreach tok [dict get $o sizes] {
        set sf [::sp::sizing::stack_file $tok]
        set name [dict get [::sp::input::read_stack $sf] name]
        # on the extracted view each sizing's bare schematic point first:
        # the difference is the drawn wiring's share
        set points {}
        if {$view eq "extracted"} { lappend points [list schematic 0 0] }
        foreach rw $rws cw $cws { lappend points [list $view $rw $cw] }
        set prev {}
        foreach pt $points {
            lassign $pt v rw cw
            set pn [::sp::sizing::point_name $name $rw $cw]
            set out [file join $pdir ${pn}_$v.tsv]
            file delete -force $out
            lappend outs $out
            set dirs [list stacks/$pn/sizing_$v]
            if {$v eq "extracted"} { lappend dirs stacks/$pn/layout }
            lappend J [::sp::pool::job sz.$pn.$v "sizing $tok $v R $rw ohm C $cw fF" \
                [list sizing_point $sf -view $v -rwire $rw -cwire $cw -nbis [dict get $o nbis] -out $out] $dirs $prev]
            set prev [expr {$v eq "schematic" && $view eq "extracted" ? [list sz.$pn.$v] : {}}]
        }
    }
    set n [::sp::pool::workers]
    puts "sizing: [llength $J] points on $n worker(s), view $view"
    set bad [::sp::pool::run $J $n sizing]
    set lines [list [join $COLUMNS \t]]
    foreach f $outs {
        if {![file exists $f]} continue
        set fh [open $f]; set t [split [string trim [read $fh]] \n]; close $fh
        lappend lines [lindex $t 1]
    }
    set tsv [file normalize [dict get $o out]]
    file mkdir [file dirname $tsv]
    ::sp::sim::write_atomic $tsv [join $lines \n]\n
    set png [file rootname $tsv].png
    set spec [::sp::spec::read_table [file join [::sp::root] spec spec.tsv]]
    ::sp::python post/sizing_plot.py $tsv $png [dict get [dict get $spec cpad_2g4] value] \
        [dict get [dict get $spec hbm_peak] value]
    foreach l $lines { puts $l }
    puts "wrote $tsv and $png"
    if {[llength $bad]} {
        foreach b $bad { puts stderr "  [lindex $b 1]: [lindex $b 2] (log [lindex $b 3])" }
        return -code error "sizing: [llength $bad] point(s) failed"
    }
}
