# tests/common.tcl -- loaded by every test file: tcltest, the driver's
# procedures (without running its main), a private build folder.
package require tcltest
namespace import ::tcltest::*
namespace eval ::sp { variable no_main 1 }
set ::here [file dirname [file normalize [info script]]]
set ::repo [file dirname $::here]
set ::cases [file join $::here cases]
if {![info exists ::env(STACKPAD_BUILD)] || $::env(STACKPAD_BUILD) eq ""} {
    set ::env(STACKPAD_BUILD) [file join $::repo build test]
}
source [file join $::repo stackpad]

# Run the driver as a user would; returns {exitcode output}.
proc run_sp {args} {
    set rc [catch {exec [info nameofexecutable] [file join $::repo stackpad] {*}$args 2>@1} out]
    return [list $rc $out]
}

# ---------------------------------------------------------------- planted faults on a copy
# A copy of the source tree in dest: the files git knows (tracked, and new
# ones not ignored) as they are in the work tree, with build/venv linked to
# this tree's (the Python with klayout).  Planted faults are edit scripts
# under tests/faults/ applied to such a copy (plant), never to the tree.
proc copy_tree {dest} {
    file delete -force $dest
    file mkdir $dest
    set files [split [string trim [exec git -C $::repo ls-files --cached --others --exclude-standard]] \n]
    foreach f $files {
        set src [file join $::repo $f]
        if {![file exists $src]} continue
        file mkdir [file dirname [file join $dest $f]]
        file copy $src [file join $dest $f]
    }
    file mkdir [file join $dest build]
    file link -symbolic [file join $dest build venv] [file join $::repo build venv]
    return $dest
}

# Apply the edit script tests/faults/SCRIPT to the copy at dest; an edit that
# does not apply is an error (the test fails, nothing is judged).
proc plant {dest script args} {
    exec [info nameofexecutable] [file join $::here faults $script] $dest {*}$args 2>@1
}

# A copy of a drawn cell's folder src (its .mag files and the generator's
# info CELL.layout.tcl) at dest, and the Magic edit script
# tests/faults/SCRIPT run on it inside Magic there (argv: this tree's root,
# the cell, args); the script saves the copy and writes its GDS again.  An
# edit that does not apply is an error (the test fails, nothing is judged).
# Returns Magic's log.
proc plant_cell {src dest cell script args} {
    file delete -force $dest
    file mkdir [file dirname $dest]
    file copy $src $dest
    set log [::sp::layout::magic $dest plant [join [list \
        [list set argv [list $::repo $cell {*}$args]] \
        [list source [file join $::here faults $script]]] \n]]
    if {![regexp -line {^planted: .*$} $log p]} {
        return -code error "plant_cell $script: no 'planted:' line in Magic's log ([file join $dest plant.log])"
    }
    return $p
}

# A planted block layout (issue 45): the layout folder of a drawn block
# (clamp, dcpad, mux, scan, central) in the intact build folder srcbuild
# copied to build/BLOCK/layout, where 'stackpad lvs BLOCK' reads it, and
# edited there by tests/faults/SCRIPT (plant_cell: argv this tree's root,
# the cell, args); then the flow's GDS steps on the GDS the edit wrote: the
# rhigh layers (::sp::layout::rhigh_implants, as ::sp::layout::generate
# and the central block's flow run it) and, for the central block, the
# rings' sub! texts (::sp::kitlvs::tie_labels) and the stack's generator
# info beside it (its LVS reads build/stacks/s4x4/layout/s4x4.layout.tcl).
# Returns the edit's "planted:" line.
proc plant_block {srcbuild build block cell script args} {
    set dir [file join $build $block layout]
    file delete -force $build
    set p [plant_cell [file join $srcbuild $block layout] $dir $cell $script {*}$args]
    set tg [block_tg $build $block $cell]
    ::sp::layout::rhigh_implants $tg
    if {$block eq "central"} {
        ::sp::kitlvs::tie_labels [dict get $tg gds]
        file mkdir [file join $build stacks s4x4 layout]
        file copy [file join $srcbuild stacks s4x4 layout s4x4.layout.tcl] [file join $build stacks s4x4 layout]
    }
    return $p
}

# The layout target (::sp::layout's dict) of a block's cell in build.
proc block_tg {build block cell} {
    set dir [file join $build $block layout]
    return [dict create name $cell dir $dir gds [file join $dir $cell.gds] mag [file join $dir $cell.mag]]
}

# Both DRC decks on a block's cell in build (Magic's, then the kit's full
# KLayout deck): {nmagic magic_why_lines nkit kit_rules}; a deck that does
# not complete is an error (the test fails).
proc block_drc {build block cell} {
    set tg [block_tg $build $block $cell]
    lassign [::sp::layout::drc_magic $tg] nm why
    lassign [::sp::layout::drc_klayout $tg] nk rules
    return [list $nm $why $nk $rules]
}

# Run the copy's driver (root) in build folder build: {exitcode output}.
proc run_copy {root build args} {
    set ::env(STACKPAD_BUILD) $build
    set rc [catch {exec [info nameofexecutable] [file join $root stackpad] {*}$args 2>@1} out]
    return [list $rc $out]
}

# ---------------------------------------------------------------- planted layout faults
# A copy of a drawn stack's cell (<name>.mag and the generator's info
# <name>.layout.tcl from the layout folder src) in the build folder build,
# where 'stackpad lvs|drc' find it (build/stacks/<name>/layout/), edited by
# the Magic Tcl edit script tests/faults/SCRIPT with argv args (inside
# Magic, the cell loaded, the info in $info); then the cell is saved, its
# GDS written (the only GDS there) and the flow's GDS step run
# (::sp::layout::gds_step).  An edit that does not apply is an error (the
# test fails, nothing is judged).  Returns the edit's "planted:" line.
proc plant_layout {src build name script args} {
    set dir [file join $build stacks $name layout]
    file delete -force [file join $build stacks $name]
    file mkdir $dir
    foreach f [list $name.mag $name.layout.tcl] { file copy [file join $src $f] $dir }
    set log [::sp::layout::magic $dir plant [join [list \
        "drc off" "load $name" "set info {}" "source $name.layout.tcl" [list set argv $args] \
        "if {\[catch {source [list [file join $::here faults $script]]; save $name; gds write $name.gds} e\]} {" \
        "    puts \"STACKPAD-ERROR: $script: \$e\"" "}"] \n]]
    if {![file exists [file join $dir $name.gds]]} { return -code error "Magic wrote no [file join $dir $name.gds] ([file join $dir plant.log])" }
    ::sp::layout::gds_step [dict create dir $dir gds [file join $dir $name.gds]]
    if {![regexp -line {^planted: .*$} $log line]} { return -code error "$script wrote no 'planted:' line ([file join $dir plant.log])" }
    return $line
}

# The factor that puts a property's relative difference (to the mean of the
# two values, as netgen reports it) at k times the tolerance tol.
proc edge_factor {tol k} {
    set d [expr {$k * $tol}]
    return [expr {(2.0 + $d) / (2.0 - $d)}]
}
