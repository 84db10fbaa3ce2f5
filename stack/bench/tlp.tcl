# stack/bench/tlp.tcl -- transmission-line pulse of a stack, pad to RET.
#
# The TLP generator (::sp::tlp::sweep, reusable for any DUT):
#   a lossless 50 ohm line (ngspice T element, Z0 = 50 ohm, one-way delay
#   TD = width/2, far end open) charged to Vch and discharged through a
#   series 50 ohm resistor into the DUT.  Source impedance seen by the DUT:
#   100 ohm (line + resistor); the line sees 50 ohm + R_DUT, nearly matched
#   for a low-ohmic clamp, so the reflection at the end of the pulse is small.
#   The charged line is simulated by superposition, exactly: a lossless line
#   charged to Vch with an open far end (zero current, Vch everywhere) is the
#   uncharged line plus a series source Vch switched on when the switch
#   closes.  The switch closes with a linear ramp of stated 10-90 % rise time
#   (default 1 ns, PWL source), which is the rise-time filter of the bench.
#   The pulse lasts 2*TD = width.
#   V and I at the DUT are averaged over 70..90 % of the width after the
#   switch closes (70..90 ns for the 100 ns pulse, the quasi-static point).
#
# stack_tlp: pulse widths 10, 30, 100, 300, 1000 ns (long form; the short
#   form runs 100 ns only, 6 charge voltages), positive polarity, RET = 0 V,
#   SUB floating (as the HBM bench).  Writes tlp_<width>ns.csv (vcharge_V,
#   v_V, i_A, vpk_V: averages and the peak DUT voltage) in the run folder,
#   the quasi-static I-V PNG (post/tlp_plot.py) and report.txt with the
#   voltage at 0.5, 1 and 2 A of the 100 ns curve.  No spec row: TLP is
#   characterisation (the behavioural model of issue 6 fits these CSVs).
#   Tub currents (issue 14 item 4): the current of every tub (n-well/p-sub)
#   junction per pulse, tlp_<width>ns_tubs.csv (peak |I| and the signed
#   mean over the 70..90 % window; negative = reverse, the tub avalanches
#   into the floating substrate), and in report.txt the largest tub current
#   of each pulse with its share of the DUT current and its density per um
#   of tub edge (the edge pnw of the netlist).

namespace eval ::sp::tlp {}

# Run a TLP sweep.
#   dir tag  : run folder and deck name (writes dir/tag.sp, .log, .csv)
#   setup    : SPICE text: libraries, includes, .temp, options
#   dut      : SPICE text instantiating the DUT between node 'tlp_dut' and 0
#   vlist    : charge voltages (V)
#   width    : pulse width (s)
# options: -rise 10-90 % rise time (s, default 1e-9)  -rs series resistor
#   (ohm, default 50)  -window {from to} fraction of width (default 0.7 0.9)
#   -t0 switch closing time (s, default 1e-9)  -devs {{name vector} ...}
#   device currents to report per pulse (ngspice vectors such as
#   @d.xdut.xb1_4.d_sub[id], current from anode to cathode)
# Returns a list of dicts {vch v i vpk dev}; dev: dict name -> {ipk_A iavg_A}
# (peak |I| over the record, signed mean over the window: negative = the
# junction conducts in reverse); writes dir/tag.csv.
proc ::sp::tlp::sweep {dir tag setup dut vlist width args} {
    set o [dict merge {-rise 1e-9 -rs 50 -window {0.7 0.9} -t0 1e-9 -devs {}} $args]
    foreach k [dict keys $o] {
        if {$k ni {-rise -rs -window -t0 -devs}} {
            return -code error "::sp::tlp::sweep: unknown option $k (allowed: -rise, -rs, -window, -t0, -devs)"
        }
    }
    set devs [dict get $o -devs]
    if {![string is double -strict $width] || $width <= 0} {
        return -code error "::sp::tlp::sweep: width '$width' must be a positive number (s)"
    }
    if {![llength $vlist]} { return -code error "::sp::tlp::sweep: no charge voltage" }
    set tr [dict get $o -rise]
    set t0 [dict get $o -t0]
    set ramp [expr {$tr / 0.8}]
    lassign [dict get $o -window] w1 w2
    set from [expr {$t0 + $w1*$width}]
    set to   [expr {$t0 + $w2*$width}]
    set tend [expr {$t0 + 1.3*$width + 2*$ramp}]
    set step [expr {min($width/400.0, $tr/4.0)}]
    set lines [list "* TLP: 50 ohm charged line, TD [expr {$width/2}] s (pulse $width s), rise 10-90 % $tr s, series [dict get $o -rs] ohm"]
    lappend lines $setup $dut
    lappend lines ".param vch=1" \
        "* the charged line = uncharged line + series step source (superposition, exact for the lossless line)" \
        "Ttlp tlp_far 0 tlp_a 0 Z0=50 TD=[expr {$width/2.0}]" \
        "Rtlp_far tlp_far 0 1e12" \
        "Vtlp_sw tlp_b tlp_a pwl(0 0 $t0 0 [expr {$t0+$ramp}] {vch})" \
        "Rtlp_s tlp_b tlp_m [dict get $o -rs]" \
        "Vtlp_i tlp_m tlp_dut 0"
    if {[llength $devs]} {
        lappend lines ".save v(tlp_dut) i(vtlp_i) [join [lmap dv $devs {lindex $dv 1}]]"
    }
    lappend lines ".control"
    foreach v $vlist {
        lappend lines "alterparam vch=$v" "reset" \
            "tran $step $tend 0 $step" \
            "meas tran va avg v(tlp_dut) from=$from to=$to" \
            "meas tran ia avg i(vtlp_i) from=$from to=$to" \
            "meas tran vpk max v(tlp_dut)" \
            "echo TLP $v \$&va \$&ia \$&vpk >> $tag.rows"
        foreach dv $devs {
            lassign $dv dn vec
            lappend lines "let idv = $vec" "let iabs = abs(idv)" "meas tran ipkd max iabs" \
                "meas tran iavd avg idv from=$from to=$to" \
                "echo DEV $v $dn \$&ipkd \$&iavd >> $tag.rows"
        }
        lappend lines "destroy all"
    }
    lappend lines "echo RESULT done 1 >> $tag.rows" ".endc" ".end"
    ::sp::sim::run $dir $tag [join $lines \n]
    set out {}
    set rows {}
    set devrows [::sp::sim::rows $dir $tag DEV {vch dn:word ipk_A iavg_A} [expr {[llength $vlist]*[llength $devs]}]]
    foreach r [::sp::sim::rows $dir $tag TLP {vch va ia vpk} [llength $vlist]] {
        lassign $r v va ia vpk
        set dd [dict create]
        foreach dr $devrows {
            lassign $dr dv dn ip iav
            if {$dv == $v} { dict set dd $dn [list $ip $iav] }
        }
        lappend out [dict create vch $v v $va i $ia vpk $vpk dev $dd]
        lappend rows [list $v $va $ia $vpk]
    }
    ::sp::stackb::csv $dir/$tag.csv {vcharge_V v_V i_A vpk_V} $rows
    return $out
}

# The tub (n-well/p-sub) junctions of stack d: flat list name {vector
# edge_um} (name: the diode instance, e.g. xb1_4; edge: its tub's pnw).
proc ::sp::tlp::tub_junctions {d} {
    set edge [dict create]
    foreach line [split [::sp::netlist::stack $d] \n] {
        if {[regexp {^X(\S+)\s.*\mspd_pnw\M.*\mpnw=(\S+)} $line -> inst p]} {
            dict set edge x[string tolower $inst] $p
        }
    }
    set out {}
    foreach dv [::sp::stackb::devices $d] {
        lassign $dv dn a k vec
        if {![string match *.d_sub $dn]} continue
        set inst [lindex [split $dn .] 0]
        lappend out $inst [list $vec [dict get $edge $inst]]
    }
    return $out
}

# Tub currents of one TLP sweep: writes dir/tag_tubs.csv and returns the
# report lines, per pulse: the tub with the largest reverse mean current
# (avalanche into the floating substrate), its share of the DUT current and
# its density per um of its edge, and the tub with the largest forward mean
# current (where that current leaves the substrate again).
proc ::sp::tlp::tub_report {dir tag iv tubs} {
    set names [dict keys $tubs]
    set hdr [list vcharge_V i_A]
    foreach tn $names { lappend hdr ${tn}_ipk_A ${tn}_iavg_A }
    set rows {}
    set rep [list "  tub (n-well/p-sub) junctions, mean over the window ($dir/${tag}_tubs.csv):" \
        [format "  %-8s %-9s %-10s %-11s %-7s %-9s %-10s %-11s" Vch_V I_A rev_tub Irev_A share mA/um fwd_tub Ifwd_A]]
    foreach r $iv {
        set dd [dict get $r dev]
        set row [list [dict get $r vch] [dict get $r i]]
        set rv {- 0.0}; set fw {- 0.0}
        foreach tn $names {
            lassign [dict get $dd $tn] ip iav
            lappend row $ip $iav
            if {$iav < [lindex $rv 1]} { set rv [list $tn $iav] }
            if {$iav > [lindex $fw 1]} { set fw [list $tn $iav] }
        }
        lappend rows $row
        lassign $rv rt ir
        set itot [dict get $r i]
        set share [expr {abs($itot) > 0 ? abs($ir)/abs($itot) : 0.0}]
        set dens [expr {$rt eq "-" ? 0.0 : 1e3*abs($ir)/[lindex [dict get $tubs $rt] 1]}]
        lappend rep [format "  %-8s %-9.4f %-10s %-11.4g %-7.3f %-9.3f %-10s %-11.4g" [dict get $r vch] $itot \
            $rt $ir $share $dens {*}$fw]
    }
    ::sp::stackb::csv $dir/${tag}_tubs.csv $hdr $rows
    return $rep
}

# Voltage at current ia on an I-V list (linear interpolation); "" if the
# sweep does not reach ia.
proc ::sp::tlp::v_at {iv ia} {
    set prev {}
    foreach p [lsort -real -index 1 [lmap r $iv {list [dict get $r v] [dict get $r i]}]] {
        lassign $p v i
        if {$prev ne ""} {
            lassign $prev v0 i0
            if {$i0 <= $ia && $ia <= $i} {
                return [expr {$v0 + ($v-$v0)*($ia-$i0)/double($i-$i0)}]
            }
        }
        set prev $p
    }
    return ""
}

proc ::sp::bench::stack_tlp {d corner view form} {
    ::sp::stackb::form $form
    set name [dict get $d name]
    set c [::sp::corners::get $corner]
    set temp [dict get $c temp]
    set dir [::sp::stackb::rundir $d tlp $view $corner]
    file mkdir $dir
    set setup [join [::sp::stackb::preamble $d $corner $view esd] \n]
    set dut [join [list [::sp::ports::inst Xdut $name stack {PAD tlp_dut SENSE sense RET 0 SUB sub}] "Rsub sub 0 1e9"] \n]
    # the tub junctions (name -> {vector edge_um})
    set tubs [::sp::tlp::tub_junctions $d]
    set devs [lmap {tn tv} $tubs {list $tn [lindex $tv 0]}]
    if {$form eq "long"} {
        set widths {10 30 100 300 1000}
        set vl {}
        for {set v 10} {$v <= 260} {incr v 10} { lappend vl $v }
    } else {
        set widths {100}
        set vl {20 60 110 160 210 260}
    }
    set rep [list "TLP of stack $name ([dict get $d file]), view $view, corner $corner, $temp C" \
        "generator: 50 ohm lossless line (T element) charged to Vch, series 50 ohm, rise 10-90 % 1 ns;\
 V, I averaged over 70..90 % of the width; RET = 0 V, SUB floating; positive polarity" ""]
    set csvs {}
    foreach w $widths {
        set iv [::sp::tlp::sweep $dir tlp_${w}ns $setup $dut $vl [expr {$w*1e-9}] -devs $devs]
        lappend csvs $dir/tlp_${w}ns.csv
        lappend rep {*}[::sp::tlp::tub_report $dir tlp_${w}ns $iv $tubs]
        if {$w == 100} { set iv100 $iv }
        lappend rep "width $w ns ($dir/tlp_${w}ns.csv):" [format "  %-8s %-9s %-9s %-9s" Vch_V V_V I_A Vpk_V]
        foreach r $iv {
            lappend rep [format "  %-8s %-9.3f %-9.4f %-9.3f" [dict get $r vch] [dict get $r v] [dict get $r i] [dict get $r vpk]]
        }
    }
    lappend rep "" "quasi-static (100 ns) voltage at:"
    foreach ia {0.5 1 2} {
        set v [::sp::tlp::v_at $iv100 $ia]
        lappend rep [expr {$v eq "" ? "  $ia A: not reached" : [format "  %s A: %.3f V" $ia $v]}]
    }
    ::sp::python post/tlp_plot.py $dir/tlp_iv.png "TLP I-V, stack $name, $view, corner $corner, $temp C" {*}$csvs
    lappend rep "" "plot: $dir/tlp_iv.png"
    ::sp::sim::write_atomic $dir/report.txt [join $rep \n]\n
    return {}
}
