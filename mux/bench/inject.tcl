# mux/bench/inject.tcl -- charge injection of one mux slice at turn-off
# (issue 7, docs/mux-review.md; a report, no spec row).
#
# Bench: the slice on (SEL = 3.3 V), A held at V_sig by an ideal source
# behind 1 kOhm, the shared pad B loaded by C_pad = 1 pF (bond pad + the
# dual-diode ESD cell, clamp/dcpad.spice: 2 x 315 um^2 of junction at about
# 0.4 fF/um^2 reverse biased) plus the 7 other slices, off, with their A
# nodes at 3.3 V.  SEL falls 3.3 -> 0 V in 1 ns at t = 20 ns; the pad is then
# floating (nothing discharges it but leakage).
# Measured: V(B) 200 ns after turn-off minus V(B) before, at V_sig = 0.2,
# 1.65, 3.1 V; the injected charge Q = dV x C_B, C_B from the ratio of a
# second run with C_pad = 2 pF (Q = dV1 C1 = dV2 C2 -> solve for the
# slices' own capacitance).  Report <build>/report/mux/mux_inject_<view>_<corner>.tsv

proc ::sp::bench::mux_inject {d corner view form} {
    set c [::sp::corners::get $corner]
    set t [dict get $c temp]
    set dir [::sp::sim::rundir [file join [::sp::mux::dir] inject_${view}_$corner]]
    set l [list [::sp::mux::head "mux charge injection" $corner $view $t] \
        ".param cpad=1p" \
        "Vdd vdd 0 3.3" \
        "Vsel sel 0 pwl(0 3.3 20n 3.3 21n 0)" \
        "Va va 0 0.2" "Ra va a 1k" \
        [::sp::ports::inst Xm sp_mux sp_mux {A a B b SEL sel VDD vdd VSS 0}] \
        "Cpad b 0 {cpad}" \
        "Vo ao 0 3.3" "Voff soff 0 0"]
    for {set i 1} {$i < 8} {incr i} { lappend l [::sp::ports::inst Xo$i sp_mux sp_mux {A ao B b SEL soff VDD vdd VSS 0}] }
    lappend l ".control"
    foreach cp {1p 2p} {
        foreach v {0.2 1.65 3.1} {
            set k [string map {. p} $v]_$cp
            lappend l "alterparam cpad=$cp" "reset" "alter Va dc=$v" \
                "tran 0.1n 220n 0 0.5n" \
                "meas tran vb0 find v(b) at=19n" "meas tran vb1 find v(b) at=220n" \
                "let dv=vb1-vb0" "echo RESULT dv_$k \$&dv >> inject.rows"
        }
    }
    lappend l ".endc" ".end"
    set r [::sp::sim::run $dir inject [join $l \n]]
    set rep [list "# mux charge injection at turn-off, one slice, corner $corner ([dict get $c mos], $t C), view $view" \
        "# pad: C_pad + 7 off slices; dV = V(B, 200 ns after) - V(B, before); Q and C_B from the 1 pF / 2 pF pair" \
        "V_sig_V\tdV_1pF_mV\tdV_2pF_mV\tQ_pC\tC_B_own_pF"]
    foreach v {0.2 1.65 3.1} {
        set k [string map {. p} $v]
        set d1 [dict get $r dv_${k}_1p]; set d2 [dict get $r dv_${k}_2p]
        # Q = d1 (1p + Cb) = d2 (2p + Cb)  ->  Cb = (2 d2 - d1) / (d1 - d2) pF
        # (only where the step is well above the cancellation residue)
        if {abs($d1) > 0.02 && abs($d1-$d2) > 1e-3} {
            set cb [format %.3g [expr {(2.0*$d2 - $d1)/($d1 - $d2)}]]
            set q [format %.3g [expr {$d1*(1.0+$cb)}]]
        } else { set cb -; set q - }
        lappend rep [format "%s\t%.1f\t%.1f\t%s\t%s" $v [expr {$d1*1e3}] [expr {$d2*1e3}] $q $cb]
    }
    ::sp::mux::report mux_inject_${view}_$corner.tsv $rep
    return {}
}
