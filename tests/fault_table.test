# fault_table.test -- the README's table of planted faults (issue 45 item
# 2) and its check (::sp::spec::fault_check, run by tests/all.tcl at the end
# of every run): the real table names every file under tests/faults/ and
# every test it names is there; variants of the README (written here from
# the real one) each fail with their own message: a row's file renamed, a
# row dropped, a row naming a test its file has not, a row whose test did
# not pass in a run, a passed planted case with no row, a 'planted by'
# naming no fault file, a fault with two rows; and a garbled table (a row
# with four cells, another header, no section, no row) is an error naming
# the file and line.
source [file join [file dirname [file normalize [info script]]] common.tcl]
set env(STACKPAD_BUILD) [file join $env(STACKPAD_BUILD) fault_table]
file delete -force $env(STACKPAD_BUILD)
file mkdir $env(STACKPAD_BUILD)
set readme [::sp::sim::readfile [file join $repo README.md]]
set fdir [file join $here faults]

proc variant {name text} {
    set p [file join $::env(STACKPAD_BUILD) $name.md]
    set fh [open $p w]; puts -nonewline $fh $text; close $fh
    return $p
}
proc check {p {passed {}} {ran {}}} { ::sp::spec::fault_check $p $::fdir $::here $passed $ran }
set row_bigfet {| clamp-bigfet | rail clamp layout | `tests/faults/clamp_bigfet.tcl` (copy of the generator) | netgen and kit LVS name MB's width | `clamp_layout.test clamp-layout-fault-bigfet` |}

test ftable-real "the README's table: every row's file and test are there, every file under tests/faults/ has a row" -body {
    list [llength [::sp::spec::fault_table [file join $repo README.md]]] [check [file join $repo README.md]]
} -result [list [llength [regexp -all -inline -line {^\| [a-z0-9-]+ \| .* \| `\S+\.test \S+` \|$} $readme]] {}]

test ftable-row-count "as many rows as files under tests/faults/ and planted cases written in the tests" -body {
    set files [glob -tails -directory $fdir *]
    set rows [::sp::spec::fault_table [file join $repo README.md]]
    set byfile [lsearch -all -inline -glob [lmap r $rows {lindex $r 3}] *tests/faults/*]
    expr {[llength $byfile] >= [llength $files]}
} -result 1

test ftable-renamed "a row's file renamed: the row's file is not there and the real file has no row" -body {
    set p [variant renamed [string map {tests/faults/clamp_bigfet.tcl tests/faults/clamp_bigfat.tcl} $readme]]
    set r [check $p]
    list [llength $r] [regexp {clamp-bigfet\): tests/faults/clamp_bigfat.tcl is not there} [lindex $r 0]] \
        [string match "tests/faults/clamp_bigfet.tcl: no row of the fault table in renamed.md names it" [lindex $r 1]]
} -result {2 1 1}

test ftable-dropped "a row dropped: its file has no row" -body {
    set p [variant dropped [string map [list "$row_bigfet\n" {}] $readme]]
    check $p
} -result {{tests/faults/clamp_bigfet.tcl: no row of the fault table in dropped.md names it}}

test ftable-no-test "a row naming a test its file has not (the file did not run)" -body {
    set p [variant notest [string map {clamp-layout-fault-bigfet clamp-layout-fault-bigfeet} $readme]]
    lindex [check $p] 0
} -match regexp -result {^notest\.md line \d+ \(clamp-bigfet\): clamp_layout\.test has no test clamp-layout-fault-bigfeet$}

test ftable-not-passed "a row whose test file ran and whose test did not pass, for every row of clamp_layout.test; the same with their tests passed: no problem (just inside)" -body {
    set p [file join $repo README.md]
    set mine [dict create]
    foreach r [::sp::spec::fault_table $p] {
        if {[regexp {^`clamp_layout\.test (\S+)`$} [lindex $r 5] -> tn]} { dict set mine [list clamp_layout.test $tn] 1 }
    }
    set r1 [check $p {} {clamp_layout.test}]
    set r2 [check $p $mine {clamp_layout.test}]
    list [expr {[llength $r1] == [dict size $mine] && [dict size $mine] >= 6}] \
        [regexp {\(clamp-bigfet\): test clamp-layout-fault-bigfet of clamp_layout.test did not pass in this run} [join $r1 \n]] $r2
} -result {1 1 {}}

test ftable-unlisted-case "a passed test with the word 'fault' in its name and no row fails; a name that only contains it (default) does not" -body {
    set p [file join $repo README.md]
    check $p [dict create {new.test clamp-fault-rcut3} 1 {pool.test pool-workers-default} 1] {}
} -result {{test clamp-fault-rcut3 of new.test (a planted case) has no row in the fault table of README.md}}

test ftable-planted-by "a 'planted by' that names no file under tests/faults/ and is not written in the test; a fault with two rows" -body {
    set p [variant plantedby [string map [list "`tests/faults/clamp_bigfet.tcl` (copy of the generator)" {a switch}] $readme]]
    set q [variant twice [string map [list $row_bigfet "$row_bigfet\n$row_bigfet"] $readme]]
    list [lsearch -all -inline -regexp [check $p] {clamp-bigfet\): 'planted by' names no file under tests/faults/ \('a switch'\)}] \
        [lsearch -all -inline -regexp [check $q] {clamp-bigfet\): fault 'clamp-bigfet' has two rows}]
} -match glob -result {{{plantedby.md line * (clamp-bigfet): 'planted by' names no file under tests/faults/ ('a switch')}} {{twice.md line * (clamp-bigfet): fault 'clamp-bigfet' has two rows}}}

test ftable-garbled "a row with four cells, another header, no section, a section without rows: each an error naming the file (and line)" -body {
    set four [variant four [string map [list $row_bigfet {| clamp-bigfet | rail clamp layout | `tests/faults/clamp_bigfet.tcl` | `clamp_layout.test clamp-layout-fault-bigfet` |}] $readme]]
    set head [variant head [string map {{| fault | design | planted by | check that must fail | test |} {| fault | block | planted by | check that must fail | test |}} $readme]]
    set nosec [variant nosec [string map {{## Planted faults} {## Planted bugs}} $readme]]
    set empty [variant empty "## Planted faults\n\n| fault | design | planted by | check that must fail | test |\n|---|---|---|---|---|\n\n## Time\n"]
    set r {}
    foreach {p re} [list $four {four.md line \d+: fault table row with 4 cells} $head {head.md line \d+: fault table header} \
        $nosec {nosec.md: no section '## Planted faults'} $empty {empty.md: the fault table under '## Planted faults' has no row}] {
        lappend r [expr {[catch {check $p} m] && [regexp $re $m]}]
    }
    set r
} -result {1 1 1 1}

# the product's files carry no fault switch (issue 45 item 1); a planted
# '-fault' option and a planted fault variable in a copy are found
proc product_files {root} {
    set out {}
    foreach f [split [string trim [exec git -C $root ls-files]] \n] {
        if {[regexp {^(tests|docs|spec)/|^README\.md$|\.(png|gds|tsv|csv|lef|sym|mag)$} $f]} continue
        lappend out [file join $root $f]
    }
    return $out
}
test ftable-no-switch "no product file has a fault switch (no -fault option, no fault variable, no override the tests used to set); a planted option and a planted variable are found" -body {
    set none [::sp::spec::fault_switches [product_files $repo]]
    set p [file join $env(STACKPAD_BUILD) switch.tcl]
    set fh [open $p w]
    puts $fh "set o \[::sp::opts \$argv {fault {} drc 1}\]\nusage: stackpad x \[-fault F\]\nif {\[info exists env(STACKPAD_CLAMP_FAULT)\]} {}"
    close $fh
    list $none [llength [::sp::spec::fault_switches [list $p]]]
} -result {{} 3}

cleanupTests
