# spec.tcl -- the specification table and the checker.
#
# stackpad check ?-spec FILE? ?-out FILE? ?-require IDS? ?-corners NAMES? RESULTS...
#   RESULTS: results TSV files or folders holding *.tsv (header
#   "block view corner temp_c param measured").  Writes spec.tsv with
#   block view corner temp_c param measured limit brief unit margin pass
#   and exits non-zero when a row fails, when a measurement names no spec
#   row, or when a required spec row lacks a measurement at one of its corners.

namespace eval ::sp::spec {}

proc ::sp::spec::read_table {file} {
    set fh [open $file r]; set text [read $fh]; close $fh
    set rows [dict create]
    set header {}
    set n 0
    foreach line [split $text \n] {
        incr n
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set f [split $line \t]
        if {$header eq ""} { set header $f; continue }
        if {[llength $f] != [llength $header]} {
            return -code error "$file: line $n: [llength $f] columns, expected [llength $header]"
        }
        set r [dict create]
        foreach h $header v $f { dict set r $h $v }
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
    set rows {}
    foreach f $files {
        set fh [open $f r]; set text [read $fh]; close $fh
        set lines [split [string trimright $text \n] \n]
        if {[split [lindex $lines 0] \t] ne $want} {
            return -code error "$f: header must be: [join $want { }]"
        }
        set n 1
        foreach line [lrange $lines 1 end] {
            incr n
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
    }
    return $rows
}

# Returns {exitcode reporttext}; writes out.
proc ::sp::spec::check {specfile out results require corners} {
    set table [read_table $specfile]
    set rows [read_results $results]
    set lines [list [join {block view corner temp_c param measured limit brief unit margin pass} \t]]
    set fails 0
    set problems {}
    set seen [dict create]
    set pretty {}
    foreach r $rows {
        lassign $r block view corner temp param meas
        if {![dict exists $table $param]} {
            lappend problems "measurement '$param' ($block $view $corner) names no row of the spec table"
            incr fails
            continue
        }
        set s [dict get $table $param]
        set lim [dict get $s value]
        if {[dict get $s op] eq "<="} {
            set margin [expr {$lim - $meas}]
        } else {
            set margin [expr {$meas - $lim}]
        }
        set pass [expr {$margin >= 0 ? "yes" : "no"}]
        if {$pass eq "no"} { incr fails }
        dict lappend seen $param $corner
        set brief [string trim [dict get $s brief] \"]
        lappend lines [join [list $block $view $corner $temp $param [format %.4g $meas] \
            [dict get $s limit] $brief [dict get $s unit] [format %.4g $margin] $pass] \t]
        lappend pretty [list $block $view $corner $temp $param [format %.4g $meas] \
            "[dict get $s limit] [dict get $s unit]" $brief [format %.3g $margin] $pass]
    }
    if {$require eq "all"} { set require [dict keys $table] }
    foreach id $require {
        if {![dict exists $table $id]} {
            lappend problems "required row '$id' is not in the spec table"
            incr fails
            continue
        }
        set need [expr {[llength $corners] ? $corners : [dict get $table $id corners]}]
        foreach c $need {
            if {![dict exists $seen $id] || $c ni [dict get $seen $id]} {
                lappend problems "required row '$id' has no measurement at corner '$c'"
                incr fails
            }
        }
    }
    ::sp::sim::write_atomic $out [join $lines \n]\n
    # readable table
    set w {10 10 6 6 10 11 12 22 9 4}
    set fmt [join [lmap x $w {string cat "%-" $x "s"}] " "]
    set rep [list [format $fmt block view corner temp_c param measured limit brief margin pass]]
    foreach p $pretty {
        lset p 7 [string range [lindex $p 7] 0 21]
        lappend rep [format $fmt {*}$p]
    }
    foreach p $problems { lappend rep "PROBLEM: $p" }
    lappend rep "spec check: [llength $pretty] rows, $fails failing or missing -> [expr {$fails ? {FAIL} : {PASS}}] ($out)"
    return [list [expr {$fails ? 1 : 0}] [join $rep \n]]
}
