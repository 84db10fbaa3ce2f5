# sim_rows.test -- figures never share a stream with ngspice's messages
# (issue 28).  A deck writes its figures to its own file NAME.rows
# ('echo ... >> NAME.rows'); ngspice's stdout and stderr go to NAME.log and
# NAME.err.  Planted here: a row printed in pieces around operating points
# that emit notes on both streams, the malformed rows and row counts the
# reader must refuse (each with its message; the well-formed neighbour
# passes), echo lines the runner refuses, and a scan of the sources: no
# bench prints a figure to ngspice's output or reads one from its log.
# Seconds; ngspice only, no kit models.
source [file join [file dirname [file normalize [info script]]] common.tcl]

set env(STACKPAD_BUILD) [file join $env(STACKPAD_BUILD) sim_rows]
file delete -force $env(STACKPAD_BUILD)
set dir $env(STACKPAD_BUILD)

# run deck text (@ROWS@ = NAME.rows); returns {rc message-or-results}
proc judged {name deck args} {
    set deck [string map [list @ROWS@ $name.rows] $deck]
    set rc [catch {::sp::sim::run $::dir $name $deck {*}$args} m]
    return [list $rc $m]
}
# rows of deck NAME; returns {rc message-or-rows}
proc rowsof {name tag fields count} {
    set rc [catch {::sp::sim::run $::dir $name [string map [list @ROWS@ $name.rows] $::clean]} m]
    if {$rc} { return [list $rc $m] }
    set rc [catch {::sp::sim::rows $::dir $name $tag $fields $count} m]
    return [list $rc $m]
}

# gmin stepping fails and source stepping completes at every 'op' (notes
# and warnings on stderr), and every analysis prints its lines on stdout
# ("Doing analysis at TEMP", "No. of Data Rows").  Each row is printed in
# two pieces around an op: 200 rows, far more than a 4 KiB stdio buffer.
set pieces {* planted: rows printed in pieces around operating points that emit notes
V1 r 0 0.5
B1 out 0 V = v(r) - 0.5*tanh(1e9*(v(a)-0.5))
R1 out a 1k
C1 a 0 1p
.control
let k = 0
while k < 200
  echo -n PIECE $&k >> @ROWS@
  op
  let va = v(a)
  echo " $&va" >> @ROWS@
  let k = k + 1
end
echo RESULT done 1 >> @ROWS@
.endc
.end
}

test rows-pieces "a row cut by an analysis that emits notes on both streams is read whole" -body {
    lassign [judged pieces $pieces] rc r
    set rows [::sp::sim::rows $dir pieces PIECE {k va} 200]
    set ok 1
    set k 0
    foreach row $rows {
        lassign $row kk va
        if {$kk != $k || abs($va - 0.5) > 1e-3} { set ok 0 }
        incr k
    }
    set err [::sp::sim::readfile $dir/pieces.err]
    set log [::sp::sim::readfile $dir/pieces.log]
    list $rc [dict get $r done] [llength $rows] $ok \
        [llength [regexp -all -inline {Source stepping completed} $err]] \
        [llength [regexp -all -inline {Doing analysis at TEMP} $log]]
} -result {0 1 200 1 200 200}

test rows-stdout-would-tear "the same rows on ngspice's stdout are cut by its own lines (why a rows file)" -body {
    # the runner refuses an echo to stdout; ngspice run by hand here
    file mkdir $dir/bystdout
    set deck [string map [list " >> @ROWS@" ""] $pieces]
    set fh [open $dir/bystdout/p.sp w]; puts -nonewline $fh $deck; close $fh
    set here [pwd]; cd $dir/bystdout
    catch {exec ngspice -b p.sp > p.log 2> p.err}
    cd $here
    set log [::sp::sim::readfile $dir/bystdout/p.log]
    # "PIECE 0Doing analysis at TEMP = 27 ...": the row's second piece is elsewhere
    list [regexp -line {^PIECE 0 0\.5} $log] [regexp -line {^PIECE 0Doing analysis} $log]
} -result {0 1}

# a clean deck whose rows are planted text: the reader's judgement only
set clean {* planted: rows of the reader's test
V1 a 0 1
R1 a 0 1k
.control
op
@ECHO@
.endc
.end
}
proc planted {name lines} {
    set e [join [lmap l $lines {string cat "echo $l >> @ROWS@"}] \n]
    judged $name [string map [list @ECHO@ $e] $::clean]
}

test rows-result-good "well-formed RESULT lines pass with their exact values" -body {
    planted rgood {{RESULT a 8.86357} {RESULT b -1.25e-15} {RESULT c 0}}
} -result {0 {a 8.86357 b -1.25e-15 c 0}}

test rows-result-torn "a RESULT cut by a note is an error naming deck, line and what was expected" -body {
    planted rtorn {{RESULT a 1} {RESULT b 8.86357Note:}}
} -match glob -result {1 {ngspice deck */rtorn.sp: rtorn.rows line 2 "RESULT b 8.86357Note:": expected "RESULT <name> <number>" (a finite number)}}

test rows-result-nan "a RESULT that is not a finite number is an error" -body {
    planted rnan {{RESULT a nan}}
} -match glob -result {1 {ngspice deck */rnan.sp: rnan.rows line 1 "RESULT a nan": expected "RESULT <name> <number>" (a finite number)}}

test rows-result-fields "a RESULT with a fourth field is an error" -body {
    planted rfour {{RESULT a 1 2}}
} -match glob -result {1 {ngspice deck */rfour.sp: rfour.rows line 1 "RESULT a 1 2": expected "RESULT <name> <number>" (a finite number)}}

test rows-result-twice "a RESULT name given twice is an error (no silent overwrite)" -body {
    planted rtwice {{RESULT a 1} {RESULT a 2}}
} -match glob -result {1 {ngspice deck */rtwice.sp: rtwice.rows line 2 "RESULT a 2": RESULT a given twice}}

test rows-untagged "a line without an upper-case tag is an error" -body {
    planted untag {{RESULT a 1} {Note: Starting dynamic gmin stepping}}
} -match glob -result {1 {ngspice deck */untag.sp: untag.rows line 2 "Note: Starting dynamic gmin stepping": expected a row "TAG field ..." (TAG upper case)}}

test rows-none "no RESULT line at all fails the run" -body {
    planted rnone {{PT 1 2}}
} -match glob -result {1 {ngspice deck */rnone.sp failed: no RESULT line (see *)}}

test rows-tag-good "tagged rows with the asked fields and count pass; a :word field takes a name" -body {
    planted tgood {{PT 0 1.5} {DEV 0 x1.d_pn 2e-3 4e-9} {PT 0.05 -2} {RESULT done 1}}
    list [::sp::sim::rows $dir tgood PT {v r} 2] [::sp::sim::rows $dir tgood DEV {v dn:word i e} 1]
} -result {{{0 1.5} {0.05 -2}} {{0 x1.d_pn 2e-3 4e-9}}}

test rows-tag-short "a tagged row with a field missing is an error naming the line" -body {
    planted tshort {{PT 0 1.5} {PT 0.05} {RESULT done 1}}
    catch {::sp::sim::rows $dir tshort PT {v r} 2} m
    set m
} -match glob -result {ngspice deck */tshort.sp: tshort.rows line 2 "PT 0.05": expected "PT v r" (2 fields after the tag, numbers unless marked :word)}

test rows-tag-long "a tagged row with a field too many is an error" -body {
    planted tlong {{PT 0 1.5 7} {RESULT done 1}}
    catch {::sp::sim::rows $dir tlong PT {v r} 1} m
    set m
} -match glob -result {ngspice deck */tlong.sp: tlong.rows line 1 "PT 0 1.5 7": expected "PT v r" (2 fields after the tag, numbers unless marked :word)}

test rows-tag-torn "a tagged row whose number is cut is an error" -body {
    planted ttorn {{PT 0.05 12.8174Note:} {RESULT done 1}}
    catch {::sp::sim::rows $dir ttorn PT {v r} 1} m
    set m
} -match glob -result {ngspice deck */ttorn.sp: ttorn.rows line 1 "PT 0.05 12.8174Note:": expected "PT v r" (2 fields after the tag, numbers unless marked :word)}

test rows-count-less "one row fewer than the deck asked for is an error" -body {
    planted cless {{PT 0 1} {PT 1 2} {RESULT done 1}}
    catch {::sp::sim::rows $dir cless PT {v r} 3} m
    set m
} -match glob -result {ngspice deck */cless.sp: 2 rows PT in cless.rows, the deck asked for 3 (each "PT v r"*)}

test rows-count-more "one row more than the deck asked for is an error" -body {
    planted cmore {{PT 0 1} {PT 1 2} {PT 2 3} {RESULT done 1}}
    catch {::sp::sim::rows $dir cmore PT {v r} 2} m
    set m
} -match glob -result {ngspice deck */cmore.sp: 3 rows PT in cmore.rows, the deck asked for 2 (each "PT v r"*)}

test rows-count-exact "exactly the asked count passes" -body {
    planted cexact {{PT 0 1} {PT 1 2} {PT 2 3} {RESULT done 1}}
    llength [::sp::sim::rows $dir cexact PT {v r} 3]
} -result 3

test rows-echo-stdout "an echo to ngspice's output is refused before the run, naming the line" -body {
    judged estdout [string map [list @ECHO@ "echo RESULT a 1"] $clean]
} -match glob -result {1 {ngspice deck */estdout.sp line 6 "echo RESULT a 1": echo must write to the deck's rows file (echo ... >> estdout.rows): ngspice's messages cut into its output}}

test rows-echo-other "an echo into another deck's rows file is refused" -body {
    judged eother [string map [list @ECHO@ "echo RESULT a 1 >> other.rows"] $clean]
} -match glob -result {1 {ngspice deck */eother.sp line 6 "echo RESULT a 1 >> other.rows": echo must write to the deck's rows file (echo ... >> eother.rows)*}}

test rows-stale "a deck's rows of an earlier run are deleted before it runs" -body {
    planted stale {{RESULT a 1} {PT 0 1}}
    planted stale {{RESULT a 2}}
    list [::sp::sim::readfile $dir/stale.rows]
} -result {{RESULT a 2
}}

# The sources: every ngspice echo a bench writes goes to its rows file, and
# no bench reads figures from ngspice's stdout or stderr (NAME.log /
# NAME.err) or prints them there (print, fourier without redirection).
proc sources {} {
    set out [list [file join $::repo stackpad]]
    foreach d {lib stack clamp mux scan tile model docs layout} {
        foreach f [exec find [file join $::repo $d] -name *.tcl] { lappend out $f }
    }
    return $out
}
# Findings in one source file: {line kind text} per echo not to a rows
# file, print/fourier to stdout, and read of a tool's stream (.log/.err).
proc scan_file {f} {
    set bad {}
    set n 0
    foreach line [split [::sp::sim::readfile $f] \n] {
        incr n
        if {[regexp {^\s*#} $line]} continue
        # deck lines are Tcl strings: "echo ...", "print ...", "fourier ..."
        foreach m [regexp -all -inline {"\s*(?:echo|print|fourier)\M[^"]*"} $line] {
            if {[regexp {^"\s*echo} $m]} {
                if {![regexp {>>\s*\S+\.rows"$} $m]} { lappend bad [list $n echo $m] }
            } elseif {![regexp {>\s*\S+"$} $m]} {
                lappend bad [list $n stdout $m]
            }
        }
        # reading an ngspice log or error stream (the runner alone judges them)
        if {![string match */lib/sim.tcl $f]
            && [regexp {(open|readfile|read_csv|fileutil)[^\]]*\.(log|err)\M} $line]} {
            lappend bad [list $n log [string trim $line]]
        }
    }
    return $bad
}

test rows-sources "no bench prints a figure to ngspice's output or reads one from its log" -body {
    set bad {}
    foreach f [sources] {
        foreach b [scan_file $f] {
            lappend bad "[string range $f [string length $::repo/] end]:[join $b { }]"
        }
    }
    join $bad \n
} -result {}

test rows-sources-planted "the scan finds a planted echo to stdout, print to stdout and a log read" -body {
    set f [file join $dir planted.tcl]
    set fh [open $f w]
    puts $fh {    lappend l "echo RESULT a \$&a" ".endc"}
    puts $fh {    set fh [open [file join $dir $name.log]]; set t [read $fh]; close $fh}
    puts $fh {    lappend l "print v(a)" "echo RESULT a 1 >> x.rows" "fourier 1e9 v(a) > x.four"}
    close $fh
    lmap b [scan_file $f] {string cat [lindex $b 1]:[lindex $b 0]}
} -result {echo:1 log:2 stdout:3}

cleanupTests
