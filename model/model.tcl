# model/model.tcl -- the behavioural model of a stack (issue 6): compile the
# Verilog-A (model/stackpad_bm.va) with OpenVAF, characterise the
# transistor-level stack with ngspice, fit (model/fit.py, post-processing
# only) and write the parameter set model/params/<stack>.tsv; the SPICE text
# that loads the model for a bench.
#
#   tclsh stackpad model STACK [-corners "tt ss ff"] [-form short|long] [-out FILE]
#   (long, the default: TLP at 10, 30, 100, 300, 1000 ns, written to
#   model/params/<stack>.tsv; short: 100 ns and 1 us, written to
#   build/model/<stack>/params_short.tsv)
#
# Characterisation decks (transistor level: the generated stack netlist and
# models/stackpad.lib section esd, run folder build/model/<stack>/<corner>/):
#   cv    small-signal capacitance matrix (PAD, RET, SUB) at V(PAD)-V(RET) =
#         -3.3..3.3 V (13 points) with V(RET)-V(SUB) = 3.3 V (the tile:
#         RET = VDD) and 0..3.3 V (5 points) with RET = SUB (unpowered),
#         0.1..10 GHz
#   dc    string I-V, PAD-RET swept -N..+N V (about 0.1 mA .. 0.2 A), SUB
#         floating; tub I-V, SUB swept 0..1.1 V above PAD = RET
#   tlp   ::sp::tlp::sweep (stack/bench/tlp.tcl, issue 3) at 10, 30, 100,
#         300, 1000 ns, both polarities at 100 ns; charge voltages extended
#         until the per-diode power passes the thermal failure power
# The fit (model/fit.py) turns these into the model parameters and the
# Wunsch-Bell failure limit (derivation in fit.py and the datasheet).

namespace eval ::sp::model {
    variable WIDTHS_NS {10 30 100 300 1000}
    # bias points {V(PAD)-V(RET)  V(RET)-V(SUB)}: the tile (RET = VDD = 3.3 V
    # above SUB) over both signs, and unpowered (RET = SUB) with the pad at or
    # above the substrate (below it the pad tub conducts)
    variable CV_BIAS {
        {-3.3 3.3} {-2.5 3.3} {-2 3.3} {-1.5 3.3} {-1 3.3} {-0.5 3.3} {0 3.3}
        {0.5 3.3} {1 3.3} {1.5 3.3} {2 3.3} {2.5 3.3} {3.3 3.3}
        {0 0} {0.5 0} {1 0} {2 0} {3.3 0}
    }
}

proc ::sp::model::dir {name {corner {}}} {
    set d [file join [::sp::build] model $name]
    if {$corner ne ""} { set d [file join $d $corner] }
    return $d
}

proc ::sp::model::va {} { return [file join [::sp::root] model stackpad_bm.va] }

# Compile the Verilog-A model (OpenVAF, generic CPU target) into the build
# folder when the OSDI is missing or older than its source; returns its path.
proc ::sp::model::osdi {} {
    set src [va]
    set out [file join [::sp::build] model stackpad_bm.osdi]
    if {[file exists $out] && [file mtime $out] >= [file mtime $src]} { return $out }
    if {[auto_execok openvaf] eq ""} {
        return -code error "openvaf is not on PATH (needed to compile $src)"
    }
    # compile in a private folder: openvaf writes intermediate files next
    # to its output, so parallel runs must not share a folder
    set tdir [file join [file dirname $out] .openvaf[pid]]
    file mkdir $tdir
    set tmp [file join $tdir stackpad_bm.osdi]
    set rc [catch {exec openvaf --target_cpu generic -o $tmp $src 2>@1} msg]
    if {![file exists $tmp]} {
        file delete -force $tdir
        return -code error "openvaf failed on $src:\n$msg"
    }
    file rename -force $tmp $out
    file delete -force $tdir
    return $out
}

# The committed parameter set of a stack (model/params/<name>.tsv) and the
# one 'stackpad model' writes by default (the build folder).
proc ::sp::model::params_file {name} {
    return [file join [::sp::root] model params $name.tsv]
}
proc ::sp::model::build_params {name} {
    return [file join [dir $name] params.tsv]
}

# Read one corner's parameter set from a params TSV (header: corner param
# value unit note).  Returns a dict param -> value.
proc ::sp::model::read_params {file corner} {
    if {![file readable $file]} {
        return -code error -errorcode {STACKPAD INPUT} \
            "no model parameter set $file: run 'tclsh stackpad model STACK' first"
    }
    set fh [open $file r]; set text [read $fh]; close $fh
    set p [dict create]
    set corners {}
    set hdr {}
    set n 0
    foreach line [split $text \n] {
        incr n
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set f [split $line \t]
        if {$hdr eq ""} {
            set hdr $f
            if {[lrange $hdr 0 2] ne {corner param value}} {
                return -code error -errorcode {STACKPAD INPUT} \
                    "$file: line $n: header must start with 'corner param value', got '[lrange $hdr 0 2]'"
            }
            continue
        }
        lassign $f c k v
        if {$c ni $corners} { lappend corners $c }
        if {$c ne $corner} continue
        if {![string is double -strict $v]} {
            return -code error -errorcode {STACKPAD INPUT} \
                "$file: line $n: parameter '$k' = '$v' is not a number"
        }
        dict set p $k $v
    }
    if {![dict size $p]} {
        return -code error -errorcode {STACKPAD INPUT} \
            "$file: no parameters for corner '$corner' (corners in file: [join $corners {, }])"
    }
    return $p
}

# Model parameters (the Verilog-A instance parameters) among a params dict;
# entries whose name is not a model parameter are fit figures (fit errors).
proc ::sp::model::va_params {} {
    variable vap
    if {![info exists vap]} {
        set fh [open [va] r]; set text [read $fh]; close $fh
        set vap {}
        foreach {- k} [regexp -all -inline {parameter\s+(?:real|integer)\s+(\w+)} $text] { lappend vap $k }
    }
    return $vap
}

# SPICE text that loads the behavioural model of stack 'name' at 'corner' as
# subcircuit <name>_bm with the stack's pins (PAD SENSE RET SUB).
# overrides: dict of parameter values replacing the fitted ones.
proc ::sp::model::setup {name corner {overrides {}} {pfile {}}} {
    if {$pfile eq ""} { set pfile [params_file $name] }
    set p [read_params $pfile $corner]
    set p [dict merge $p $overrides]
    set c [::sp::corners::get $corner]
    set card "stackpad_bm"
    foreach k [va_params] {
        if {[dict exists $p $k]} { append card " $k=[dict get $p $k]" }
    }
    set mname ${name}_bm_$corner
    return [join [list \
        "* behavioural model of stack $name, corner $corner ($pfile)" \
        "* one ngspice thread: its OpenMP threads spin-wait, and on two shared" \
        "* cores (CI, taskset) a descheduled thread stalls a run by minutes" \
        ".control" "set num_threads=1" "pre_osdi [osdi]" ".endc" \
        ".model $mname $card" \
        ".subckt ${name}_bm PAD SENSE RET SUB" \
        "N1 PAD SENSE RET SUB $mname" \
        ".ends ${name}_bm" \
        ".temp [dict get $c temp]"] \n]
}

# Transistor-level setup text (kit corner, esd section, netlist, temp).
proc ::sp::model::tl_setup {d corner} {
    return [join [::sp::stackb::preamble $d $corner schematic esd] \n]
}

# --- characterisation decks --------------------------------------------------

# Capacitance matrix: writes cv.csv (vpr vrs f_Hz c_pr c_ps c_rs c_pp, F).
# dut: SPICE text instantiating the DUT on nodes pad sense ret sub.
proc ::sp::model::cv_run {dir tag setup dut {bias {}} {fstart 1e8} {fstop 1e10} {ppd 5}} {
    variable CV_BIAS
    if {$bias eq ""} { set bias $CV_BIAS }
    set lines [list "* capacitance matrix of a stack: AC drive on PAD, then on RET" $setup $dut \
        ".param vp=0 vr=0 ap=1 ar=0" \
        "Vp pad 0 dc {vp} ac {ap}" "Vr ret 0 dc {vr} ac {ar}" "Vs sub 0 dc 0" \
        "* default gmin, as the S-parameter bench: the DC potential of a reverse-biased" \
        "* string's inner nodes is set by leakage balance (and gmin), and it sets their C" \
        ".control"]
    set k 0
    foreach b $bias {
        lassign $b vpr vrs
        set vr $vrs
        set vp [expr {$vrs + $vpr}]
        foreach drv {p r} {
            set ap [expr {$drv eq "p"}]; set ar [expr {$drv eq "r"}]
            lappend lines "alterparam vp=$vp" "alterparam vr=$vr" "alterparam ap=$ap" "alterparam ar=$ar" \
                "reset" "ac dec $ppd $fstart $fstop" \
                "wrdata ${tag}_${k}_$drv.txt imag(i(vp)) imag(i(vr)) imag(i(vs))" "destroy all"
        }
        lappend runs [list $k $vpr $vrs]
        incr k
    }
    lappend lines "echo RESULT done 1 >> $tag.rows" ".endc" ".end"
    ::sp::sim::run $dir $tag [join $lines \n]
    set rows {}
    foreach r $runs {
        lassign $r k vpr vrs
        set P [read_wrdata [file join $dir ${tag}_${k}_p.txt] 3]
        set R [read_wrdata [file join $dir ${tag}_${k}_r.txt] 3]
        foreach pr $P rr $R {
            lassign $pr f ipp irp isp
            lassign $rr f2 ipr irr isr
            set w [expr {2*acos(-1)*$f}]
            # I into the DUT = -i(Vx); C_ab = -Im(Y_ab)/w for a != b
            set cpr [expr {$irp/$w}]
            set cps [expr {$isp/$w}]
            set crs [expr {$isr/$w}]
            set cpp [expr {-$ipp/$w}]
            lappend rows [list $vpr $vrs $f $cpr $cps $crs $cpp]
        }
    }
    ::sp::stackb::csv [file join $dir $tag.csv] {vpr vrs f_Hz c_pr c_ps c_rs c_pp} $rows
    return $rows
}

# wrdata file with n vectors: returns rows {x v1 .. vn} (ngspice repeats the
# scale before every vector).
proc ::sp::model::read_wrdata {path n} {
    set fh [open $path r]; set text [read $fh]; close $fh
    set rows {}
    foreach line [split [string trim $text] \n] {
        set f [regexp -all -inline {\S+} $line]
        if {[llength $f] < 2*$n} continue
        set r [list [lindex $f 0]]
        for {set i 0} {$i < $n} {incr i} { lappend r [lindex $f [expr {2*$i+1}]] }
        lappend rows $r
    }
    if {![llength $rows]} { return -code error "ngspice wrote no data to $path" }
    return $rows
}

# DC string I-V (PAD-RET swept, SUB floating) and tub I-V (SUB swept above
# PAD = RET = 0).  Writes iv.csv (v i) and sub.csv (v i).
proc ::sp::model::dc_run {dir tag setup dut ns} {
    # up to 1.25 V per diode, at most 11 V (the tubs break down to SUB near
    # 10.8 V: beyond it the current would grow without bound)
    set vmax [expr {min(1.25*$ns, 11.0)}]
    set lines [list "* DC I-V of a stack" $setup $dut \
        "* default gmin: with gmin=1e-15 the -40 C solution shows uA-level artefacts" \
        "Vp pad 0 0" "Vr ret 0 0" "Rsub sub ret 1e9" ".control" \
        "dc vp -$vmax $vmax [expr {$vmax/200.0}]" \
        "let ip = -i(vp)" "wrdata ${tag}_iv.txt ip" "echo RESULT done 1 >> ${tag}_iv.rows" ".endc" ".end"]
    ::sp::sim::run $dir ${tag}_iv [join $lines \n]
    set lines [list "* DC I-V of the tubs: SUB above PAD = RET" $setup $dut \
        "Vp pad 0 0" "Vr ret pad 0" "Vs sub 0 0" ".control" \
        "dc vs 0 1.1 0.01" "let is = -i(vs)" "wrdata ${tag}_sub.txt is" \
        "echo RESULT done 1 >> ${tag}_sub.rows" ".endc" ".end"]
    ::sp::sim::run $dir ${tag}_sub [join $lines \n]
    set iv [read_wrdata [file join $dir ${tag}_iv.txt] 1]
    set sub [read_wrdata [file join $dir ${tag}_sub.txt] 1]
    ::sp::stackb::csv [file join $dir ${tag}_iv.csv] {v i} $iv
    ::sp::stackb::csv [file join $dir ${tag}_sub.csv] {v i} $sub
    return [list $iv $sub]
}

# Charge voltages for a TLP sweep of a stack up to about imax (A).
proc ::sp::model::tlp_vlist {ns imax npts} {
    set out {}
    set vmax [expr {$imax*100.0 + 2.5*$ns + 1.3*$ns*$imax}]
    for {set k 1} {$k <= $npts} {incr k} {
        lappend out [format %.4g [expr {$vmax * pow($k/double($npts), 1.5)}]]
    }
    return $out
}

# DUT text for a TLP of polarity pol (pos: PAD at the generator; neg: RET at
# the generator, PAD grounded -- the backward string conducts).  name: the
# subcircuit.
proc ::sp::model::tlp_dut {name pol} {
    if {$pol eq "pos"} {
        return "[::sp::ports::inst Xdut $name stack {PAD tlp_dut SENSE sense RET 0 SUB sub}]\nRsub sub 0 1e9"
    }
    return "[::sp::ports::inst Xdut $name stack {PAD 0 SENSE sense RET tlp_dut SUB sub}]\nRsub sub 0 1e9"
}

# Cross-check of the thermal failure model against the kit's only robustness
# figure: the kit's ESD diode diodevdd_<kv>kv (sg13g2_esd.lib, named for its
# HBM rating) zapped at that level, pad -> VDD forward, with the HBM bench's
# source; fit.py convolves its power with the thermal step response.  Writes
# dir/kit_<kv>kv.csv (t, P) and returns {peak_W maxdT_K limit_K}.
proc ::sp::model::kit_check {dir kv corner} {
    set c [::sp::corners::get $corner]
    set cell diodevdd_${kv}kv
    set lines [list "* kit $cell under $kv kV HBM, $corner" [::sp::corners::spice $corner] \
        ".include sg13g2_esd.lib" ".temp [dict get $c temp]" ".param vz=[expr {$kv*1000}]" \
        [::sp::stackb::hbm_source] "X1 vdd pad 0 $cell" "Vdd vdd 0 0" ".control" \
        "tran 0.05n $::sp::hbm::T uic" "let p = (v(pad)-v(vdd))*i(vhbmz)" \
        "wrdata kit_${kv}kv.txt p" "echo RESULT done 1 >> kit_${kv}kv.rows" ".endc" ".end"]
    ::sp::sim::run $dir kit_${kv}kv [join $lines \n]
    ::sp::stackb::csv [file join $dir kit_${kv}kv.csv] {t_s p_W} [read_wrdata [file join $dir kit_${kv}kv.txt] 1]
    # the kit cells' geometry (libs.tech/magic/diodevdd_<kv>kv.tcl): one p+
    # stripe 1.26 x 27.78 um; the 4 kV cell two, at a 4.53 um pitch
    set nf [expr {$kv == 4 ? 2 : 1}]
    return [::sp::python model/fit.py kitcheck [file join $dir kit_${kv}kv.csv] $nf 27.78 1.26 \
        4.53 [dict get $c temp]]
}

# --- the driver subcommand ---------------------------------------------------

# The fit goes to the build folder (build/model/<stack>/params.tsv) unless
# -out names a file; -commit 1 writes the committed set
# model/params/<stack>.tsv, which only the long form at tt ss ff may
# replace (refused otherwise, before anything runs).
proc ::sp::cmd_model {argv} {
    set o [opts $argv [list corners {tt ss ff} form long out {} commit 0]]
    lassign [dict get $o args] sfile
    set usage "usage: stackpad model STACK \[-corners \"tt ss ff\"\] \[-form short|long\] \[-out FILE | -commit 1\]"
    if {$sfile eq "" || [llength [dict get $o args]] != 1} { return -code error $usage }
    ::sp::stackb::form [dict get $o form]
    set d [::sp::input::read_stack $sfile]
    foreach c [dict get $o corners] { ::sp::corners::get $c }
    set out [dict get $o out]
    set commit [::sp::flag $o commit]
    if {$commit} {
        if {$out ne ""} { return -code error -errorcode {STACKPAD INPUT} "-out and -commit 1 exclude each other" }
        if {[dict get $o form] ne "long" || [dict get $o corners] ne {tt ss ff}} {
            return -code error -errorcode {STACKPAD INPUT} "model -commit 1: the committed parameter set\
 [::sp::model::params_file [dict get $d name]] is the long form's at tt ss ff\
 (given: -form [dict get $o form], -corners \"[dict get $o corners]\"): nothing written"
        }
        set out [::sp::model::params_file [dict get $d name]]
    } elseif {$out eq ""} {
        set out [::sp::model::build_params [dict get $d name]]
    }
    ::sp::model::characterise_and_fit $d [dict get $o corners] [dict get $o form] $out
}

proc ::sp::model::characterise_and_fit {d corners form out} {
    variable WIDTHS_NS
    set name [dict get $d name]
    set ns [dict get $d series]
    osdi
    set meta [list [list key value]]
    foreach k {name series parallel fingers finger_w finger_l fingers_bwd finger_w_bwd} {
        lappend meta [list $k [dict get $d $k]]
    }
    lappend meta [list pitch [::sp::geom::pitch [dict get $d finger_l]]]
    set g [::sp::geom::diode [dict get $d fingers] [dict get $d finger_w] [dict get $d finger_l]]
    lappend meta [list wnw [dict get $g wnw]] [list lnw [dict get $g lnw]]
    lappend meta [list rforce $::sp::netlist::RFORCE]
    lappend meta [list form $form]
    set widths [expr {$form eq "long" ? $WIDTHS_NS : {100 1000}}]
    lappend meta [list widths_ns [join $widths ,]]
    lappend meta [list corners [join $corners ,]]
    foreach corner $corners {
        set c [::sp::corners::get $corner]
        lappend meta [list temp_$corner [dict get $c temp]]
        set cd [dir $name $corner]
        file mkdir $cd
        set setup [tl_setup $d $corner]
        set dut [::sp::ports::inst Xdut $name stack {PAD pad SENSE sense RET ret SUB sub}]
        ::sp::timed "model $name $corner: capacitance matrix" [list cv_run $cd cv $setup $dut]
        ::sp::timed "model $name $corner: DC I-V" [list dc_run $cd dc $setup $dut $ns]
        # TLP: 100 ns both polarities for the I-V fit; every width for the
        # failure levels (charge voltages extended until the thermal
        # failure power is passed: fit.py's 'pfail' subcommand gives it)
        set npts [expr {$form eq "long" ? 14 : 7}]
        foreach w $widths {
            set pf [::sp::python model/fit.py pfail [dict get $d fingers] [dict get $d finger_w] \
                        [dict get $d finger_l] [::sp::geom::pitch [dict get $d finger_l]] \
                        [dict get $g wnw] [dict get $g lnw] [expr {$w*1e-9}] [dict get $c temp]]
            # currents at which a diode (P = I*(0.8 + rs I), rs ~ 290 ohm um^2
            # / p+ area) or a tub in breakdown (~11 V) reaches its failure
            # power: the sweep goes to 1.3 x their sum
            set pfd [dict get $pf pfail_diode_W]
            set rsd [expr {289.6/([dict get $d fingers]*[dict get $d finger_w]*[dict get $d finger_l])}]
            set idf [expr {(-0.8 + sqrt(0.64 + 4*$rsd*$pfd))/(2*$rsd)}]
            set itf [expr {[dict get $pf pfail_tub_W]/11.0}]
            set imax [expr {1.3*($idf + $itf)}]
            set pols [expr {$w == 100 ? {pos neg} : {pos}}]
            foreach pol $pols {
                ::sp::timed "model $name $corner: TLP $w ns $pol (to [format %.2f $imax] A)" \
                    [list ::sp::tlp::sweep $cd tlp_${w}ns_$pol $setup [tlp_dut $name $pol] \
                        [tlp_vlist $ns $imax $npts] [expr {$w*1e-9}]]
            }
        }
    }
    foreach corner $corners {
        foreach kv {2 4} {
            set k [::sp::timed "model $name $corner: kit ${kv} kV diode check" [list kit_check [dir $name $corner] $kv $corner]]
            lappend meta [list kit${kv}kv_$corner "[dict get $k peak_W] [dict get $k maxdT_K] [dict get $k limit_K]"]
        }
    }
    set mfile [file join [dir $name] meta.tsv]
    ::sp::sim::write_atomic $mfile [join [lmap r $meta {join $r \t}] \n]\n
    set r [::sp::timed "model $name: fit" [list ::sp::python model/fit.py fit [dir $name] $out]]
    puts "model $name: parameters $out, report [file join [dir $name] fit_report.txt]"
    return $r
}

# --- model against transistor level (tests, datasheet) -----------------------

# DUT text: view tl (transistor-level stack) or bm (behavioural model);
# nodes: pad sense ret sub.  Returns {setup dut}.
proc ::sp::model::view_text {d corner view {overrides {}} {pfile {}}} {
    set name [dict get $d name]
    switch -- $view {
        tl { return [list [tl_setup $d $corner] [::sp::ports::inst Xdut $name stack {PAD pad SENSE sense RET ret SUB sub}]] }
        bm { return [list [setup $name $corner $overrides $pfile] "Xdut pad sense ret sub ${name}_bm"] }
        default { return -code error "view '$view' (allowed: tl, bm)" }
    }
}

# Pad capacitance at 2.4 GHz (fF) with the S-parameter bench's circuit (stack
# in shunt between two 50 ohm ports, RET = 3.3 V, SUB = 0), at V(PAD)-V(RET)
# = each of vprs.  Returns a list of pairs {cbench cy}: cbench = the bench's
# formula -1/(w Im Z21) (it adds G^2/(w^2 C) when the stack conducts), cy =
# Im(1/Z21)/w, the capacitance itself.
proc ::sp::model::cpad {dir d corner view vprs {overrides {}} {pfile {}}} {
    lassign [view_text $d $corner $view $overrides $pfile] setup dut
    set lines [list "* pad C at 2.4 GHz, $view, corner $corner" $setup $dut \
        ".param vpad=3.3" "Vret ret 0 3.3" "Vsub sub 0 0" \
        "V1 pad 0 dc {vpad} ac 1 portnum 1 z0 50" "V2 pad 0 dc {vpad} ac 1 portnum 2 z0 50" ".control"]
    foreach v $vprs {
        lappend lines "alterparam vpad=[expr {3.3 + $v}]" "reset" "sp lin 3 2.3e9 2.5e9" \
            "let z21 = 100*S_2_1/((1-S_1_1)*(1-S_2_2)-S_1_2*S_2_1)" \
            "let cf = -1e15/(2*pi*frequency*imag(z21))" \
            "let cy = 1e15*imag(1/z21)/(2*pi*frequency)" \
            "let c1 = cf\[1\]" "let c2 = cy\[1\]" "echo CPAD $v \$&c1 \$&c2 >> cpad_$view.rows" "destroy all"
    }
    lappend lines "echo RESULT done 1 >> cpad_$view.rows" ".endc" ".end"
    ::sp::sim::run $dir cpad_$view [join $lines \n]
    set out {}
    foreach r [::sp::sim::rows $dir cpad_$view CPAD {v c1 c2} [llength $vprs]] { lappend out [lrange $r 1 2] }
    return $out
}

# HBM peak pad voltages at the zap voltages vlist (V), as the HBM bench
# (stack/bench/hbm.tcl: RET = 0, SUB floating).  Returns a list of dicts
# {vz vpk ipk failed}; failed is the model's latch (0 for view tl).
proc ::sp::model::hbm {dir d corner view vlist {overrides {}} {pfile {}}} {
    lassign [view_text $d $corner $view $overrides $pfile] setup dut
    set lines [list "* HBM, $view, corner $corner" $setup ".param vz=1000" \
        [::sp::stackb::hbm_source] $dut "Vret ret 0 0" "Rsub sub ret 1e9" ".options reltol=1e-4" ".control"]
    foreach v $vlist {
        lappend lines "alterparam vz=$v" "reset" "tran 0.05n $::sp::hbm::T uic" \
            "meas tran vmax max v(pad)" "meas tran vmin min v(pad)" \
            "meas tran imax max i(vhbmz)" "meas tran imin min i(vhbmz)"
        if {$view eq "bm"} {
            lappend lines "let fl = @n.xdut.n1\[failed\]" "meas tran fmax max fl"
        } else {
            lappend lines "let fmax = 0"
        }
        lappend lines "echo ZAP $v \$&vmax \$&vmin \$&imax \$&imin \$&fmax >> hbm_$view.rows" "destroy all"
    }
    lappend lines "echo RESULT done 1 >> hbm_$view.rows" ".endc" ".end"
    ::sp::sim::run $dir hbm_$view [join $lines \n]
    set out {}
    foreach r [::sp::sim::rows $dir hbm_$view ZAP {vz vmax vmin imax imin failed} [llength $vlist]] {
        lassign $r v vmax vmin imax imin fl
        lappend out [dict create vz $v vpk [expr {$v >= 0 ? $vmax : $vmin}] \
            ipk [expr {$v >= 0 ? $imax : $imin}] failed $fl]
    }
    return $out
}

# TLP at the charge voltages vlist, width w (s), polarity pos|neg, through
# the issue-3 generator ::sp::tlp::sweep.  Returns its list of dicts
# {vch v i vpk}.
proc ::sp::model::tlp {dir d corner view pol vlist w {overrides {}} {pfile {}}} {
    lassign [view_text $d $corner $view $overrides $pfile] setup dut
    set name [dict get $d name]
    set sub [expr {$view eq "bm" ? "${name}_bm" : $name}]
    set tag tlp_[expr {round($w*1e9)}]ns_${pol}_$view
    return [::sp::tlp::sweep $dir $tag $setup [tlp_dut $sub $pol] $vlist $w]
}

# One TLP pulse on the behavioural model: returns dict {v i failed energy
# tw ef} (failed: latch at the end; energy, tw, ef at the end of the run).
proc ::sp::model::tlp_fail {dir tag d corner vch w {overrides {}} {pfile {}}} {
    set name [dict get $d name]
    set setup [setup $name $corner $overrides $pfile]
    # same generator as ::sp::tlp::sweep (rise 1 ns, 50 ohm line, 50 ohm)
    set t0 1e-9
    set ramp [expr {1e-9/0.8}]
    set tend [expr {$t0 + 1.3*$w + 2*$ramp}]
    set step [expr {min($w/400.0, 0.25e-9)}]
    set lines [list "* TLP pulse on the behavioural model of $name, $vch V, [expr {$w*1e9}] ns" $setup \
        [tlp_dut ${name}_bm pos] \
        "Ttlp tlp_far 0 tlp_a 0 Z0=50 TD=[expr {$w/2.0}]" "Rtlp_far tlp_far 0 1e12" \
        "Vtlp_sw tlp_b tlp_a pwl(0 0 $t0 0 [expr {$t0+$ramp}] $vch)" \
        "Rtlp_s tlp_b tlp_m 50" "Vtlp_i tlp_m tlp_dut 0" \
        ".control" \
        "save v(tlp_dut) i(vtlp_i) @n.xdut.n1\[failed\] @n.xdut.n1\[energy\] @n.xdut.n1\[tw\] @n.xdut.n1\[ef\]" \
        "tran $step $tend 0 $step" \
        "meas tran va avg v(tlp_dut) from=[expr {$t0+0.7*$w}] to=[expr {$t0+0.9*$w}]" \
        "meas tran ia avg i(vtlp_i) from=[expr {$t0+0.7*$w}] to=[expr {$t0+0.9*$w}]" \
        "let fl = @n.xdut.n1\[failed\]" "let en = @n.xdut.n1\[energy\]" \
        "let twv = @n.xdut.n1\[tw\]" "let efv = @n.xdut.n1\[ef\]" \
        "let rr = en/efv" "let fend = fl\[length(fl)-1\]" \
        "meas tran fmax max fl" "meas tran emax max en" "meas tran twmax max twv" "meas tran rmax max rr" \
        "echo PULSE \$&va \$&ia \$&fmax \$&emax \$&twmax \$&rmax \$&fend >> $tag.rows" \
        "echo RESULT done 1 >> $tag.rows" ".endc" ".end"]
    ::sp::sim::run $dir $tag [join $lines \n]
    set row [lindex [::sp::sim::rows $dir $tag PULSE {v i failed energy tw ratio failed_end} 1] 0]
    lassign $row v i fl e tw r fend
    return [dict create v $v i $i failed $fl energy $e tw $tw ratio $r failed_end $fend]
}

# The failure limit switching, at pulse width w: with the failure latch off
# (failmode=0), find the charge voltages at which the largest stress ratio
# E(t)/E_f(tw(t)) over the pulse is 1-margin and 1+margin (interpolated
# on three pulses around the fitted It2); then run both with the latch on.
# Returns dict: vlo vhi (charge voltages) rlo rhi (stress ratios) flo fhi
# (largest latch value over the run) elo ehi (latch at the end of the run).
proc ::sp::model::fail_check {dir d corner w {margin 0.03} {overrides {}} {pfile {}}} {
    set name [dict get $d name]
    set p [dict merge [read_params [expr {$pfile eq "" ? [params_file $name] : $pfile}] $corner] $overrides]
    set k [expr {round($w*1e9)}]ns
    if {![dict exists $p it2_$k]} {
        return -code error "no fitted It2 at $k for $name/$corner (widths fitted: [lmap x [dict keys $p it2_*] {string range $x 4 end}])"
    }
    set v0 [expr {[dict get $p vt2_$k] + 100.0*[dict get $p it2_$k]}]
    set pts {}
    foreach f {0.9 1.1} {
        set r [tlp_fail $dir probe_${k}_$f $d $corner [expr {$f*$v0}] $w [dict merge $overrides {failmode 0}] $pfile]
        lappend pts [list [expr {$f*$v0}] [dict get $r ratio]]
    }
    # more probes (secant in log-log towards ratio 1) until 1-margin and
    # 1+margin are both bracketed
    for {set n 0} {$n < 6} {incr n} {
        set pts [lsort -real -index 0 $pts]
        set rs [lmap q $pts {lindex $q 1}]
        set rmin [tcl::mathfunc::min {*}$rs]; set rmax [tcl::mathfunc::max {*}$rs]
        if {$rmin <= 1-$margin && $rmax >= 1+$margin} break
        lassign [lindex $pts 0] va ra; lassign [lindex $pts end] vb rb
        set slope [expr {(log($rb)-log($ra))/(log($vb)-log($va))}]
        if {$slope <= 0} { return -code error "fail_check $name/$corner $k: stress ratio does not grow with the charge voltage: $pts" }
        set tgt [expr {$rmax < 1+$margin ? 1+2*$margin : 1-2*$margin}]
        set ref [expr {$rmax < 1+$margin ? [lindex $pts end] : [lindex $pts 0]}]
        lassign $ref vr rr
        set vn [expr {exp(log($vr) + (log($tgt)-log($rr))/$slope)}]
        set r [tlp_fail $dir probe_${k}_n$n $d $corner $vn $w [dict merge $overrides {failmode 0}] $pfile]
        lappend pts [list $vn [dict get $r ratio]]
    }
    set pts [lsort -real -index 0 $pts]
    set out [dict create]
    foreach tgt [list [expr {1-$margin}] [expr {1+$margin}]] tag {lo hi} {
        # log-log interpolation of vch(ratio) on the three probes
        set vch ""
        foreach a [lrange $pts 0 end-1] b [lrange $pts 1 end] {
            lassign $a va ra; lassign $b vb rb
            if {($ra - $tgt)*($rb - $tgt) <= 0 && $ra != $rb} {
                set vch [expr {exp(log($va) + (log($tgt)-log($ra))*(log($vb)-log($va))/(log($rb)-log($ra)))}]
            }
        }
        if {$vch eq ""} {
            return -code error "fail_check $name/$corner $k: stress ratio $tgt not bracketed by the probes $pts"
        }
        set r [tlp_fail $dir pulse_${k}_$tag $d $corner $vch $w $overrides $pfile]
        dict set out v$tag $vch
        dict set out f$tag [dict get $r failed]
        dict set out e$tag [dict get $r failed_end]
        set rr [tlp_fail $dir check_${k}_$tag $d $corner $vch $w [dict merge $overrides {failmode 0}] $pfile]
        dict set out r$tag [dict get $rr ratio]
        dict set out i$tag [dict get $rr i]
    }
    return $out
}

# The comparison checker: rows {corner quantity condition tl bm err_pct}
# (::sp::views::validate) against tolerances tol (dict quantity -> max |err|
# in %, or quantity,condition-glob -> max).  Returns the failing rows, each
# with its tolerance appended; a quantity without a tolerance fails.
proc ::sp::model::check_rows {rows tol} {
    set bad {}
    foreach r $rows {
        lassign $r corner q cond tl bm err
        set lim ""
        dict for {k v} $tol {
            lassign [split $k ,] kq kc
            if {$kq eq $q && ($kc eq "" || [string match $kc $cond])} { set lim $v }
        }
        if {$lim eq "" || ![string is double -strict $err] || abs($err) > $lim} {
            lappend bad [concat $r [list $lim]]
        }
    }
    return $bad
}
