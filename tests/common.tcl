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
