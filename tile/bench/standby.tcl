# tile/bench/standby.tcl -- standby current of the whole tile (spec row standby).
#
# One deck with every block of the tile at VDD = 3.3 V, VSS = 0:
#   the RC rail clamp (clamp/clamp.spice), the scan register and its N mux
#   slices (scan/, mux/), one protected DC pad cell (clamp/dcpad.spice) on each
#   DC pin (sense pad, SI, CLK, UPD, RSTB, SO), and every stack of
#   tile/tile.plan with RET = VDD, its pad left open (the RF pads sit at VDD
#   through their stacks), its Kelvin node on its mux slice.
# Static state: CLK = UPD = SI = 0, RSTB = 3.3 V, register cleared, no slice
# selected (checked: every SEL < 0.1 V), the shared sense pad held at VDD by
# the instrument (left open, the node floats on pA paths and the operating
# point does not converge at gmin 1e-18).
# standby = everything the tile draws at 27 C: the VDD supply current plus the
# magnitudes of the pin currents (CLK, UPD, SI, RSTB, sense pad), both also
# reported apart.  Leakage section of the diode models,
# .option gmin=1e-18.  Report: <build>/report/tile/standby_<corner>.tsv

namespace eval ::sp::tile {}
# The clamp netlist: the clamp benches' schematic view (linted: no ideal
# element).
proc ::sp::tile::clamp_netlist {} {
    return [::sp::clamp::netlist schematic]
}

proc ::sp::bench::tile_standby {d corner view form} {
    if {$view ne "schematic"} {
        return -code error -errorcode {STACKPAD INPUT} "tile_standby: only view schematic (the tile is not laid out yet)"
    }
    set c [::sp::corners::get $corner]
    set n [::sp::scan::stages]
    set dir [::sp::sim::rundir [file join [::sp::build] tile standby_$corner]]
    set plan [::sp::input::read_plan [file join [::sp::root] tile tile.plan]]
    set temps [expr {$form eq "long" ? {-40 27 85 125} : {27 125}}]
    set l [list "* whole tile, standby, corner $corner" [::sp::corners::spice $corner] \
        ".option gmin=1e-18 abstol=1e-16" \
        ".lib [::sp::root]/models/stackpad.lib leak" \
        ".lib [::sp::root]/models/padcell.lib leak" \
        ".include [::sp::tile::clamp_netlist]" \
        ".include [::sp::root]/clamp/dcpad.spice" \
        [::sp::scan::top schematic $n] \
        [::sp::ports::inst XCLAMP clamp clamp {VDD vdd VSS 0}] "VDD vdd 0 3.3" "VSENSE sense 0 3.3" \
        "VCLK clk 0 0" "VUPD upd 0 0" "VSI si 0 0" "VRSTB rstb 0 3.3"]
    foreach pin {sense clk upd si rstb so} { lappend l [::sp::ports::inst XPAD_$pin dcpad dcpad [list PAD $pin VDD vdd VSS 0]] }
    set i 0
    foreach {pad sd} $plan {
        set name [dict get $sd name]
        lappend l ".include [::sp::stack_netlist $sd schematic]" \
            [::sp::ports::inst XST_$pad $name stack [list PAD pad_$pad SENSE s$i RET vdd SUB 0]]
        incr i
    }
    # slices without a stack: their stack side held at VDD
    for {} {$i < $n} {incr i} { lappend l "VS$i s$i 0 3.3" }
    set ns {}
    for {set k 0} {$k < $n} {incr k} {
        lappend ns "v(xreg.xb$k.xf.m)=0" "v(xreg.xb$k.xf.s)=3.3" "v(xreg.xb$k.xl.x)=0" "v(sel$k)=0"
    }
    lappend l ".nodeset [join $ns { }]" ".control"
    foreach t $temps {
        set tn [string map {- m} $t]
        lappend l "set temp=$t" "op" \
            "let ivdd = -i(vdd)" "echo RESULT ivdd_$tn \$&ivdd >> standby.rows" \
            "let iin = abs(i(vclk)) + abs(i(vupd)) + abs(i(vsi)) + abs(i(vrstb)) + abs(i(vsense))" \
            "echo RESULT iin_$tn \$&iin >> standby.rows"
        set sels {}
        for {set k 0} {$k < $n} {incr k} { lappend sels "v(sel$k)" }
        lappend l "let selmax = vecmax([join $sels { + }])" "echo RESULT selsum_$tn \$&selmax >> standby.rows"
    }
    lappend l ".endc" ".end"
    set r [::sp::sim::run $dir standby [join $l \n]]
    set rep [list "# whole-tile standby, corner $corner, VDD 3.3 V (leak model sections, gmin 1e-18)" \
        "temp_c\tI_VDD_nA\tI_inputs_nA\tsum_SEL_V"]
    foreach t $temps {
        set tn [string map {- m} $t]
        if {[dict get $r selsum_$tn] > 0.1} {
            return -code error "tile_standby: a mux slice is selected at $t C (sum of SEL = [dict get $r selsum_$tn] V): the static state is wrong"
        }
        lappend rep [format "%s\t%.4g\t%.4g\t%.3g" $t [expr {[dict get $r ivdd_$tn]*1e9}] \
            [expr {[dict get $r iin_$tn]*1e9}] [dict get $r selsum_$tn]]
    }
    ::sp::sim::write_atomic [file join [::sp::build] report tile standby_$corner.tsv] [join $rep \n]\n
    return [list [list tile $view $corner 27 standby [expr {([dict get $r ivdd_27] + [dict get $r iin_27])*1e9}]]]
}
