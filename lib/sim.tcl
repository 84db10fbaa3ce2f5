# sim.tcl -- run ngspice decks in a build folder and read their results.
#
# Figures never share a stream with ngspice's messages (issue 28).  A deck
# writes its figures with ngspice's output redirection into a file of its
# own, NAME.rows in its run folder: lines "RESULT <name> <number>" (run
# returns them as a dict) and tagged rows "TAG <field> ..." (read with
# ::sp::sim::rows).  ngspice's stdout goes to NAME.log and its stderr to
# NAME.err, apart: ngspice writes echo output to a buffered stdout and its
# notes to an unbuffered stderr, so one file for both tears lines wherever
# the stdout buffer fills ("RON 8.86357Note: Starting dynamic gmin
# stepping").  Keeping the two streams apart is not enough for figures:
# stdout carries ngspice's own lines too ("Doing analysis at TEMP", "No. of
# Data Rows", the compatibility note), which land inside a row that a deck
# prints in pieces around an analysis; a file that only the deck's echo
# lines write has nothing else in it.  The judge reads both streams, each
# whole.

namespace eval ::sp::sim {}
# ngspice is built with OpenMP: one thread per deck (CI on 2 shared cores).
set ::env(OMP_NUM_THREADS) 1

# The kit: $PDK_ROOT/ihp-sg13g2 (PDK_ROOT defaults to /opt/pdk), the only
# kit this flow supports.  The one rule for PDK (the Makefile runs it first,
# 'stackpad doctor kit', so make and the driver cannot disagree):
#  * PDK given on the make command line (the Makefile passes make's
#    $(origin PDK) as STACKPAD_PDK_ORIGIN) must be ihp-sg13g2;
#  * the kit's folder must hold libs.tech/ngspice/models;
#  * a PDK from the environment that names no kit folder under PDK_ROOT
#    stops; one that names another kit there (a machine default) is
#    overridden, with a one-line note on stderr.
# Every child then sees PDK=ihp-sg13g2.  Returns the kit's folder.
proc ::sp::sim::kit {} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} { set env(PDK_ROOT) /opt/pdk }
    set root $env(PDK_ROOT)
    set want ihp-sg13g2
    set pdk [expr {[info exists env(PDK)] ? $env(PDK) : ""}]
    set origin [expr {[info exists env(STACKPAD_PDK_ORIGIN)] ? $env(STACKPAD_PDK_ORIGIN) : "environment"}]
    if {$origin eq "command line" && $pdk ne $want} {
        return -code error -errorcode {STACKPAD KIT} \
            "PDK=$pdk given on the make command line: this flow supports only PDK=$want"
    }
    set k [file join $root $want]
    if {![file isdirectory [file join $k libs.tech ngspice models]]} {
        return -code error -errorcode {STACKPAD KIT} \
            "IHP SG13G2 kit not found under PDK_ROOT=$root (need $k/libs.tech/ngspice/models)"
    }
    if {$pdk ni [list "" $want]} {
        if {![regexp {^[^/]+$} $pdk] || $pdk in {. ..} || ![file isdirectory [file join $root $pdk]]} {
            return -code error -errorcode {STACKPAD KIT} \
                "PDK=$pdk (environment) names no kit under PDK_ROOT=$root: this flow needs PDK=$want (or PDK unset)"
        }
        puts stderr "note: PDK=$pdk from the environment is another kit; overridden: this flow uses PDK=$want"
    }
    set env(PDK) $want
    return $k
}

# ---------------------------------------------------------------- kit copies
# Only the kit's own files are used, unmodified (issue 21): no patched copy
# of a model or tech file anywhere, the build folder included.  A file whose
# name is the name of a file under the kit's libs.tech (models, OSDI,
# .spiceinit, the KLayout/Magic/netgen tech files ...) must be byte for byte
# one of the kit's files of that name; anything else is a modified copy.
# Names that say nothing of a process (README, LICENSE, Python packaging,
# .gitignore: a copy of this source tree that a test plants a fault in
# holds the project's own) are not judged.

# The kit's libs.tech files by name: dict name -> list of paths (read once
# per kit folder and process).
namespace eval ::sp::sim { variable knames [dict create] }
proc ::sp::sim::kit_names {{k {}}} {
    variable knames
    if {$k eq ""} { set k [kit] }
    if {[dict exists $knames $k]} { return [dict get $knames $k] }
    set names [dict create]
    foreach f [files_under [file join $k libs.tech]] {
        if {[regexp {^(README.*|LICENSE.*|__init__\.py|setup\.py|install\.py|Makefile|\.gitignore)$} [file tail $f]]} continue
        dict lappend names [file tail $f] $f
    }
    dict set knames $k $names
    return $names
}

# The files (type f) or folders (type d) in folder d, hidden ones too,
# sorted; a link to a file counts as a file, a link to a folder is not
# followed.
proc ::sp::sim::entries {d type} {
    set out {}
    foreach e [concat [glob -nocomplain -directory $d *] [glob -nocomplain -directory $d -types hidden *]] {
        if {[file tail $e] in {. ..}} continue
        if {$type eq "f" && [file isfile $e]} { lappend out $e }
        if {$type eq "d" && [file type $e] eq "directory"} { lappend out $e }
    }
    return [lsort -unique $out]
}

proc ::sp::sim::same_bytes {a b} {
    if {[file size $a] != [file size $b]} { return 0 }
    set fa [open $a rb]; set fb [open $b rb]
    set same 1
    while {1} {
        set x [read $fa 65536]; set y [read $fb 65536]
        if {$x ne $y} { set same 0; break }
        if {$x eq ""} break
    }
    close $fa; close $fb
    return $same
}

# One message per file of paths that has a kit file's name but is none of
# the kit's files of that name byte for byte (the kit's own files, by path
# under the kit, are not judged).  names: from kit_names.
proc ::sp::sim::kit_copy_problems {paths names {k {}}} {
    if {$k eq ""} { set k [kit] }
    set kn [file normalize $k]
    set out {}
    foreach p $paths {
        set t [file tail $p]
        if {![dict exists $names $t]} continue
        set np [file normalize $p]
        if {[string first $kn/ $np] == 0} continue
        # a file that vanished meanwhile (another job's run folder) is no copy
        if {[catch {
            set same 0
            foreach kf [dict get $names $t] {
                if {[same_bytes $p $kf]} { set same 1; break }
            }
        }]} continue
        if {!$same} {
            set kf [dict get $names $t]
            set what [expr {[llength $kf] == 1 ? "the kit's [lindex $kf 0]"
                : "each of the kit's files of that name ([join $kf {, }])"}]
            lappend out "$p is a modified copy of a kit file: it differs from $what (only the kit's own files may be used, unmodified)"
        }
    }
    return $out
}

# Every file under dir (recursively; the Python venv, packages from PyPI,
# skipped) that is a modified copy of a kit file: list of messages.
proc ::sp::sim::kit_copies {dir {k {}}} {
    if {$k eq ""} { set k [kit] }
    set names [kit_names $k]
    return [kit_copy_problems [lsort [files_under $dir 1]] $names $k]
}

# Every file under folder dir, breadth first (entries: hidden ones too, links
# to folders not followed); with skipvenv a Python venv (a folder 'venv'
# holding pyvenv.cfg: packages from PyPI) is not entered.
proc ::sp::sim::files_under {dir {skipvenv 0}} {
    set files {}
    set todo [list $dir]
    while {[llength $todo]} {
        set d [lindex $todo 0]
        set todo [lrange $todo 1 end]
        foreach f [entries $d f] { lappend files $f }
        foreach s [entries $d d] {
            if {$skipvenv && [file tail $s] eq "venv" && [file exists [file join $s pyvenv.cfg]]} continue
            lappend todo $s
        }
    }
    return $files
}

# Write text to file atomically (temp file + rename): a failed step never
# leaves a half-written file behind.
proc ::sp::sim::write_atomic {path text} {
    file mkdir [file dirname $path]
    set tmp $path.tmp[pid]
    set fh [open $tmp w]
    puts -nonewline $fh $text
    close $fh
    file rename -force $tmp $path
}

# Step limit of every run, by count: the runner puts "stop after STEPS" at the
# start of the deck's .control section (limit below).  ngspice then pauses
# any analysis after STEPS output points ("condition met: stop after N",
# "tran simulation interrupted"), and judge fails the run.  It counts the
# points an analysis writes: transient time points (from tstart on: the
# settling before a tstart > 0, as in stack_harm, is not counted), and the
# points of an ac/dc/sp sweep likewise.  ngspice-45 ignores .option itl5
# (the old total transient iteration limit), so this is the only bound.
# Default 250000, measured 2026-12-16 on every bench of 'make' and 'make
# test' (ngspice's "No. of Data Rows"): the largest is clamp_ftrig's glitch
# deck in the long form, 120026 points (12 us at 0.1 ns max step; 24042 in
# the short form), then its r100n deck 101011; clamp_hbm long 30106 (its
# retry at 0.02 ns max step would need about 150000), stack_hbm's source
# calibration 30011.  250000 is about 2x the largest and covers that retry.
# A bench that needs more states its own count (run's steps argument).
# DC iteration limits relied on: ngspice's defaults itl1 = 100 (Newton
# iterations of an operating point, and of each gmin/source step),
# itl2 = 50 (per dc-sweep point), itl4 = 10 (per transient time point); no
# deck changes them.  When they are exhausted ngspice falls back to a
# transient op, which judge fails.
namespace eval ::sp::sim { variable STEPS 250000 }

# Run deck text as DIR/NAME.sp; returns dict of RESULT values.  Every run is
# judged (judge below): ngspice's exit code, its failure lines on stdout
# (DIR/NAME.log) and stderr (DIR/NAME.err), and the step limit.  The
# figures are read from DIR/NAME.rows only (the deck's 'echo ... >>
# NAME.rows' lines, see the head of this file): every line must parse
# (a RESULT line is "RESULT <name> <finite number>", a tagged row starts
# with an upper-case tag), no RESULT name twice, at least one RESULT line;
# anything else is an error naming the deck, the file's line and what was
# expected.  steps: the step limit of this run (default STEPS).
proc ::sp::sim::run {dir name deck {steps {}}} {
    variable STEPS
    if {$steps eq ""} { set steps $STEPS }
    if {![string is integer -strict $steps] || $steps < 1} {
        return -code error "::sp::sim::run: step limit '$steps' must be a positive integer"
    }
    set k [kit]
    file mkdir $dir
    # ngspice's init file of the run folder, spice.rc: the kit's own
    # .spiceinit (OSDI models, model path), sourced where it is, unchanged,
    # then one thread per ngspice (CI may run several decks at once on 2
    # cores, where OpenMP threads spin-wait).  No copy of the kit's file: a
    # ./.spiceinit would be read instead of spice.rc, so none is left here.
    file delete -force [file join $dir .spiceinit]
    write_atomic [file join $dir spice.rc] [join [list \
        "* stackpad run folder (lib/sim.tcl): the kit's init file as it is, then one thread" \
        "source [file join $k libs.tech ngspice .spiceinit]" \
        "set num_threads=1"] \n]\n
    set sp [file join $dir $name.sp]
    set log [file join $dir $name.log]
    set err [file join $dir $name.err]
    set rowsf [file join $dir $name.rows]
    # nothing of an earlier run of this deck is left to be read as this run's
    file delete -force $log $err $rowsf
    write_atomic $sp [limit $deck $steps $sp]
    # a deck that loads a modified copy of a kit file is not run
    set copies [kit_copy_problems [record_deck $dir $deck] [kit_names $k] $k]
    if {[llength $copies]} {
        return -code error "ngspice deck $sp not run: it loads [join $copies {; }]"
    }
    set here [pwd]
    cd $dir
    set rc [catch {exec ngspice -b $name.sp > $name.log 2> $name.err} msg opts]
    cd $here
    set code 0
    if {$rc} {
        # both streams go to files, so exec fails only on the exit status (or
        # when ngspice could not be started at all)
        set ec [dict get $opts -errorcode]
        switch -- [lindex $ec 0] {
            CHILDSTATUS { set code [lindex $ec 2] }
            CHILDKILLED { set code "signal [lindex $ec 2]" }
            default { return -code error "ngspice deck $sp: could not run ngspice: $msg" }
        }
    }
    # the judge reads each stream whole (stdout first, then stderr): a line
    # of one stream is never cut by the other
    set text "[readfile $log]\n[readfile $err]"
    lassign [results $sp $rowsf] res bad
    set why [judge $text $code $steps [dict size $res] [lindex [split $deck \n] 0]]
    # a RESULT line that does not parse is named as such, not as a missing one
    if {[llength $bad] && $why eq [list "no RESULT line"]} { set why {} }
    if {[llength $why]} {
        return -code error "ngspice deck $sp failed: [join $why {; }] (see $log and $err)"
    }
    if {[llength $bad]} {
        return -code error "ngspice deck $sp: [join $bad {; }]"
    }
    return $res
}

# The RESULT lines of a rows file: {dict errors}.  errors: one message per
# line that does not parse (file, line number, the line, what was expected)
# and per RESULT name given twice.  A missing file is no row (judge then
# reports "no RESULT line").
proc ::sp::sim::results {sp rowsf} {
    set res [dict create]
    set bad {}
    if {![file exists $rowsf]} { return [list $res $bad] }
    set n 0
    foreach line [split [readfile $rowsf] \n] {
        incr n
        if {[string trim $line] eq ""} continue
        set f [regexp -all -inline {\S+} $line]
        set where "[file tail $rowsf] line $n \"$line\""
        if {![regexp {^[A-Z][A-Z0-9_]*$} [lindex $f 0]]} {
            lappend bad "$where: expected a row \"TAG field ...\" (TAG upper case)"
        } elseif {[lindex $f 0] eq "RESULT"} {
            if {[llength $f] != 3 || ![regexp {^[A-Za-z0-9_.]+$} [lindex $f 1]] || ![number [lindex $f 2]]} {
                lappend bad "$where: expected \"RESULT <name> <number>\" (a finite number)"
            } elseif {[dict exists $res [lindex $f 1]]} {
                lappend bad "$where: RESULT [lindex $f 1] given twice"
            } else {
                dict set res [lindex $f 1] [lindex $f 2]
            }
        }
    }
    return [list $res $bad]
}

# A finite number as ngspice prints it (not nan or inf).
proc ::sp::sim::number {x} {
    expr {[string is double -strict $x] && ![regexp -nocase {nan|inf} $x]}
}

# The rows "TAG f1 f2 ..." that deck DIR/NAME.sp wrote to NAME.rows, as a
# list of field lists.  fields: the row's field names after the tag, each
# a number unless written NAME:word (then any word, e.g. a device name).
# count: how many such rows the deck asked for.  A row with another number
# of fields or a field that is not a finite number, and a row count other
# than count, are errors naming the deck, the line and what was expected.
proc ::sp::sim::rows {dir name tag fields count} {
    set sp [file join $dir $name.sp]
    set rowsf [file join $dir $name.rows]
    set want "\"$tag [join $fields { }]\" ([llength $fields] fields after the tag,\
 numbers unless marked :word)"
    if {![file exists $rowsf]} {
        return -code error "ngspice deck $sp: no rows file [file tail $rowsf] (expected $count rows $want)"
    }
    set out {}
    set n 0
    foreach line [split [readfile $rowsf] \n] {
        incr n
        set f [regexp -all -inline {\S+} $line]
        if {[lindex $f 0] ne $tag} continue
        set f [lrange $f 1 end]
        set ok [expr {[llength $f] == [llength $fields]}]
        if {$ok} {
            foreach x $f fn $fields {
                if {![string match *:word $fn] && ![number $x]} { set ok 0 }
            }
        }
        if {!$ok} {
            return -code error "ngspice deck $sp: [file tail $rowsf] line $n \"$line\": expected $want"
        }
        lappend out $f
    }
    if {[llength $out] != $count} {
        return -code error "ngspice deck $sp: [llength $out] rows $tag in [file tail $rowsf], the deck asked for $count (each $want)"
    }
    return $out
}

# The deck with "stop after STEPS" as the first command of its (first)
# .control section.  'reset' and 'mc_source' reload the circuit, which drops
# its breakpoints (verified with ngspice-45), so the line is repeated after
# each of them.  A deck without a .control section cannot be bounded.
# Every echo of the .control section must write to the deck's own rows
# file (">> NAME.rows"): an echo to ngspice's output would put a figure
# where ngspice's messages cut into it; such a deck is refused, naming the
# line.
proc ::sp::sim::limit {deck steps sp} {
    set rowsf [file rootname [file tail $sp]].rows
    set out {}
    set first 1
    set inctl 0
    set n 0
    foreach line [split $deck \n] {
        incr n
        lappend out $line
        if {[regexp -nocase {^\s*\.control\s*$} $line]} {
            set inctl 1
            if {$first} { lappend out "stop after $steps"; set first 0 }
        } elseif {[regexp -nocase {^\s*\.endc\s*$} $line]} {
            set inctl 0
        } elseif {$inctl && [regexp {^(\s*)(reset|mc_source)\s*$} $line -> ind]} {
            lappend out "${ind}stop after $steps"
        } elseif {$inctl && [regexp -nocase {^\s*echo\M} $line] && ![to_rows $line $rowsf]} {
            return -code error "ngspice deck $sp line $n \"[string trim $line]\": echo must write to the\
 deck's rows file (echo ... >> $rowsf): ngspice's messages cut into its output"
        }
    }
    if {$first} {
        return -code error "ngspice deck $sp has no .control section: its step limit cannot be set"
    }
    return [join $out \n]
}

# Does the ngspice command line end in ">> ROWSF" (appends to the rows file)?
proc ::sp::sim::to_rows {line rowsf} {
    set i [string last ">>" $line]
    expr {$i > 0 && [string trim [string range $line [expr {$i+2}] end]] eq $rowsf}
}

# The verdict on one run: a list of reasons (empty = good).  log: ngspice's
# output, code: its exit code, steps: the run's step limit, nres: RESULT
# lines found, title: the deck's first line (ngspice repeats it, lowercased,
# in "Circuit:" lines and listings: those lines are not judged, so a title
# cannot trip a check).
# "gmin stepping failed" and "source stepping failed" alone are not
# failures: they are steps of ngspice's operating-point search, and a later
# step that completes (true gmin, source stepping) ends at the nominal gmin
# and full sources, i.e. a DC solution.  When every step fails ngspice falls
# back to a transient op ("Transient op started"), and that fails.
proc ::sp::sim::judge {log code steps nres {title {}}} {
    set why {}
    set title [string tolower [string trim $title]]
    if {$title ne ""} {
        set keep {}
        foreach line [split $log \n] {
            if {[string first $title [string tolower $line]] < 0} { lappend keep $line }
        }
        set log [join $keep \n]
    }
    if {[regexp -nocase -line {^.*timestep too small.*$} $log l]} {
        lappend why "Timestep too small: the transient step collapsed ([string trim $l])"
    }
    if {[regexp -line {^.*singular matrix.*$} $log l]} {
        lappend why "singular matrix: a node without a DC path ([string trim $l])"
    }
    if {[regexp -nocase -line {^.*(no convergence|without convergence).*$} $log l]} {
        lappend why "no convergence ([string trim $l])"
    }
    if {[regexp -line {^.*Transient op started.*$} $log]} {
        lappend why "the DC operating point did not converge: ngspice fell back to a transient op\
 (\"Transient op started\"), which is not a DC solution"
    }
    if {[regexp -nocase -line {^.*iteration limit.*$} $log l]} {
        lappend why "iteration limit ([string trim $l])"
    }
    if {[regexp -nocase -line {^.*simulation interrupted.*$} $log l]} {
        if {[regexp -line {condition met: stop\s+after} $log]} {
            lappend why "step limit $steps reached ([string trim $l] after $steps points)"
        } else {
            lappend why [string trim $l]
        }
    }
    if {[regexp -line {^(Error|ERROR).*$} $log l]} { lappend why [string trim $l] }
    if {$code ne "0"} { lappend why "ngspice exit code $code" }
    if {!$nres} { lappend why "no RESULT line" }
    return $why
}

# A bench's run folder, emptied: a bench clears its results before it
# writes (nothing of an earlier run is left to be read as this run's).
proc ::sp::sim::rundir {path} {
    file delete -force $path
    file mkdir $path
    return $path
}

# Results files: TSV with header  block view corner temp_c param measured
proc ::sp::sim::results_header {} { return "block\tview\tcorner\ttemp_c\tparam\tmeasured" }

# rows: the result rows; inputs: the files the result was computed from.
# Their SHA-256 go to PATH.inputs (sha256sum format: 'sha256sum -c' checks
# it by hand); the checker refuses the result once one of them has changed.
proc ::sp::sim::write_results {path rows {inputs {}}} {
    set lines [list [results_header]]
    foreach r $rows { lappend lines [join $r \t] }
    set rec {}
    set h [sha256 [lsort -unique $inputs]]
    foreach p [lsort -unique $inputs] {
        if {![dict exists $h $p]} { return -code error "input $p of $path does not exist" }
        lappend rec "[dict get $h $p]  $p"
    }
    write_atomic $path.inputs [join $rec \n]\n
    write_atomic $path [join $lines \n]\n
}

# ---------------------------------------------------------------- inputs
# Every deck run since inputs_reset adds the files it reads (its .include and
# .lib files, recursively, and the OSDI files it and the kit's .spiceinit
# load) to the list inputs_list returns; record_deck returns them.
namespace eval ::sp::sim { variable inputs {} }
proc ::sp::sim::inputs_reset {} { variable inputs; set inputs [dict create] }
proc ::sp::sim::inputs_list {} { variable inputs; dict keys $inputs }

proc ::sp::sim::record_deck {dir deck} {
    variable inputs
    set k [kit]
    set path [list $dir [file join $k libs.tech ngspice models]]
    set init [file join $k libs.tech ngspice .spiceinit]
    set files [concat [deck_files $deck $path] [deck_files [readfile $init] $path]]
    foreach p $files { dict set inputs $p 1 }
    return $files
}

proc ::sp::sim::readfile {f} { set fh [open $f r]; set t [read $fh]; close $fh; return $t }

# Files a deck text reads: .include/.inc/.lib paths (searched in the list
# 'path', then recursively in their own folder) and osdi/pre_osdi files.
proc ::sp::sim::deck_files {text path {seen {}}} {
    global env
    set out {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase {^\.(?:include|inc|lib)\s+["']?([^"'\s]+)} $line -> f]} {
            set full {}
            foreach d $path {
                set c [file normalize [file join $d $f]]
                if {[file isfile $c]} { set full $c; break }
            }
            if {$full eq "" || $full in $seen || $full in $out} continue
            lappend out $full
            lappend seen $full
            foreach x [deck_files [readfile $full] [list [file dirname $full] {*}$path] $seen] {
                if {$x ni $out} { lappend out $x; lappend seen $x }
            }
        } elseif {[regexp -nocase {^(?:pre_)?osdi\s+["']?([^"'\s]+)} $line -> f]} {
            set f [string map [list {$PDK_ROOT} $env(PDK_ROOT) {${PDK_ROOT}} $env(PDK_ROOT) \
                {$PDK} ihp-sg13g2 {${PDK}} ihp-sg13g2] $f]
            if {[file isfile $f] && [file normalize $f] ni $out} { lappend out [file normalize $f] }
        }
    }
    return $out
}

# SHA-256 of each existing file of paths: dict path -> hash.
proc ::sp::sim::sha256 {paths} {
    set h [dict create]
    set ex [lmap p $paths {expr {[file isfile $p] ? $p : [continue]}}]
    if {![llength $ex]} { return $h }
    foreach line [split [exec sha256sum -- {*}$ex] \n] {
        if {[regexp {^\\?([0-9a-f]{64})\s+\*?(.*)$} $line -> x p]} { dict set h $p $x }
    }
    return $h
}

# A record written by write_results: dict path -> hash.
proc ::sp::sim::read_inputs {rec} {
    set d [dict create]
    foreach line [split [readfile $rec] \n] {
        if {[regexp {^([0-9a-f]{64})  (.+)$} $line -> x p]} { dict set d $p $x }
    }
    return $d
}
