# layout.tcl -- layout and sign-off of the stackpad blocks (issue 5).
#
#   tclsh stackpad layout  TARGET             draw (Magic Tcl generator) + PNG
#   tclsh stackpad drc     TARGET [-deck full|magic|both]   exit 1 on any error
#   tclsh stackpad lvs     TARGET              netgen, comp.out parsed; exit 1 unless clean
#   tclsh stackpad guard   TARGET              guard-ring check (KLayout); exit 1 on fail
#   tclsh stackpad pex     TARGET              Magic extraction with R and C ->
#                                              the extracted simulation view
#   tclsh stackpad signoff TARGET              all of the above, report
# TARGET: a stack description (*.stack).  Products: build/stacks/<name>/layout/
# and build/stacks/<name>/<name>.ext.spice (what '-view extracted' reads).
# The conventions and numbers are written down in docs/layout.md.

namespace eval ::sp::layout {
    # kit devices that netgen sees as placeholders (no subcircuit in either
    # netlist): a black box of any other name is a failure.
    variable KIT_DEVICES {dpantenna dantenna schottky sg13_hv_nmos sg13_hv_pmos
        sg13_lv_nmos sg13_lv_pmos rhigh rppd rsil cap_cmim cap_rfcmim ptap1 ntap1
        ddnwpsub}
    # the benches a stack's sign-off runs on both views: every stack row's
    # (issue 15; the TLP bench has no row)
    variable STACK_BENCHES {stack_sp stack_leak stack_hbm stack_harm}
}

proc ::sp::layout::kitrc {} {
    return [file join [::sp::sim::kit] libs.tech magic ihp-sg13g2.magicrc]
}

# Run a Magic Tcl script (text) in dir; returns the log text.  Magic's exit
# code and a "STACKPAD-ERROR" line in the log are failures.
proc ::sp::layout::magic {dir name script} {
    file mkdir $dir
    set path [file join $dir $name.tcl]
    ::sp::sim::write_atomic $path "$script\nquit -noprompt\n"
    set log [file join $dir $name.log]
    set here [pwd]
    cd $dir
    set rc [catch {exec magic -dnull -noconsole -rcfile [kitrc] $path >& $log} msg]
    cd $here
    set fh [open $log r]; set text [read $fh]; close $fh
    if {[regexp -line {STACKPAD-ERROR:.*$} $text err]} {
        return -code error "magic $name: $err (see $log)"
    }
    if {$rc} {
        return -code error "magic $name failed ($msg; see $log)"
    }
    return $text
}

# Resolve a target into a dict: kind name dir gds mag d
proc ::sp::layout::target {t} {
    if {[string match *.stack $t]} {
        set d [::sp::input::read_stack $t]
        set name [dict get $d name]
        set dir [file join [::sp::stackdir $name] layout]
        return [dict create kind stack name $name dir $dir d $d src $t \
            gds [file join $dir $name.gds] mag [file join $dir $name.mag]]
    }
    return -code error -errorcode {STACKPAD INPUT} \
        "unknown layout target '$t' (allowed: a stack description *.stack)"
}

proc ::sp::layout::need {tg what} {
    if {![file exists [dict get $tg $what]]} {
        return -code error "no layout [dict get $tg $what]: run 'stackpad layout [dict get $tg src]' first"
    }
}

# ---------------------------------------------------------------- draw
proc ::sp::layout::draw {tg} {
    set dir [dict get $tg dir]
    file delete -force $dir
    file mkdir $dir
    set root [::sp::root]
    set t0 [clock milliseconds]
    magic $dir draw [join [list \
        "source [file join $root layout magic_util.tcl]" \
        "source [file join $root layout stack.tcl]" \
        "if {\[catch {::lay::stack::main [list $root] [list [file normalize [dict get $tg src]]] [list $dir]} e\]} {" \
        "    puts \"STACKPAD-ERROR: \$e\"" \
        "}"] \n]
    gds_step $tg
    set info [info_of $tg]
    render $tg
    return $info
}

# The steps after Magic's 'gds write' of a stack: the ring's sub! text for
# the kit's LVS (its substrate tie ptap1), the rhigh layers.
proc ::sp::layout::gds_step {tg} {
    ::sp::kitlvs::tie_labels [dict get $tg gds]
    rhigh_implants $tg
}

# ---------------------------------------------------------------- rhigh layers
# The GDS step after Magic's 'gds write', for every block (stack, mux, scan,
# clamp, central): Magic's GDS carries the rhigh resistors' GatPoly, PolyRes,
# pSD, SalBlock and heat marker but neither nSD (7/0) nor EXTBlock (111/0),
# without which the kit's LVS and DRC do not see a rhigh (docs/layout.md
# "Resistors as fabricated").  layout/rhigh_implants.py adds both, as the
# kit's PCell draws them, to every cell whose Magic database (its .mag in the
# block's folder) holds the xres type, and fails on a PolyRes shape anywhere
# else.  The GDS is rewritten in place; <dir>/rhigh.txt records the result.
# Returns a dict cells instances fixed.
proc ::sp::layout::rhigh_cells {dir} {
    set cells {}
    foreach f [lsort [glob -nocomplain -directory $dir *.mag]] {
        set fh [open $f r]; set t [read $fh]; close $fh
        if {[regexp -line {^<< (ppolyres|npolyres) >>$} $t -> ty]} {
            return -code error "[file tail $f]: Magic type $ty (rppd/rsil): the GDS step knows rhigh only"
        }
        if {[regexp -line {^<< xpolyres >>$} $t]} { lappend cells [file rootname [file tail $f]] }
    }
    return $cells
}

proc ::sp::layout::rhigh_implants {tg} {
    set dir [dict get $tg dir]
    set gds [dict get $tg gds]
    set cells [rhigh_cells $dir]
    set tmp $gds.tmp
    set args [list -rd gds=$gds -rd out=$tmp -rd rhigh=[join $cells ,]]
    set rc [catch {::sp::hexec klayout -b -r [file join [::sp::root] layout rhigh_implants.py] {*}$args 2>@1} out]
    set r [dict create]
    foreach line [split $out \n] {
        if {[regexp {^RESULT\s+(\S+)\s+(.*)$} $line -> k v]} { dict set r $k $v }
    }
    if {[dict exists $r error]} {
        file delete -force $tmp
        return -code error "rhigh layers of $gds: [dict get $r error]"
    }
    if {$rc || ![dict exists $r fixed_instances] || ![file exists $tmp]} {
        file delete -force $tmp
        return -code error "rhigh layers of $gds: KLayout failed ($out)"
    }
    file rename -force $tmp $gds
    set res [dict create cells [dict get $r rhigh_cells] instances [dict get $r rhigh_instances] \
        fixed [dict get $r fixed_instances]]
    ::sp::sim::write_atomic [file join $dir rhigh.txt] \
        "rhigh_cells\t[dict get $res cells]\t[join $cells { }]\nrhigh_instances\t[dict get $res instances]\nrhigh_with_nsd_extblock\t[dict get $res fixed]\n"
    return $res
}

proc ::sp::layout::info_of {tg} {
    set f [file join [dict get $tg dir] [dict get $tg name].layout.tcl]
    set info {}
    source $f
    return $info
}

# Run a Magic generator into target tg's fresh folder: source each file of
# sources, then call (a Tcl command inside Magic; an error it raises becomes
# a STACKPAD-ERROR line, a failure); the generator must write the GDS.  Then
# the rhigh layers (returns rhigh_implants' result) and the PNG <name>.png
# (KLayout; a failed render is logged in render.log, not a failure).  For
# the blocks drawn by one call (clamp, mux, scan, dcpad).
proc ::sp::layout::generate {tg sources call} {
    set dir [dict get $tg dir]
    file delete -force $dir
    file mkdir $dir
    set s [lmap f $sources {list source $f}]
    lappend s "if {\[catch {$call} e\]} { puts \"STACKPAD-ERROR: \$e \$::errorInfo\" }"
    magic $dir draw [join $s \n]
    if {![file exists [dict get $tg gds]]} { return -code error "the generator wrote no [dict get $tg gds]" }
    # the rhigh layers Magic's GDS lacks (rhigh_implants)
    set rh [rhigh_implants $tg]
    catch {::sp::hexec klayout -b -r [file join [::sp::root] layout render.py] \
        -rd gds=[dict get $tg gds] -rd png=[file join $dir [dict get $tg name].png] >& [file join $dir render.log]}
    return $rh
}

proc ::sp::layout::render {tg} {
    set png [file join [dict get $tg dir] [dict get $tg name].png]
    ::sp::hexec klayout -b -r [file join [::sp::root] layout render.py] \
        -rd gds=[dict get $tg gds] -rd png=$png >@ stdout 2>@ stderr
    return $png
}

# ---------------------------------------------------------------- DRC
# Magic DRC: count of errors of the whole cell (Magic's own rule deck).
# The script prints the count, one MAGIC-DRC line per rule and then the
# report's end line 'RESULT magic_drc_rules K' (K: the rules listed); the
# log is judged by judge_drc_magic.
proc ::sp::layout::drc_magic {tg} {
    need $tg mag
    set dir [dict get $tg dir]
    set name [dict get $tg name]
    magic $dir drc_magic [join [list \
        "load $name" "select top cell" "drc on" "drc check" "drc catchup" \
        "set n \[drc list count total\]" \
        "puts \"RESULT magic_drc \$n\"" \
        "set k 0" \
        "foreach {why boxes} \[drc listall why\] { puts \"MAGIC-DRC: \$why: \[llength \$boxes\]\"; incr k }" \
        "puts \"RESULT magic_drc_rules \$k\""] \n]
    return [judge_drc_magic [file join $dir drc_magic.log]]
}

# Judge a Magic DRC log (drc_magic's): {count whylines}, or an error naming
# the log and what is missing: no log, no count line, a count but no end
# line of the report (Magic ended before it), a report whose rule lines do
# not add up to its end line, a non-zero count without a rule (or rules
# listed beside a zero count): never a count of 0 read from an incomplete log.
proc ::sp::layout::judge_drc_magic {log} {
    if {![file exists $log]} { return -code error "Magic DRC wrote no log $log" }
    set text [::sp::sim::readfile $log]
    set counts [regexp -all -inline -line {^RESULT magic_drc (\S+)$} $text]
    if {![llength $counts]} {
        return -code error "magic DRC gave no count: no 'RESULT magic_drc N' line in $log"
    }
    if {[llength $counts] != 2 || ![string is digit -strict [lindex $counts 1]]} {
        return -code error "Magic DRC log $log: the count line is not one 'RESULT magic_drc N' with N a whole number: [join [lmap {l -} $counts {set l}] {; }]"
    }
    set n [lindex $counts 1]
    set why [lmap l [split $text \n] {expr {[string match MAGIC-DRC:* $l] ? $l : [continue]}}]
    if {![regexp -line {^RESULT magic_drc_rules (\d+)$} $text -> k]} {
        return -code error "Magic DRC log $log ends without its report: a count of $n but no end line 'RESULT magic_drc_rules K' (Magic stopped before listing the rules; [llength $why] rule line(s) read)"
    }
    if {$k != [llength $why]} {
        return -code error "Magic DRC log $log: the report lists [llength $why] rule line(s), its end line says $k"
    }
    if {($n > 0) != ($k > 0)} {
        return -code error "Magic DRC log $log: a count of $n with $k rule(s) listed: undecided"
    }
    return [list $n $why]
}

# The kit's KLayout deck, full form: main rules + extra (maximal) rules +
# antenna; density and fill wait for the finished tile (--no_density).
# Returns {count rules} from judge_drc_klayout.
proc ::sp::layout::drc_klayout {tg} {
    need $tg gds
    set rdir [file join [dict get $tg dir] drc_klayout]
    file delete -force $rdir
    file mkdir $rdir
    set deck [file join [::sp::sim::kit] libs.tech klayout tech drc run_drc.py]
    set py [pyexe]
    set log [file join $rdir run_drc.log]
    # one process (--mp=1) and one KLayout thread (--density_thr=1 sets the
    # decks' threads(): without it their tiling takes every core)
    set rc [catch {::sp::hexec $py $deck --path=[dict get $tg gds] --topcell=[dict get $tg name] \
        --run_dir=$rdir --antenna --no_density --mp=1 --density_thr=1 >& $log} msg]
    return [judge_drc_klayout $rdir [file rootname [file tail [dict get $tg gds]]] [dict get $tg name] $rc]
}

# Judge a finished run of the kit's KLayout deck in rdir (run_drc.log, the
# log run_drc.py's output went to; the result database the deck merges from
# its three runs, <stem>_<top>_full.lyrdb, stem the GDS file's name without
# extension; rc the exit code).  Returns {count rules} (rules: dict rule ->
# count), or an error naming the file and what is missing or wrong: no log;
# a log without the full deck's completion lines; no report database (the
# run ended without its report); a report cut short (no closing tag); an
# item of the report without a category this reader understands; a log
# without the deck's verdict line, or a verdict that disagrees with the
# report; a result database the deck skipped (run_drc.py merges around a
# database it cannot parse, logging "Error parsing"); an error exit
# without violations.
proc ::sp::layout::judge_drc_klayout {rdir stem top rc} {
    set log [file join $rdir run_drc.log]
    if {![file exists $log]} { return -code error "KLayout DRC wrote no log $log" }
    set text [::sp::sim::readfile $log]
    set ran [expr {[regexp {Number of DRC errors for maximum rule set} $text]
                   && [regexp {Completed running Antenna checks} $text]}]
    if {!$ran} {
        return -code error "KLayout DRC did not complete the full deck (no 'Completed running Antenna checks' and 'Number of DRC errors for maximum rule set' lines in $log)"
    }
    if {[regexp -line {^.*Error parsing.*$} $text m]} {
        return -code error "KLayout DRC skipped a result database it could not parse ($log: [string trim $m])"
    }
    set db [file join $rdir ${stem}_${top}_full.lyrdb]
    if {![file exists $db]} {
        return -code error "KLayout DRC ended without its report: no result database $db (see $log)"
    }
    set x [::sp::sim::readfile $db]
    if {![regexp {</items>\s*</report-database>\s*$} $x]} {
        return -code error "KLayout DRC report $db is cut short: it does not end with </items></report-database> (see $log)"
    }
    # count the violations: one <item> per violation, its rule the category
    set n 0
    set rules {}
    foreach {- cat} [regexp -all -inline {<item>\s*<tags\s*/?>(?:[^<]*</tags>)?\s*<category>'?([^<']*)'?</category>} $x] {
        incr n
        dict incr rules $cat
    }
    set nitem [regexp -all {<item>} $x]
    if {$nitem != $n} {
        return -code error "KLayout DRC report $db: [expr {$nitem - $n}] of $nitem <item> element(s) without a category this reader understands"
    }
    set passed [regexp {KLayout DRC Check Passed} $text]
    set failed [regexp {KLayout DRC Check Failed} $text]
    if {!$passed && !$failed} {
        return -code error "KLayout DRC log $log has no verdict line ('KLayout DRC Check Passed' or 'KLayout DRC Check Failed')"
    }
    if {$passed == ($n > 0) || $failed == ($n == 0)} {
        return -code error "KLayout DRC: the deck's verdict ([expr {$passed ? {Passed} : {Failed}}], $log) disagrees with its report $db ($n violation(s))"
    }
    if {$rc && $n == 0} {
        # the deck failed without writing violations: report, don't pass
        return -code error "KLayout DRC exited with an error and no violations (see $log)"
    }
    return [list $n $rules]
}

proc ::sp::layout::pyexe {} {
    global env
    if {[info exists env(STACKPAD_PYTHON)]} { return $env(STACKPAD_PYTHON) }
    foreach p [list [file join [::sp::root] build venv bin python] /opt/eda/bin/python] {
        if {[file executable $p]} { return $p }
    }
    return -code error "no python with klayout (build/venv: run 'make venv')"
}

# ---------------------------------------------------------------- LVS
# Schematic netlist for LVS (kit devices as Magic extracts them).
proc ::sp::layout::lvs_schematic {tg} {
    set path [file join [dict get $tg dir] [dict get $tg name].lvs_ref.spice]
    ::sp::sim::write_atomic $path [::sp::netlist::stack [dict get $tg d] lvs]
    return $path
}

# Magic extraction for LVS (no parasitics): <name>.lvs.spice
proc ::sp::layout::extract_lvs {tg} {
    need $tg mag
    set dir [dict get $tg dir]
    set name [dict get $tg name]
    file mkdir [file join $dir lvs]
    magic $dir extract_lvs [join [list \
        "load $name" "select top cell" \
        "extract path [file join $dir lvs]" "extract all" \
        "ext2spice lvs" "ext2spice -p [file join $dir lvs] -o [file join $dir $name.lvs.spice]"] \n]
    return [file join $dir $name.lvs.spice]
}

# The stack's LVS netlist in the form the kit's LVS reads (lib/kitlvs.tcl),
# converted from the netgen form (::sp::netlist::stack d lvs) with two
# additions only the kit's deck extracts:
#  * the force metal Rforce as the kit's res_topmetal1 w l (Magic gives it
#    as a plain resistor value, the kit's deck by its drawn w and l);
#  * the guard ring as the kit's substrate tie ptap1 between SUB (the ring's
#    metal, TIE) and the substrate sub! (WELL), with the drawn ring's area
#    and perimeter (the tie's size is the generator's ring; what LVS checks
#    is what it connects): with it the SUB pin has a device, and in the
#    central block the ring's tie to VSS is compared (docs/layout.md).
proc ::sp::layout::kit_netlist {tg} {
    set info [info_of $tg]
    set name [dict get $tg name]
    set ring [ring_tie $info]
    return [list [::sp::netlist::stack [dict get $tg d] lvs] \
        -metal [list Rforce [list res_topmetal1 $::sp::netlist::FORCE_W [::sp::netlist::force_l]]] \
        -extra [list $name [list $ring]]]
}

# The ring's ptap1 line (kit form): outer box and width from the generator
# (info keys ring, ringw); name and net of the tie (TIE terminal): the
# stack's XRING on SUB, or another ring (the central block's outer p+ ring).
proc ::sp::layout::ring_tie {info {name XRING} {net SUB}} {
    lassign [dict get $info ring] x1 y1 x2 y2
    set w [dict get $info ringw]
    set a [expr {($x2-$x1)*($y2-$y1) - ($x2-$x1-2*$w)*($y2-$y1-2*$w)}]
    set p [expr {2*(($x2-$x1)+($y2-$y1)) + 2*(($x2-$x1-2*$w)+($y2-$y1-2*$w))}]
    return [format "%s %s sub! ptap1 A=%.4fp P=%.4fu" $name $net $a $p]
}

# The kit's LVS of a stack: {ok reasons verdict ...} (::sp::kitlvs::check);
# on a mismatch the reasons end with the diodes the layout netlist lacks or
# shorts (::sp::layout::diode_census on the deck's .lvsdb).
proc ::sp::layout::kit_lvs {tg} {
    need $tg gds
    set k [kit_netlist $tg]
    set dir [dict get $tg dir]
    set name [dict get $tg name]
    set res [::sp::kitlvs::check $dir [dict get $tg gds] $name [lindex $k 0] {*}[lrange $k 1 end]]
    if {![dict get $res ok]} {
        set db [file join [dict get $res dir] $name.lvsdb]
        if {[file exists $db]} {
            dict lappend res reasons {*}[diode_census [info_of $tg] [lvsdb_diodes $db] "the kit's layout netlist"]
            ::sp::sim::write_atomic [file join $dir kit_lvs.txt] [join [::sp::kitlvs::report_lines $res] \n]\n
        }
    }
    return $res
}

# Run netgen and judge comp.out.  Returns {ok reasons}; on a mismatch the
# reasons end with the diodes Magic's layout netlist lacks or shorts
# (::sp::layout::diode_census on the .ext file netgen's netlist came from).
proc ::sp::layout::lvs {tg} {
    set lay [extract_lvs $tg]
    set sch [lvs_schematic $tg]
    set dir [dict get $tg dir]
    set name [dict get $tg name]
    lassign [netgen $dir $lay $sch $name] ok why
    set ext [file join $dir lvs $name.ext]
    if {!$ok && [file exists $ext]} {
        lappend why {*}[diode_census [info_of $tg] [ext_diodes $ext] "Magic's layout netlist"]
    }
    return [list $ok $why]
}

# ------------------------------------------------ which diode (issue 30)
# A shorted series diode merges two nets, and both LVS tools then report
# nets and, for a string of identical diodes, a device their matchers pick
# by symmetry (the kit's deck named B1_4 for a short of F1_2).  The layout
# netlists still say where: Magic's .ext keeps each extracted finger with
# its place and its two nets (a shorted finger has one net on both), the
# kit's .lvsdb keeps each combined device with its place (a device whose
# terminals are one net is dropped).  Each drawn diode's box comes from the
# generator (info: diodes, tubs, rules pitch); the census names every diode
# whose box holds no device, fewer fingers than drawn, or a finger with
# anode and cathode on one net.

# The drawn diodes: list of {name x1 y1 x2 y2 nf} (um: the fingers'
# span), name as in the schematic (F1_2: forward string 1, second diode
# from the pad).
proc ::sp::layout::diode_boxes {info} {
    set pitch [dict get [dict get $info rules] pitch]
    set out {}
    foreach dio [dict get $info diodes] tub [dict get $info tubs] {
        lassign $dio ox oy nf fw
        lassign $tub cnet kind p j
        lappend out [list $kind${p}_[expr {$j+1}] $ox $oy [expr {$ox + $fw}] [expr {$oy + $nf*$pitch}] $nf]
    }
    return $out
}

# The p+/n-well devices of a Magic .ext file: list of {x y fingers nets}
# (um; nets: the terminals' node names).
proc ::sp::layout::ext_diodes {ext} {
    set t [::sp::sim::readfile $ext]
    if {![regexp -line {^scale\s+\S+\s+\S+\s+(\S+)} $t -> ls]} {
        return -code error "$ext: no scale line"
    }
    set u [expr {$ls * 0.01}]
    set out {}
    foreach {- x y rest} [regexp -all -line -inline {^device\s+\S+\s+dpantenna\s+(-?\d+)\s+(-?\d+)\s+(.*)$} $t] {
        set nets [lrange [lmap {- n} [regexp -all -inline {"([^"]*)"} $rest] {set n}] 1 end]
        lappend out [list [expr {$x*$u}] [expr {$y*$u}] 1 $nets]
    }
    return $out
}

# The p+/n-well devices of the layout circuit of a KLayout .lvsdb: list of
# {x y fingers nets} (um; fingers: the combined device's m; nets: its
# terminals' net ids).
proc ::sp::layout::lvsdb_diodes {db} {
    set t [::sp::sim::readfile $db]
    set j [string first "\nH(" $t]
    if {$j < 0} { set j [string length $t] }
    set lay [string range $t 0 $j]
    set dbu 0.001
    regexp {\n\s*U\(([0-9.eE+-]+)\)} $lay -> dbu
    set out {}
    set body ""; set in 0
    foreach line [split $lay \n] {
        if {!$in} {
            if {[regexp {^\s*D\(\d+ D\$dpantenna\s*$} $line]} { set in 1; set body "" }
            continue
        }
        if {![regexp {^\s*\)\s*$} $line]} { append body $line \n; continue }
        set in 0
        if {![regexp -line {^\s*Y\((-?\d+) (-?\d+)\)\s*$} $body -> x y]} continue
        set m 1
        regexp {E\(m ([0-9.]+)\)} $body -> m
        set nets [lmap {- n} [regexp -all -inline {T\(\w+ (\d+)\)} $body] {set n}]
        lappend out [list [expr {$x*$dbu}] [expr {$y*$dbu}] [expr {int(round($m))}] $nets]
    }
    return $out
}

# Problems (one line per diode) of the devices devs against the drawn
# diodes of info; where names the netlist in the lines.
proc ::sp::layout::diode_census {info devs where} {
    if {![dict exists $info diodes]} { return {} }
    set L {}
    foreach b [diode_boxes $info] {
        lassign $b name x1 y1 x2 y2 nf
        set n 0; set short {}
        foreach dv $devs {
            lassign $dv x y m nets
            # a device's place: Magic's a corner of its finger, the kit's
            # deck the first finger's centre; the margins take both, the
            # next diode lies a strap gap away
            if {$x < $x1 - 0.5 || $x > $x2 + 0.5 || $y < $y1 - 0.5 || $y > $y2 + 1.5} continue
            incr n $m
            if {[llength [lsort -unique $nets]] == 1} { lappend short [lindex $nets 0] }
        }
        set at [format "drawn at x %.2f..%.2f, y %.2f..%.2f um" $x1 $x2 $y1 $y2]
        if {$n == 0} {
            lappend L "diode $name ($nf fingers, $at): no device in $where (missing: shorted or not drawn)"
        } elseif {[llength $short]} {
            lappend L "diode $name ($nf fingers, $at): [llength $short] finger(s) with anode and cathode on one net ([join [lsort -unique $short] {, }]) in $where (shorted)"
        } elseif {$n != $nf} {
            lappend L "diode $name ($nf fingers, $at): $n finger(s) in $where"
        }
    }
    return $L
}

# netgen with the kit's setup: layout netlist lay against schematic sch, top
# cell top in both; comp.out and netgen.log in dir.  Returns judge_comp's
# {ok reasons} (netgen exits 0 on failure).
proc ::sp::layout::netgen {dir lay sch top} {
    set out [file join $dir comp.out]
    file delete -force $out
    set setup [file join [::sp::sim::kit] libs.tech netgen ihp-sg13g2_setup.tcl]
    catch {exec netgen -batch lvs "$lay $top" "$sch $top" $setup $out >& [file join $dir netgen.log]}
    return [judge_comp $out $top]
}

# The size tolerances each LVS tool's setup applies (issue 42), read by
# layout/lvs_tolerance.py from the files the runs use: the kit's netgen
# setup and the kit's KLayout LVS rule decks (a class the deck gives no
# compare: KLayout's built-in rule, probed with KLayout itself).  devices:
# kit device names.  Returns a dict {tool device property} -> {relative
# source}; tool netgen or kit.  A device a tool's files do not describe is
# an error naming it.
proc ::sp::layout::tolerances {devices} {
    set kit [::sp::sim::kit]
    set out [exec [pyexe] [file join [::sp::root] layout lvs_tolerance.py] \
        [file join $kit libs.tech netgen ihp-sg13g2_setup.tcl] \
        [file join $kit libs.tech klayout tech lvs rule_decks] {*}$devices 2>@1]
    set r [dict create]
    foreach line [split $out \n] {
        set f [split $line \t]
        if {[lindex $f 0] ne "RESULT"} continue
        if {[lindex $f 1] eq "error"} { return -code error "LVS tolerance ([lindex $f 2]): [lindex $f 3]" }
        lassign $f - tool dev prop tol src
        if {![string is double -strict $tol] || $tol <= 0} {
            return -code error "LVS tolerance: unparsed line '$line'"
        }
        dict set r [list $tool $dev $prop] [list $tol $src]
    }
    foreach d $devices {
        foreach t {netgen kit} {
            if {![llength [dict keys $r [list $t $d *]]]} { return -code error "LVS tolerance: no $t tolerance for $d" }
        }
    }
    return $r
}

# Parse a netgen comp.out: the final verdict, property errors, pin
# mismatches and black boxes of non-kit cells are failures.
proc ::sp::layout::judge_comp {out top} {
    variable KIT_DEVICES
    if {![file exists $out]} {
        return [list 0 [list "netgen wrote no comp.out: $out does not exist (netgen did not run or stopped before its report; see netgen.log beside it)"]]
    }
    set fh [open $out r]; set text [read $fh]; close $fh
    set bad {}
    if {![regexp {Final result:\s*\n?\s*Circuits match uniquely} $text]} {
        if {![regexp {Final result:} $text]} {
            lappend bad "no final result: $out has no 'Final result' verdict line (cut short, or netgen stopped before its verdict)"
        } elseif {[regexp {Final result:[ \t]*\n?[ \t]*([^\n]*\S)} $text -> v]} {
            lappend bad "final result: $v"
        } else {
            lappend bad "final result without a verdict: $out ends after 'Final result:'"
        }
    }
    if {[regexp -nocase {property errors|Property error|has property mismatch|mismatch in property} $text]} {
        lappend bad "property errors"
    }
    # each property error names the two devices and the values:
    #   sg13_hv_nmos:0 vs. sg13_hv_nmos:MB:
    #    w circuit1: 0.0018   circuit2: 0.002   (delta=10.5%, cutoff=1%)
    foreach {- a b vals} [regexp -all -inline -line {^(\S+:\S+) vs\. (\S+:\S+):\n((?:[ \t]+\S[^\n]*\n?)+)} $text] {
        set v [regsub -all {\s+} [string trim $vals] { }]
        lappend bad "property error: layout $a vs. schematic $b: $v"
    }
    foreach l [split $text \n] {
        if {[regexp {^\s*Mismatch} $l] || [regexp {There were property errors} $l]} {
            lappend bad [string trim $l]
        }
    }
    # each property mismatch by name: "dev:inst vs. dev:inst:" then one line
    # " prop circuit1: v1   circuit2: v2   (delta=..., cutoff=...)" per property
    foreach {- d1 d2 props} [regexp -all -inline {\n(\S+) vs\. (\S+):\n((?:[ \t]+\S+ circuit1: [^\n]*\n)+)} $text] {
        foreach {- p v1 v2 how} [regexp -all -inline {(\S+) circuit1: (\S+)\s+circuit2: (\S+)\s+(\([^)]*\))} $props] {
            lappend bad "property $p: layout $d1 $v1, schematic $d2 $v2 $how"
        }
    }
    # the nets netgen could not match, by name: each fragment row of its
    # "NET mismatches" tables, layout (circuit 1) | schematic (circuit 2)
    lappend bad {*}[net_mismatches $text]
    if {[regexp {Cell pin lists for [^\n]* altered to match|pins (?:do not|don't) match|Pin mismatch|not equivalent} $text m]} {
        lappend bad "pins: $m"
    }
    foreach {- c} [regexp -all -inline {cell (\S+) is a placeholder, treated as a black box} $text] {
        if {$c ni $KIT_DEVICES} { lappend bad "black box: $c" }
    }
    foreach {- c} [regexp -all -inline {Circuit \d cell (\S+) and Circuit \d cell \S+ are black boxes} $text] {
        if {$c ni $KIT_DEVICES} { lappend bad "black box: $c" }
    }
    if {![regexp "Subcircuit pins:\[^\n\]*\n.*Circuit 1: $top\\s" $text]} {
        lappend bad "no pin comparison of $top"
    }
    return [list [expr {[llength $bad] == 0}] [lsort -unique $bad]]
}

# The rows of the "NET mismatches" tables of a netgen comp.out (text) that
# name a net on either side: "net mismatch: layout A | schematic B", A and
# B the nets' names or "-" for "(no matching net)".
proc ::sp::layout::net_mismatches {text} {
    set L {}
    set in 0
    foreach line [split $text \n] {
        if {[string match "NET mismatches:*" $line]} { set in 1; continue }
        if {!$in} continue
        if {[regexp {^-+$} $line]} {
            # the table's rule under its header, then its end
            if {[incr in] > 2} { set in 0 }
            continue
        }
        if {$in < 2 || ![regexp {^([^|]*)\|(.*)$} $line -> a b]} continue
        set side {}
        foreach c [list $a $b] {
            set c [string trim $c]
            if {[regexp {^Net: (\S+)$} $c -> n]} {
                lappend side $n
            } elseif {$c eq "(no matching net)"} {
                lappend side -
            } else {
                lappend side {}
            }
        }
        lassign $side l s
        if {$l ne "" && $s ne ""} { lappend L "net mismatch: layout $l | schematic $s" }
    }
    return $L
}

# The DRC and LVS lines of a block's signoff.txt: both decks' counts and
# rules (drc: {nmag why nkl rules}), the LVS verdict and its problems (lvs:
# {ok reasons}) with netgen's comp.out.
proc ::sp::layout::check_lines {drc lvs comp {kit {}} {ports {}}} {
    lassign $drc nmag why nkl rules
    lassign $lvs lok lwhy
    set L [list "magic_drc\t[drc_word $nmag]" "klayout_drc_full\t[drc_word $nkl]"]
    dict for {r c} $rules { lappend L "klayout_rule\t$r: $c" }
    foreach w $why { lappend L "magic_rule\t$w" }
    lappend L "lvs\t[expr {$lok ? {match (pins and device sizes)} : {FAIL}}]\t$comp"
    foreach w $lwhy { lappend L "lvs_problem\t$w" }
    # the kit's LVS (::sp::kitlvs::check's result)
    if {$kit ne ""} { lappend L {*}[::sp::kitlvs::report_lines $kit] }
    # the port order, the third term (::sp::layout::ports_term)
    if {$ports ne ""} { lappend L {*}[lindex $ports 1] }
    return $L
}

# The third term of a block's LVS verdict (lib/ports.tcl): the port order of
# the schematic netgen read (sch), of the kit's CDL (the kit LVS result
# kit's cdl) and of Magic's LVS extraction (lay), each against the order the
# benches and parent cells use (kind, ::sp::ports::ORDER).  A file that is
# not there fails the term.  Returns ::sp::ports::check's {ok lines}.
proc ::sp::layout::ports_term {cell kind sch kit lay} {
    set text [list apply {{p} { expr {[file exists $p] ? [::sp::sim::readfile $p] : ""} }}]
    set s [list [list "netgen's [file tail $sch]" [{*}$text $sch]]]
    set cdl [expr {[dict exists $kit cdl] ? [dict get $kit cdl] : "(none written)"}]
    lappend s [list "the kit's [file tail $cdl]" [{*}$text $cdl]]
    return [::sp::ports::check $cell $kind $s [list "Magic's [file tail $lay]" [{*}$text $lay]]]
}

# LVS of a drawn block on its layout as it is (no drawing; 'stackpad lvs
# BLOCK'): Magic's LVS extraction, netgen, the kit's LVS and the port order.
# block: clamp, dcpad, mux, scan, central.  Returns {ok lines}.
proc ::sp::layout::block_lvs {block} {
    switch -- $block {
        clamp   { set tg [::sp::cllay::target] }
        dcpad   { set tg [::sp::dplay::target] }
        mux - scan { set tg [::sp::mxlay::target $block] }
        central { set tg [::sp::cllay::central_target] }
        default {
            return -code error -errorcode {STACKPAD INPUT} \
                "unknown LVS block '$block' (allowed: a stack description *.stack, clamp, dcpad, mux, scan, central)"
        }
    }
    foreach k {mag gds} {
        if {![file exists [dict get $tg $k]]} {
            return -code error "no layout [dict get $tg $k]: run 'stackpad ${block}_layout' first"
        }
    }
    # Magic's LVS netlist of the cell as it is now (the layout flows of the
    # clamp, mux and scan write one beside their extracted view, and LVS
    # reads that file: a cell edited since would be judged by a stale
    # netlist; dcpad's and central's LVS extract it themselves)
    if {$block in {clamp mux scan}} { extract_lvs $tg }
    switch -- $block {
        clamp   { lassign [::sp::cllay::lvs_all $tg] lv kit pt }
        dcpad   { lassign [::sp::dplay::lvs $tg] ok why kit pt; set lv [list $ok $why] }
        mux - scan { lassign [::sp::mxlay::lvs_all $tg] lv kit pt }
        central { lassign [::sp::cllay::central_lvs $tg] lv kit pt }
    }
    set L [check_lines {{not run} {} {not run} {}} $lv [file join [dict get $tg dir] comp.out] $kit $pt]
    set L [lrange $L 2 end]
    set ok [expr {[lindex $lv 0] && [dict get $kit ok] && [lindex $pt 0]}]
    return [list $ok $L [lindex $lv 0] [dict get $kit ok] [lindex $pt 0]]
}

# A DRC count as a signoff.txt field: the count, or "DRC not run (-drc 0)"
# for a deck the caller switched off (count "not run").
proc ::sp::layout::drc_word {n} {
    return [expr {$n eq "not run" ? "DRC not run (-drc 0)" : $n}]
}

# A block's layout command (clamp_layout, central_layout, mux_layout,
# scan_layout, dcpad_layout): option [-drc 0|1];
# run, a command prefix, gets the drc flag and returns {ok lines} (ok: every
# check that ran passed); the lines are printed; not ok is an error "<what>
# layout sign-off failed (<checks>)".  -drc 0 (both DRC decks skipped: the
# tests' shortcut where LVS or the extracted view is the point) is no
# sign-off: an error "DRC not run" in any case, saying whether the checks
# that ran passed.
proc ::sp::layout::command {cmd run what checks argv} {
    set o [::sp::opts $argv {drc 1}]
    if {[llength [dict get $o args]] || [dict get $o drc] ni {0 1}} {
        return -code error "usage: stackpad $cmd \[-drc 0|1\]"
    }
    lassign [{*}$run [dict get $o drc]] ok L
    foreach l $L { puts $l }
    set nodrc "DRC not run (-drc 0: neither the kit's KLayout deck nor Magic's)"
    if {!$ok} {
        return -code error "$what layout sign-off failed ($checks)[expr {[dict get $o drc] ? {} : "; $nodrc"}]"
    }
    if {![dict get $o drc]} {
        return -code error "$what layout not signed off: $nodrc; the checks that ran passed"
    }
}

# The failures of a block's signoff.txt (::sp::layout::check_lines): both
# DRC counts 0, netgen's and the kit's LVS match; a check whose line is
# missing, or whose count is not a number (DRC not run), is a failure
# naming the line and the file.  For a sign-off that reads the verdicts its
# layout job kept (clamp_signoff -run 0) before it says "DRC clean".
proc ::sp::layout::signoff_txt_fails {f {need {}}} {
    if {![file exists $f]} { return [list "no $f: the layout sign-off did not run"] }
    set t [::sp::sim::readfile $f]
    set out {}
    # further checks of the block whose line must read 'pass ...' (the
    # clamp's pex: its R+C extraction, issue 21 item 6)
    foreach k $need {
        if {![regexp -line "^$k\t(\[^\t\]*)" $t -> v]} {
            lappend out "$k not run: no '$k' line in $f"
        } elseif {![string match pass* $v]} {
            lappend out "$k: $v ($f)"
        }
    }
    foreach {k what} {magic_drc {Magic DRC} klayout_drc_full {KLayout DRC (full deck)} lvs {netgen LVS} kit_lvs {kit LVS}} {
        if {![regexp -line "^$k\t(\[^\t\]*)" $t -> v]} {
            lappend out "$what not run: no '$k' line in $f"
        } elseif {$k in {magic_drc klayout_drc_full}} {
            if {![string is digit -strict $v]} {
                lappend out "$what: $v ($f)"
            } elseif {$v != 0} {
                lappend out "$what: $v error(s) ($f)"
            }
        } elseif {![string match match* $v]} {
            lappend out "$what: $v ($f)"
        }
    }
    return $out
}

# "cell" line of a signoff.txt: the bounding box {x1 y1 x2 y2} (um).
proc ::sp::layout::cell_line {bbox} {
    lassign $bbox x1 y1 x2 y2
    format "cell\t%.2f um x %.2f um = %.0f um^2" [expr {$x2-$x1}] [expr {$y2-$y1}] [expr {($x2-$x1)*($y2-$y1)}]
}

# ---------------------------------------------------------------- guard ring
# The guard-ring check (layout/guardring.py; docs/layout.md "The guard-ring check"):
# each ring closed round what it guards, its contacts counted along its own
# length (the longest spacing between neighbouring contacts at most
# RING_PITCH um), Metal1 over it, and its net from KLayout's extraction of
# the drawn conductors the net of the intended pin and of no other.
# RINGS: the ring specs (TYPE:NET:WHAT[:NAME], layout/guardring.py) of each
# block that draws rings; a stack's is its p+ ring on SUB round every n-well
# and diffusion; the mux slice's are its switches' rings, round the MOS tied
# to the pads A and B (its gate drivers are not).  The scan register draws
# tap rails, no ring: it is not here.
namespace eval ::sp::layout {
    variable RING_PITCH 6.0
    variable RINGS [dict create \
        stack   "p:SUB:nwell,diff" \
        clamp   "p:VSS:ndiff n:VDD:pdiff" \
        dcpad   "p:VSS:nwell,diff" \
        mux     "p:VSS:ndiff=A+B n:VDD:pdiff=A+B" \
        central "n:VDD:nwell@s4x4,diff@s4x4 p:VSS:nwell@gring p:VSS:nwell@s4x4,diff@s4x4:stack"]
}

# The target of a block's guard-ring check: a stack description or a block
# with rings (clamp, dcpad, mux, central).
proc ::sp::layout::guard_target {t} {
    variable RINGS
    switch -- $t {
        clamp   { return [::sp::cllay::target] }
        dcpad   { return [::sp::dplay::target] }
        central { return [::sp::cllay::central_target] }
        mux     { return [::sp::mxlay::target mux] }
        scan {
            return -code error -errorcode {STACKPAD INPUT} \
                "$t: no guard ring drawn (tap rails; docs/layout.md \"The guard-ring check\"): nothing to check"
        }
    }
    if {![string match *.stack $t]} {
        return -code error -errorcode {STACKPAD INPUT} \
            "unknown guard-ring target '$t' (allowed: a stack description *.stack, [join [lrange [dict keys $RINGS] 1 end] {, }])"
    }
    return [target $t]
}

# The ring specs of target tg (a stack's, or its block's).
proc ::sp::layout::guard_rings {tg} {
    variable RINGS
    if {[dict exists $tg kind] && [dict get $tg kind] eq "stack"} { return [dict get $RINGS stack] }
    if {[dict exists $tg block]} { return [dict get $RINGS [dict get $tg block]] }
    return [dict get $RINGS [dict get $tg name]]
}

# Run the check on tg's GDS (rings: its specs; default the target's own).
# Returns {ok lines}: lines the check's RESULT lines, also written to
# <dir>/guard.txt.  A check that cannot run fails with its own line: KLayout
# exiting with an error, or a run without its verdict line.
proc ::sp::layout::guard {tg {rings {}}} {
    variable RING_PITCH
    if {$rings eq ""} { set rings [guard_rings $tg] }
    set name [dict get $tg name]
    set rc [catch {::sp::hexec klayout -b -r [file join [::sp::root] layout guardring.py] \
        -rd gds=[dict get $tg gds] -rd cell=$name -rd block=$name -rd pitch=$RING_PITCH \
        -rd rings=$rings 2>@1} out]
    set lines [lmap l [split $out \n] {expr {[string match RESULT* $l] ? $l : [continue]}}]
    set ok [regexp -line {^RESULT guard pass$} $out]
    if {$rc} {
        set ok 0
        set why [lindex [lmap l [split $out \n] {expr {[regexp {Error|error|exception} $l] ? $l : [continue]}}] 0]
        lappend lines "RESULT error $name: KLayout exited with an error: [expr {$why ne {} ? $why : [lindex [split $out \n] end]}]"
    } elseif {![regexp -line {^RESULT guard (pass|fail)$} $out]} {
        set ok 0
        lappend lines "RESULT error $name: the guard-ring check wrote no verdict line (cut short)"
    }
    if {$rc || ![regexp -line {^RESULT guard (pass|fail)$} $out]} { lappend lines "RESULT guard fail" }
    file mkdir [dict get $tg dir]
    ::sp::sim::write_atomic [file join [dict get $tg dir] guard.txt] [join $lines \n]\n
    return [list $ok $lines]
}

# The failure lines of a guard result (for a command's error message).
proc ::sp::layout::guard_fails {lines} {
    return [lmap l $lines {expr {[regexp {^RESULT (fail|error) (.*)$} $l -> - m] ? $m : [continue]}}]
}

# ---------------------------------------------------------------- extraction
# Magic extraction with parasitic R and C, then the simulation view
# build/stacks/<name>/<name>.ext.spice (same subckt name and pins as the
# schematic view).  docs/layout.md "Extracted view" says what is done and why:
#  * every extracted p+ finger (dpantenna) -> spd_pn (models/stackpad.lib),
#    at its own node of the extracted metal network;
#  * every n-well tub -> spd_nw with the tub's drawn area and perimeter, on
#    the tub's cathode node (Magic has no n-well/p-sub device and no n-well
#    capacitance in its deck: without this the tub junctions would be lost);
#  * the substrate resistor network (Magic: 3 kohm/sq p-well) is merged into
#    the SUB pin: the tile's substrate is tied by the guard ring;
#  * force metal: Magic's extresist crashes on metal-resistor devices (magic
#    issue #528), so the rm7 segment is cut in the copy that extresist sees
#    and put back as the resistor the plain extraction gives it, between PAD
#    and the SENSE-net node nearest to where it joins the landing.
proc ::sp::layout::pex {tg} {
    set name [dict get $tg name]
    set path [file join [::sp::stackdir $name] $name.ext.spice]
    ::sp::sim::write_atomic $path [lindex [pex_view $tg] 0]
    return $path
}

# The extracted view's text of tg's cell (the stack's generator info
# <dir>/<name>.layout.tcl and its Magic cell <dir>/<name>.mag; the work in
# <dir>/pex), and the nodes of its resistor network nearest to the points
# (dict key -> {net x y}, um in the cell's coordinates: ::sp::layout::
# nearest_rnode), kept by the reduction.  The central block extracts the
# stack with its own top-level wiring this way (::sp::cllay::central_pex).
# Returns {text nodes}, nodes a dict key -> node.
proc ::sp::layout::pex_view {tg {points {}}} {
    need $tg mag
    set dir [dict get $tg dir]
    set name [dict get $tg name]
    set info [info_of $tg]
    set pdir [file join $dir pex]
    file delete -force $pdir
    file mkdir $pdir
    # the force metal's resistance from the plain extraction (LVS netlist)
    set lvsnet [extract_lvs $tg]
    set rf [force_r $lvsnet]
    lassign [dict get $info force] fx1 fy1 fx2 fy2
    # the internal nodes' names (on a strap of each; not in the drawn cell)
    set labels {}
    if {[dict exists $info nodelabels]} {
        foreach l [dict get $info nodelabels] {
            lassign $l n layer x1 y1 x2 y2
            lappend labels "box values ${x1}um ${y1}um ${x2}um ${y2}um" "label $n c $layer"
        }
    }
    set raw [magic_rc $tg $pdir [list {*}$labels "box values ${fx1}um ${fy1}um ${fx2}um ${fy2}um" \
        "erase [dict get $info forcelayer]"] [finger_cuts $info [dict get $tg d]]]
    set resext [file join $pdir $name.res.ext]
    # node nearest to the top end of the force metal (where it joins the landing)
    set node [nearest_rnode $resext SENSE [expr {($fx1+$fx2)/2.0}] $fy2]
    set nodes [dict create]
    dict for {k p} $points { dict set nodes $k [nearest_rnode $resext {*}$p] }
    set alias [ext_aliases [file join $pdir $name.ext]]
    set tubnodes [tub_nodes $raw $resext $info [dict get $tg d]]
    set text [convert_pex $raw [file join $pdir $name.rc.spice] $name $info $rf $node [dict get $tg d] $alias $tubnodes \
        [dict values $nodes]]
    return [list $text $nodes]
}

# Magic commands that cut the contact rows of every finger of the
# extraction copy into pieces, so that extresist lets each finger's current
# into its Metal1 at one point per piece (the piece's contact, ~17 ohm / its
# cuts) instead of one point per finger: cuts 10 nm wide through the contact
# rows only (the p+ and n+ diffusions and the n-well stay whole, so each
# finger stays one device and each diode one n-well node: the device count
# and the bench times stay as they were), Metal1 painted back over each cut.
# The cuts: at both edges of every strap crossing (the piece under a strap
# feeds its vias directly) and midway between neighbouring straps.  Only the
# copy extresist reads is cut: the capacitances come from the drawn cell.
proc ::sp::layout::finger_cuts {info d} {
    if {![dict exists $info diodes]} { return {} }
    set R [dict get $info rules]
    set ns [dict get $R ns]
    set ws [dict get $R ws]
    set w1 [dict get $R w1]
    set fl [dict get $d finger_l]
    set P [::sp::geom::pitch $fl]
    set NT $::sp::geom::NTAP_W
    set SP $::sp::geom::PN_SP
    set wcut 0.01
    # the p+ contact tile's half height (::lay::stack::diode)
    set hc [expr {min($fl/2.0 - 0.07, $w1/2.0 - 0.05)}]
    set cmds {}
    foreach dd [dict get $info diodes] {
        lassign $dd ox oy nf fw
        set cs {}
        for {set i 0} {$i < 2*$ns} {incr i} { lappend cs [expr {($i + 0.5)*$fw/(2.0*$ns)}] }
        set xs {}
        foreach c $cs { lappend xs [expr {$c - $ws/2.0}] [expr {$c + $ws/2.0}] }
        for {set i 1} {$i < 2*$ns} {incr i} { lappend xs [expr {$i*$fw/(2.0*$ns)}] }
        foreach xl [lsort -real $xs] {
            if {$xl < 0.3 || $xl > $fw - 0.3} continue
            set x [::lay_snap [expr {$ox + $xl - $wcut/2.0}]]
            set x2 [expr {$x + $wcut}]
            for {set k 0} {$k <= $nf} {incr k} {
                set y0 [expr {$oy + $k*$P}]
                set yc [expr {$y0 + $NT/2.0}]
                lappend cmds "box values ${x}um [::lay_snap [expr {$y0 + 0.07}]]um ${x2}um [::lay_snap [expr {$y0 + $NT - 0.07}]]um" \
                    "erase nsc" "paint nsd" \
                    "box values ${x}um [::lay_snap [expr {$yc - $w1/2.0}]]um ${x2}um [::lay_snap [expr {$yc + $w1/2.0}]]um" "paint m1"
                if {$k < $nf} {
                    set yc [expr {$y0 + $NT + $SP + $fl/2.0}]
                    lappend cmds "box values ${x}um [::lay_snap [expr {$yc - $hc}]]um ${x2}um [::lay_snap [expr {$yc + $hc}]]um" \
                        "erase pdic" "paint pdiode" \
                        "box values ${x}um [::lay_snap [expr {$yc - $w1/2.0}]]um ${x2}um [::lay_snap [expr {$yc + $w1/2.0}]]um" "paint m1"
                }
            }
        }
    }
    # the via arrays of straps and strips, cut every ~2 um (::lay::stack::viacut)
    if {[dict exists $info viacuts]} {
        set MET {{} m1 m2 m3 m4 m5 m6 m7}
        foreach c [dict get $info viacuts] {
            lassign $c x1 y1 x2 y2 lo hi
            lappend cmds "box values ${x1}um ${y1}um ${x2}um ${y2}um"
            for {set m $lo} {$m < $hi} {incr m} { lappend cmds "erase via$m" }
            for {set m $lo} {$m <= $hi} {incr m} { lappend cmds "paint [lindex $MET $m]" }
        }
    }
    return $cmds
}
proc ::lay_snap {v} { format %.3f [expr {round($v / 0.005) * 0.005}] }

# Magic's R+C extraction of a copy of tg's cell in pdir: the Magic commands
# pre edit the copy first; the plain extraction with coupling capacitances
# -> <name>.rc.spice; then the commands mid (edits extresist must not see,
# the cell re-extracted after them); then extresist -> <name>.pex.spice,
# whose path is returned, and <name>.res.ext (the resistor network's nodes).
proc ::sp::layout::magic_rc {tg pdir pre {mid {}}} {
    set name [dict get $tg name]
    file copy -force [dict get $tg mag] [file join $pdir $name.mag]
    set s [list "load $name" "select top cell" {*}$pre "extract all" \
        "ext2spice lvs" "ext2spice cthresh 0" "ext2spice -o [file join $pdir $name.rc.spice]"]
    if {[llength $mid]} { lappend s {*}$mid "select top cell" "extract all" }
    lappend s "ext2sim labels on" "ext2sim" \
        "extresist tolerance 10" "extresist all" \
        "ext2spice lvs" "ext2spice cthresh 0" "ext2spice extresist on" \
        "ext2spice -o [file join $pdir $name.pex.spice]"
    magic $pdir pex [join $s \n]
    set raw [file join $pdir $name.pex.spice]
    if {![file exists $raw]} { return -code error "magic wrote no $raw" }
    return $raw
}

proc ::sp::layout::force_r {lvsnet} {
    set fh [open $lvsnet r]; set t [read $fh]; close $fh
    set rs [regexp -all -inline -line {^R\S*\s+(?:PAD\s+SENSE|SENSE\s+PAD)\s+(\S+)} $t]
    if {[llength $rs] != 2} {
        return -code error "no single PAD-SENSE metal resistor in $lvsnet"
    }
    return [lindex $rs 1]
}

# rnode lines of a .res.ext: rnode "NAME" ... x y (internal units, scale line)
proc ::sp::layout::nearest_rnode {resext net x y} {
    set fh [open $resext r]; set t [read $fh]; close $fh
    set unit 0.005
    if {[regexp -line {^scale\s+(\S+)\s+(\S+)\s+(\S+)} $t -> a b c]} {
        set unit [expr {$c / 100.0}]
    }
    set best {}
    set bd 1e99
    foreach {- n px py} [regexp -all -inline -line "^rnode \"(${net}(?:\\.\\S+)?)\" \\S+ \\S+ (-?\\d+) (-?\\d+)" $t] {
        set dd [expr {hypot($px*$unit - $x, $py*$unit - $y)}]
        if {$dd < $bd} { set bd $dd; set best $n }
    }
    if {$best eq ""} { return $net }
    return $best
}

# Turn Magic's R+C netlist into the stack's extracted simulation view.
# Names Magic merged into one node ("equiv" lines of a .ext): dict
# label -> the node's name.  A tub whose label lost to another name (a short)
# then still hangs on its real node.
proc ::sp::layout::ext_aliases {ext} {
    set fh [open $ext r]; set t [read $fh]; close $fh
    set nodes {}
    foreach {- n} [regexp -all -inline -line {^node "([^"]+)"} $t] { dict set nodes $n 1 }
    set a [dict create]
    foreach {- x y} [regexp -all -inline -line {^equiv "([^"]+)" "([^"]+)"} $t] {
        if {[dict exists $nodes $x]} { dict set a $y $x } else { dict set a $x $y }
    }
    return $a
}

# The node of each tub in the extracted network: of the diodes' cathode
# nodes (the n-well pieces of finger_cuts), the one nearest the tub's centre.
# Returns a list in the order of the info's tubs ({} where none is found:
# the tub then hangs on its net's root node).
proc ::sp::layout::tub_nodes {raw resext info d} {
    if {![dict exists $info diodes]} { return {} }
    set fh [open $raw r]; set t [read $fh]; close $fh
    regsub -all {\n\+} $t { } t
    set cat [dict create]
    foreach {- k} [regexp -all -inline -line {^X\S+\s+\S+\s+(\S+)\s+dpantenna} $t] { dict set cat $k 1 }
    set fh [open $resext r]; set r [read $fh]; close $fh
    set unit 0.005
    if {[regexp -line {^scale\s+(\S+)\s+(\S+)\s+(\S+)} $r -> a b c]} { set unit [expr {$c / 100.0}] }
    set pos [dict create]
    foreach {- n px py} [regexp -all -inline -line {^rnode "(\S+)" \S+ \S+ (-?\d+) (-?\d+)} $r] {
        if {[dict exists $cat $n]} { dict set pos $n [list [expr {$px*$unit}] [expr {$py*$unit}]] }
    }
    set P [::sp::geom::pitch [dict get $d finger_l]]
    set out {}
    foreach dd [dict get $info diodes] {
        lassign $dd ox oy nf fw a k
        set xc [expr {$ox + $fw/2.0}]
        set yc [expr {$oy + ($nf*$P + $::sp::geom::NTAP_W)/2.0}]
        set best {}; set bd 1e99
        dict for {n xy} $pos {
            if {[lindex [split $n .] 0] ne $k} continue
            set dist [expr {hypot([lindex $xy 0] - $xc, [lindex $xy 1] - $yc)}]
            if {$dist < $bd} { set bd $dist; set best $n }
        }
        lappend out $best
    }
    return $out
}

proc ::sp::layout::convert_pex {raw rc name info rf fnode d {alias {}} {tubnodes {}} {keepnodes {}}} {
    set out {}
    lappend out "* stack $name -- extracted view (Magic R+C extraction of the generated layout); build product, do not edit"
    lappend out "* p+ fingers -> spd_pn, n-well tubs -> spd_nw (models/stackpad.lib); substrate network merged into SUB;"
    lappend out "* force metal Rforce = Magic's resistance of the drawn TopMetal1 strap (docs/layout.md)"
    lappend out ".subckt $name PAD SENSE RET SUB"
    lassign [pex_body $raw $rc {^SUB(\.\S+)?$} SUB {dpantenna spd_pn}] body nd nr nc
    # n-well tie contacts: Magic's extraction chains an n+ tap contact (nsc)
    # through three planes (n-well, n+ diffusion, Metal1), a contact
    # resistance (17 ohm / cuts) on each step: twice the kit's 17 ohm per
    # cut (measured on single stripes: 34.6 ohm for one cut, 0.496 ohm for
    # the 70 of a 23.98 um stripe; the p+ contacts and the vias come out as
    # 17 and 9 ohm per cut).  There is no contact between the n-well and its
    # n+ tap (the well's spreading resistance is inside the diode model's
    # rs): every resistor at an n-well node (a diode piece's cathode) is
    # such a contact and is halved.
    set cat [dict create]
    foreach line $body {
        if {[regexp {^X\S+ \S+ (\S+) spd_pn } $line -> k]} { dict set cat $k 1 }
    }
    set nhalf 0
    set body [lmap line $body {
        if {[regexp {^(R\S+) (\S+) (\S+) \{max\((\S+), spd_rmin\)\} ac=(\S+)$} $line -> rn a b v -]
            && ([dict exists $cat $a] || [dict exists $cat $b])} {
            incr nhalf
            set v [expr {$v / 2.0}]
            set line "$rn $a $b {max($v, spd_rmin)} ac=$v"
        }
        set line
    }]
    lappend out "* n-well tie contacts halved (Magic counts 2 x 17 ohm per cut): $nhalf resistors"
    # exact reduction of the resistor network (no capacitor sits on an
    # internal node: DC and AC unchanged): every node that is no pin, no
    # device or tub terminal, no capacitor node and not the force metal's
    # node is eliminated when it has at most three neighbours
    set keep [dict create PAD 1 SENSE 1 RET 1 SUB 1 $fnode 1]
    foreach line $body {
        set f [regexp -all -inline {\S+} $line]
        switch -glob -- [lindex $f 0] {
            R* { }
            C* { dict set keep [lindex $f 1] 1; dict set keep [lindex $f 2] 1 }
            default { dict set keep [lindex $f 1] 1; dict set keep [lindex $f 2] 1 }
        }
    }
    foreach n [concat $tubnodes $keepnodes] { if {$n ne ""} { dict set keep $n 1 } }
    foreach tub [dict get $info tubs] { dict set keep [lindex $tub 0] 1 }
    set nr0 $nr
    lassign [reduce_r $body $keep] body nr
    lappend out "* resistor network reduced exactly (series, parallel, star-mesh): $nr0 -> $nr resistors"
    lappend out {*}$body
    # n-well tubs: drawn size from lib/geometry.tcl (the generator's source)
    set i 0
    foreach tub [dict get $info tubs] {
        lassign $tub net kind p j
        if {[dict exists $alias $net]} { set net [dict get $alias $net] }
        if {[lindex $tubnodes $i] ne ""} { set net [lindex $tubnodes $i] }
        if {$kind eq "F"} {
            set g [::sp::geom::diode [dict get $d fingers] [dict get $d finger_w] [dict get $d finger_l] [::sp::geom::gap $d]]
        } else {
            set g [::sp::geom::diode [dict get $d fingers_bwd] [dict get $d finger_w_bwd] [dict get $d finger_l] [::sp::geom::gap $d]]
        }
        incr i
        lappend out [format "XT%d %s SUB spd_nw %s" $i $net [::sp::geom::tub_params $g]]
    }
    lappend out "Rforce PAD $fnode {max($rf, spd_rmin)} ac=$rf"
    lappend out ".ends $name"
    lappend out "* $nd fingers, $i tubs, $nr resistors, $nc capacitors"
    return [join $out \n]\n
}

# Exact reduction of the resistor lines of an extracted body (lines of
# pex_body: "Rn a b {max(v, spd_rmin)} ac=v"; other lines kept as they are):
# nodes not in dict keep with one, two or three neighbours are eliminated
# (star-mesh: the node's conductances g_i become g_i g_j / sum g between
# each pair of its neighbours, added in parallel to what is there), and
# nodes with up to eight neighbours when that adds no more resistors than
# it removes, until none is left.  Returns {lines nresistors}.
proc ::sp::layout::reduce_r {body keep} {
    set other {}
    set adj [dict create]
    foreach line $body {
        if {![regexp {^R\S+ (\S+) (\S+) \{max\(\S+, spd_rmin\)\} ac=(\S+)$} $line -> a b v]} {
            lappend other $line
            continue
        }
        if {$a eq $b} continue
        set g [expr {1.0/max($v, 1e-6)}]
        foreach {x y} [list $a $b $b $a] {
            set old 0.0
            if {[dict exists $adj $x $y]} { set old [dict get $adj $x $y] }
            dict set adj $x $y [expr {$old + $g}]
        }
    }
    set todo [dict keys $adj]
    while {[llength $todo]} {
        set next {}
        foreach n $todo {
            if {[dict exists $keep $n] || ![dict exists $adj $n]} continue
            set nb [dict get $adj $n]
            set deg [dict size $nb]
            if {$deg > 8} continue
            if {$deg > 3} {
                # eliminated only when it adds no more resistors than it removes
                set ms [dict keys $nb]
                set miss 0
                for {set i 0} {$i < $deg} {incr i} {
                    for {set j [expr {$i+1}]} {$j < $deg} {incr j} {
                        if {![dict exists $adj [lindex $ms $i] [lindex $ms $j]]} { incr miss }
                    }
                }
                if {$miss > $deg} continue
            }
            set G 0.0
            dict for {m g} $nb { set G [expr {$G + $g}] }
            set ms [dict keys $nb]
            foreach m $ms { dict unset adj $m $n; lappend next $m }
            for {set i 0} {$i < [llength $ms]} {incr i} {
                for {set j [expr {$i+1}]} {$j < [llength $ms]} {incr j} {
                    set x [lindex $ms $i]; set y [lindex $ms $j]
                    set g [expr {[dict get $nb $x]*[dict get $nb $y]/$G}]
                    set old 0.0
                    if {[dict exists $adj $x $y]} { set old [dict get $adj $x $y] }
                    dict set adj $x $y [expr {$old + $g}]
                    dict set adj $y $x [expr {$old + $g}]
                }
            }
            dict unset adj $n
        }
        set todo [lsort -unique $next]
    }
    set out $other
    set k 0
    foreach x [lsort [dict keys $adj]] {
        dict for {y g} [dict get $adj $x] {
            if {[string compare $x $y] >= 0} continue
            set v [format %.6g [expr {1.0/$g}]]
            lappend out "R_r[incr k] $x $y {max($v, spd_rmin)} ac=$v"
        }
    }
    return [list $out $k]
}

# The body of an extracted view from Magic's R+C netlist raw: every device
# through devmap (kit device -> model; each becomes "<model> nf=1 w l" at
# its own nodes of the metal network; any other device is an error), every
# resistor written {max(R, spd_rmin)} ac=R (the DC floor spd_rmin is the
# model section's, models/stackpad.lib; AC analyses use R); the
# capacitances from the plain extraction rc (extresist's own node
# capacitances ignore shielding, each metal of a stack counted to the
# substrate), lumped at each net's root node.  Nodes matching subre (none
# when "") are merged into subnet.
# Returns {lines ndevices nresistors ncapacitors}.
proc ::sp::layout::pex_body {raw rc subre subnet devmap} {
    set fh [open $raw r]; set t [read $fh]; close $fh
    set fh [open $rc r]; set tc [read $fh]; close $fh
    # join continuation lines
    regsub -all {\n\+} $tc { } tc
    regsub -all {\n\+} $t { } t
    set out {}
    set nd 0; set nr 0; set nc 0
    foreach line [split $t \n] {
        set line [string trim $line]
        if {$line eq "" || [string match {\**} $line] || [string match .* $line]} continue
        set f [regexp -all -inline {\S+} $line]
        switch -glob -- [lindex $f 0] {
            X* {
                if {![dict exists $devmap [lindex $f 3]]} {
                    return -code error "unexpected device in extraction: $line"
                }
                set p [dict create]
                foreach kv [lrange $f 4 end] {
                    lassign [split $kv =] k v
                    dict set p $k [expr {[string map {u e-6 m e-3} $v] * 1e6}]
                }
                lappend out [format "%s %s %s %s nf=1 w=%.4g l=%.4g" [lindex $f 0] \
                    [lindex $f 1] [lindex $f 2] [dict get $devmap [lindex $f 3]] [dict get $p w] [dict get $p l]]
                incr nd
            }
            R* {
                lassign $f n a b v
                if {$subre ne "" && [regexp $subre $a]} { set a $subnet }
                if {$subre ne "" && [regexp $subre $b]} { set b $subnet }
                if {$a eq $b} continue
                lappend out "$n $a $b {max($v, spd_rmin)} ac=$v"
                incr nr
            }
            C* {
                # extresist's own node capacitances: not used (above)
                continue
            }
            default {
                return -code error "unexpected line in extraction: $line"
            }
        }
    }
    # Magic writes the coupling capacitors in an order (and each one's two
    # nodes in an order) that changes from run to run; the element order
    # moves the marginal figures in their fourth digit (the extracted 12x12's
    # hd2_hd3 at ff, -0.9539 against -0.9536 dB): written in one order, each
    # with its nodes sorted and the lines sorted as text
    set cs {}
    foreach line [split $tc \n] {
        set f [regexp -all -inline {\S+} [string trim $line]]
        if {![string match C* [lindex $f 0]]} continue
        lassign $f n a b v
        if {$subre ne "" && [regexp $subre $a]} { set a $subnet }
        if {$subre ne "" && [regexp $subre $b]} { set b $subnet }
        if {$a eq $b} continue
        lappend cs [list {*}[lsort [list $a $b]] $v]
    }
    foreach c [lsort $cs] {
        lappend out "C_C$nc [join $c { }]"
        incr nc
    }
    return [list $out $nd $nr $nc]
}

# ---------------------------------------------------------------- commands
# Each check is its own command with an exit code (non-zero = failed).

proc ::sp::cmd_layout {argv} {
    set o [::sp::opts $argv {}]
    if {[llength [dict get $o args]] != 1} { return -code error "usage: stackpad layout TARGET" }
    set tg [::sp::layout::target [lindex [dict get $o args] 0]]
    set info [::sp::layout::draw $tg]
    set R [dict get $info rules]
    puts "layout [dict get $tg name]: [dict get $tg gds]"
    puts [format "  HBM 2 kV: %.3f A per string, %.3f A per finger, %.3f A per strap" \
        [dict get $R istring] [dict get $R ifinger] [dict get $R istrap]]
    set rows [expr {[dict exists $R rows] ? [dict get $R rows] : 1}]
    set sbot [expr {[dict exists $R sbot] ? [dict get $R sbot] : 3}]
    set ncut [expr {int(floor(([dict get $R ws] - 0.11 + 0.22)/0.41))}]
    puts [format "  Metal1 fingers %.2f um; %d+%d straps per diode on Metal%d..Metal%d, %.2f um wide; %d Via1 per crossing needed, %d x %d placed" \
        [dict get $R w1] [dict get $R ns] [dict get $R ns] $sbot [dict get $R top] [dict get $R ws] [dict get $R nvia] $rows $ncut]
    puts [format "  strap plan: estimated crossing-via R %.3f ohm per diode, anode-cathode C %.1f fF per diode (figure of merit %.3f ohm)" \
        [dict get $R rvia] [dict get $R cest] [dict get $R cost]]
    lassign [dict get $info bbox] x1 y1 x2 y2
    puts [format "  cell %.2f um x %.2f um = %.0f um^2" [expr {$x2-$x1}] [expr {$y2-$y1}] [expr {($x2-$x1)*($y2-$y1)}]]
}

proc ::sp::cmd_drc {argv} {
    set o [::sp::opts $argv {deck both}]
    if {[llength [dict get $o args]] != 1} { return -code error "usage: stackpad drc TARGET \[-deck full|magic|both\]" }
    set tg [::sp::layout::target [lindex [dict get $o args] 0]]
    set deck [dict get $o deck]
    if {$deck ni {full magic both}} { return -code error "unknown -deck '$deck' (allowed: full, magic, both)" }
    set bad 0
    set rep {}
    # a deck left out by -deck is said so, in the output and in drc.txt
    # (never counted as 0); the command judges the decks it ran, a sign-off
    # needs both (cmd_signoff)
    if {$deck in {magic both}} {
        lassign [::sp::layout::drc_magic $tg] n why
        lappend rep "magic_drc\t$n"
        puts "Magic DRC [dict get $tg name]: $n error(s)"
        foreach w $why { puts "  $w" }
        if {$n} { incr bad }
    } else {
        lappend rep "magic_drc\tDRC not run (-deck $deck)"
        puts "Magic DRC [dict get $tg name]: DRC not run (-deck $deck)"
    }
    if {$deck in {full both}} {
        lassign [::sp::layout::drc_klayout $tg] n rules
        lappend rep "klayout_drc_full\t$n"
        puts "KLayout DRC (main + extra rules + antenna) [dict get $tg name]: $n error(s)"
        dict for {r c} $rules { puts "  $r: $c" }
        if {$n} { incr bad }
    } else {
        lappend rep "klayout_drc_full\tDRC not run (-deck $deck)"
        puts "KLayout DRC (main + extra rules + antenna) [dict get $tg name]: DRC not run (-deck $deck)"
    }
    ::sp::sim::write_atomic [file join [dict get $tg dir] drc.txt] [join $rep \n]\n
    if {$bad} { return -code error "DRC failed" }
}

# The deck a '-deck' choice leaves out ("" for both), as a sign-off names it.
proc ::sp::layout::deck_not_run {deck} {
    return [dict get {both {} magic {the kit's KLayout deck} full {Magic's deck}} $deck]
}

# Both LVS runs, netgen and the kit's KLayout LVS; fails when either fails.
# The verdict has three terms: netgen, the kit's LVS and the port order
# (lib/ports.tcl).  TARGET: a stack description, or a drawn block (clamp,
# dcpad, mux, scan, central: its layout folder as it is, the cell extracted
# again; ::sp::layout::block_lvs).
proc ::sp::cmd_lvs {argv} {
    if {[llength $argv] != 1} { return -code error "usage: stackpad lvs TARGET (a *.stack, clamp, dcpad, mux, scan or central)" }
    set t [lindex $argv 0]
    if {![string match *.stack $t]} {
        lassign [::sp::layout::block_lvs $t] ok L nok kok pok
        foreach l $L { puts $l }
        if {!$ok} { return -code error "LVS failed ([::sp::layout::lvs_terms $nok $kok $pok])" }
        puts "LVS $t: match (netgen, kit, port order)"
        return
    }
    set tg [::sp::layout::target $t]
    set name [dict get $tg name]
    lassign [::sp::layout::lvs $tg] ok why
    set out [file join [dict get $tg dir] comp.out]
    set kit [::sp::layout::kit_lvs $tg]
    set dir [dict get $tg dir]
    lassign [::sp::layout::ports_term $name stack [file join $dir $name.lvs_ref.spice] $kit [file join $dir $name.lvs.spice]] pok plines
    set L [list "lvs\t[expr {$ok ? "match" : "fail"}]"]
    foreach w $why { lappend L "lvs_problem\t$w" }
    lappend L "kit_lvs\t[expr {[dict get $kit ok] ? "match" : "fail"}]"
    foreach w [dict get $kit reasons] { lappend L "kit_lvs_problem\t$w" }
    lappend L {*}$plines
    ::sp::sim::write_atomic [file join [dict get $tg dir] lvs.txt] [join $L \n]\n
    if {$ok} {
        puts "LVS $name: match (pins and device sizes), $out"
    } else {
        puts "LVS $name: FAIL ($out)"
        foreach w $why { puts "  $w" }
    }
    ::sp::kitlvs::show $kit
    if {$pok} {
        puts "port order $name: [lindex [split [lindex $plines 0] \t] 1]"
    } else {
        puts "port order $name: FAIL"
        foreach l [lrange $plines 1 end] { puts "  [lindex [split $l \t] 1]" }
    }
    if {!$ok || ![dict get $kit ok] || !$pok} {
        return -code error "LVS failed ([::sp::layout::lvs_terms $ok [dict get $kit ok] $pok])"
    }
}

# "netgen and kit", "ports", ...: the failing terms of an LVS verdict.
proc ::sp::layout::lvs_terms {nok kok pok} {
    set t {}
    if {!$nok} { lappend t netgen }
    if {!$kok} { lappend t kit }
    if {!$pok} { lappend t "port order" }
    return [join $t { and }]
}

proc ::sp::cmd_guard {argv} {
    if {[llength $argv] != 1} { return -code error "usage: stackpad guard TARGET (a stack description, clamp, dcpad, mux or central)" }
    set tg [::sp::layout::guard_target [lindex $argv 0]]
    lassign [::sp::layout::guard $tg] ok lines
    foreach l $lines { puts "  $l" }
    if {!$ok} {
        return -code error "guard-ring check of [dict get $tg name] failed: [join [::sp::layout::guard_fails $lines] {; }]"
    }
    puts "guard ring [dict get $tg name]: closed, contacts along the ring within $::sp::layout::RING_PITCH um, Metal1 over it, on the net of its pin alone ([::sp::layout::guard_rings $tg])"
}

proc ::sp::cmd_pex {argv} {
    if {[llength $argv] != 1} { return -code error "usage: stackpad pex TARGET" }
    set tg [::sp::layout::target [lindex $argv 0]]
    set p [::sp::layout::pex $tg]
    puts "extracted view: $p"
}

# The options of a sign-off command (signoff, clamp_signoff, mux_signoff,
# central_signoff), every one checked before anything is drawn, run or
# deleted (issue 42).  defaults: option -> default value (::sp::opts: an
# unknown option is refused, naming the allowed ones); allowed: option ->
# {one WORDS} (one of them), {some WORDS} (a list of one or more of them,
# each once) or {any WORDS} (a list of none or more, each once); the corners
# are the ones lib/corners.tcl knows.  A refusal names the option, the
# value and what is allowed.
proc ::sp::layout::signoff_opts {argv defaults allowed} {
    if {[catch {::sp::opts $argv $defaults} o]} {
        return -code error -errorcode {STACKPAD INPUT} $o
    }
    dict for {k a} $allowed {
        lassign $a how words
        set v [dict get $o $k]
        set ok [expr {![catch {llength $v} n]}]
        if {$ok && $how ne "one"} {
            # a list ("" or {} from a shell: none)
            set v [lsearch -all -inline -not $v {}]
            set n [llength $v]
            dict set o $k $v
        }
        switch -- $how {
            one {
                if {$v ni $words} {
                    return -code error -errorcode {STACKPAD INPUT} "-$k '$v' (allowed: [join $words {, }])"
                }
                continue
            }
            some { set what "one or more of [join $words {, }]"; if {$ok && !$n} { set ok 0 } }
            any  { set what "none, or one or more of [join $words {, }]" }
        }
        set bad [expr {$ok ? [lmap x $v {expr {$x in $words ? [continue] : $x}}] : {}}]
        if {$ok && [llength $bad]} {
            return -code error -errorcode {STACKPAD INPUT} \
                "-$k '$v': '[lindex $bad 0]' (allowed: $what)"
        }
        if {$ok && [llength [lsort -unique $v]] != $n} {
            return -code error -errorcode {STACKPAD INPUT} "-$k '$v' names one twice (allowed: $what, each once)"
        }
        if {!$ok} { return -code error -errorcode {STACKPAD INPUT} "-$k '$v' (allowed: $what)" }
    }
    return $o
}

# The result file of a bench, view and corner of a results folder (a stack
# description's name: what ::sp::cmd_bench writes).
proc ::sp::layout::result_file {folder bench view corner} {
    file join [::sp::build] results $folder ${bench}_${view}_$corner.tsv
}

# The verdict's items (::sp::spec::verdict) of benches on views at corners,
# from results folder folder.
proc ::sp::layout::verdict_items {folder benches views corners} {
    set items {}
    foreach b $benches {
        foreach v $views {
            foreach c $corners { lappend items [list [result_file $folder $b $v $c] $b $v $c] }
        }
    }
    return $items
}

# Sign-off of one target: draw, DRC (full KLayout deck + Magic), LVS, guard
# ring, extraction, the benches on both views; report
# build/stacks/<name>/layout/signoff.md; then the verdict of every spec row
# the benches measured (::sp::spec::verdict: the table, judged against
# spec/spec.tsv, listed misses from spec/open.tsv).  Exit code non-zero
# when a check (DRC, LVS, guard ring) or a bench fails, or a row fails that
# spec/open.tsv does not list.  Every option is checked before anything is
# drawn, run or deleted.
proc ::sp::cmd_signoff {argv} {
    set o [::sp::layout::signoff_opts $argv \
        [list form short corners {tt ss ff} benches $::sp::layout::STACK_BENCHES deck both run 1] \
        [list form {one {short long}} corners [list some [::sp::corners::names]] \
            benches [list any $::sp::layout::STACK_BENCHES] deck {one {full magic both}} run {one {0 1}}]]
    if {[llength [dict get $o args]] != 1} {
        return -code error -errorcode {STACKPAD INPUT} "usage: stackpad signoff TARGET \[-form short|long\] \[-corners C\] \[-benches B\] \[-deck full|magic|both\] \[-run 0|1\]"
    }
    set src [lindex [dict get $o args] 0]
    set tg [::sp::layout::target $src]
    set name [dict get $tg name]
    set corners [dict get $o corners]
    set t0 [clock seconds]
    set fails {}
    set rep {}
    # the verdicts of DRC, LVS and the guard ring, kept beside the layout
    # for the report of a later '-run 0' (the job pool's last step)
    set checks [file join [dict get $tg dir] signoff_checks.tsv]
    set deck [dict get $o deck]
    if {$deck ni {full magic both}} { return -code error "unknown -deck '$deck' (allowed: full, magic, both)" }
    if {[dict get $o run]} {
        ::sp::cmd_layout [list $src]
        foreach {step cmd} [list drc [list ::sp::cmd_drc [list $src -deck $deck]] \
                                 lvs [list ::sp::cmd_lvs [list $src]] \
                                 guard [list ::sp::cmd_guard [list $src]]] {
            if {[catch $cmd msg]} {
                lappend fails "$step: $msg"
                dict set rep $step FAIL
            } else {
                dict set rep $step pass
            }
        }
        # a sign-off with one DRC deck left out is no sign-off: its verdict
        # says which deck did not run (the report of '-run 0' reads it)
        set skip [::sp::layout::deck_not_run $deck]
        if {$skip ne ""} {
            lappend fails "drc: DRC not run: $skip (-deck $deck)"
            dict set rep drc "[expr {[dict get $rep drc] eq {pass} ? {} : {FAIL; }}]DRC not run: $skip (-deck $deck)"
        }
        ::sp::sim::write_atomic $checks [join [lmap {k v} $rep {string cat $k \t $v}] \n]\n
        ::sp::cmd_pex [list $src]
        # each string's wiring R and C (wire.tsv, the datasheet's)
        ::sp::layout::wire_rc $tg
    } else {
        # -run 0: no layout, no bench: the report from the verdicts the
        # layout job kept and the results the bench jobs wrote
        if {![file exists $checks]} {
            return -code error "signoff -run 0: no $checks (run 'stackpad signoff $src -benches {}' first)"
        }
        foreach line [split [string trim [::sp::sim::readfile $checks]] \n] {
            lassign [split $line \t] k v
            dict set rep $k $v
            if {$v ne "pass"} { lappend fails "$k: $v (signoff_checks.tsv)" }
        }
        # a check without its verdict line did not run
        foreach k {drc lvs guard} {
            if {![dict exists $rep $k]} {
                lappend fails "$k: [::sp::layout::check_name $k] not run (no '$k' line in $checks)"
            }
        }
    }
    set info [::sp::layout::info_of $tg]
    # benches: extracted view, and the schematic view beside it
    # (-benches "" or {} from a shell: none; signoff_opts)
    set benches [dict get $o benches]
    foreach b [expr {[dict get $o run] ? $benches : {}}] {
        foreach view {schematic extracted} {
            # the schematic view only where no fresh result is there (one
            # whose recorded inputs are all unchanged, ::sp::spec::fresh)
            if {$view eq "schematic"} {
                set have 1
                foreach c $corners {
                    if {![::sp::spec::fresh [::sp::layout::result_file $name $b schematic $c]]} { set have 0 }
                }
                if {$have} continue
            }
            if {[catch {::sp::cmd_bench [list $b $src -corners $corners -view $view -form [dict get $o form]]} msg]} {
                lappend fails "bench $b $view: $msg"
            }
        }
    }
    set vf [::sp::spec::verdict [::sp::layout::verdict_items $name $benches {schematic extracted} $corners]]
    set rfails [lmap r $vf {expr {[dict get $r listed] ? [continue] : "row [dict get $r name]: [dict get $r why]"}}]
    ::sp::layout::report $tg $info $rep $corners $benches [concat $fails $rfails] [expr {[clock seconds]-$t0}]
    ::sp::spec::verdict_close "signoff of $name" $vf $fails \
        "signoff $name: DRC clean (the kit's KLayout deck and Magic's), LVS match, guard ring proven, extracted view [file join [::sp::stackdir $name] $name.ext.spice]"
}

# The name of a sign-off check in a "not run" line.
proc ::sp::layout::check_name {k} {
    return [dict get {drc DRC lvs LVS guard {guard-ring check}} $k]
}

# Results of one bench/view/corner as a dict param -> value ({} if missing).
proc ::sp::layout::results {name bench view corner} {
    set f [result_file $name $bench $view $corner]
    set r [dict create]
    if {![file exists $f]} { return $r }
    set fh [open $f r]; set t [read $fh]; close $fh
    foreach line [lrange [split [string trim $t] \n] 1 end] {
        set c [split $line \t]
        dict set r [lindex $c 4] [lindex $c 5]
    }
    return $r
}

proc ::sp::layout::report {tg info rep corners benches fails secs} {
    set name [dict get $tg name]
    set dir [dict get $tg dir]
    set R [dict get $info rules]
    lassign [dict get $info bbox] x1 y1 x2 y2
    lassign [dict get $info ring] gx1 gy1 gx2 gy2
    set L {}
    lappend L "# Layout sign-off: $name" ""
    lappend L "Generated by \`tclsh stackpad signoff [dict get $tg src]\` ($secs s); build product." ""
    lappend L "!\[layout\]($name.png)" ""
    lappend L "| item | value |" "|---|---|"
    lappend L [format "| cell (pins included) | %.2f um x %.2f um = %.0f um^2 |" [expr {$x2-$x1}] [expr {$y2-$y1}] [expr {($x2-$x1)*($y2-$y1)}]]
    lappend L [format "| inside the guard ring (outer edge) | %.2f um x %.2f um = %.0f um^2 |" [expr {$gx2-$gx1}] [expr {$gy2-$gy1}] [expr {($gx2-$gx1)*($gy2-$gy1)}]]
    lappend L [format "| HBM 2 kV current | %.3f A per string, %.3f A per finger, %.3f A per strap |" [dict get $R istring] [dict get $R ifinger] [dict get $R istrap]]
    lappend L [format "| metal | Metal1 fingers %.2f um; %d+%d straps/diode on Metal3..Metal%d, %.2f um; %d Via1/crossing |" [dict get $R w1] [dict get $R ns] [dict get $R ns] [dict get $R top] [dict get $R ws] [dict get $R nvia]]
    foreach k {drc lvs guard} {
        set v [expr {[dict exists $rep $k] ? [dict get $rep $k] : "[check_name $k] not run"}]
        lappend L "| $k | $v |"
    }
    foreach f {drc.txt lvs.txt guard.txt} {
        set p [file join $dir $f]
        if {[file exists $p]} {
            set fh [open $p r]; set t [string trim [read $fh]]; close $fh
            lappend L "| $f | [string map [list \n {; } \t { }] $t] |"
        }
    }
    set wf [file join $dir wire.tsv]
    if {[file exists $wf]} {
        lappend L "" "## Wiring per string (stackpad wire, wire.tsv)" "" "| string | quantity | value |" "|---|---|---|"
        foreach line [lrange [split [string trim [::sp::sim::readfile $wf]] \n] 1 end] {
            lassign [split $line \t] - item q v u
            if {$q in {r_fwd r_bwd c_ak_mean r_string}} { lappend L "| $item | $q | $v $u |" }
        }
    }
    lappend L "" "## Pre- against post-layout" ""
    lappend L "| param | corner | schematic | extracted | change |" "|---|---|---|---|---|"
    foreach b $benches {
        foreach c $corners {
            set s [results $name $b schematic $c]
            set e [results $name $b extracted $c]
            dict for {p v} $e {
                set sv [expr {[dict exists $s $p] ? [dict get $s $p] : "-"}]
                set ch "-"
                if {[string is double -strict $sv] && $sv != 0} { set ch [format %+.1f%% [expr {100.0*($v-$sv)/$sv}]] }
                lappend L "| $p | $c | $sv | $v | $ch |"
            }
        }
    }
    # C(f) and RL(f), schematic against extracted
    set pairs {}
    foreach c $corners {
        set t [dict get [::sp::corners::get $c] temp]
        foreach view {schematic extracted} {
            set csv [file join [::sp::stackdir $name] sp_${view}_$c sp.csv]
            if {[file exists $csv]} { lappend pairs "$view $c $t C=$csv" }
        }
    }
    if {[llength $pairs]} {
        set png [file join $dir prepost_sp.png]
        if {![catch {::sp::python post/layout_prepost.py $png "stack $name: shunt C and return loss, schematic (dashed) against extracted (solid)" {*}$pairs}]} {
            lappend L "" "!\[pre/post\](prepost_sp.png)"
        }
    }
    if {[llength $fails]} {
        lappend L "" "## Failures" ""
        foreach f $fails { lappend L "- $f" }
    }
    ::sp::sim::write_atomic [file join $dir signoff.md] [join $L \n]\n
}

# ---------------------------------------------------------------- wiring R and C per string
# ::sp::layout::wire_rc TG -> dict (also written to <dir>/wire.tsv, columns
# block item quantity value unit):
#   r <string> {fwd R_force_fwd bwd R_force_bwd sfwd R_sense_fwd sbwd R_sense_bwd}
#   hand {cont_p cont_n vias m1 links terms strips joint tv2 total counts}
#                                                 (::sp::layout::wire_hand)
#   c <diode>  {a ANODE k CATHODE ak C_ak}        (fF, anode-cathode coupling)
#   csub <net> C                                  (fF, net to SUB)
#   cstring <string> {ak_mean ak_max}
# R (ohm): the extracted view (build/stacks/<name>/<name>.ext.spice) as
# simulated, with the diodes of one string replaced by shorts (0 V sources),
# the other string's diodes, the tubs and every capacitor left out; DC, 1 A.
#   forward  F<p>: 1 A into PAD, RET at 0: fwd = V(PAD)/1 A - Rforce (the
#            wiring the schematic does not have: from where the force metal
#            lands to the RET pin), sfwd = V(SENSE) (from the SENSE pin);
#   backward B<p>: 1 A into RET, PAD at 0: bwd = V(RET) - Rforce, sbwd =
#            V(RET) - V(SENSE).
# C (fF): Magic's plain extraction of the drawn cell (<dir>/pex/<name>.rc.spice,
# coupling capacitances, lumped per net): the capacitance between each
# diode's anode and cathode nets (it adds to the diode's own), and each
# net's capacitance to SUB.
proc ::sp::layout::wire_rc {tg} {
    set name [dict get $tg name]
    set d [dict get $tg d]
    set N [dict get $d series]
    set NP [dict get $d parallel]
    set dir [dict get $tg dir]
    set ext [file join [::sp::stackdir $name] $name.ext.spice]
    set rcf [file join $dir pex $name.rc.spice]
    foreach f [list $ext $rcf] {
        if {![file exists $f]} { return -code error "no $f: run 'stackpad pex [dict get $tg src]' first" }
    }
    set fh [open $ext r]; set t [read $fh]; close $fh
    set res [dict create]
    set rf 0.0
    regexp -line {^Rforce .* ac=(\S+)\s*$} $t -> rf
    set wdir [file join $dir wire]
    # the plain extraction's capacitances, lumped per pair of nets (fF)
    set fh [open $rcf r]; set tc [read $fh]; close $fh
    regsub -all {\n\+} $tc { } tc
    set cc [dict create]
    foreach line [split $tc \n] {
        set f [regexp -all -inline {\S+} $line]
        if {![string match C* [lindex $f 0]]} continue
        lassign $f - a b v
        set v [expr {[string map {f e-15 p e-12 a e-18} $v] * 1e15}]
        set key [lsort [list $a $b]]
        dict incr cc $key 0
        dict set cc $key [expr {[dict get $cc $key] + $v}]
    }
    for {set p 1} {$p <= $NP} {incr p} {
        foreach kind {F B} {
            set s [string tolower $kind]$p
            # the string's chain of nets: anode -> cathode of each diode
            set chain {}
            set a [expr {$kind eq "F" ? "SENSE" : "RET"}]
            for {set i 1} {$i <= $N} {incr i} {
                set c [expr {$i == $N ? ($kind eq "F" ? "RET" : "SENSE") : "${s}_$i"}]
                lappend chain "$a $c"
                set a $c
            }
            set lines [list "* wiring R of string [string toupper $s] (diodes shorted): $name" ".option noacct rshunt=1e12"]
            set nsh 0
            foreach line [split $t \n] {
                set f [regexp -all -inline {\S+} $line]
                switch -glob -- [lindex $f 0] {
                    XT* - C* - .* - "" - \\* { continue }
                    Rforce { lappend lines "Rforce [lindex $f 1] [lindex $f 2] $rf" }
                    R* {
                        regexp {ac=(\S+)} $line -> v
                        lappend lines "[lindex $f 0] [lindex $f 1] [lindex $f 2] $v"
                    }
                    X* {
                        set an [lindex [split [lindex $f 1] .] 0]
                        set kn [lindex [split [lindex $f 2] .] 0]
                        if {"$an $kn" in $chain} {
                            lappend lines "V[lindex $f 0] [lindex $f 1] [lindex $f 2] 0"
                            incr nsh
                        }
                    }
                }
            }
            if {$nsh == 0} { return -code error "wire_rc: no diode of string [string toupper $s] in $ext" }
            if {$kind eq "F"} {
                lappend lines "Iin 0 PAD 1" "Vret RET 0 0" "Rsub SUB 0 1e9"
                set probe {PAD SENSE}
            } else {
                lappend lines "Iin 0 RET 1" "Vpad PAD 0 0" "Rsub SUB 0 1e9"
                set probe {RET SENSE}
            }
            lappend lines ".control" "op"
            set i 0
            foreach n $probe { lappend lines "let v$i = v($n)" "echo RESULT v$i \$&v$i >> $s.rows"; incr i }
            lappend lines ".endc" ".end"
            set r [::sp::sim::run $wdir $s [join $lines \n]]
            if {$kind eq "F"} {
                dict set res r [string toupper $s] [dict create fwd [expr {[dict get $r v0] - $rf}] sfwd [dict get $r v1] nshort $nsh]
            } else {
                dict set res r [string toupper $s] [dict create bwd [expr {[dict get $r v0] - $rf}] sbwd [expr {[dict get $r v0] - [dict get $r v1]}] nshort $nsh]
            }
            # capacitances
            set i 0
            set cs {}
            foreach ac $chain {
                incr i
                set key [lsort $ac]
                set v [expr {[dict exists $cc $key] ? [dict get $cc $key] : 0.0}]
                dict set res c [string toupper $s]_$i [dict create a [lindex $ac 0] k [lindex $ac 1] ak $v]
                lappend cs $v
            }
            set mean [expr {[tcl::mathop::+ {*}$cs]/double([llength $cs])}]
            dict set res cstring [string toupper $s] [dict create ak_mean $mean ak_max [tcl::mathfunc::max {*}$cs]]
        }
    }
    dict for {key v} $cc {
        if {"SUB" in $key} {
            dict set res csub [lindex [lsearch -inline -all -not -exact $key SUB] 0] $v
        }
    }
    # wire.tsv: block item quantity value unit
    set out [list "block\titem\tquantity\tvalue\tunit"]
    dict for {s v} [dict get $res r] {
        dict for {k x} $v {
            if {$k eq "nshort"} continue
            lappend out [format "%s\t%s\tr_%s\t%.4f\tohm" $name $s $k $x]
        }
    }
    dict for {s v} [dict get $res cstring] {
        lappend out [format "%s\t%s\tc_ak_mean\t%.3f\tfF" $name $s [dict get $v ak_mean]]
        lappend out [format "%s\t%s\tc_ak_max\t%.3f\tfF" $name $s [dict get $v ak_max]]
    }
    dict for {dn v} [dict get $res c] {
        lappend out [format "%s\t%s\tc_ak\t%.3f\tfF" $name $dn [dict get $v ak]]
    }
    dict for {n v} [dict get $res csub] {
        lappend out [format "%s\t%s\tc_sub\t%.3f\tfF" $name $n $v]
    }
    set h [wire_hand $d]
    lappend out [format "%s\thand\tr_string\t%.4f\tohm" $name [dict get $h total]]
    dict set res hand $h
    ::sp::sim::write_atomic [file join $dir wire.tsv] "[join $out \n]\n"
    return $res
}

# Hand figure of one string's wiring R (ohm) for stack dict d, from the
# kit's sheet and cut resistances (Magic's extraction table of the kit,
# libs.tech/magic/ihp-sg13g2-extract.tech, default style: Metal1 110,
# Metal2..Metal5 88, TopMetal1 18 mOhm/sq; Cont 17, Via1..Via4 9, TopVia2
# 1.1 ohm per cut) and the drawn cut counts (the GDS squares of the kit's
# Magic output style: Cont 0.16 at 0.18, Via1/Via2 0.19 at 0.22, TopVia2
# 0.9 at 1.06).  One-dimensional: every finger's current enters its Metal1
# uniformly along the finger, every strap and strip carries its current
# over its width.  Returns a dict of the terms (per diode: cont_p cont_n
# vias m1; per string: links terms strips joint tv2) and total.
proc ::sp::layout::wire_hand {d} {
    if {![namespace exists ::lay::stack]} {
        namespace eval :: [list source [file join [::sp::root] layout magic_util.tcl]]
        namespace eval :: [list source [file join [::sp::root] layout stack.tcl]]
    }
    set R [::lay::stack::rules $d]
    set N [dict get $d series]; set nf [dict get $d fingers]
    set fw [dict get $d finger_w]; set fl [dict get $d finger_l]
    set ns [dict get $R ns]; set ws [dict get $R ws]; set w1 [dict get $R w1]
    set rows [expr {[dict exists $R rows] ? [dict get $R rows] : 1}]
    set top [dict get $R top]
    set NE $::sp::geom::NW_ENC; set EX $::sp::geom::EXT_Y
    set P [::sp::geom::pitch $fl]; set H [expr {$nf*$P + $::sp::geom::NTAP_W}]
    # n+ stripes: the two outer ones carry half a finger's current
    set wfac [expr {(2*0.25 + ($nf-1))/double($nf*$nf)}]
    set cuts {{L size sp {border 0}} { expr {int(floor(($L - 2*$border + $sp)/($size + $sp) + 1e-9))} }}
    set np [apply $cuts [expr {$fw - 0.14}] 0.16 0.18]
    set nn [apply $cuts [expr {$fw + 2*$EX - 0.14}] 0.16 0.18]
    set nv [apply $cuts [expr {$ws - 0.1}] 0.19 0.22 0.005]
    set t [dict create]
    dict set t cont_p [expr {17.0/($nf*$np)}]
    dict set t cont_n [expr {17.0/$nn*$wfac}]
    set rx [expr {2*9.0/($nv*$rows)}]
    dict set t vias [expr {$rx/($nf*$ns) + $rx/$ns*$wfac}]
    # Metal1 along the fingers, uniform injection, to the own straps
    set Rp [expr {0.110/$w1}]
    set rd 0.0
    foreach {len off set} [list $fw 0.0 0 [expr {$fw + 2*$EX}] $EX 1] {
        set c {}
        for {set i $set} {$i < 2*$ns} {incr i 2} { lappend c [expr {$off + ($i+0.5)*$fw/(2.0*$ns)}] }
        set b [list 0.0]
        for {set i 1} {$i < [llength $c]} {incr i} { lappend b [expr {([lindex $c $i-1] + [lindex $c $i])/2.0}] }
        lappend b $len
        set r 0.0
        for {set i 0} {$i < [llength $c]} {incr i} {
            foreach Ls [list [expr {[lindex $c $i] - [lindex $b $i]}] [expr {[lindex $b $i+1] - [lindex $c $i]}]] {
                set r [expr {$r + ($Ls/$len)**2 * $Rp*$Ls/3.0}]
            }
        }
        set rd [expr {$rd + ($set == 0 ? $r/$nf : $r*$wfac)}]
    }
    dict set t m1 $rd
    # straps Metal3..Mtop (88 mOhm/sq each): current in and out over a diode's height
    set Rs [expr {0.088/($top - 2)/($ns*$ws)}]
    set DY [expr {$H + 2*$NE + $::lay::stack::NW_SP}]
    dict set t links [expr {($N - 1)*$Rs*($DY - $H/3.0)}]
    dict set t terms [expr {2*$Rs*($::lay::stack::END_GAP + $NE + $H/3.0)}]
    # TOP and RET strips (Mtop..TopMetal1), from the force landing / RET
    # joint (the cell's middle) to the middle of the column
    set rsq [expr {1.0/((6 - $top)/0.088 + 1/0.018)}]
    set colw [expr {$fw + 2*$EX + 2*$NE}]
    dict set t strips [expr {2*$rsq/$::lay::stack::BAR*(($colw + $::lay::stack::NW_SP/2.0) - $colw/2.0)}]
    # RET joint: TopMetal1 FORCE_W wide over the ring and its gap
    dict set t joint [expr {0.018*($::lay::stack::RING_GAP + $::lay::stack::RING_W + 0.5)/$::sp::netlist::FORCE_W}]
    # PAD and RET plates: TopVia2 array (0.5 um enclosure)
    set n2 [apply $cuts [expr {$::lay::stack::PLATE - 1.0}] 0.9 1.06]
    dict set t tv2 [expr {2*1.1/($n2*$n2)}]
    set tot [expr {$N*([dict get $t cont_p] + [dict get $t cont_n] + [dict get $t vias] + [dict get $t m1])
        + [dict get $t links] + [dict get $t terms] + [dict get $t strips] + [dict get $t joint] + [dict get $t tv2]}]
    dict set t total $tot
    dict set t counts [list p $np n $nn via [expr {$nv*$rows}] tv2 [expr {$n2*$n2}]]
    return $t
}

proc ::sp::cmd_wire {argv} {
    if {[llength $argv] != 1} { return -code error "usage: stackpad wire TARGET" }
    set tg [::sp::layout::target [lindex $argv 0]]
    set r [::sp::layout::wire_rc $tg]
    set fh [open [file join [dict get $tg dir] wire.tsv] r]; puts -nonewline [read $fh]; close $fh
    set h [dict get $r hand]
    puts [format "# %s hand r_string %.4f ohm (per diode: p+ contacts %.4f, n+ contacts %.4f, crossing vias %.4f, Metal1 %.4f; per string: straps %.4f + %.4f, strips %.4f, RET joint %.4f, TopVia2 %.4f; cuts %s)" \
        [dict get $tg name] [dict get $h total] [dict get $h cont_p] [dict get $h cont_n] [dict get $h vias] [dict get $h m1] \
        [dict get $h links] [dict get $h terms] [dict get $h strips] [dict get $h joint] [dict get $h tv2] [dict get $h counts]]
}
