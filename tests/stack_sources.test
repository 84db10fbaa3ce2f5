# stack_sources.test -- the stress sources of the stack benches: the HBM
# source calibrated on a short (JS-001 window, and a planted bad source is
# refused), and the reusable TLP generator on a known resistor.
source [file join [file dirname [file normalize [info script]]] common.tcl]

set env(STACKPAD_BUILD) [file join $env(STACKPAD_BUILD) stack_sources]
file delete -force $env(STACKPAD_BUILD)
set dir [file join $env(STACKPAD_BUILD) cal]

test hbm-cal "HBM source on a short: ~0.67 A/kV, 2..10 ns rise, ~150 ns decay" -body {
    set c [::sp::stackb::hbm_cal $dir 2.0]
    puts "HBM on a short at 2 kV: $c"
    list [::sp::stackb::hbm_cal_check $c] \
        [expr {abs([dict get $c ipk_per_kv] - 0.667) < 0.05}] \
        [expr {abs([dict get $c decay] - 150e-9) < 10e-9}]
} -result {{} 1 1}

test hbm-cal-planted "a planted slow source (Ls 20 uH) fails the calibration and the bench refuses it" -body {
    set keep $::sp::stackb::HBM_L
    set ::sp::stackb::HBM_L 20e-6
    set c [::sp::stackb::hbm_cal $dir 2.0]
    set bad [::sp::stackb::hbm_cal_check $c]
    set d [::sp::input::read_stack [file join $cases stacks s4x4.stack]]
    set rc [catch {::sp::bench::stack_hbm $d tt schematic short} msg]
    list [expr {[llength $bad] > 0}] $rc [string match "*fails its calibration*rise*" $msg]
} -cleanup {
    set ::sp::stackb::HBM_L $keep
} -result {1 1 1}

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
