# stack_sources.test -- the stress sources of the stack benches: the
# reusable TLP generator on a known resistor.  The HBM network and its
# calibration on a short: hbm_source.test.
source [file join [file dirname [file normalize [info script]]] common.tcl]

set env(STACKPAD_BUILD) [file join $env(STACKPAD_BUILD) stack_sources]
file delete -force $env(STACKPAD_BUILD)
set dir [file join $env(STACKPAD_BUILD) cal]

# the HBM source: tests/hbm_source.test (the one network, lib/hbm.tcl)

test tlp-resistor "TLP generator on a 10 ohm resistor: V/I = 10 ohm, I = Vch/110 ohm, 100 ns and 10 ns" -body {
    set out {}
    foreach w {100e-9 10e-9} {
        set iv [::sp::tlp::sweep [file join $env(STACKPAD_BUILD) tlp] r10_$w "" "Rdut tlp_dut 0 10" {11 110} $w]
        foreach r $iv {
            lappend out [expr {abs([dict get $r v]/[dict get $r i] - 10) < 0.01}] \
                        [expr {abs([dict get $r i] - [dict get $r vch]/110.0) < 1e-3*[dict get $r vch]/110.0}]
        }
    }
    lsort -unique $out
} -result 1

test tlp-bad-width "the TLP generator refuses a bad width" -body {
    catch {::sp::tlp::sweep /tmp x "" "" {1} -5} msg
    set msg
} -result {::sp::tlp::sweep: width '-5' must be a positive number (s)}

cleanupTests
