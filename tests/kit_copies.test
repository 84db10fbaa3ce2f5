# kit_copies.test -- only the kit's own files, unmodified (issue 21 item 1):
# no file under the build folder is a modified copy of a kit file (a file
# with the name of a file under the kit's libs.tech that is none of the
# kit's files of that name byte for byte), and the runner refuses a deck
# that loads one.  Planted at test time in a temporary build folder (never
# the real one): the kit's HV MOS parameter file with one parameter changed
# and the kit's .spiceinit with a line added are named, each with the kit
# file it differs from; exact copies and files of other names pass.
# Seconds (no simulation: the refused deck stops before ngspice starts).
source [file join [file dirname [file normalize [info script]]] common.tcl]
# the build folders: the driver's default (<repo>/build: make's products,
# make test's under build/test) and this run's, when STACKPAD_BUILD puts it
# elsewhere
set ::tops [list [file join $::repo build]]
if {[string first [lindex $::tops 0]/ [::sp::build]/] != 0} { lappend ::tops [::sp::build] }
set env(STACKPAD_BUILD) [file join $env(STACKPAD_BUILD) kit_copies]
file delete -force $env(STACKPAD_BUILD)
set ::kit [::sp::sim::kit]
set ::models [file join $::kit libs.tech ngspice models]
set ::parm [file join $::models sg13g2_moshv_parm.lib]
# what a modified copy of NAME is said to differ from (the kit may hold more
# than one file of a name: the ngspice and the Xyce parameter files)
proc differs {name} {
    set kf [dict get [::sp::sim::kit_names] $name]
    expr {[llength $kf] == 1 ? "the kit's [lindex $kf 0]" : "each of the kit's files of that name ([join $kf {, }])"}
}

# a temporary build folder outside the real one: a planted copy must not
# outlive the test, and the real build folder must not see it
proc tmpbuild {} {
    set d [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
        stackpad-kit-copies-[pid]]
    file delete -force $d
    file mkdir [file join $d scan models]
    return $d
}
proc put {path text} { file mkdir [file dirname $path]; set fh [open $path w]; puts -nonewline $fh $text; close $fh }
proc kitcopy {src dst} { file mkdir [file dirname $dst]; file copy -force $src $dst }
# the kit's parameter file with one parameter of one card changed (the first
# pmos card's nsubo, a single number)
proc planted_parm {} {
    set t [::sp::sim::readfile $::parm]
    set i [string first ".model sg13g2_hv_pmos_psp " $t]
    if {$i < 0 || ![regexp -start $i -indices {nsubo\s*=\s*([-+0-9.eE]+)} $t -> v]} {
        error "no pmos nsubo in $::parm"
    }
    set old [string range $t {*}$v]
    return [list [string replace $t {*}$v [format %.6g [expr {$old * 1.01}]]] $old]
}

test kit-copies-build "no file under the build folder is a modified copy of a kit file" -body {
    set r {}
    foreach t $::tops { lappend r {*}[::sp::sim::kit_copies $t] }
    join $r \n
} -result {}

test kit-copies-clean "exact copies of kit files and files of other names pass" -setup {
    set d [tmpbuild]
} -body {
    kitcopy $::parm [file join $d scan models sg13g2_moshv_parm.lib]
    kitcopy [file join $::models cornerMOShv.lib] [file join $d cornerMOShv.lib]
    kitcopy [file join $::kit libs.tech ngspice .spiceinit] [file join $d run .spiceinit]
    put [file join $d scan sp_scan8.spice] "* not a kit file\n"
    put [file join $d run spice.rc] "source [file join $::kit libs.tech ngspice .spiceinit]\nset num_threads=1\n"
    ::sp::sim::kit_copies $d
} -cleanup {
    file delete -force $d
} -result {}

test kit-copies-planted-param "a kit model file with one parameter changed is named, with the kit file it differs from" -setup {
    set d [tmpbuild]
} -body {
    lassign [planted_parm] text old
    set p [file join $d scan models_noii sg13g2_moshv_parm.lib]
    put $p $text
    kitcopy [file join $::models cornerMOShv.lib] [file join $d scan models_noii cornerMOShv.lib]
    set r [::sp::sim::kit_copies $d]
    list [llength $r] [expr {[lindex $r 0] eq "$p is a modified copy of a kit file: it differs from\
 [differs sg13g2_moshv_parm.lib] (only the kit's own files may be used, unmodified)"}] \
        [string match "*$::parm*" [lindex $r 0]] [expr {$old > 0}]
} -cleanup {
    file delete -force $d
} -result {1 1 1 1}

test kit-copies-planted-init "the kit's .spiceinit with a line added is named (the old run-folder init)" -setup {
    set d [tmpbuild]
} -body {
    set init [file join $::kit libs.tech ngspice .spiceinit]
    set p [file join $d scan hold_tt .spiceinit]
    put $p "[::sp::sim::readfile $init]\nset num_threads=1\n"
    ::sp::sim::kit_copies $d
} -cleanup {
    file delete -force $d
} -result [list "[file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] stackpad-kit-copies-[pid] scan hold_tt .spiceinit]\
 is a modified copy of a kit file: it differs from [differs .spiceinit]\
 (only the kit's own files may be used, unmodified)"]

test kit-copies-runner "the runner refuses a deck that loads a modified copy of a kit library, naming it" -setup {
    set d [tmpbuild]
} -body {
    lassign [planted_parm] text old
    set lib [file join $d lib cornerMOShv.lib]
    # the corner library and the model file that includes the parameter
    # file, exact copies, so that the copy of the parameter file is the one
    # loaded (an include is looked up beside the including file first)
    kitcopy [file join $::models cornerMOShv.lib] $lib
    kitcopy [file join $::models sg13g2_moshv_mod.lib] [file join $d lib sg13g2_moshv_mod.lib]
    put [file join $d lib sg13g2_moshv_parm.lib] $text
    set deck [join [list "* planted: kit corner library beside a changed parameter file" \
        ".lib $lib mos_tt" "Vdd vdd 0 3.3" ".control" "op" "echo RESULT v \$&v(vdd) >> t.rows" ".endc" ".end"] \n]
    set rc [catch {::sp::sim::run [file join $d run] t $deck} msg]
    list $rc [string match "*t.sp not run: it loads [file join $d lib sg13g2_moshv_parm.lib] is a modified copy of a kit file:\
 it differs from [differs sg13g2_moshv_parm.lib] (*" $msg] \
        [string match *$::parm* $msg] [file exists [file join $d run t.log]]
} -cleanup {
    file delete -force $d
} -result {1 1 1 0}

test kit-copies-run-folder "a run folder holds the runner's spice.rc (sourcing the kit's init file) and no .spiceinit" -body {
    set dir [file join $env(STACKPAD_BUILD) run]
    set deck [join [list "* kit_copies.test: one resistor" "R1 a 0 1k" "V1 a 0 1" ".control" "op" \
        "echo RESULT i \$&i(V1) >> r.rows" ".endc" ".end"] \n]
    set r [::sp::sim::run $dir r $deck]
    list [expr {abs([dict get $r i] + 1e-3) < 1e-9}] [file exists [file join $dir .spiceinit]] \
        [string match "*source [file join $::kit libs.tech ngspice .spiceinit]\nset num_threads=1*" \
            [::sp::sim::readfile [file join $dir spice.rc]]] [::sp::sim::kit_copies $env(STACKPAD_BUILD)]
} -result {1 0 1 {}}

cleanupTests
