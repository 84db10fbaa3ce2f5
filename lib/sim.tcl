# sim.tcl -- run ngspice decks in a build folder and read their results.
#
# A deck prints its measurements as lines "RESULT <name> <value>" (ngspice
# 'echo' in the .control section); run returns them as a dict.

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

# Run deck text as DIR/NAME.sp; returns dict of RESULT values.
proc ::sp::sim::run {dir name deck} {
    set k [kit]
    file mkdir $dir
    # the kit's .spiceinit (OSDI models), plus one thread per ngspice: CI may
    # run several decks at once on 2 cores, where OpenMP threads spin-wait.
    set fh [open [file join $k libs.tech ngspice .spiceinit]]; set init [read $fh]; close $fh
    write_atomic [file join $dir .spiceinit] "$init\nset num_threads=1\n"
    write_atomic [file join $dir $name.sp] $deck
    record_deck $dir $deck
    set log [file join $dir $name.log]
    set here [pwd]
    cd $dir
    set rc [catch {exec ngspice -b $name.sp >& $name.log} msg]
    cd $here
    set fh [open $log r]; set text [read $fh]; close $fh
    set res [dict create]
    foreach line [split $text \n] {
        if {[regexp {^RESULT\s+(\S+)\s+(\S+)} $line -> k v]} { dict set res $k $v }
    }
    if {[regexp -line {^(Error|ERROR).*$} $text err] || [dict size $res] == 0} {
        if {![info exists err]} { set err "no RESULT line" }
        return -code error "ngspice deck $dir/$name.sp failed: $err (see $log)"
    }
    return $res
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
# load) to the list inputs_list returns.
namespace eval ::sp::sim { variable inputs {} }
proc ::sp::sim::inputs_reset {} { variable inputs; set inputs [dict create] }
proc ::sp::sim::inputs_list {} { variable inputs; dict keys $inputs }

proc ::sp::sim::record_deck {dir deck} {
    variable inputs
    set k [kit]
    set path [list $dir [file join $k libs.tech ngspice models]]
    set init [file join $k libs.tech ngspice .spiceinit]
    foreach p [concat [deck_files $deck $path] [deck_files [readfile $init] $path]] {
        dict set inputs $p 1
    }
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
