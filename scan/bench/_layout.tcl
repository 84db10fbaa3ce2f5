# scan/bench/_layout.tcl -- layout and sign-off of the scan register and the
# mux slice (issue 7).  Driver commands (defined here, sourced by the driver):
#
#   tclsh stackpad scan_layout [-drc 0|1]            register sp_scan<N>
#   tclsh stackpad mux_layout                        one mux slice sp_mux
#   tclsh stackpad mux_signoff [-form short|long] [-corners C] [-run 0|1]
#        both layouts, then mux_ron / mux_off (three corners) and the pattern
#        test (tt; long form: the corners) on the extracted view, then the
#        table of the spec rows measured (::sp::spec::verdict)
#
# Each layout command: Magic generator (scan/magic/rowcells.tcl + register.tcl
# or mux/magic/slice.tcl; kit layer types, no kit cell) -> GDS, PNG; Magic
# extraction with parasitic C -> the extracted simulation view
# (<build>/scan/layout/sp_scan<N>.ext.spice, <build>/mux/layout/sp_mux.ext.spice);
# DRC: the kit's full KLayout deck (run_drc.py: main + extra rules + antenna,
# no density: ::sp::layout::drc_klayout) and Magic's deck; LVS: netgen with
# the kit setup against the schematic (scan/scan.spice + ::sp::scan::netlist,
# mux/mux.spice), comp.out judged by ::sp::layout::judge_comp (final result,
# property errors, pins); the mux slice's guard rings: the guard-ring check
# (::sp::layout::guard, ::sp::layout::RINGS mux; the scan register draws no
# ring).  The extracted view is written even when DRC or LVS fail; the
# command then exits 1, and so it does with -drc 0 (DRC not run: no
# sign-off).
# Report: <dir>/signoff.txt.

namespace eval ::sp::mxlay {}

proc ::sp::mxlay::target {block} {
    switch -- $block {
        scan {
            set n [::sp::scan::stages]
            set name sp_scan$n
            set dir [file join [::sp::scan::dir] layout]
        }
        mux {
            set name sp_mux
            set dir [file join [::sp::mux::dir] layout]
        }
        default { return -code error "unknown block '$block'" }
    }
    dict create block $block name $name dir $dir \
        gds [file join $dir $name.gds] mag [file join $dir $name.mag] src $block
}

proc ::sp::mxlay::schematic {tg} {
    set path [file join [dict get $tg dir] [dict get $tg name].lvs_ref.spice]
    if {[dict get $tg block] eq "scan"} {
        set fh [open [file join [::sp::root] scan scan.spice] r]; set t [read $fh]; close $fh
        append t \n [::sp::scan::netlist [::sp::scan::stages]]
    } else {
        set fh [open [file join [::sp::root] mux mux.spice] r]; set t [read $fh]; close $fh
    }
    ::sp::sim::write_atomic $path $t
    # a signed-off netlist: no ideal element (issue 21 item 5; its port
    # order is LVS's own term)
    ::sp::netlist::lint [list $path] {sg13_hv_nmos sg13_hv_pmos} [list [dict get $tg name] {}]
    return $path
}

proc ::sp::mxlay::draw {tg} {
    set root [::sp::root]
    set dir [dict get $tg dir]
    if {[dict get $tg block] eq "scan"} {
        set call "::mxl::reg::main [::sp::scan::stages] [list $dir]"
        set src [list [file join $root scan magic rowcells.tcl] [file join $root scan magic register.tcl]]
    } else {
        set call "::mxl::mux::main [list $dir]"
        set src [list [file join $root scan magic rowcells.tcl] [file join $root mux magic slice.tcl]]
    }
    ::sp::layout::generate $tg $src $call
}

# Magic extraction: LVS netlist (no parasitics) and the simulation view:
# the mux slice with parasitic R and C (extresist: the switch's straps and
# buses are in series with Ron), the register with parasitic C.
proc ::sp::mxlay::extract {tg} {
    set dir [dict get $tg dir]
    set name [dict get $tg name]
    set s [list "load $name" "select top cell" \
        "extract do capacitance" "extract do coupling" "extract do resistance" "extract all" \
        "ext2spice lvs" "ext2spice -o [file join $dir $name.lvs.spice]"]
    if {[dict get $tg block] eq "mux"} {
        lappend s "ext2sim labels on" "ext2sim" "extresist tolerance 10" "extresist all" \
            "ext2spice lvs" "ext2spice cthresh 0" "ext2spice extresist on" \
            "ext2spice -o [file join $dir $name.pex.spice]"
        set what "parasitic R and C"
    } else {
        lappend s "ext2spice lvs" "ext2spice cthresh 0" "ext2spice -o [file join $dir $name.pex.spice]"
        set what "parasitic C"
    }
    ::sp::layout::magic $dir extract [join $s \n]
    set fh [open [file join $dir $name.pex.spice] r]; set t [read $fh]; close $fh
    set nc [regexp -all -line {^C} $t]
    set nr [regexp -all -line {^R} $t]
    set nd [regexp -all -line {^X} $t]
    set hdr "* $name -- extracted view (Magic extraction of the generated layout, $what); build product, do not edit\n* $nd devices, $nr resistors, $nc capacitors\n"
    ::sp::sim::write_atomic [file join $dir $name.ext.spice] "$hdr$t"
    return [list $nd $nr $nc]
}

proc ::sp::mxlay::lvs {tg} {
    set dir [dict get $tg dir]
    set name [dict get $tg name]
    set lay [file join $dir $name.lvs.spice]
    set sch [schematic $tg]
    return [::sp::layout::netgen $dir $lay $sch $name]
}

# The kit's LVS of the block against the same schematic netgen reads
# (lib/kitlvs.tcl).
proc ::sp::mxlay::kit_lvs {tg} {
    set fh [open [schematic $tg] r]; set t [read $fh]; close $fh
    return [::sp::kitlvs::check [dict get $tg dir] [dict get $tg gds] [dict get $tg name] $t]
}

# The three LVS terms on the block's extracted LVS netlist: {netgen kit
# ports} as ::sp::cllay::lvs_all.
proc ::sp::mxlay::lvs_all {tg} {
    set dir [dict get $tg dir]
    set name [dict get $tg name]
    set lv [lvs $tg]
    set kit [kit_lvs $tg]
    set pt [::sp::layout::ports_term $name [expr {[dict get $tg block] eq "scan" ? $name : "sp_mux"}] \
        [file join $dir $name.lvs_ref.spice] $kit [file join $dir $name.lvs.spice]]
    return [list $lv $kit $pt]
}

# Full layout flow of one block; returns {ok lines}.  drc 0 skips both DRC
# decks (the tests' shortcut, where LVS and the extracted view are the point;
# signoff.txt then says "DRC not run" and the command fails with it:
# ::sp::layout::command).
proc ::sp::mxlay::run {block {drc 1}} {
    set tg [target $block]
    set name [dict get $tg name]
    set dir [dict get $tg dir]
    set t0 [clock milliseconds]
    draw $tg
    set info {}
    source [file join $dir $name.layout.tcl]
    lassign [extract $tg] nd nr nc
    if {$drc} {
        set dr [concat [::sp::layout::drc_magic $tg] [::sp::layout::drc_klayout $tg]]
    } else {
        set dr [list "not run" {} "not run" {}]
    }
    lassign $dr nmag - nkl
    lassign [lvs_all $tg] lv kit pt
    set lok [expr {[lindex $lv 0] && [lindex $pt 0]}]
    set L [list "# layout sign-off $name (issue 7)" \
        [::sp::layout::cell_line [dict get $info bbox_um]] \
        "extracted_view\t[file join $dir $name.ext.spice] ($nd devices, $nr resistors, $nc capacitors)" \
        {*}[::sp::layout::check_lines $dr $lv [file join $dir comp.out] $kit $pt]]
    # the mux slice's guard rings (its switches are tied to pads); the scan
    # register draws none (tap rails)
    set gok 1
    if {$block eq "mux"} {
        lassign [::sp::layout::guard $tg] gok glines
        lappend L "guard\t[expr {$gok ? {pass} : {FAIL}}] (p+ ring on VSS round the nMOS switch, n+ ring on VDD round the pMOS switch: closed, contacts within $::sp::layout::RING_PITCH um along each, each on its pin's net alone)"
        foreach g $glines { lappend L "guard_item\t$g" }
    }
    lappend L "time_s\t[format %.1f [expr {([clock milliseconds]-$t0)/1000.0}]]"
    ::sp::sim::write_atomic [file join $dir signoff.txt] [join $L \n]\n
    set ok [expr {(!$drc || ($nmag == 0 && $nkl == 0)) && $lok && [dict get $kit ok] && $gok}]
    return [list $ok $L]
}

proc ::sp::mxlay::cmd {block argv} {
    ::sp::layout::command ${block}_layout [list ::sp::mxlay::run $block] $block \
        [expr {$block eq "mux" ? "DRC, netgen LVS, kit LVS or guard ring" : "DRC, netgen LVS or kit LVS"}] $argv
}

proc ::sp::cmd_scan_layout {argv} { ::sp::mxlay::cmd scan $argv }
proc ::sp::cmd_mux_layout {argv} { ::sp::mxlay::cmd mux $argv }

# Both layouts, then the benches on the extracted view (mux_ron, mux_off at
# the corners; the pattern test at tt, long form: the corners), then the
# verdict of every spec row mux_ron and mux_off measured there
# (::sp::spec::verdict; the pattern test has no spec row, its bench fails
# on a failed check).  Every option is checked before anything is drawn,
# run or deleted.  -run 0: no layout and no bench, the verdict of the
# results there (the layouts' and the pattern test's verdicts are then
# their own commands').
proc ::sp::cmd_mux_signoff {argv} {
    set o [::sp::layout::signoff_opts $argv {form short corners {tt ss ff} run 1} \
        [list form {one {short long}} corners [list some [::sp::corners::names]] run {one {0 1}}]]
    if {[llength [dict get $o args]]} {
        return -code error -errorcode {STACKPAD INPUT} "mux_signoff takes no arguments (given: [dict get $o args])"
    }
    set form [dict get $o form]
    set corners [dict get $o corners]
    set run [dict get $o run]
    set s4 [file join [::sp::root] tests cases stacks s4x4.stack]
    set fails {}
    if {$run} {
        foreach b {mux scan} {
            if {[catch {::sp::mxlay::cmd $b {}} msg]} { lappend fails $msg }
        }
        foreach b {mux_ron mux_off} {
            if {[catch {::sp::cmd_bench [list $b $s4 -corners $corners -view extracted -form $form]} msg]} {
                lappend fails "$b extracted: $msg"
            }
        }
        set pc [expr {$form eq "long" ? $corners : {tt}}]
        if {[catch {::sp::cmd_bench [list scan_pattern $s4 -corners $pc -view extracted -form $form]} msg]} {
            lappend fails "scan_pattern extracted: $msg"
        }
    }
    set vf [::sp::spec::verdict [::sp::layout::verdict_items [dict get [::sp::input::read_stack $s4] name] \
        {mux_ron mux_off} extracted $corners]]
    ::sp::spec::verdict_close "mux/scan sign-off" $vf $fails [expr {$run
        ? "mux/scan signoff: both layouts DRC clean, LVS match (netgen and kit); the pattern test passes on the extracted view"
        : "mux/scan signoff -run 0: the rows of the results there; the layouts' and the pattern test's verdicts are their own commands'"}]
}
