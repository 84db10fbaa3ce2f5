# kitlvs.tcl -- the kit's KLayout LVS as a sign-off step of every block
# (issue 13), beside netgen.
#
#   ::sp::kitlvs::check DIR GDS TOP NETLIST ?options?
#       one call per block: converts NETLIST (the text netgen reads: kit
#       devices as X instances of black boxes) into the kit form
#       DIR/kit_lvs/TOP.cdl, runs the kit's run_lvs.py --run_mode=deep on the
#       GDS the flow wrote, parses its log and its LVS database and returns a
#       dict: ok (1 only on a match), verdict (the one-line message), reasons
#       (what did not match, devices and nets named), secs, dir.
#   ::sp::kitlvs::convert TEXT ?-metal M? ?-flat TOP? ?-extra {SUBCKT LINES}?
#       the converter alone (docs/layout.md "Kit LVS").
#   ::sp::kitlvs::tie_labels GDS
#       the GDS step for the kit's substrate tie device ptap1 (below).
#
# Why a converter: the kit's LVS reads a kit device only as a SPICE element
# (M, R, C, D with the kit's model name, rule_decks/globals.lvs PREFIX_MAP);
# an X instance of sg13_hv_nmos is a subcircuit without a definition, which
# it treats as an empty black box, so the schematic it would compare would
# hold no device.  The hand-written netlists (clamp, mux, scan, central) and
# the stack's LVS form stay the one source: the kit form is written from
# them at every run, never by hand.
#
# run_lvs.py exits 0 when the netlists do not match: the verdict is read from
# the deck's own log (the layout log <gds>.log: "Congratulations! Netlists
# match." or "ERROR : Netlists don't match"), checked against run_lvs.py's
# summary ("Status | PASS|FAIL") and the exit code, and the mismatching
# devices, nets, pins and subcircuits are read from the LVS database
# (layout/kit_lvs_report.py, KLayout's NetlistCrossReference).
# Threads: run_lvs.py has no thread switch and the deck (sg13g2.lvs) sets
# none; KLayout's LVS engine then runs one thread (measured: 99-100 % of one
# core for every block, docs/layout.md).

namespace eval ::sp::kitlvs {
    # the element letter of each kit device (the kit's PREFIX_MAP) and its
    # node count as our netlists write it
    variable ELEMENT {
        sg13_hv_nmos {M 4} sg13_hv_pmos {M 4} sg13_lv_nmos {M 4} sg13_lv_pmos {M 4}
        dpantenna {D 2} dantenna {D 2}
        rhigh {R 3} rppd {R 3} rsil {R 3}
        cap_cmim {C 2}
        ptap1 {R 2} ntap1 {R 2}
    }
    # the switches of run_lvs.py we use (its README): hierarchical mode, and
    # no series/parallel combination of resistors, so that every drawn
    # resistor segment is compared with its schematic line one by one (as
    # netgen does); MOS fingers are still combined (parallel W), diodes too
    # (area and perimeter add).
    variable SWITCHES {--run_mode=deep --no_series_res --no_parallel_res}
}

# SPICE text -> logical lines (continuations joined, comments and blank
# lines dropped).
proc ::sp::kitlvs::lines {text} {
    regsub -all {\n\+} $text { } text
    set out {}
    foreach l [split $text \n] {
        set l [string trim $l]
        if {$l eq "" || [string index $l 0] eq "*"} continue
        lappend out $l
    }
    return $out
}

proc ::sp::kitlvs::is_param {tok} { return [string match *=* $tok] }

# Parse netlist text into subcircuits: dict name -> {pins items}; an item is
# {dev NAME NODES MODEL PARAMS} (kit device, in kit form) or
# {inst NAME NODES CELL}.  metal: dict resistor-name -> {model w l} for plain
# resistors that are drawn metal resistors (the kit extracts them as
# res_<metal> with w and l).
proc ::sp::kitlvs::parse {text metal} {
    variable ELEMENT
    set order {}
    set cur ""
    foreach l [lines $text] {
        set f [regexp -all -inline {\S+} $l]
        set k [string tolower [lindex $f 0]]
        if {$k eq ".subckt"} {
            set cur [lindex $f 1]
            if {$cur in $order} { return -code error "kit LVS form: subcircuit '$cur' defined twice" }
            lappend order $cur
            set P($cur) [lmap p [lrange $f 2 end] { if {[is_param $p]} continue; set p }]
            set I($cur) {}
            continue
        }
        if {$k eq ".ends"} { set cur ""; continue }
        if {[string index $k 0] eq "."} {
            if {$k in {.end .global}} {
                return -code error "kit LVS form: '$l' is not supported"
            }
            continue
        }
        if {$cur eq ""} {
            return -code error "kit LVS form: element outside a subcircuit: $l"
        }
        set name [lindex $f 0]
        switch -glob -- $k {
            x* {
                set i 1
                while {$i < [llength $f] && ![dict exists $ELEMENT [lindex $f $i]]} { incr i }
                if {$i < [llength $f]} {
                    set model [lindex $f $i]
                    lassign [dict get $ELEMENT $model] e n
                    set nodes [lrange $f 1 [expr {$i - 1}]]
                    if {[llength $nodes] != $n} {
                        return -code error "kit LVS form: $model needs $n nodes, '$name' has [llength $nodes]: $l"
                    }
                    set item [list dev $e[string range $name 1 end] $nodes $model [lrange $f [expr {$i + 1}] end]]
                } else {
                    set toks [lmap t [lrange $f 1 end] { if {[is_param $t]} continue; set t }]
                    set item [list inst $name [lrange $toks 0 end-1] [lindex $toks end]]
                }
            }
            r* {
                if {![dict exists $metal $name]} {
                    return -code error "kit LVS form: resistor '$name' is a plain value, which the kit's LVS has no device for (give it as a metal resistor): $l"
                }
                lassign [dict get $metal $name] model w len
                set item [list dev $name [lrange $f 1 2] $model [list w=${w}u l=${len}u]]
            }
            default {
                return -code error "kit LVS form: unexpected element (our netlists give kit devices as X instances): $l"
            }
        }
        lappend I($cur) $item
    }
    set subs [dict create]
    foreach s $order { dict set subs $s [list $P($s) $I($s)] }
    return $subs
}

# Convert netlist text into the kit form.  Options:
#   -metal {NAME {model w l} ...}  plain resistors that are drawn metal resistors
#   -extra {SUBCKT {LINE ...} ...} kit-form element lines added to a subcircuit
#                                  (devices only the kit's deck extracts: the
#                                  stack's ring tie ptap1)
#   -flat TOP                      write TOP alone with every instance of a
#                                  subcircuit of the text expanded into it
#   -global {NET TOPNET ...}       in the flat form: a global net (a name
#                                  ending in '!', e.g. the substrate sub!)
#                                  is TOPNET of the top cell (the central
#                                  block's substrate is VSS: the clamp's
#                                  taps tie it)
#   -title TEXT                    the header comment
proc ::sp::kitlvs::convert {text args} {
    set o [dict merge {-metal {} -extra {} -flat {} -global {} -title {}} $args]
    foreach k [dict keys $o] {
        if {$k ni {-metal -extra -flat -global -title}} {
            return -code error "kit LVS form: unknown option $k (allowed: -metal, -extra, -flat, -global, -title)"
        }
    }
    set subs [parse $text [dict get $o -metal]]
    dict for {s lns} [dict get $o -extra] {
        if {![dict exists $subs $s]} { return -code error "kit LVS form: no subcircuit '$s' for the extra lines" }
        set extra [parse ".subckt $s\n[join $lns \n]\n.ends" {}]
        lassign [dict get $subs $s] pins items
        dict set subs $s [list $pins [concat $items [lindex [dict get $extra $s] 1]]]
    }
    set out {}
    if {[dict get $o -title] ne ""} { lappend out "* [dict get $o -title]" }
    lappend out "* kit LVS form (lib/kitlvs.tcl): kit devices as SPICE elements with the kit's model names; build product, do not edit"
    set top [dict get $o -flat]
    if {$top ne ""} {
        if {![dict exists $subs $top]} { return -code error "kit LVS form: no subcircuit '$top'" }
        lassign [dict get $subs $top] pins
        lappend out ".subckt $top [join $pins { }]"
        foreach l [expand $subs $top [dict get $o -global] {} 0] { lappend out $l }
        lappend out ".ends $top"
    } else {
        dict for {s v} $subs {
            lassign $v pins items
            lappend out ".subckt $s [join $pins { }]"
            foreach it $items { lappend out [item_line $it] }
            lappend out ".ends $s"
        }
    }
    return [join $out \n]\n
}

proc ::sp::kitlvs::item_line {it} {
    if {[lindex $it 0] eq "dev"} {
        lassign $it - name nodes model params
        return [join [concat [list $name] $nodes [list $model] $params] { }]
    }
    lassign $it - name nodes cell
    return [join [concat [list $name] $nodes [list $cell]] { }]
}

# Lines of subcircuit s expanded flat; map: its pin -> net in the parent
# (at the top: the global nets), prefix: instance path ("" at the top).  A
# global net (name ending in '!') keeps its name at every level.
proc ::sp::kitlvs::expand {subs s map prefix depth {globals {}}} {
    if {$depth == 0} { set globals $map }
    if {$depth > 20} { return -code error "kit LVS form: subcircuit nesting too deep at $s" }
    lassign [dict get $subs $s] pins items
    set net [list apply {{map globals prefix n} {
        if {[string index $n end] eq "!"} {
            return [expr {[dict exists $globals $n] ? [dict get $globals $n] : $n}]
        }
        if {[dict exists $map $n]} { return [dict get $map $n] }
        if {$prefix eq ""} { return $n }
        return $prefix.$n
    }} $map $globals $prefix]
    set out {}
    foreach it $items {
        if {[lindex $it 0] eq "dev"} {
            lassign $it - name nodes model params
            set nn [lmap n $nodes { {*}$net $n }]
            set nm [expr {$prefix eq "" ? $name : "[string index $name 0]$prefix.[string range $name 1 end]"}]
            lappend out [join [concat [list $nm] $nn [list $model] $params] { }]
            continue
        }
        lassign $it - name nodes cell
        if {![dict exists $subs $cell]} {
            return -code error "kit LVS form: instance $name of '$cell', which the netlist does not define"
        }
        lassign [dict get $subs $cell] cpins
        if {[llength $cpins] != [llength $nodes]} {
            return -code error "kit LVS form: instance $name of $cell has [llength $nodes] nodes, $cell has [llength $cpins] pins"
        }
        set m {}
        foreach p $cpins n $nodes { dict set m $p [{*}$net $n] }
        set ip [expr {$prefix eq "" ? $name : "$prefix.$name"}]
        lappend out {*}[expand $subs $cell $m $ip [expr {$depth + 1}] $globals]
    }
    return $out
}

# ---------------------------------------------------------------- the run
# One block's kit LVS: dir (the block's layout folder; the run goes to
# dir/kit_lvs, emptied first), gds (the flow's GDS), top (cell), netlist
# (the netgen-form text), conversion options as for convert.
proc ::sp::kitlvs::check {dir gds top netlist args} {
    variable SWITCHES
    set rdir [file join $dir kit_lvs]
    file delete -force $rdir
    file mkdir $rdir
    set cdl [file join $rdir $top.cdl]
    ::sp::sim::write_atomic $cdl [convert $netlist {*}$args]
    if {![file exists $gds]} { return -code error "kit LVS: no layout $gds" }
    set deck [file join [::sp::sim::kit] libs.tech klayout tech lvs run_lvs.py]
    set out [file join $rdir run_lvs.out]
    set t0 [clock milliseconds]
    set rc [catch {::sp::hexec [::sp::layout::pyexe] $deck --layout=$gds --netlist=$cdl \
        --topcell=$top --run_dir=$rdir {*}$SWITCHES >& $out} msg]
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    set res [judge $rdir $gds $out $rc]
    dict set res secs $secs
    dict set res dir $rdir
    dict set res cdl $cdl
    set v [expr {[dict get $res ok] ? "match" : "FAIL"}]
    dict set res verdict [format "kit LVS %s: %s (run_lvs.py --run_mode=deep, %.1f s, %s)" $top $v $secs $rdir]
    ::sp::sim::write_atomic [file join $dir kit_lvs.txt] [join [report_lines $res] \n]\n
    return $res
}

# Judge a finished run: the deck's log, run_lvs.py's summary and exit code,
# the LVS database.  Returns dict ok reasons.  Each part that is missing
# fails with its own reason naming the file: no log, a log without the
# verdict line, no output of run_lvs.py or no 'Status' line in it, no LVS
# database, a database whose reader gives no summary line.
proc ::sp::kitlvs::judge {rdir gds out rc} {
    set bad {}
    set base [lindex [split [file tail $gds] .] 0]
    set log [file join $rdir $base.log]
    set text ""
    if {[file exists $log]} { set fh [open $log r]; set text [read $fh]; close $fh }
    set sum ""
    if {[file exists $out]} { set fh [open $out r]; set sum [read $fh]; close $fh }
    set match [regexp {Congratulations! Netlists match\.} $text]
    set nomatch [regexp {ERROR : Netlists don't match} $text]
    regexp {\|\s*Status\s*\|\s*(\S+)} $sum -> status
    if {![info exists status]} { set status none }
    if {![file exists $log]} {
        lappend bad "the kit's LVS deck wrote no log $log"
    } elseif {!$match && !$nomatch} {
        lappend bad "the deck gave no verdict: the kit's LVS log $log has no verdict line ('Congratulations! Netlists match.' or 'ERROR : Netlists don't match')"
    } elseif {$match && $nomatch} {
        lappend bad "the kit's LVS log $log says both 'Netlists match' and 'Netlists don't match': undecided"
    } elseif {$nomatch} {
        lappend bad "netlists don't match"
    }
    if {$rc} { lappend bad "run_lvs.py exited with an error (see $out)" }
    if {![file exists $out]} {
        lappend bad "run_lvs.py wrote no output $out"
    } elseif {$status eq "none"} {
        lappend bad "run_lvs.py's output $out has no summary 'Status' line"
    } elseif {$match && $status ne "PASS"} {
        lappend bad "run_lvs.py summary status $status, not PASS"
    } elseif {$nomatch && $status eq "PASS"} {
        lappend bad "run_lvs.py summary status PASS, but the deck's log says the netlists don't match"
    }
    if {[regexp -line {^.*\| ERROR\s*\|.*Unhandled exception.*$} $sum m]} { lappend bad [string trim $m] }
    # what did not match, from the LVS database
    set db [file join $rdir $base.lvsdb]
    set summary 0
    if {[file exists $db]} {
        if {[catch {exec [::sp::layout::pyexe] [file join [::sp::root] layout kit_lvs_report.py] $db 2>@1} rep]} {
            lappend bad "cannot read $db: $rep"
        } else {
            foreach l [split $rep \n] {
                if {[regexp {^RESULT\tmatched devices: (.*)$} $l -> m]} {
                    set matched $m
                    continue
                }
                if {[string match "RESULT\tsummary *" $l]} {
                    set summary 1
                    if {$match && ![regexp {mismatched=0} $l]} { lappend bad "database: $l" }
                    continue
                }
                if {[regexp {^RESULT\t(.*)$} $l -> r]} {
                    # a pair KLayout matched with a warning (ambiguous nets
                    # it assigned) is listed but is no failure by itself
                    if {[regexp {^\S+ warning:} $r]} {
                        if {$match} continue
                    }
                    lappend bad $r
                }
            }
            if {!$summary} {
                lappend bad "the LVS database $db gave no summary line (layout/kit_lvs_report.py: [string range $rep 0 200])"
            }
        }
    } else {
        lappend bad "run_lvs.py wrote no LVS database (.lvsdb): $db is missing"
    }
    if {![info exists matched]} { set matched none }
    return [dict create ok [expr {[llength $bad] == 0}] reasons $bad status $status matched $matched]
}

# ---------------------------------------------------------------- GDS step
# The kit's substrate tie device ptap1 (rule_decks/general_derivations.lvs,
# tap_extraction.lvs) is p+ Activ under the Substrate layer 40/0 that a text
# 'sub!' on the TEXT layer 63/0 touches: its TIE terminal is the tap (and the
# metal on it), its WELL terminal the substrate, and the tap no longer joins
# the substrate directly.  Magic writes 40/0 over its ptap type but has no
# layer that writes TEXT 63/0, so this step puts one 'sub!' text on every
# Substrate polygon of every cell of the GDS (in place; idempotent).  Run on
# every GDS the flow writes that holds a drawn ptap (the stacks, the central
# block).
proc ::sp::kitlvs::tie_labels {gds} {
    set out [exec [::sp::layout::pyexe] [file join [::sp::root] layout tie_labels.py] $gds 2>@1]
    if {![regexp {RESULT tie_labels (\d+) (\d+)} $out -> n have]} {
        return -code error "tie_labels: no result for $gds ($out)"
    }
    return [list $n $have]
}

# Print a result: its verdict line, then each problem indented.
proc ::sp::kitlvs::show {res} {
    puts [dict get $res verdict]
    foreach r [dict get $res reasons] { puts "  $r" }
}

# signoff.txt lines of a result: kit_lvs <match|FAIL> <secs> <dir>, then
# one kit_lvs_problem line per difference.
proc ::sp::kitlvs::report_lines {res} {
    set v [expr {[dict get $res ok] ? "match" : "FAIL"}]
    set L [list [format "kit_lvs\t%s\t%.1f s\t%s" $v [dict get $res secs] [dict get $res dir]] \
        "kit_lvs_matched\t[dict get $res matched]"]
    foreach r [dict get $res reasons] { lappend L "kit_lvs_problem\t$r" }
    return $L
}
