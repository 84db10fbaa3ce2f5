# spec.tcl -- the specification table, the list of unmet figures and the checker.
#
# stackpad check ?-spec FILE? ?-out FILE? ?-require IDS? ?-corners NAMES? ?-open FILE? RESULTS...
#   RESULTS: results TSV files or folders holding *.tsv (header
#   "block view corner temp_c param measured").  Writes the report with
#   block view corner temp_c param measured limit brief unit margin pass open
#   and exits non-zero when
#     - a row fails (without -open), or a failing row is not on the open
#       list, or a row on the open list now passes (with -open FILE);
#     - a measurement names no spec row;
#     - a required spec row lacks a measurement at one of its corners, for
#       each block and view that reports it (completeness per block, view and
#       corner; a Monte Carlo block, name *_mc, at tt only: the kit's global
#       statistics exist around the typical corner only), or a row on the
#       open list was not measured;
#     - a result is stale: an input recorded beside it (FILE.inputs, written
#       by the bench: the deck's netlists and models, the flow's sources) has
#       changed or is gone since the bench ran.
#
# spec/open.tsv, the one list of spec rows not yet met: columns
#   block view corner row measured limit why fix

namespace eval ::sp::spec {
    variable OPEN_HEADER {block view corner row measured limit why fix}
}

# The rows of a tab-separated table with a header line ('#' lines and blank
# lines skipped): list of {lineno dict}; a row with another column count is
# refused with the file and the line.  header: the header it must have ({}:
# any).
proc ::sp::spec::read_tsv {file {header {}}} {
    if {![file exists $file]} { return -code error "$file: no such file" }
    set fh [open $file r]; set text [read $fh]; close $fh
    set want $header
    set header {}
    set out {}
    set n 0
    foreach line [split $text \n] {
        incr n
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        set f [split $line \t]
        if {$header eq ""} {
            if {$want ne "" && $f ne $want} {
                return -code error "$file: line $n: header must be: [join $want { }]"
            }
            set header $f
            continue
        }
        if {[llength $f] != [llength $header]} {
            return -code error "$file: line $n: [llength $f] columns, expected [llength $header] ([join $header {, }])"
        }
        set r [dict create]
        foreach h $header v $f { dict set r $h [string trim $v] }
        lappend out $n $r
    }
    if {$header eq ""} { return -code error "$file: no header line" }
    return $out
}

proc ::sp::spec::read_table {file} {
    set rows [dict create]
    foreach {n r} [read_tsv $file] {
        set id [dict get $r id]
        if {[dict exists $rows $id]} { return -code error "$file: line $n: duplicate id '$id'" }
        if {![regexp {^(<=|>=)(-?[0-9.eE+-]+)$} [dict get $r limit] -> op val] ||
            ![string is double -strict $val]} {
            return -code error "$file: line $n: field 'limit': '[dict get $r limit]' is not '<=NUMBER' or '>=NUMBER'"
        }
        dict set r op $op
        dict set r value $val
        dict set rows $id $r
    }
    return $rows
}

# The open list: dict "block view corner row" -> the line's fields.  Every
# field is checked against the spec table; a bad line is refused with the
# file, the line, the field and what is allowed.
proc ::sp::spec::read_open {file table} {
    variable OPEN_HEADER
    set open [dict create]
    foreach {n r} [read_tsv $file $OPEN_HEADER] {
        dict set r line $n
        if {![dict exists $table [dict get $r row]]} {
            return -code error "$file: line $n: field 'row': '[dict get $r row]' is not a row of the spec table (allowed: [join [dict keys $table] {, }])"
        }
        if {[dict get $r view] ni {schematic extracted model}} {
            return -code error "$file: line $n: field 'view': '[dict get $r view]' (allowed: schematic, extracted, model)"
        }
        if {[dict get $r corner] ni [::sp::corners::names]} {
            return -code error "$file: line $n: field 'corner': '[dict get $r corner]' (allowed: [join [::sp::corners::names] {, }])"
        }
        if {![regexp {^[a-z][a-z0-9_]*$} [dict get $r block]]} {
            return -code error "$file: line $n: field 'block': '[dict get $r block]' is not a block name (\[a-z\]\[a-z0-9_\]*)"
        }
        foreach k {why fix} {
            if {[dict get $r $k] eq ""} {
                return -code error "$file: line $n: field '$k' is empty (say why the row fails and what would fix it)"
            }
        }
        set key [list [dict get $r block] [dict get $r view] [dict get $r corner] [dict get $r row]]
        if {[dict exists $open $key]} {
            return -code error "$file: line $n: duplicate entry '$key' (first on line [dict get $open $key line])"
        }
        dict set open $key $r
    }
    return $open
}

# Results: list of {file rows}; '#' lines are comments.
proc ::sp::spec::read_results {paths} {
    set files {}
    foreach p $paths {
        if {[file isdirectory $p]} {
            lappend files {*}[lsort [glob -nocomplain -directory $p -type f *.tsv]]
            foreach sub [lsort [glob -nocomplain -directory $p -type d *]] {
                lappend files {*}[lsort [glob -nocomplain -directory $sub -type f *.tsv]]
            }
        } elseif {[file exists $p]} {
            lappend files $p
        } else {
            return -code error "results: '$p' does not exist"
        }
    }
    set want [split [::sp::sim::results_header] \t]
    set out {}
    foreach f $files {
        set fh [open $f r]; set text [read $fh]; close $fh
        set lines [split [string trimright $text \n] \n]
        if {[split [lindex $lines 0] \t] ne $want} {
            return -code error "$f: header must be: [join $want { }]"
        }
        set n 1
        set rows {}
        foreach line [lrange $lines 1 end] {
            incr n
            if {[string index $line 0] eq "#"} continue
            set r [split $line \t]
            if {[llength $r] != 6} { return -code error "$f: line $n: expected 6 columns" }
            lassign $r block view corner temp param meas
            if {$view ni {schematic extracted model}} {
                return -code error "$f: line $n: field 'view': '$view' (allowed: schematic, extracted, model)"
            }
            if {![string is double -strict $meas]} {
                return -code error "$f: line $n: field 'measured': '$meas' is not a number"
            }
            lappend rows $r
        }
        lappend out [list $f $rows]
    }
    return $out
}

# Why the result file f may not be used: {} when every input recorded in
# f.inputs (sha256sum format, written by the bench) is unchanged.  A result
# without a record was not written by a bench: refused, unless its record
# says it is a hand-written case ("# hand-written").
proc ::sp::spec::stale {f} {
    set rec $f.inputs
    if {![file exists $rec]} {
        return "no record of its inputs ($rec): not written by a bench of this flow"
    }
    set want [::sp::sim::read_inputs $rec]
    if {![llength $want]} {
        set fh [open $rec r]; set t [read $fh]; close $fh
        if {[regexp -line {^# hand-written} $t]} { return {} }
        return "its record $rec lists no inputs"
    }
    set why {}
    set paths [dict keys $want]
    set have [::sp::sim::sha256 $paths]
    foreach p $paths {
        if {![dict exists $have $p]} {
            lappend why "input $p is gone"
        } elseif {[dict get $have $p] ne [dict get $want $p]} {
            lappend why "input $p changed since the bench ran"
        }
    }
    return [join $why {; }]
}

# 1 when result file f may be reused (its inputs are unchanged).
proc ::sp::spec::fresh {f} {
    expr {[file exists $f] && [stale $f] eq ""}
}

# Returns {exitcode reporttext}; writes out.
proc ::sp::spec::check {specfile out results require corners {openfile {}}} {
    set table [read_table $specfile]
    set open [expr {$openfile ne "" ? [read_open $openfile $table] : [dict create]}]
    set files [read_results $results]
    set lines [list [join {block view corner temp_c param measured limit brief unit margin pass open} \t]]
    set fails 0
    set problems {}
    set seen [dict create]
    set have [dict create]
    set pretty {}
    set nopen 0
    foreach fr $files {
        lassign $fr file rows
        set why [stale $file]
        if {$why ne ""} {
            lappend problems "stale result $file: $why (rerun its bench)"
            incr fails
            continue
        }
        foreach r $rows {
            lassign $r block view corner temp param meas
            if {![dict exists $table $param]} {
                lappend problems "measurement '$param' ($block $view $corner) names no row of the spec table"
                incr fails
                continue
            }
            set key [list $block $view $corner $param]
            if {[dict exists $have $key]} {
                lappend problems "row $param of $block $view $corner is measured twice ([dict get $have $key] and $file)"
                incr fails
                continue
            }
            dict set have $key $file
            set s [dict get $table $param]
            set lim [dict get $s value]
            if {[dict get $s op] eq "<="} {
                set margin [expr {$lim - $meas}]
            } else {
                set margin [expr {$meas - $lim}]
            }
            set pass [expr {$margin >= 0 ? "yes" : "no"}]
            set listed [dict exists $open $key]
            if {$openfile eq ""} {
                if {$pass eq "no"} { incr fails }
            } elseif {$pass eq "no" && !$listed} {
                lappend problems "row $param of $block $view $corner fails ([format %.4g $meas] against [dict get $s limit] [dict get $s unit]) and is not on $openfile"
                incr fails
            } elseif {$pass eq "yes" && $listed} {
                lappend problems "row $param of $block $view $corner is on $openfile (line [dict get $open $key line]) but now passes ([format %.4g $meas] against [dict get $s limit] [dict get $s unit]): take it off the list"
                incr fails
            } elseif {$listed} {
                incr nopen
            }
            dict lappend seen [list $param $block $view] $corner
            set brief [string trim [dict get $s brief] \"]
            set ol [expr {$listed ? "listed" : ""}]
            lappend lines [join [list $block $view $corner $temp $param [format %.4g $meas] \
                [dict get $s limit] $brief [dict get $s unit] [format %.4g $margin] $pass $ol] \t]
            lappend pretty [list $block $view $corner $temp $param [format %.4g $meas] \
                "[dict get $s limit] [dict get $s unit]" $brief [format %.3g $margin] \
                [expr {$listed && $pass eq "no" ? "open" : $pass}]]
        }
    }
    set all [expr {$require eq "all"}]
    if {$all} { set require [dict keys $table] }
    foreach id $require {
        if {![dict exists $table $id]} {
            lappend problems "required row '$id' is not in the spec table"
            incr fails
            continue
        }
        set need [expr {[llength $corners] ? $corners : [dict get $table $id corners]}]
        # completeness per block, view and corner
        set groups [lmap k [dict keys $seen] {expr {[lindex $k 0] eq $id ? $k : [continue]}}]
        if {![llength $groups]} {
            lappend problems "required row '$id' has no measurement"
            incr fails
            continue
        }
        foreach g $groups {
            # a Monte Carlo block (name *_mc) samples the kit's global
            # statistics, which exist around the typical corner only
            # (cornerMOShv.lib mos_tt_stat): it is required at tt
            set gneed [expr {[string match *_mc [lindex $g 1]] ? [lsearch -all -inline $need tt] : $need}]
            foreach c $gneed {
                if {$c ni [dict get $seen $g]} {
                    lappend problems "required row '$id' of [lindex $g 1] [lindex $g 2] has no measurement at corner '$c'"
                    incr fails
                }
            }
        }
    }
    # every listed row in the scope of this check must have been measured
    # (the scope of a check of some rows: the blocks and views it measured)
    set bv [dict create]
    dict for {key f} $have { dict set bv [lrange $key 0 1] 1 }
    dict for {key r} $open {
        lassign $key block view corner id
        if {$id ni $require} continue
        if {!$all && ![dict exists $bv [list $block $view]]} continue
        set need [expr {[llength $corners] ? $corners : [dict get $table $id corners]}]
        if {$corner ni $need} continue
        if {![dict exists $have $key]} {
            lappend problems "row $id of $block $view $corner is on $openfile (line [dict get $r line]) but was not measured"
            incr fails
        }
    }
    ::sp::sim::write_atomic $out [join $lines \n]\n
    # readable table
    set w {10 10 6 6 11 11 12 22 9 4}
    set fmt [join [lmap x $w {string cat "%-" $x "s"}] " "]
    set rep [list [format $fmt block view corner temp_c param measured limit brief margin pass]]
    foreach p $pretty {
        lset p 7 [string range [lindex $p 7] 0 21]
        lappend rep [format $fmt {*}$p]
    }
    foreach p $problems { lappend rep "PROBLEM: $p" }
    set ol [expr {$openfile ne "" ? ", $nopen open (listed in $openfile)" : ""}]
    lappend rep "spec check: [llength $pretty] rows$ol, $fails failing or missing -> [expr {$fails ? {FAIL} : {PASS}}] ($out)"
    return [list [expr {$fails ? 1 : 0}] [join $rep \n]]
}

# The open list as a readable table (tests/all.tcl prints it before its
# closing line).
proc ::sp::spec::open_text {file} {
    set table [read_table [file join [::sp::root] spec spec.tsv]]
    set open [read_open $file $table]
    set L [list "spec/open.tsv -- spec rows not yet met: [dict size $open]"]
    set fmt "%-8s %-10s %-6s %-12s %-9s %-8s %s"
    lappend L [format $fmt block view corner row measured limit "why / what would fix it"]
    dict for {key r} $open {
        lappend L [format $fmt {*}$key [dict get $r measured] [dict get $r limit] [dict get $r why]]
        lappend L [format "%-52s fix: %s" "" [dict get $r fix]]
    }
    return [join $L \n]
}
