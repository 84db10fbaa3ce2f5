# measure.test -- every spec row that `make` reports, measured in the short
# form of its bench (issue 12): each stack of tile/tile.plan, the protected DC
# pad, the rail clamp, the mux slice and the tile standby, on every view
# `make` checks (schematic and extracted) at every corner of spec/spec.tsv,
# with the layout sign-offs (DRC, LVS, guard ring, extraction) they need.
# `tclsh stackpad measure -form short` runs it; its check compares the report
# with spec/open.tsv: a failing row that is not listed, a listed row that
# passes, a missing or a stale measurement fail this test.  The combined
# report of these rows is left at build/report/spec.tsv.
source [file join [file dirname [file normalize [info script]]] common.tcl]
set env(STACKPAD_BUILD) [file join $env(STACKPAD_BUILD) measure]
file delete -force $env(STACKPAD_BUILD)
set report [file join $repo build report spec.tsv]
file delete -force $report

test measure-short "every row of every block, view and corner: measured, and failing rows listed in spec/open.tsv" -body {
    set t0 [clock seconds]
    lassign [run_sp measure -form short -out $report] rc out
    puts $out
    puts "measure -form short: [expr {[clock seconds]-$t0}] s"
    list $rc [regexp {spec check: \d+ rows, \d+ open \(listed in \S+open.tsv\), 0 failing or missing -> PASS} $out]
} -result {0 1}

test measure-blocks "the report holds each block of the tile in each view at tt, ss and ff" -body {
    set fh [open $report]; set rows [lrange [split [string trim [read $fh]] \n] 1 end]; close $fh
    set have [dict create]
    foreach r $rows { lassign [split $r \t] b v c; dict set have "$b $v" $c 1 }
    set want {}
    foreach {pad d} [::sp::input::read_plan [file join $repo tile tile.plan]] {
        lappend want "[dict get $d name] schematic" "[dict get $d name] extracted"
    }
    lappend want "dcpad schematic" "dcpad extracted" "clamp schematic" "clamp extracted" \
        "mux schematic" "mux extracted" "tile schematic"
    set miss {}
    foreach w $want {
        foreach c {tt ss ff} {
            if {![dict exists $have $w $c]} { lappend miss "$w $c" }
        }
    }
    set miss
} -result {}

# The list against the real report: a planted list without its first entry
# (that failing row is then unlisted) and one with a passing row added both
# fail the check that measure-short passed.
# issue 31 item 3: the RF pad's 4x4 zapped to VSS with RET on VDD through
# the extracted clamp, its stack extracted too (clamp_hbm, extracted view):
# at every corner the report holds the peak pad voltage of both polarities
# and where the current goes, and the currents add up (Kirchhoff at the pad:
# the zap's current leaves through the strings to the clamp and through the
# pad-end tub, the backward string's last, to SUB = VSS); the peaks within
# 1 V of the schematic view's (an independent netlist of the same circuit)
test measure-zap-path "the 4x4 zapped to VSS through the extracted clamp: peaks of both polarities, the currents add up, the extracted peak above the schematic's by the drawn path's IR drop (+2 kV) or near it (-2 kV), the stack's tubs without breakdown" -body {
    set out {}
    foreach c {tt ss ff} {
        foreach v {schematic extracted} {
            set f [file join $env(STACKPAD_BUILD) clamp hbm_${v}_$c hbm_report.tsv]
            set r [dict create]
            foreach line [split [::sp::sim::readfile $f] \n] {
                lassign [split $line \t] k x
                if {[string is double -strict $x]} { dict set r $k $x }
            }
            dict set rep $v $r
        }
        set e [dict get $rep extracted]
        set s [dict get $rep schematic]
        # +2 kV: with the tubs without breakdown the whole zap runs through
        # the strings and the clamp, and the extracted view's drawn path
        # (the stack's wiring, the clamp's metal) adds its IR drop at the
        # zap's 1.29 A: the extracted peak is above the schematic's, by
        # less than 2.5 ohm x the zap current (the central block's whole
        # discharge path measures 1.457 ohm, docs/layout.md); -2 kV: the
        # pad-end tub's forward junction, within 1 V of the schematic's
        set dp [expr {[dict get $e vpk_sp] - [dict get $s vpk_sp]}]
        set ok [expr {[dict get $e vpk_sp] > 5 && [dict get $e vpk_sn] < 0
            && $dp > 0 && $dp < 2.5 * [dict get $e izap_sp]
            && abs([dict get $e vpk_sn] - [dict get $s vpk_sn]) < 1.0}]
        # +2 kV: clamp + pad-end tub = zap; -2 kV: the pad-end tub carries it
        # (forward); the stack's tubs as its HBM row has them, without
        # breakdown (issue 43), on both views
        set kp [expr {([dict get $e icl_sp] + [dict get $e itub_sp_xb1_4]) / [dict get $e izap_sp]}]
        set kn [expr {[dict get $e itub_sn_xb1_4] / [dict get $e izap_sn]}]
        set bound [expr {[dict get $e tubs_bound_sp] == 1 && [dict get $e tubs_bound_sn] == 1
            && [dict get $s tubs_bound_sp] == 1 && [dict get $s tubs_bound_sn] == 1}]
        lappend out [list $c $ok [expr {abs($kp - 1) < 0.05}] [expr {abs($kn - 1) < 0.05}] \
            [expr {abs([dict get $e izap_sp] - 1.3) < 0.05}] $bound]
        puts [format "zap path %s: +2 kV %.2f V (clamp %.3f A, pad-end tub %.3f A, zap %.3f A); -2 kV %.2f V (pad-end tub %.3f A); schematic %.2f / %.2f V" \
            $c [dict get $e vpk_sp] [dict get $e icl_sp] [dict get $e itub_sp_xb1_4] [dict get $e izap_sp] \
            [dict get $e vpk_sn] [dict get $e itub_sn_xb1_4] [dict get $s vpk_sp] [dict get $s vpk_sn]]
    }
    set out
} -result {{tt 1 1 1 1 1} {ss 1 1 1 1 1} {ff 1 1 1 1 1}}

# The DC pad's datasheet (issue 50 item 4) from this run's results: every
# row at every corner and view, each figure the report's, the least margin
# the smallest of the line's (with the corners in both orders), the +2 kV
# waveform of each view and corner plotted, the overshoot before the zap
# current's peak; the committed datasheet within 1 % of today's figures
# (short against long form); garbled or missing input fails, leaving what
# was there.
proc report_rows {block} {
    set out [dict create]
    foreach r [::sp::spec::read_report $::report] {
        if {[dict get $r block] eq $block} { dict set out [list [dict get $r param] [dict get $r view] [dict get $r corner]] $r }
    }
    return $out
}

test measure-dcpad-datasheet "the DC pad's datasheet from this run: no part missing, every figure the report's, the least margin the smallest (corners in both orders), six waveforms, what the +2 kV peak is as the report's times say (on the schematic view an overshoot before the zap current's peak)" -body {
    set r {}
    foreach order {{tt ss ff} {ff ss tt}} {
        lassign [run_sp dcpad_datasheet -corners $order -report $report] rc out
        if {$rc} { puts $out }
        set md [::sp::sim::readfile [file join $env(STACKPAD_BUILD) views dcpad dcpad.md]]
        set rep [report_rows dcpad]
        set ok 1
        set least {}
        foreach l [split $md \n] {
            if {![regexp {^\| (hbm_peak|leak_27|leak_125) \| ([^|]*) \| [^|]* \| (schematic|extracted) \| (.*)$} $l -> row cond view rest]} continue
            if {[string match "*Monte Carlo*" $cond]} continue
            set f [lmap x [split [string trim $rest { |}] |] {string trim $x}]
            foreach c $order cell [lrange $f 0 2] {
                set m [dict get $rep [list $row $view $c]]
                if {$cell ne "[dict get $m measured] [dict get $m unit]"} { set ok 0 }
            }
            set want [::tcl::mathfunc::min {*}[lmap c $order {dict get [dict get $rep [list $row $view $c]] margin}]]
            lassign [lindex $f 3] lm
            if {abs($lm - $want) > 1e-3*max(1e-9, abs($want))} { set ok 0 }
            lappend least $row.$view
        }
        # (one MISSING: the header's legend of the mark)
        lappend r $rc [regexp -all {\*\*MISSING\*\*} $md] $ok [llength $least] \
            [llength [glob -nocomplain [file join $env(STACKPAD_BUILD) views dcpad dcpad hbm_*.png]]]
    }
    # what the +2 kV peak is, as the datasheet says it, against the report's
    # times: before half the zap current's peak time an overshoot (the pad
    # at the current's peak lower), else at the current's peak; on the
    # schematic view an overshoot at every corner (issue 50's independent
    # decks)
    foreach v {schematic extracted} {
        foreach c {tt ss ff} {
            set h [dict create]
            foreach line [split [::sp::sim::readfile [file join $env(STACKPAD_BUILD) clamp hbm_${v}_$c hbm_report.tsv]] \n] {
                lassign [split $line \t] k x
                if {[string is double -strict $x]} { dict set h $k $x }
            }
            set over [expr {[dict get $h tvpk_dp] < 0.5*[dict get $h tizpk_dp]}]
            set says [regexp -line "^\\| $v \\| $c \\|(\[^|\]*\\|){6} [expr {$over ? {a turn-on overshoot} : {at the zap current's peak}}] \\|" $md]
            lappend r [expr {$says && (!$over || [dict get $h vpk_dp] > [dict get $h vatipk_dp]) && ($v ne "schematic" || $over)}]
        }
    }
    set r
} -result {0 1 1 6 6 0 1 1 6 6 1 1 1 1 1 1}

test measure-dcpad-datasheet-committed "the committed docs/datasheet/dcpad.md: each row figure within 1 % of this run's (the long form's against the short's), no part missing" -body {
    set md [::sp::sim::readfile [file join $repo docs datasheet dcpad.md]]
    set bad {}
    set n 0
    set pad [report_rows dcpad]
    set mc [report_rows dcpad_mc]
    foreach l [split $md \n] {
        if {![regexp {^\| (hbm_peak|leak_27|leak_125) \| ([^|]*) \| [^|]* \| (schematic|extracted) \| (.*)$} $l -> row cond view rest]} continue
        set src [expr {[string match "*Monte Carlo*" $cond] ? $mc : $pad}]
        foreach c {tt ss ff} cell [lrange [lmap x [split [string trim $rest { |}] |] {string trim $x}] 0 2] {
            set m [dict get [dict get $src [list $row $view $c]] measured]
            lassign $cell x
            incr n
            if {![string is double -strict $x] || abs($x - $m) > 0.01*abs($m)} { lappend bad "$row $view $c: $cell against $m" }
        }
    }
    list $n $bad [regexp -all {\*\*MISSING\*\*} $md]
} -result {21 {} 1}

test measure-dcpad-datasheet-garbled "a garbled waveform fails the datasheet, naming the file, and leaves the datasheet there was" -body {
    set b [file join $env(STACKPAD_BUILD) ds_garbled]
    file delete -force $b
    foreach sub {clamp dcpad} { file mkdir $b; file copy [file join $env(STACKPAD_BUILD) $sub] [file join $b $sub] }
    set w [file join $b clamp hbm_extracted_ff hbm_dp.txt]
    set fh [open $w w]; puts $fh "0 1 2\n1 2 3"; close $fh
    set out [file join $b views dcpad dcpad.md]
    file mkdir [file dirname $out]
    set fh [open $out w]; puts -nonewline $fh "the datasheet there was"; close $fh
    set env(STACKPAD_BUILD) $b
    lassign [run_sp dcpad_datasheet -report $report] rc msg
    set env(STACKPAD_BUILD) [file dirname $b]
    list $rc [regexp {hbm_extracted_ff/hbm_dp.txt: expected 8 or 12 columns} $msg] [::sp::sim::readfile $out] \
        [file exists [file join $b views dcpad dcpad.md.new]] [file exists [file join $b views dcpad dcpad.new]]
} -result {1 1 {the datasheet there was} 0 0}

# Issue 21 item 7: each stack's datasheet shows HD2, HD3 and HD3-HD2 over
# stack_harm's whole drive sweep at every view and corner, the row's point
# (23 dBm) and limit marked, from this run's results: 'views -parts
# datasheet' (the datasheet alone, no simulation; a few seconds a stack) on
# the run folders and the report measure-short left.  The plot's table
# (harm_sweep_<view>_<corner>.csv beside the PNG) is what the plot reads;
# the PNG carries the row's point and the limit as drawn (its text chunks,
# read back from the plotted artists by post/harm_sweep.py).
proc png_text {f} {
    set fh [open $f rb]; set b [read $fh]; close $fh
    if {[string range $b 0 7] ne "\x89PNG\r\n\x1a\n"} { return -code error "$f: not a PNG" }
    set out [dict create]
    set i 8
    while {$i + 8 <= [string length $b]} {
        binary scan $b @${i}Iua4 len type
        if {$type eq "tEXt"} {
            set data [string range $b [expr {$i + 8}] [expr {$i + 7 + $len}]]
            set k [string first \x00 $data]
            dict set out [string range $data 0 [expr {$k - 1}]] [string range $data [expr {$k + 1}] end]
        }
        if {$type eq "IEND"} break
        incr i [expr {12 + $len}]
    }
    return $out
}
proc csv_dicts {f} {
    set lines [split [string trim [::sp::sim::readfile $f]] \n]
    set hdr [split [lindex $lines 0] ,]
    lmap l [lrange $lines 1 end] {
        set x [dict create]
        foreach h $hdr v [split $l ,] { dict set x $h $v }
        set x
    }
}
proc harm_sheet_check {s view c md} {
    set b $::env(STACKPAD_BUILD)
    set run [file join $b stacks $s harm_${view}_$c]
    set base [file join $b views $s $s harm_sweep_${view}_$c]
    set bad {}
    foreach e {png csv} {
        if {![file exists $base.$e]} { return [list "$s $view $c: no [file tail $base].$e"] }
    }
    set rep [dict get [report_rows $s] [list hd2_hd3 $view $c]]
    set meas [dict get $rep measured]
    set temp [dict get $rep temp_c]
    # the table's figure at the row's point is the report's (the view's
    # part of the section: from its heading to the next)
    set i [string first "\n#### $view view\n" $md]
    if {$i < 0} { return [list "$s $view $c: no heading '#### $view view'"] }
    set md [string range $md [expr {$i + 1}] end]
    set j [string first "\n###" $md]
    if {$j > 0} { set md [string range $md 0 $j] }
    if {![regexp -line "^\\| $c \\($temp C\\) \\| (\[^|\]*) \\| \[^|\]* \\| \[^|\]* \\| (\[-0-9.\]+) \\| \\*\\*row\\*\\*: (\\S+) dB in the report" $md -> model x m]} {
        lappend bad "$s $view $c: no row line in the table at the row's point"
    } elseif {$m ne $meas || abs($x - $meas) > 0.01} {
        lappend bad "$s $view $c: table row $m / $x dB, report $meas dB"
    }
    # the data the plot reads: HD3-HD2 = HD3 - HD2 at every line; the
    # dsub_2kv_mod lines are the bench's whole sweep with its figures; one
    # row point, at 23 dBm, the run folder's row figure and the report's
    set rows [csv_dicts $base.csv]
    foreach r $rows {
        if {abs([dict get $r hd3_hd2_dB] - ([dict get $r HD3_dBc] - [dict get $r HD2_dBc])) > 2e-3} {
            lappend bad "$s $view $c: [dict get $r pav_dBm] dBm [dict get $r tubs] [dict get $r basis]: HD3-HD2 [dict get $r hd3_hd2_dB] is not HD3 - HD2"
        }
    }
    set sweep [lmap r $rows {expr {[dict get $r tubs] eq "dsub_2kv" ? $r : [continue]}}]
    set bench [csv_dicts [file join $run harm.csv]]
    set lv [lmap r $sweep {expr {double([dict get $r pav_dBm])}}]
    set want [lmap p [::sp::stackb::harm_levels short $view] {expr {double($p)}}]
    if {$lv ne [lmap r $bench {expr {double([dict get $r pav_dBm])}}] || $lv ne $want} {
        lappend bad "$s $view $c: plotted levels $lv, bench's [lmap r $bench {dict get $r pav_dBm}], short form's $want"
    }
    foreach r $sweep q $bench {
        if {abs([dict get $r hd3_hd2_dB] - [dict get $q hd2_hd3_dB]) > 1e-3} {
            lappend bad "$s $view $c: [dict get $r pav_dBm] dBm: plotted [dict get $r hd3_hd2_dB], bench [dict get $q hd2_hd3_dB]"
        }
    }
    set pt [lmap r $rows {expr {[dict get $r row] == 1 ? $r : [continue]}}]
    set tub [dict create]
    foreach r [csv_dicts [file join $run tub_harm.csv]] { dict set tub [dict get $r role] [list [dict get $r tub] [dict get $r hd2_hd3_dB]] }
    lassign [dict get $tub row] rtub rval
    if {[llength $pt] != 1} {
        lappend bad "$s $view $c: [llength $pt] row points"
    } else {
        set r [lindex $pt 0]
        if {[dict get $r pav_dBm] != $::sp::stackb::HARM_TOP || [dict get $r tubs] ne $rtub
            || abs([dict get $r hd3_hd2_dB] - $rval) > 1e-3 || [format %.4g [dict get $r hd3_hd2_dB]] != $meas
            || ($rtub eq "ddnwpsub") != ([dict get $r basis] eq "bound") || ![string match "[dict get {dsub_2kv dsub_2kv_mod ddnwpsub ddnwpsub} $rtub]*" $model]} {
            lappend bad "$s $view $c: row point $r, tub_harm.csv's row $rtub $rval, report $meas, table $model"
        }
    }
    # the plot as drawn: the row's point at 23 dBm and the run's figure, the limit 30 dB
    set t [png_text $base.png]
    lassign [expr {[dict exists $t stackpad-row-point] ? [dict get $t stackpad-row-point] : {none none}}] px py
    if {![string is double -strict $px] || $px != $::sp::stackb::HARM_TOP || abs($py - $rval) > 1e-3
        || ![dict exists $t stackpad-limit] || [dict get $t stackpad-limit] != 30} {
        lappend bad "$s $view $c: the plot marks [dict get $t] (want the row at $::sp::stackb::HARM_TOP dBm, $rval dB; limit 30)"
    }
    return $bad
}

test measure-harm-sweep "each stack's datasheet from this run: HD2, HD3, HD3-HD2 over the whole drive sweep per view and corner, the plot's data adding up, the row's point at 23 dBm and the limit drawn, the table's figure the report's (issue 21 item 7)" -body {
    set bad {}
    set n 0
    set t0 [clock seconds]
    foreach {pad d} [::sp::input::read_plan [file join $repo tile tile.plan]] {
        set s [dict get $d name]
        lassign [run_sp views [dict get $d file] -parts datasheet -report $report] rc out
        if {$rc} { lappend bad "$s: views -parts datasheet failed: $out"; continue }
        set md [::sp::sim::readfile [file join $env(STACKPAD_BUILD) views $s $s.md]]
        if {![regexp {### Harmonics over the drive sweep \(hd2_hd3\)} $md]} { lappend bad "$s: no section" }
        foreach v {schematic extracted} {
            foreach c {tt ss ff} {
                incr n
                lappend bad {*}[harm_sheet_check $s $v $c $md]
            }
        }
    }
    puts "measure-harm-sweep: [expr {[clock seconds] - $t0}] s"
    list $n $bad
} -result {24 {}}

# A garbled or missing input fails the datasheet step, naming the file,
# and leaves the datasheet there was: the 4x4's harmonic inputs of this run
# in a build folder of their own, one fault at a time.
test measure-harm-sweep-garbled "a column missing, a number garbled, a file or run folder missing, a report not the run's: each fails the datasheet naming the file, the one there was left" -body {
    set b [file join $env(STACKPAD_BUILD) harm_garbled]
    file delete -force $b
    set src [file join $env(STACKPAD_BUILD) stacks s4x4]
    set s4 [file join $repo tests cases stacks s4x4.stack]
    foreach v {schematic extracted} {
        foreach c {tt ss ff} {
            file mkdir [file join $b stacks s4x4 harm_${v}_$c]
            foreach f {harm.csv tub_harm.csv harm_ddnw.csv harm_ddnw_step.csv harm.png} {
                file copy [file join $src harm_${v}_$c $f] [file join $b stacks s4x4 harm_${v}_$c $f]
            }
        }
    }
    set saved $env(STACKPAD_BUILD)
    set env(STACKPAD_BUILD) $b
    set out [file join $b views s4x4 s4x4.md]
    lassign [run_sp views $s4 -parts datasheet -report $report] rc0 m0
    set before [::sp::sim::readfile $out]
    set pngs [lsort [glob -directory [file join $b views s4x4 s4x4] *.png]]
    set r [list $rc0 [regexp {### Harmonics over the drive sweep} $before]]
    set fsc [file join $b stacks s4x4 harm_schematic_ff harm.csv]
    set keep [::sp::sim::readfile $fsc]
    set lines [split [string trim $keep] \n]
    set col [lsearch [split [lindex $lines 0] ,] HD3_dBc]
    set cut [lmap l $lines {join [lreplace [split $l ,] $col $col] ,}]
    set badnum [lreplace $lines 2 2 [join [lreplace [split [lindex $lines 2] ,] 7 7 abc] ,]]
    set ftub [file join $b stacks s4x4 harm_extracted_tt tub_harm.csv]
    set fss [file join $b stacks s4x4 harm_schematic_ss]
    set frep [file join $b stale_report.tsv]
    set rl [split [string trim [::sp::sim::readfile $report]] \n]
    set i [lsearch -regexp $rl "^s4x4\tschematic\ttt\t\[^\t\]*\thd2_hd3\t"]
    set f [split [lindex $rl $i] \t]
    set fh [open $frep w]; puts $fh [join [lreplace $rl $i $i [join [lreplace $f 5 5 [expr {[lindex $f 5] + 1}]] \t]] \n]; close $fh
    foreach {what plant undo rep pat} [list \
        column {::sp::sim::write_atomic $fsc [join $cut \n]\n} {::sp::sim::write_atomic $fsc $keep} $report \
            {harm_schematic_ff/harm\.csv: no column HD3_dBc} \
        number {::sp::sim::write_atomic $fsc [join $badnum \n]\n} {::sp::sim::write_atomic $fsc $keep} $report \
            {harm_schematic_ff/harm\.csv: line 3: column HD2_dBc is 'abc', not a number} \
        file {file rename $ftub $ftub.x} {file rename $ftub.x $ftub} $report \
            {harm_extracted_tt/tub_harm\.csv: missing} \
        folder {file rename $fss $fss.x} {file rename $fss.x $fss} $report \
            {harm_schematic_ss: missing \(the report \S+ has hd2_hd3 of s4x4 schematic ss} \
        report {} {} $frep \
            {stale_report\.tsv: hd2_hd3 of s4x4 schematic tt is '[0-9.]+' dB, but \S+harm_schematic_tt/tub_harm\.csv gives the row}] {
        eval $plant
        lassign [run_sp views $s4 -parts datasheet -report $rep] rc msg
        eval $undo
        lappend r $what $rc [regexp "datasheet\\.py: s4x4: harmonics over the drive sweep: \\S*$pat" $msg] \
            [expr {[::sp::sim::readfile $out] eq $before}] \
            [expr {[lsort [glob -directory [file join $b views s4x4 s4x4] *.png]] eq $pngs}]
        if {!$rc || ![lindex $r end-2]} { puts $msg }
    }
    set env(STACKPAD_BUILD) $saved
    set r
} -result {0 1 column 1 1 1 1 number 1 1 1 1 file 1 1 1 1 folder 1 1 1 1 report 1 1 1 1}

proc open_variant {name edit} {
    set fh [open [file join $::repo spec open.tsv]]; set lines [split [string trimright [read $fh] \n] \n]; close $fh
    set lines [{*}$edit $lines]
    set f [file join $::env(STACKPAD_BUILD) $name]
    set fh [open $f w]; puts $fh [join $lines \n]; close $fh
    return $f
}
proc drop_first {lines} {
    set i [lsearch -regexp $lines {^row\t}]
    set ::dropped [split [lindex $lines $i] \t]
    return [lreplace $lines $i $i]
}
proc add_passing {lines} {
    lappend lines [join {row row.s4x4.cpad_2g4 s4x4 schematic tt cpad_2g4 146 <=200 146
        {planted: a passing row on the list} {take it off} 0 open} \t]
}
# the first row line with another figure (its last printed digit one up)
proc drift_first {lines} {
    set i [lsearch -regexp $lines {^row\t}]
    set f [split [lindex $lines $i] \t]
    set m [lindex $f 6]
    regexp {\.(\d*)$} $m -> fp
    set q [expr {[info exists fp] ? pow(10.0, -[string length $fp]) : 1.0}]
    set ::drifted [list {*}[lrange $f 2 5] $m [format %.[expr {[info exists fp] ? [string length $fp] : 0}]f [expr {$m + $q}]]]
    lset f 6 [lindex $::drifted end]
    return [lreplace $lines $i $i [join $f \t]]
}

test measure-open-unlisted "the real report with one failing row taken off the list: the check fails naming it" -body {
    set f [open_variant open_drop.tsv drop_first]
    lassign [run_sp check -require all -open $f -out [file join $env(STACKPAD_BUILD) drop.tsv] \
        [file join $env(STACKPAD_BUILD) results]] rc out
    lassign [lrange $::dropped 2 5] b v c id
    list $rc [regexp "row $id of $b $v $c fails \\(\[^)\]*\\) and is not on \\S*open_drop.tsv" $out] \
        [regexp -all {PROBLEM} $out]
} -result {1 1 1}

test measure-open-passing "the real report with a passing row added to the list: the check fails naming it" -body {
    set f [open_variant open_add.tsv add_passing]
    lassign [run_sp check -require all -open $f -out [file join $env(STACKPAD_BUILD) add.tsv] \
        [file join $env(STACKPAD_BUILD) results]] rc out
    list $rc [regexp {row cpad_2g4 of s4x4 schematic tt is on \S*open_add.tsv \(line \d+\) but now passes} $out] \
        [regexp -all {PROBLEM} $out]
} -result {1 1 1}

test measure-open-drift "the real report with a listed figure one printed digit off: the check fails naming it" -body {
    set f [open_variant open_drift.tsv drift_first]
    lassign [run_sp check -require all -open $f -out [file join $env(STACKPAD_BUILD) drift.tsv] \
        [file join $env(STACKPAD_BUILD) results]] rc out
    lassign $::drifted b v c id m bad
    list $rc [regexp "row $id of $b $v $c: \\S*open_drift.tsv line \\d+ lists $bad, today's figure is" $out] \
        [regexp -all {PROBLEM} $out]
} -result {1 1 1}

cleanupTests
