# clamp/bench/_dcpad.tcl -- layout and sign-off of the protected DC pad cell
# (issue 13).  Driver command (defined here, sourced by the driver):
#
#   tclsh stackpad dcpad_layout [-drc 0|1]
#        Magic generator clamp/magic/dcpad.tcl (devices and sizes read from
#        clamp/dcpad.spice) -> <build>/dcpad/layout/dcpad.{mag,gds,png};
#        DRC: the kit's full KLayout deck (main + extra rules + antenna,
#        ::sp::layout::drc_klayout) and Magic's deck; LVS (::sp::dplay::lvs,
#        the one place): netgen with the kit setup against the LVS form of
#        clamp/dcpad.spice, comp.out judged by ::sp::layout::judge_comp;
#        guard ring (layout/guardring.py: the p+ ring on VSS round every
#        n-well and diffusion); extracted view (Magic R+C)
#        <build>/dcpad/layout/dcpad.ext.spice, subckt 'dcpad PAD VDD VSS'
#        on the models the clamp benches load (stackpad.lib spd_pn / spd_nw,
#        padcell.lib spd_dvss; section esd or leak), for a later
#        '-view extracted' of clamp_hbm.  Report <dir>/signoff.txt; exit 1 on
#        any DRC error, LVS or guard-ring failure.

namespace eval ::sp::dplay {}

proc ::sp::dplay::target {} {
    set dir [file join [::sp::build] dcpad layout]
    dict create name dcpad dir $dir gds [file join $dir dcpad.gds] \
        mag [file join $dir dcpad.mag] src dcpad
}

# The schematic clamp/dcpad.spice: {pins devices}, devices a dict
# instance -> {nodes model params} (params a dict, numbers as written).
proc ::sp::dplay::schematic {} {
    set f [file join [::sp::root] clamp dcpad.spice]
    set fh [open $f r]; set t [read $fh]; close $fh
    if {![regexp -line {^\.subckt\s+dcpad\s+(.*)$} $t -> pins]} {
        return -code error "$f: no '.subckt dcpad'"
    }
    set devs [dict create]
    set in 0
    foreach line [split $t \n] {
        if {[regexp {^\.subckt\s+dcpad\s} $line]} { set in 1; continue }
        if {[regexp -nocase {^\.ends} $line]} { set in 0 }
        if {!$in || ![regexp {^X(\S+)\s+(.*)$} $line -> inst rest]} continue
        set f [regexp -all -inline {\S+} $rest]
        set i [lsearch -glob $f *=*]
        if {$i < 2} { return -code error "dcpad.spice: cannot read device line '$line'" }
        set p [dict create]
        foreach kv [lrange $f $i end] { lassign [split $kv =] k v; dict set p $k $v }
        dict set devs $inst [list [lrange $f 0 $i-2] [lindex $f $i-1] $p]
    }
    return [list [regexp -all -inline {\S+} $pins] $devs]
}

# The kit device Magic extracts for each model of models/padcell.lib
# (p+/n-well: dpantenna; n+/p-sub: dantenna), on the model's first two pins.
proc ::sp::dplay::kitdev {model} {
    set m {spd_dvdd dpantenna spd_dvss dantenna}
    if {![dict exists $m $model]} {
        return -code error "dcpad.spice: model '$model' has no LVS form (allowed: [join [dict keys $m] {, }])"
    }
    return [dict get $m $model]
}

# LVS form of clamp/dcpad.spice, written from it: every device as nf kit
# devices w x l (::sp::netlist::diode_line), the tub junction of spd_dvdd
# left out as in the stack's LVS form (Magic has no n-well/p-sub device).
proc ::sp::dplay::lvs_ref {tg} {
    lassign [schematic] pins devs
    set L [list "* dcpad -- LVS form of clamp/dcpad.spice (tclsh stackpad dcpad_layout); build product" \
        ".subckt dcpad [join $pins]"]
    dict for {inst v} $devs {
        lassign $v nodes model p
        lappend L [::sp::netlist::diode_line $inst {*}[lrange $nodes 0 1] [dict create finger_l [dict get $p l]] \
            [dict get $p nf] [dict get $p w] lvs [kitdev $model]]
    }
    lappend L ".ends dcpad"
    set path [file join [dict get $tg dir] dcpad.lvs_ref.spice]
    ::sp::sim::write_atomic $path [join $L \n]\n
    return $path
}

# The devices for the generator: dict XDP {nf w l} XDN {nf w l}.
proc ::sp::dplay::sizes {} {
    lassign [schematic] pins devs
    set out [dict create]
    foreach inst {DP DN} {
        if {![dict exists $devs $inst]} { return -code error "dcpad.spice: no device X$inst" }
        set p [lindex [dict get $devs $inst] 2]
        dict set out X$inst [list [dict get $p nf] [dict get $p w] [dict get $p l]]
    }
    return $out
}

# LVS of the DC pad, the one place every LVS check of this flow goes
# through: the layout's Magic extraction against the LVS form of
# clamp/dcpad.spice (netgen with the kit setup), and the kit's KLayout LVS
# on the GDS against the same text.  Returns {ok reasons kit}: netgen's
# verdict and reasons, and the kit LVS's result (::sp::kitlvs::check); the
# sign-off needs both, and the port order (::sp::layout::ports_term):
# {ok reasons kit ports}.
proc ::sp::dplay::lvs {tg} {
    set lay [::sp::layout::extract_lvs $tg]
    set sch [lvs_ref $tg]
    lassign [::sp::layout::netgen [dict get $tg dir] $lay $sch dcpad] ok why
    set fh [open $sch r]; set t [read $fh]; close $fh
    set kit [::sp::kitlvs::check [dict get $tg dir] [dict get $tg gds] dcpad $t]
    set pt [::sp::layout::ports_term dcpad dcpad $sch $kit $lay]
    return [list $ok $why $kit $pt]
}

# Extracted view (Magic R+C).  extresist crashes on Magic's ndiode (the
# dantenna device of XDN; magic 8.3.629, like issue #528 on metal
# resistors): in the copy extresist sees, the n+ stripe and its contacts
# are erased and its Metal1 column closed; the diode is put back as one
# spd_dvss with the plain extraction's w l, from the VSS node to the PAD
# node nearest the stripe's centre.  Each p+ stripe (dpantenna) becomes
# spd_pn at its own nodes; the tub becomes spd_nw (drawn size,
# lib/geometry.tcl) from the VDD node nearest the tub's centre to the VSS
# node nearest it.  Capacitances from the plain extraction of the cell as
# drawn.  Returns {path ndevices nresistors ncapacitors}.
proc ::sp::dplay::pex {tg info lvsnet} {
    set dir [dict get $tg dir]
    set pdir [file join $dir pex]
    file delete -force $pdir
    file mkdir $pdir
    set fh [open $lvsnet r]; set t [read $fh]; close $fh
    if {![regexp -line {^X\S*\s+VSS\s+PAD\s+dantenna\s+(.*)$} $t -> ps] \
            || ![regexp {l=(\S+)} $ps -> nl] || ![regexp {w=(\S+)} $ps -> nw]} {
        return -code error "no dantenna VSS PAD in $lvsnet"
    }
    lassign [dict get $info xdn] x1 y1 x2 y2
    lassign [dict get $info xdn_col] cy1 cy2
    set raw [::sp::layout::magic_rc $tg $pdir {} [list \
        "box values ${x1}um ${y1}um ${x2}um ${y2}um" "erase ndiode" "erase ndic" \
        "box values ${x1}um ${cy1}um ${x2}um ${cy2}um" "paint m1"]]
    set resext [file join $pdir dcpad.res.ext]
    set xc [expr {($x1+$x2)/2.0}]; set yc [expr {($y1+$y2)/2.0}]
    lassign [dict get $info xdp_tub] t1 t2 t3 t4
    set tx [expr {($t1+$t3)/2.0}]; set ty [expr {($t2+$t4)/2.0}]
    set g [::sp::geom::diode {*}[dict get $info xdp]]
    lassign [::sp::layout::pex_body $raw [file join $pdir dcpad.rc.spice] "" "" {dpantenna spd_pn}] body nd nr nc
    set v [lmap x [list $nw $nl] {expr {[string map {u e-6 m e-3} $x]*1e6}}]
    set L [list "* dcpad -- extracted view (Magic R+C extraction of the generated layout); build product, do not edit" \
        "* p+ stripes -> spd_pn, tub -> spd_nw (models/stackpad.lib), n+ stripe -> spd_dvss (models/padcell.lib)" \
        ".subckt dcpad PAD VDD VSS" {*}$body \
        [format "XDN %s %s spd_dvss nf=1 w=%.4g l=%.4g" [::sp::layout::nearest_rnode $resext VSS $xc $yc] \
            [::sp::layout::nearest_rnode $resext PAD $xc $yc] {*}$v] \
        [format "XT1 %s %s spd_nw wnw=%.3f lnw=%.3f anw=%.3f pnw=%.3f" [::sp::layout::nearest_rnode $resext VDD $tx $ty] \
            [::sp::layout::nearest_rnode $resext VSS $tx $ty] [dict get $g wnw] [dict get $g lnw] [dict get $g anw] [dict get $g pnw]] \
        ".ends dcpad" "* [incr nd] diodes, 1 tub, $nr resistors, $nc capacitors"]
    set path [file join $dir dcpad.ext.spice]
    ::sp::sim::write_atomic $path [join $L \n]\n
    return [list $path $nd $nr $nc]
}

# The pad voltage at the 2 kV HBM peak current as DC (+/-1.333 A into PAD,
# VDD and VSS at 0 V; models esd, tt, 27 C) on the netlist net (a file
# holding subckt dcpad): {vpos vneg}.  Proves the extracted view simulates
# and gives its metal's share against the schematic.
proc ::sp::dplay::dc {net dir} {
    set i [format %.4f [expr {2000.0/$::sp::clamp::HBM_R}]]
    set l [list "* dcpad: DC $i A into and out of PAD, VDD = VSS = 0 V, tt 27 C ([file tail $net])" \
        [::sp::corners::spice tt] \
        ".lib [::sp::root]/models/padcell.lib esd" ".lib [::sp::root]/models/stackpad.lib esd" \
        ".include $net" ".temp 27" \
        "Ip 0 pad dc 0" "Vd vdd 0 0" [::sp::ports::inst X1 dcpad dcpad {PAD pad VDD vdd VSS 0}] ".control"]
    foreach {n v} [list pos $i neg -$i] { lappend l "alter Ip dc=$v" "op" "echo RESULT v$n \$&v(pad) >> dc.rows" }
    lappend l ".endc" ".end"
    set r [::sp::sim::run $dir dc [join $l \n]\n]
    return [list [dict get $r vpos] [dict get $r vneg]]
}

# Full layout flow; returns {ok lines}.  drc 0 skips both DRC decks (a run
# where LVS is the point; signoff.txt then says "DRC not run" and the
# command fails with it: ::sp::layout::command).
proc ::sp::dplay::run {drc} {
    # the LVS reference is a signed-off netlist: no ideal element (its port
    # order: LVS's own term)
    ::sp::netlist::lint [list [file join [::sp::root] clamp dcpad.spice]] {spd_dvdd spd_dvss} {dcpad {}}
    set tg [target]
    set dir [dict get $tg dir]
    set t0 [clock milliseconds]
    set root [::sp::root]
    ::sp::layout::generate $tg [lmap f {layout/magic_util.tcl layout/stack.tcl clamp/magic/dcpad.tcl} {file join $root $f}] \
        "::dcpad::main [list $root] [list $dir] [list [sizes]]"
    set info [::sp::layout::info_of $tg]
    set dr [::sp::cllay::drc $tg $drc]
    lassign $dr nmag - nkl
    set lv [lvs $tg]
    lassign [::sp::layout::guard $tg] gok glines
    lassign [pex $tg $info [file join $dir dcpad.lvs.spice]] ext nd nr nc
    lassign [dict get $info pad] px1 py1 px2 py2
    lassign [dict get $info opening] ox1 oy1 ox2 oy2
    lassign [dict get $info xdn] nx1 ny1 nx2 ny2
    set R [dict get $info rules]
    set L [list "# layout sign-off dcpad (issue 13)" \
        [::sp::layout::cell_line [dict get $info bbox_um]] \
        [format "pad\tTopMetal2 plate %.1f x %.1f um, passivation opening %.1f x %.1f um, TopMetal1 frame %.1f um with TopVia2" \
            [expr {$px2-$px1}] [expr {$py2-$py1}] [expr {$ox2-$ox1}] [expr {$oy2-$oy1}] [dict get $info frame]] \
        [format "xdn\tone n+ stripe %.2f x %.2f um drawn, p+ taps %.2f um away on both sides" \
            [expr {$nx2-$nx1}] [expr {$ny2-$ny1}] [dict get $info np_sp]] \
        [format "xdp\t%d p+ stripes %g x %g um in one n-well tub; Metal1 fingers %.2f um, %d+%d straps Metal3..Metal%d %.2f um" \
            {*}[dict get $info xdp] [dict get $R w1] [dict get $R ns] [dict get $R ns] [dict get $R top] [dict get $R ws]]]
    foreach m [dict get $info metal] {
        lappend L [format "hbm_path\t%s: %s carries %.2f A (needs %.2f A)" {*}$m]
    }
    lassign [dc [file join $root clamp dcpad.spice] [file join $dir dc_schematic]] sp sn
    lassign [dc $ext [file join $dir dc_extracted]] ep en
    lappend L "extracted_view\t$ext ($nd diodes, $nr resistors, $nc capacitors)" \
        [format "extracted_dc\tPAD at +/-%.3f A DC (tt, 27 C, VDD = VSS = 0): schematic %+.3f / %+.3f V, extracted %+.3f / %+.3f V" \
            [expr {2000.0/$::sp::clamp::HBM_R}] $sp $sn $ep $en] \
        {*}[::sp::layout::check_lines $dr $lv [file join $dir comp.out] [lindex $lv 2] [lindex $lv 3]] \
        "guard\t[expr {$gok ? {pass} : {FAIL}}] (p+ ring on VSS round every n-well and diffusion: closed, contacts within $::sp::layout::RING_PITCH um along it, on VSS's net alone)"
    foreach g $glines { lappend L "guard_item\t$g" }
    lappend L "time_s\t[format %.1f [expr {([clock milliseconds]-$t0)/1000.0}]]"
    ::sp::sim::write_atomic [file join $dir signoff.txt] [join $L \n]\n
    set ok [expr {(!$drc || ($nmag == 0 && $nkl == 0)) && [lindex $lv 0] && [dict get [lindex $lv 2] ok] && [lindex $lv 3 0] && $gok}]
    return [list $ok $L]
}

proc ::sp::cmd_dcpad_layout {argv} {
    ::sp::layout::command dcpad_layout ::sp::dplay::run dcpad "DRC, netgen LVS, kit LVS or guard ring" $argv
}

# ---------------------------------------------------------------- datasheet
# tclsh stackpad dcpad_datasheet [-corners "tt ss ff"] [-report FILE] [-commit 0|1]
#   The protected DC pad's datasheet (issue 50 item 4; post/dcpad_datasheet.py)
#   from this build folder's results: the spec report (blocks dcpad and
#   dcpad_mc, as 'measure' or 'make' wrote it; default build/report/spec.tsv), clamp_hbm's reports and the
#   +2 kV waveform of each view and corner (build/clamp/hbm_<view>_<c>/),
#   dcpad_leak's (build/clamp/dcleak_<view>_<c>/), the clamp Monte Carlo's
#   (build/clamp/mc_schematic_<c>/) and the cell's layout sign-off
#   (build/dcpad/layout/signoff.txt, dcpad.png).  Into build/views/dcpad/
#   (dcpad.md, dcpad/*.png); -commit 1: docs/datasheet/, refused unless every
#   input exists for every view and corner tt ss ff (nothing written then).
proc ::sp::dplay::datasheet_inputs {corners report} {
    set b [::sp::build]
    set in [list spec_report $report \
        signoff [file join $b dcpad layout signoff.txt] \
        layout_png [file join $b dcpad layout dcpad.png]]
    foreach c $corners {
        foreach v {schematic extracted} {
            lappend in hbm_${v}_$c [file join $b clamp hbm_${v}_$c hbm_report.tsv] \
                wave_${v}_$c [file join $b clamp hbm_${v}_$c hbm_dp.txt] \
                leak_${v}_$c [file join $b clamp dcleak_${v}_$c leak_report.tsv]
        }
        lappend in mc_$c [file join $b clamp mc_schematic_$c mc_report.tsv] \
            mcy_$c [file join $b clamp mc_schematic_$c mc_yield.tsv]
    }
    return $in
}

proc ::sp::cmd_dcpad_datasheet {argv} {
    set o [opts $argv [list corners {tt ss ff} commit 0 report [file join [::sp::build] report spec.tsv]]]
    if {[llength [dict get $o args]]} {
        return -code error -errorcode {STACKPAD INPUT} "usage: stackpad dcpad_datasheet \[-corners C\] \[-report FILE\] \[-commit 0|1\] (given: [dict get $o args])"
    }
    set corners [dict get $o corners]
    foreach c $corners { ::sp::corners::get $c }
    set commit [::sp::flag $o commit]
    if {$commit && [lsort $corners] ne {ff ss tt}} {
        return -code error -errorcode {STACKPAD INPUT} "dcpad_datasheet -commit 1: the committed datasheet needs\
 every corner tt ss ff (given: -corners \"$corners\"): nothing written"
    }
    set in [::sp::dplay::datasheet_inputs $corners [file normalize [dict get $o report]]]
    set miss [lmap {k p} $in {expr {[file exists $p] ? [continue] : $p}}]
    if {$commit && [llength $miss]} {
        return -code error -errorcode {STACKPAD INPUT} "dcpad_datasheet -commit 1: missing input(s) [join $miss {, }]\
 (run 'make' or the benches that write them first): nothing written"
    }
    set dir [expr {$commit ? [::sp::views::dsdir] : [file join [::sp::build] views dcpad]}]
    set meta [list [list key value] [list corners [join $corners ,]] \
        [list spec_table [file join [::sp::root] spec spec.tsv]] \
        [list netlist [file join [::sp::root] clamp dcpad.spice]] \
        [list rbus $::sp::clamp::RBUS] [list build [::sp::build]]]
    foreach {k p} $in { lappend meta [list $k $p] }
    foreach c $corners { lappend meta [list temp_$c [dict get [::sp::corners::get $c] temp]] }
    set mdir [file join [::sp::build] views dcpad]
    file mkdir $mdir
    set mf [file join $mdir datasheet_meta.tsv]
    ::sp::sim::write_atomic $mf [join [lmap r $meta {join $r \t}] \n]\n
    ::sp::python post/dcpad_datasheet.py $mf [file join $dir dcpad.md]
    puts "datasheet: [file join $dir dcpad.md]"
}
