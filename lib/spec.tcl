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
#     - a listed row's figure is not today's (compared at the digits the
#       list prints), or today's is better than the list's best figure.
#
# spec/brief.tsv, the brief as a checklist (issue 29): columns
#   id kind item proof
# kind: row part output sign-off fault next-round; proof: one or more of
# "test FILE NAME" (that tcltest test passed in this run), "report BLOCK
# ROW" (every report line of that block and spec row passes, at every
# corner of the row in each view it is measured in), "measured BLOCK VIEW
# ROW,ROW..." (each of those rows has a report line of that block and view
# at every corner of the row, pass or not) or "none" (nothing proves it
# yet), separated by " ; ".
#
# spec/open.tsv, the one list of what is not met or not built: columns
#   kind id block view corner row measured limit best why fix attempts reach
# kind row: a spec row not met (block view corner row name the report
# line, id the brief line of that block and row, measured today's figure,
# best the best so far); any other kind: a brief line whose proof does not
# pass (id; block view corner row '-'; measured, limit, best a figure or
# '-').  attempts: "N" or "N: where; where ..." (N places, each a docs
# section or a commit).  reach: open or out-of-reach (a line the release
# gate may let stand: its why is the analysis, three recorded attempts and
# the best figure).

namespace eval ::sp::spec {
    variable OPEN_HEADER {kind id block view corner row measured limit best why fix attempts reach}
    variable BRIEF_HEADER {id kind item proof}
    variable KINDS {row part output sign-off fault next-round}
    # the views a row line of spec/open.tsv and a result the checker takes
    # may name; the central block's view 'central' is not one of them
    # (issue 31): its rows are judged by central_signoff only
    variable VIEWS {schematic extracted model}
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

# The open list: dict key -> the line's fields (plus 'line' and
# 'nattempts').  key: the list "block view corner row" for a kind row line,
# the brief id for any other.  Every field is checked; a bad line is
# refused with the file, the line, the field and what is allowed.
proc ::sp::spec::read_open {file table} {
    variable OPEN_HEADER
    variable KINDS
    variable VIEWS
    set open [dict create]
    foreach {n r} [read_tsv $file $OPEN_HEADER] {
        dict set r line $n
        set kind [dict get $r kind]
        if {$kind ni $KINDS} { open_bad $file $n kind $kind "(allowed: [join $KINDS {, }])" }
        if {![regexp {^[a-z0-9][a-z0-9_.-]*$} [dict get $r id]]} {
            open_bad $file $n id [dict get $r id] "is not a brief id (\[a-z0-9\]\[a-z0-9_.-\]*)"
        }
        if {$kind eq "row"} {
            if {![dict exists $table [dict get $r row]]} {
                open_bad $file $n row [dict get $r row] "is not a row of the spec table (allowed: [join [dict keys $table] {, }])"
            }
            if {[dict get $r view] ni $VIEWS} {
                open_bad $file $n view [dict get $r view] "(allowed: [join $VIEWS {, }])"
            }
            if {[dict get $r corner] ni [::sp::corners::names]} {
                open_bad $file $n corner [dict get $r corner] "(allowed: [join [::sp::corners::names] {, }])"
            }
            if {![regexp {^[a-z][a-z0-9_]*$} [dict get $r block]]} {
                open_bad $file $n block [dict get $r block] "is not a block name (\[a-z\]\[a-z0-9_\]*)"
            }
            foreach k {measured best} {
                if {![string is double -strict [dict get $r $k]]} {
                    open_bad $file $n $k [dict get $r $k] "is not a number (a row line carries today's and the best figure)"
                }
            }
            set key [list [dict get $r block] [dict get $r view] [dict get $r corner] [dict get $r row]]
        } else {
            foreach k {block view corner row} {
                if {[dict get $r $k] ne "-"} { open_bad $file $n $k [dict get $r $k] "(allowed for kind $kind: -)" }
            }
            foreach k {measured best} {
                set v [dict get $r $k]
                if {$v ne "-" && ![string is double -strict $v]} { open_bad $file $n $k $v "(allowed: a number or -)" }
            }
            set key [dict get $r id]
        }
        foreach k {why fix} {
            if {[dict get $r $k] eq ""} {
                return -code error "$file: line $n: field '$k' is empty (say why it is not met and what would fix it)"
            }
        }
        set at [dict get $r attempts]
        set ok [regexp {^(\d+)(?::\s*(.*))?$} $at -> na refs]
        if {$ok} {
            set places [lsearch -all -inline -not [lmap x [split $refs ";"] {string trim $x}] {}]
            set ok [expr {[llength $places] == $na}]
        }
        if {!$ok} {
            open_bad $file $n attempts $at "(allowed: 0, or N: followed by N places separated by ';', each a docs section or a commit)"
        }
        dict set r nattempts $na
        if {[dict get $r reach] ni {open out-of-reach}} {
            open_bad $file $n reach [dict get $r reach] "(allowed: open, out-of-reach)"
        }
        if {[dict exists $open $key]} {
            return -code error "$file: line $n: duplicate entry '$key' (first on line [dict get $open $key line])"
        }
        dict set open $key $r
    }
    return $open
}

proc ::sp::spec::open_bad {file n field val allowed} {
    return -code error -level 2 "$file: line $n: field '$field': '$val' $allowed"
}

# The checklist: list of {lineno dict} with dict id kind item proof and
# proofs (a list of {test FILE NAME} | {report BLOCK ROW} | {none}).
proc ::sp::spec::read_brief {file} {
    variable BRIEF_HEADER
    variable KINDS
    set out {}
    set ids [dict create]
    foreach {n r} [read_tsv $file $BRIEF_HEADER] {
        set id [dict get $r id]
        if {![regexp {^[a-z0-9][a-z0-9_.-]*$} $id]} {
            return -code error "$file: line $n: field 'id': '$id' (allowed: \[a-z0-9\]\[a-z0-9_.-\]*)"
        }
        if {[dict exists $ids $id]} {
            return -code error "$file: line $n: duplicate id '$id' (first on line [dict get $ids $id])"
        }
        dict set ids $id $n
        if {[dict get $r kind] ni $KINDS} {
            return -code error "$file: line $n: field 'kind': '[dict get $r kind]' (allowed: [join $KINDS {, }])"
        }
        if {[dict get $r item] eq ""} { return -code error "$file: line $n: field 'item' is empty" }
        set proofs {}
        foreach p [split [dict get $r proof] ";"] {
            set p [regexp -all -inline {\S+} $p]
            switch -- [lindex $p 0] {
                test    { set ok [expr {[llength $p] == 3 && [string match *.test [lindex $p 1]]}] }
                report  { set ok [expr {[llength $p] == 3}] }
                measured { set ok [expr {[llength $p] == 4}] }
                none    { set ok [expr {[llength $p] == 1}] }
                default { set ok 0 }
            }
            if {!$ok} {
                return -code error "$file: line $n: field 'proof': '[join $p { }]' (allowed: 'test FILE.test NAME',\
 'report BLOCK ROW', 'measured BLOCK VIEW ROW,ROW...' or 'none', separated by ';')"
            }
            lappend proofs $p
        }
        dict set r proofs $proofs
        lappend out $n $r
    }
    return $out
}

# A report written by check (build/report/spec.tsv): list of line dicts.
proc ::sp::spec::read_report {file} {
    if {![file exists $file]} { return {} }
    lmap {n r} [read_tsv $file] {set r}
}

# One proof's verdict: {pass ""}, {fail WHY} or {unknown ""} (its test file
# did not run, or there is no report).  passed: dict "FILE NAME" -> 1 for
# the tests that passed; ran: the test files that ran; report: list of
# report line dicts ({} when there is no report); table: the spec table.
proc ::sp::spec::proof_verdict {p passed ran report table} {
    switch -- [lindex $p 0] {
        none { return {fail "nothing proves it yet"} }
        test {
            lassign $p - file name
            if {$file ni $ran} { return {unknown ""} }
            if {[dict exists $passed [list $file $name]]} { return {pass ""} }
            return [list fail "test $name of $file did not pass"]
        }
        report {
            lassign $p - block row
            if {![llength $report]} { return {unknown ""} }
            if {![dict exists $table $row]} { return [list fail "'$row' is not a row of the spec table"] }
            set lines [lmap r $report {expr {[dict get $r block] eq $block && [dict get $r param] eq $row ? $r : [continue]}}]
            if {![llength $lines]} { return [list fail "the report has no line of $block $row"] }
            set bad [lmap r $lines {expr {[dict get $r pass] eq "yes" ? [continue] : "[dict get $r view] [dict get $r corner]"}}]
            # a Monte Carlo block (*_mc) at tt only, as the checker requires it
            set need [dict get $table $row corners]
            if {[string match *_mc $block]} { set need [lsearch -all -inline $need tt] }
            foreach v [lsort -unique [lmap r $lines {dict get $r view}]] {
                foreach c $need {
                    set at [lmap r $lines {expr {[dict get $r view] eq $v && [dict get $r corner] eq $c ? 1 : [continue]}}]
                    if {![llength $at]} { lappend bad "$v $c unmeasured" }
                }
            }
            if {[llength $bad]} { return [list fail "$block $row fails or is missing at [join $bad {, }]"] }
            return {pass ""}
        }
        measured {
            lassign $p - block view rows
            if {![llength $report]} { return {unknown ""} }
            set miss {}
            foreach row [split $rows ,] {
                if {![dict exists $table $row]} { return [list fail "'$row' is not a row of the spec table"] }
                foreach c [dict get $table $row corners] {
                    set at [lmap r $report {expr {[dict get $r block] eq $block && [dict get $r view] eq $view
                        && [dict get $r corner] eq $c && [dict get $r param] eq $row ? 1 : [continue]}}]
                    if {![llength $at]} { lappend miss "$row $c" }
                }
            }
            if {[llength $miss]} { return [list fail "$block $view not measured: [join $miss {, }]"] }
            return {pass ""}
        }
    }
}

# The checklist against the list (issue 29 item 3): problems, one message
# per brief line whose proof does not pass and that is not listed, per
# listed brief line whose proof passes, and per open line naming no brief
# line.  A line whose proof is unknown (its test file did not run, no
# report) is not judged.
proc ::sp::spec::brief_check {brieffile openfile table passed ran report} {
    set brief [read_brief $brieffile]
    set open [read_open $openfile $table]
    set byid [dict create]
    dict for {key r} $open { dict lappend byid [dict get $r id] $r }
    set problems {}
    set ids {}
    foreach {n b} $brief {
        set id [dict get $b id]
        lappend ids $id
        set verdict pass
        set why {}
        foreach p [dict get $b proofs] {
            lassign [proof_verdict $p $passed $ran $report $table] v w
            if {$v eq "fail"} {
                set verdict fail
                lappend why $w
            } elseif {$v eq "unknown" && $verdict eq "pass"} {
                set verdict unknown
            }
        }
        set listed [dict exists $byid $id]
        if {$verdict eq "fail" && !$listed} {
            lappend problems "brief line $id ([file tail $brieffile] line $n) has no passing proof ([join $why {; }]) and is not on [file tail $openfile]"
        } elseif {$verdict eq "pass" && $listed} {
            set l [lindex [dict get $byid $id] 0]
            lappend problems "brief line $id ([file tail $brieffile] line $n) is on [file tail $openfile] (line [dict get $l line]) but its proof passes: take it off the list"
        }
    }
    dict for {id ls} $byid {
        if {$id ni $ids} {
            lappend problems "[file tail $openfile] line [dict get [lindex $ls 0] line]: id '$id' names no line of [file tail $brieffile]"
        }
    }
    return $problems
}

# The README's table of planted faults (issue 45 item 2): the table under
# the heading "## Planted faults", columns fault | design | planted by |
# check that must fail | test.  Returns a list of {line fault design by
# check test} (cells trimmed); an error names the file and line of a row
# with another cell count, a missing section or an empty table.
proc ::sp::spec::fault_table {readme} {
    if {![file readable $readme]} { return -code error "$readme: cannot read file" }
    set lines [split [::sp::sim::readfile $readme] \n]
    set i [lsearch -exact $lines "## Planted faults"]
    if {$i < 0} { return -code error "$readme: no section '## Planted faults'" }
    set rows {}
    set header 0
    for {set n [expr {$i + 1}]} {$n < [llength $lines]} {incr n} {
        set l [lindex $lines $n]
        if {[string match "## *" $l]} break
        if {![string match "|*" $l]} continue
        set cells [lmap c [lrange [split $l |] 1 end-1] {string trim $c}]
        if {[llength $cells] != 5} {
            return -code error "$readme line [expr {$n + 1}]: fault table row with [llength $cells] cells (expected 5: fault, design, planted by, check that must fail, test)"
        }
        if {!$header} {
            if {$cells ne {fault design {planted by} {check that must fail} test}} {
                return -code error "$readme line [expr {$n + 1}]: fault table header '[join $cells { | }]' (expected: fault | design | planted by | check that must fail | test)"
            }
            set header 1
            continue
        }
        if {[regexp {^-+$} [lindex $cells 0]]} continue
        lappend rows [list [expr {$n + 1}] {*}$cells]
    }
    if {![llength $rows]} { return -code error "$readme: the fault table under '## Planted faults' has no row" }
    return $rows
}

# Fault switches in product files (issue 45: no fault in the product): a
# fault option of a command, a fault variable (a list of fault names, an
# environment variable of a fault) or one of the overrides the tests used
# to set.  The patterns are put together from pieces, so that this proc
# does not match itself.  files: paths (the tracked files outside tests/,
# docs/ and spec/, README.md); returns "FILE:LINE: TEXT" for each hit.
proc ::sp::spec::fault_switches {files} {
    set f fault
    set F [string toupper $f]
    set re [join [list "\\\[-$f\\M" "\"-$f\"" "\\x7b$f \\x7b\\x7d" "\\m${F}S\\M" "env\\(STACKPAD_\\w*$F" \
        STANDBY_SELEC[set t TED] STACKPAD_MUX_SPI[set c CE] STACKPAD_TILE_CLA[set m MP]] |]
    set out {}
    foreach p $files {
        set n 0
        foreach line [split [::sp::sim::readfile $p] \n] {
            incr n
            if {[regexp "($re)" $line]} { lappend out "$p:$n: [string trim $line]" }
        }
    }
    return $out
}

# Does test file f define a test named tn?  A name written with a variable
# (lint-flow-$block, in a loop) stands for any word in its place.
proc ::sp::spec::test_named {f tn} {
    foreach t [regexp -all -inline -line {^\s*test (\S+) } [::sp::sim::readfile $f]] {
        if {[string match "test *" [string trim $t]]} continue
        set re "^[regsub -all {\\\$(\\\{\w+\\\}|\w+)} [regsub -all {[][{}()*+?.^$|\\]} $t {\\&}] {\S+}]\$"
        if {[regexp -- $re $tn]} { return 1 }
    }
    return 0
}

# Problems of the fault table against the run: a row whose 'planted by'
# names no file under faultsdir (or is not 'in the test: ...'), a fault file
# no row names (the scripts' helpers are tests/fault_*.tcl, outside it), a
# row whose test (`FILE NAME`) is not in FILE or, when FILE ran, did not
# pass, a passed test whose name has the word
# 'fault' (a planted case: clamp-layout-fault-bigfet) that no row names, a
# fault named twice.  passed: dict "FILE NAME" -> 1;
# ran: the test files that ran.
proc ::sp::spec::fault_check {readme faultsdir testsdir passed ran} {
    set rows [fault_table $readme]
    set problems {}
    set named {}
    set tests {}
    set faults {}
    foreach r $rows {
        lassign $r n fault design by check test
        set where "[file tail $readme] line $n ($fault)"
        if {$fault in $faults} { lappend problems "$where: fault '$fault' has two rows" }
        lappend faults $fault
        set files [regexp -all -inline {`tests/faults/[^`]+`} $by]
        if {![llength $files] && ![string match "in the test: *" $by]} {
            lappend problems "$where: 'planted by' names no file under tests/faults/ ('$by')"
        }
        foreach f $files {
            set f [file tail [string trim $f `]]
            lappend named $f
            if {![file exists [file join $faultsdir $f]]} { lappend problems "$where: tests/faults/$f is not there" }
        }
        if {![regexp {^`(\S+\.test) (\S+)`$} $test -> tf tn]} {
            lappend problems "$where: test '$test' (expected: `FILE.test NAME`)"
            continue
        }
        lappend tests [list $tf $tn]
        if {![file exists [file join $testsdir $tf]]} {
            lappend problems "$where: no test file $tf"
        } elseif {$tf in $ran && ![dict exists $passed [list $tf $tn]]} {
            lappend problems "$where: test $tn of $tf did not pass in this run"
        } elseif {$tf ni $ran && ![test_named [file join $testsdir $tf] $tn]} {
            lappend problems "$where: $tf has no test $tn"
        }
    }
    foreach f [lsort [glob -nocomplain -tails -directory $faultsdir *]] {
        if {$f ni $named} { lappend problems "tests/faults/$f: no row of the fault table in [file tail $readme] names it" }
    }
    dict for {k -} $passed {
        lassign $k tf tn
        if {[regexp {(^|-)fault(-|$)} $tn] && $k ni $tests} {
            lappend problems "test $tn of $tf (a planted case) has no row in the fault table of [file tail $readme]"
        }
    }
    return $problems
}

# Is today's figure the listed one, at the digits the list prints?  listed:
# the list's text (11.7, -0.9145, 813.2, 1.2e-15).
proc ::sp::spec::same_figure {listed meas} {
    if {[regexp {^[-+]?\d*\.?(\d*)[eE]([-+]?\d+)$} $listed -> fp ex]} {
        set q [expr {pow(10.0, $ex - [string length $fp])}]
    } elseif {[regexp {^[-+]?\d*\.?(\d*)$} $listed -> fp]} {
        set q [expr {pow(10.0, -[string length $fp])}]
    } else {
        return 0
    }
    expr {abs($meas - $listed) <= 0.5*$q*(1.0 + 1e-9)}
}

# Results: list of {file rows}; '#' lines are comments.  views: the views a
# row may name (the checker's: VIEWS; a sign-off's verdict adds 'central').
proc ::sp::spec::read_results {paths {views {}}} {
    variable VIEWS
    if {![llength $views]} { set views $VIEWS }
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
            if {$view ni $views} {
                return -code error "$f: line $n: field 'view': '$view' (allowed: [join $views {, }])"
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
# without a record, or whose record lists no input, is refused: no
# exception (issue 29; the checker's own planted cases get real records in
# their tests).
proc ::sp::spec::stale {f} {
    set rec $f.inputs
    if {![file exists $rec]} {
        return "no record of its inputs ($rec): not written by a bench of this flow"
    }
    set want [::sp::sim::read_inputs $rec]
    if {![llength $want]} {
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

# The margin of figure meas against spec row s (a row of read_table), in the
# row's unit, from the unrounded figure: limit - figure for a '<=' limit,
# figure - limit for '>='; the row passes when it is >= 0.
proc ::sp::spec::margin {s meas} {
    set lim [dict get $s value]
    if {[dict get $s op] eq "<="} { return [expr {$lim - $meas}] }
    return [expr {$meas - $lim}]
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
            set margin [margin $s $meas]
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
                # the list carries today's figure and the best so far
                set o [dict get $open $key]
                if {![same_figure [dict get $o measured] $meas]} {
                    lappend problems "row $param of $block $view $corner: $openfile line [dict get $o line] lists\
 [dict get $o measured], today's figure is [format %.6g $meas]: write today's figure on the list"
                    incr fails
                }
                set best [dict get $o best]
                set better [expr {[dict get $s op] eq "<=" ? $meas < $best : $meas > $best}]
                if {$better && ![same_figure $best $meas]} {
                    lappend problems "row $param of $block $view $corner: today's figure [format %.6g $meas] is better\
 than the best [dict get $o best] on $openfile (line [dict get $o line]): write it as the best"
                    incr fails
                }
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
        if {[dict get $r kind] ne "row"} continue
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

# The open list as a readable table, with a count per kind (tests/all.tcl
# prints it before its closing line).
proc ::sp::spec::open_text {file} {
    variable KINDS
    set table [read_table [file join [::sp::root] spec spec.tsv]]
    set open [read_open $file $table]
    set count [dict create]
    foreach k $KINDS { dict set count $k 0 }
    dict for {key r} $open { dict incr count [dict get $r kind] }
    set L [list "spec/open.tsv -- not met or not built: [dict size $open] line(s):\
 [join [lmap k $KINDS {string cat $k " " [dict get $count $k]}] {, }]"]
    foreach k $KINDS {
        if {![dict get $count $k]} continue
        lappend L "== $k: [dict get $count $k]"
        if {$k eq "row"} {
            set fmt "%-8s %-10s %-6s %-12s %-9s %-9s %-8s %s"
            lappend L [format $fmt block view corner row measured best limit "why / what would fix it"]
        } else {
            set fmt "%-30s %-9s %-9s %s"
            lappend L [format $fmt id measured best "why / what would fix it"]
        }
        dict for {key r} $open {
            if {[dict get $r kind] ne $k} continue
            set reach [expr {[dict get $r reach] eq "out-of-reach" ? " \[out of reach\]" : ""}]
            if {$k eq "row"} {
                lappend L [format $fmt {*}$key [dict get $r measured] [dict get $r best] [dict get $r limit] [dict get $r why]$reach]
                set ind 57
            } else {
                lappend L [format $fmt [dict get $r id] [dict get $r measured] [dict get $r best] [dict get $r why]$reach]
                set ind 50
            }
            lappend L [format "%-${ind}s fix: %s" "" [dict get $r fix]]
            lappend L [format "%-${ind}s attempts: %s" "" [dict get $r attempts]]
        }
    }
    return [join $L \n]
}

# The release gate (issue 29 item 4): the reasons the tree may not be
# released ({} = it may).  Every line of the list refuses, except one marked
# out-of-reach that carries its analysis (why), three recorded attempts and
# its best figure.
proc ::sp::spec::release_refusals {openfile brieffile} {
    set table [read_table [file join [::sp::root] spec spec.tsv]]
    set open [read_open $openfile $table]
    read_brief $brieffile
    set why {}
    dict for {key r} $open {
        set n [dict get $r line]
        set what "[file tail $openfile] line $n ([dict get $r kind] [dict get $r id][expr {[dict get $r kind] eq "row" ? " $key" : ""}])"
        if {[dict get $r reach] ne "out-of-reach"} {
            lappend why "$what is open"
            continue
        }
        if {[dict get $r nattempts] < 3} {
            lappend why "$what is marked out of reach with [dict get $r nattempts] recorded attempt(s): three are needed"
        }
        if {[dict get $r best] eq "-"} {
            lappend why "$what is marked out of reach without its best figure"
        }
    }
    return $why
}

# ---------------------------------------------------------------- sign-off verdict (issue 42)
# The spec rows a sign-off measured (signoff, clamp_signoff, mux_signoff,
# central_signoff), judged as the checker judges a row: the unrounded
# figure against the limit of spec/spec.tsv (::sp::spec::margin), a failing
# row whose block, view, corner and row spec/open.tsv lists is a "listed
# miss".  items: list of {file bench view corner}, the result files the
# sign-off's benches write (<build>/results/<folder>/<bench>_<view>_<corner>.tsv).
# A result that is missing, does not read (::sp::spec::read_results), is
# stale (::sp::spec::stale), holds no row, lacks a row the spec table gives
# its bench (column bench: stack/sp is stack_sp), holds a row of another
# view or corner than its name, a row measured twice or a row that names no
# spec row, is a failure with its own message, never a pass.
# Prints the table (block view corner temp_c row figure unit limit margin
# verdict) and a line per failing row; returns the rows that do not pass,
# each a dict: block view corner temp row figure unit limit margin verdict
# listed (1: on the list) name (what the row is) why (the message).
proc ::sp::spec::verdict {items {specfile {}} {openfile {}}} {
    variable VIEWS
    set root [::sp::root]
    if {$specfile eq ""} { set specfile [file join $root spec spec.tsv] }
    if {$openfile eq ""} { set openfile [file join $root spec open.tsv] }
    set table [read_table $specfile]
    set open [read_open $openfile $table]
    set oname [relname $openfile]
    set out {}
    set have [dict create]
    foreach it $items {
        lassign $it file bench view corner
        set rows {}
        set why {}
        if {![file exists $file]} {
            lassign [list "no result" "no result $file (its bench wrote none)"] tag why
        } elseif {[catch {read_results [list $file] [concat $VIEWS central]} r]} {
            lassign [list "unreadable result" "unreadable result: $r"] tag why
        } elseif {[set st [stale $file]] ne ""} {
            lassign [list "stale result" "stale result $file: $st (rerun its bench)"] tag why
        } elseif {![llength [set rows [lindex $r 0 1]]]} {
            lassign [list "no row" "result $file holds no row"] tag why
        }
        if {$why ne ""} {
            lappend out [vrow - $view $corner - ($bench) - - - - "FAIL ($tag)" 0 "$bench $view $corner ($tag)" $why]
            continue
        }
        set got {}
        foreach row $rows {
            lassign $row block v c temp param meas
            set name "$block $v $c $param"
            set key [list $block $v $c $param]
            if {![dict exists $table $param]} {
                lappend out [vrow $block $v $c $temp $param $meas - - - FAIL 0 $name \
                    "names no row of the spec table ($file)"]
                continue
            }
            set s [dict get $table $param]
            set unit [dict get $s unit]
            set lim [dict get $s limit]
            if {$v ne $view || $c ne $corner} {
                lappend out [vrow $block $v $c $temp $param $meas $unit $lim - FAIL 0 $name \
                    "a row of view $v corner $c in $file, whose name says view $view corner $corner"]
                continue
            }
            if {[dict exists $have $key]} {
                lappend out [vrow $block $v $c $temp $param $meas $unit $lim - FAIL 0 $name \
                    "measured twice ([dict get $have $key] and $file)"]
                continue
            }
            dict set have $key $file
            lappend got $param
            set m [margin $s $meas]
            set fig "[format %.6g $meas] $unit against $lim $unit (margin [format %.4g $m] $unit)"
            if {$m >= 0} {
                lappend out [vrow $block $v $c $temp $param $meas $unit $lim $m pass 0 $name ""]
            } elseif {[dict exists $open $key]} {
                lappend out [vrow $block $v $c $temp $param $meas $unit $lim $m "listed miss" 1 $name \
                    "$fig, listed on $oname (line [dict get $open $key line])"]
            } elseif {$v ni $VIEWS} {
                lappend out [vrow $block $v $c $temp $param $meas $unit $lim $m FAIL 0 $name \
                    "$fig; not on $oname, which cannot list view '$v' (its row lines take [join $VIEWS {, }])"]
            } else {
                lappend out [vrow $block $v $c $temp $param $meas $unit $lim $m FAIL 0 $name \
                    "$fig; not on $oname"]
            }
        }
        set b0 [lindex $rows 0 0]
        foreach id [bench_rows $table $bench] {
            if {$id ni $got} {
                lappend out [vrow $b0 $view $corner - $id - [dict get $table $id unit] [dict get $table $id limit] - \
                    FAIL 0 "$b0 $view $corner $id" "result $file has no row $id (spec/spec.tsv gives it to bench $bench)"]
            }
        }
    }
    set fmt "%-10s %-10s %-6s %-6s %-12s %-12s %-5s %-8s %-10s %s"
    if {![llength $items]} {
        puts "sign-off verdict: no spec row measured (no bench)"
    } else {
        puts "sign-off verdict: [llength $out] row(s) from [llength $items] result(s), against [relname $specfile] and $oname"
        puts [format $fmt block view corner temp_c row figure unit limit margin verdict]
        foreach r $out {
            set fig [dict get $r figure]
            set mar [dict get $r margin]
            if {[string is double -strict $fig]} { set fig [format %.6g $fig] }
            if {[string is double -strict $mar]} { set mar [format %.4g $mar] }
            puts [format $fmt [dict get $r block] [dict get $r view] [dict get $r corner] [dict get $r temp] \
                [dict get $r row] $fig [dict get $r unit] [dict get $r limit] $mar [dict get $r verdict]]
        }
    }
    set fails [lmap r $out {expr {[dict get $r verdict] eq "pass" ? [continue] : $r}}]
    foreach r $fails {
        puts "[expr {[dict get $r listed] ? {listed miss} : {FAIL}}] [dict get $r name]: [dict get $r why]"
    }
    return $fails
}

proc ::sp::spec::vrow {block view corner temp row figure unit limit margin verdict listed name why} {
    dict create block $block view $view corner $corner temp $temp row $row figure $figure \
        unit $unit limit $limit margin $margin verdict $verdict listed $listed name $name why $why
}

# The spec rows the table gives a bench (column bench "stack/sp": bench
# stack_sp); {} for a bench the table does not name (clamp_hbm's hbm_peak
# of the DC pad: the column names the stack's bench).
proc ::sp::spec::bench_rows {table bench} {
    set ids {}
    dict for {id r} $table {
        if {[string map {/ _} [dict get $r bench]] eq $bench} { lappend ids $id }
    }
    return $ids
}

# A path inside the repository as the repository names it (spec/open.tsv).
proc ::sp::spec::relname {path} {
    set root [file normalize [::sp::root]]
    set p [file normalize $path]
    if {[string first $root/ $p] == 0} { return [string range $p [string length $root/] end] }
    return $path
}

# The last line of a sign-off's verdict: how many rows fail and whether
# spec/open.tsv lists each ("sign-off: 3 rows fail, all listed on
# spec/open.tsv").  fails: what ::sp::spec::verdict returned.
proc ::sp::spec::verdict_line {fails {openfile {}}} {
    if {$openfile eq ""} { set openfile [file join [::sp::root] spec open.tsv] }
    set oname [relname $openfile]
    set n [llength $fails]
    set nu [llength [lmap r $fails {expr {[dict get $r listed] ? [continue] : 1}}]]
    set rows [expr {$n == 1 ? "1 row fails" : "$n rows fail"}]
    if {!$n} { return "sign-off: 0 rows fail" }
    if {!$nu} { return "sign-off: $rows, [expr {$n == 1 ? {listed} : {all listed}}] on $oname" }
    return "sign-off: $rows, $nu not listed on $oname"
}

# The end of a sign-off: fails (the verdict's rows) and other (the
# sign-off's own failures: a layout check, a bench).  With none of the
# second and no failing row that spec/open.tsv does not list: okline (what
# the sign-off proved; not printed otherwise), then the count line, and a
# normal return.  Otherwise each of its own failures on stderr (the rows'
# lines are the verdict's), the count line, and an error "<what> failed:
# ..." naming each failing row that is not listed and each own failure.
proc ::sp::spec::verdict_close {what fails other okline {openfile {}}} {
    if {$openfile eq ""} { set openfile [file join [::sp::root] spec open.tsv] }
    set unl [lmap r $fails {expr {[dict get $r listed] ? [continue] : [dict get $r name]}}]
    if {![llength $unl] && ![llength $other]} {
        if {$okline ne ""} { puts $okline }
        puts [verdict_line $fails $openfile]
        return
    }
    foreach f $other { puts stderr "  $f" }
    puts [verdict_line $fails $openfile]
    flush stdout
    set msg {}
    if {[llength $unl]} {
        lappend msg "[llength $unl] row(s) fail and are not on [relname $openfile]: [join $unl {, }]"
    }
    if {[llength $other]} { lappend msg "[join $other {; }]" }
    return -code error -errorcode {STACKPAD SIGNOFF} "$what failed: [join $msg {; }]"
}
