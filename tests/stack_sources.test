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

# -devs: the current of each named device per pulse, peak and window mean,
# signed from its first node to its second: 10 and 20 ohm in parallel take
# 2/3 and 1/3 of the DUT current; the 20 ohm resistor turned round gives
# the same current negative.
test tlp-devs "TLP generator -devs: per-device currents, their split and sign" -body {
    set iv [::sp::tlp::sweep [file join $env(STACKPAD_BUILD) tlp] devs "" \
        "R1 tlp_dut 0 10\nR2 0 tlp_dut 20" {33} 100e-9 -devs {{r1 @r1[i]} {r2 @r2[i]}}]
    set r [lindex $iv 0]
    set i [dict get $r i]
    lassign [dict get $r dev r1] p1 a1
    lassign [dict get $r dev r2] p2 a2
    list [expr {abs($a1 - 2.0*$i/3) < 1e-4*$i}] [expr {abs($a2 + $i/3.0) < 1e-4*$i}] \
        [expr {$p1 >= $a1 && $p1 < 1.01*$a1}] [expr {abs($p2 + $a2) < 0.01*abs($a2)}]
} -result {1 1 1 1}

test tlp-bad-width "the TLP generator refuses a bad width" -body {
    catch {::sp::tlp::sweep /tmp x "" "" {1} -5} msg
    set msg
} -result {::sp::tlp::sweep: width '-5' must be a positive number (s)}

cleanupTests
