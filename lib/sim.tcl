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

proc ::sp::sim::write_results {path rows} {
    set lines [list [results_header]]
    foreach r $rows { lappend lines [join $r \t] }
    write_atomic $path [join $lines \n]\n
}
