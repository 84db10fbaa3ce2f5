# scan/bench/standby.tcl -- standby leakage of the scan register and its N mux
# slices at VDD = 3.3 V over temperature (issue 7; the lead adds it to the
# tile's standby row, so this bench returns no spec row).
#
# State: static (CLK = UPD = SI = 0 V, RSTB = 3.3 V), register content all
# zeros, no slice selected (.nodeset on every flip-flop master, slave and
# latch node; the solution is checked: every SEL below 0.1 V).
# Supplies split so that each part is seen:
#   VDDR  register (3.3 V)          VDDM  mux gate drivers + pmos n-wells (3.3 V)
#   stack-side nodes s<i> and the shared sense pad held by ideal sources:
#     case "nominal": s<i> = 3.3 V, pad = 3.3 V (the tile's bias: RF pads
#                     and their Kelvin nodes sit at VDD)
#     case "worst":   s<i> = 3.3 V, pad = 0 V (3.3 V across every off gate)
# Reported: I(VDDR), I(VDDM), I(pad) = current the pad source delivers,
# I(stacks) = total from the stack-side sources, total drawn from the 3.3 V
# supplies (VDDR + VDDM + stack side).  .option gmin=1e-18.
# Temperatures -40 27 85 125 C (short form: 27 and 125 C).
# Report: <build>/report/scan/standby_<view>_<corner>.tsv

proc ::sp::bench::scan_standby {d corner view form} {
    ::sp::corners::get $corner
    set n [::sp::scan::stages]
    set temps [expr {$form eq "long" ? {-40 27 85 125} : {27 125}}]
    set dir [::sp::sim::rundir [file join [::sp::scan::dir] standby_${view}_$corner]]
    set l [list "* scan register + $n mux slices, standby, corner $corner, view $view" \
        [::sp::corners::spice $corner] \
        ".option gmin=1e-18 abstol=1e-16"]
    foreach f [::sp::scan::netlist_files $view $n] { lappend l ".include $f" }
    lappend l ".include [::sp::mux::netlist $view]"
    lappend l [::sp::scan::inst XREG $n {VDD vddr VSS 0 SI si CLK clk UPD upd RSTB rstb SO so}] \
        "VDDR vddr 0 3.3" "VDDM vddm 0 3.3" \
        "VCLK clk 0 0" "VUPD upd 0 0" "VSI si 0 0" "VRSTB rstb 0 3.3" \
        "VPAD sense 0 3.3" "CSO so 0 1p"
    for {set i 0} {$i < $n} {incr i} {
        lappend l [::sp::ports::inst XMUX$i sp_mux sp_mux [list A s$i B sense SEL sel$i VDD vddm VSS 0]] "VS$i s$i 0 3.3"
    }
    # register content all zeros: every node of every storage loop set
    # (flip-flop m mb mf s qi sf qb, Q; latch x xn xf, SEL)
    set ns {}
    for {set i 0} {$i < $n} {incr i} {
        # bit i's latch cleared: SEL low
        set latch {x 0 xn 3.3 xf 0 sel 0}
        set q [expr {$i == $n-1 ? "xreg.qlast" : "xreg.q$i"}]
        if {$view eq "schematic"} {
            foreach {nd v} {m 0 mb 3.3 mf 0 s 3.3 qi 0 sf 3.3 qb 3.3} { lappend ns "v(xreg.xb$i.xf.$nd)=$v" }
            foreach nd {x xn xf} { lappend ns "v(xreg.xb$i.xl.$nd)=[dict get $latch $nd]" }
            lappend ns "v($q)=0"
        }
        lappend ns "v(sel$i)=[dict get $latch sel]"
    }
    lappend l ".nodeset [join $ns { }]" ".control"
    foreach t $temps {
        set tn [string map {- m} $t]
        foreach {case vpad} {nominal 3.3 worst 0} {
            lappend l "alter VPAD dc=$vpad" "set temp=$t" "op"
            set is {}
            for {set i 0} {$i < $n} {incr i} { lappend is "i(VS$i)" }
            lappend l "let ir=-i(VDDR)" "let im=-i(VDDM)" "let ip=-i(VPAD)" \
                "let ist=-([join $is +])"
            foreach v {ir im ip ist} { lappend l "echo RESULT ${v}_${case}_$tn \$&$v >> standby.rows" }
            for {set i 0} {$i < $n} {incr i} {
                lappend l "let s$i=v(sel$i)" "echo RESULT sel${i}_${case}_$tn \$&s$i >> standby.rows"
            }
        }
    }
    lappend l ".endc" ".end"
    set r [::sp::sim::run $dir standby [join $l \n]]
    set rep [list "# standby: $n-bit scan register + $n mux slices, static, content 0, none selected, VDD 3.3 V, corner $corner ([dict get [::sp::corners::get $corner] mos]), view $view" \
        "# currents in nA drawn from each source (negative = the source sinks current)" \
        "temp_c\tcase\tpad_V\tI_VDD_register_nA\tI_VDD_mux_nA\tI_stack_side_nA\tI_pad_nA\tI_total_3V3_nA\tmax_SEL_V"]
    set bad {}
    foreach t $temps {
        set tn [string map {- m} $t]
        foreach {case vpad} {nominal 3.3 worst 0} {
            set g [lmap v {ir im ist ip} {dict get $r ${v}_${case}_$tn}]
            lassign $g ir im ist ip
            set sm [::tcl::mathfunc::max {*}[lmap i [lsort -integer [lmap k [dict keys $r] {
                expr {[regexp "^sel(\\d+)_${case}_$tn\$" $k -> j] ? $j : [continue]}}]] {dict get $r sel${i}_${case}_$tn}]]
            if {$sm > 0.1} { lappend bad "$t C $case: a SEL is at $sm V (a slice is selected)" }
            lappend rep [format "%s\t%s\t%s\t%.4g\t%.4g\t%.4g\t%.4g\t%.4g\t%.3g" $t $case $vpad \
                [expr {$ir*1e9}] [expr {$im*1e9}] [expr {$ist*1e9}] [expr {$ip*1e9}] \
                [expr {($ir+$im+$ist)*1e9}] $sm]
        }
    }
    ::sp::scan::report standby_${view}_$corner.tsv $rep
    if {[llength $bad]} { return -code error "scan_standby: [join $bad {; }]" }
    return {}
}
