# clamp/bench/lib.tcl -- helpers shared by the rail-clamp benches (issue 4).
#
# The clamp is a hand-written netlist (clamp/clamp.spice, subckt 'clamp VDD
# VSS'); the protected DC pad's dual diode is clamp/dcpad.spice (subckt
# 'dcpad PAD VDD VSS', devices from models/padcell.lib).  Sizing and the
# choices behind every bench: docs/clamp-review.md.

namespace eval ::sp::clamp {
    # HBM network: the one network of every HBM bench, ::sp::hbm (lib/hbm.tcl).
    # TLP: 50 ohm line, 100 ns pulse, 10 ns rise.
    variable HBM_R [dict get [::sp::hbm::network] R]
    # wire estimate of the VDD and VSS buses between a pad cell and the clamp:
    # Metal1..Metal5 stacked, 20 um wide, 200 um long, ~0.02 ohm/sq -> 0.2 ohm
    # each (replaced by extraction once the tile is laid out).
    variable RBUS 0.2
    # the gate counts as 'on' above this voltage (hv nmos Vth ~0.7 V at tt)
    variable VGON 1.0
}

# Path of the clamp netlist to include.
# View central (issue 31): the central block's extracted view (::sp::cllay::
# central_pex), whose subckt clamp VDD VSS is the clamp with everything the
# block puts on its rails: the 4x4 with its PAD and SENSE open (RET on VDD,
# its tubs and the substrate on VSS), the n-well ring, the block's wiring.
# It needs the stack diode's models: a bench that runs it passes the model
# section of models/stackpad.lib it loads (section; ::sp::clamp::block_lib),
# the others are refused.
proc ::sp::clamp::netlist {view {section {}}} {
    if {$view eq "central"} {
        if {$section eq ""} {
            return -code error -errorcode {STACKPAD INPUT} \
                "clamp benches: view 'central' is run by clamp_leak, clamp_ftrig and clamp_hbm only"
        }
        set p [file join [::sp::build] central central.ext.spice]
        if {![file exists $p]} {
            return -code error -errorcode {STACKPAD INPUT} \
                "clamp benches: view 'central' not available (no $p: run 'tclsh stackpad central_layout' and 'tclsh stackpad central_pex' first)"
        }
        return $p
    }
    if {$view eq "extracted"} {
        # the extracted view of the clamp layout (clamp/bench/_layout.tcl)
        set p [file join [::sp::build] clamp layout clamp.ext.spice]
        if {![file exists $p]} {
            return -code error -errorcode {STACKPAD INPUT} \
                "clamp benches: view 'extracted' not available (no extracted clamp netlist $p: run 'tclsh stackpad clamp_layout' first)"
        }
        return $p
    }
    if {$view ne "schematic"} {
        return -code error -errorcode {STACKPAD INPUT} \
            "clamp benches: unknown view '$view' (allowed: schematic, extracted, central)"
    }
    set src [file join [::sp::root] clamp clamp.spice]
    lint $src
    return $src
}

# The protected DC pad's netlist for a view: schematic clamp/dcpad.spice;
# extracted and central <build>/dcpad/layout/dcpad.ext.spice (Magic R+C of
# 'stackpad dcpad_layout', subckt 'dcpad PAD VDD VSS' on stackpad.lib's
# spd_pn / spd_nw and padcell.lib's spd_dvss: the bench loads their
# section).  Error when the extracted view is not there.
proc ::sp::clamp::dcpad_netlist {view} {
    switch -- $view {
        schematic {
            set p [file join [::sp::root] clamp dcpad.spice]
            ::sp::netlist::lint [list $p] {spd_dvdd spd_dvss} {dcpad {PAD VDD VSS}}
            return $p
        }
        extracted - central {
            set p [file join [::sp::build] dcpad layout dcpad.ext.spice]
            if {![file exists $p]} {
                return -code error -errorcode {STACKPAD INPUT} \
                    "DC pad: view '$view' needs its extracted view $p (run 'tclsh stackpad dcpad_layout' first)"
            }
            return $p
        }
        default {
            return -code error -errorcode {STACKPAD INPUT} "DC pad: unknown view '$view' (allowed: schematic, extracted, central)"
        }
    }
}

# The deck lines that include the clamp netlist of view: on view central
# also the stack diode's model section (models/stackpad.lib) the bench runs
# the block's 4x4 with.
proc ::sp::clamp::include {view section} {
    set l [list ".include [netlist $view $section]"]
    if {$view eq "central"} { lappend l ".lib [::sp::root]/models/stackpad.lib $section" }
    return [join $l \n]
}

proc ::sp::clamp::dir {bench view corner} {
    return [file join [::sp::build] clamp ${bench}_${view}_$corner]
}

# Kit sections of a corner, as lines.
proc ::sp::clamp::kit_lines {corner} { return [::sp::corners::spice $corner] }

# A report file (not a results file: extra figures with no spec row).
# rows: list of {name value unit note}
proc ::sp::clamp::report {path title rows} {
    set lines [list "# $title" "name\tvalue\tunit\tnote"]
    foreach r $rows {
        lassign $r n v u note
        if {[string is double -strict $v]} { set v [format %.4g $v] }
        lappend lines "$n\t$v\t$u\t$note"
    }
    ::sp::sim::write_atomic $path [join $lines \n]\n
}

# HBM zap circuit lines.  kind: dcpad | stack.  pol: +1 | -1.  Nodes carry
# the suffix t.  The zapped pad's return is VSS = ground; VDD floats (it is
# reached only through the pad devices).
# On view central the stack pad is the central block itself (its s4x4
# subckt holds the clamp: RET the block's VDD pin, SUB the substrate and
# rings, on the clamp's VSS bus): the zap goes in at PAD, RET floats
# (vdd_t), SUB is the ground, as the stack's SUB is above; the bench's two
# buses (RBUS each way) stood for the wiring between the stack and the
# clamp, which the block has extracted: no bus and no clamp of the bench's
# own.
proc ::sp::clamp::hbm_lines {t kind pol {stackname ""} {view ""}} {
    variable RBUS
    set v [expr {$pol * 2000}]
    set l [list "* HBM [expr {$pol > 0 ? {+} : {-}}]2 kV on a $kind pad ($t)" \
        [::sp::hbm::lines _$t pad_$t 0 $v]]
    if {$kind eq "stack" && $view eq "central"} {
        lappend l [::sp::ports::inst Xstk_$t $stackname stack [list PAD pad_$t SENSE sense_$t RET vdd_$t SUB 0]]
        return [join $l \n]
    }
    if {$kind eq "dcpad"} {
        lappend l [::sp::ports::inst Xpad_$t dcpad dcpad [list PAD pad_$t VDD vddp_$t VSS 0]]
    } else {
        lappend l [::sp::ports::inst Xstk_$t $stackname stack [list PAD pad_$t SENSE sense_$t RET vddp_$t SUB 0]]
    }
    lappend l "Rbv_$t vddp_$t vddm_$t $RBUS" \
        "Vic_$t vddm_$t vdd_$t 0" \
        [::sp::ports::inst Xcl_$t clamp clamp [list VDD vdd_$t VSS vss_$t]] \
        "Rbs_$t vss_$t 0 $RBUS"
    return [join $l \n]
}

# The tub (n-well/p-sub) junctions of stack d as zapped by hbm_lines (zap
# t), in view: dict inst -> ngspice device-current vector.  inst is the
# schematic diode that owns the tub (xf1_2: its cathode is node f1_2); on
# the extracted view each tub is an spd_nw instance XT<n> on its cathode's
# node (::sp::layout::pex), named here by that node: f<p>_<j> and b<p>_<j>
# own diodes F<p>_<j> and B<p>_<j>, RET the forward strings' last, SENSE
# the backward strings' last.
proc ::sp::clamp::tub_vecs {d t {view schematic}} {
    set out [dict create]
    if {$view eq "schematic"} {
        foreach dv [::sp::stackb::devices $d] {
            lassign $dv dn a k vec
            if {![string match *.d_sub $dn]} continue
            dict set out [lindex [split $dn .] 0] [string map [list @d.xdut. @d.xstk_$t.] $vec]
        }
        return $out
    }
    set n [dict get $d series]
    # (on view central the tubs' SUB terminal is a node of the block's VSS)
    foreach {- xt node} [regexp -all -line -inline {^(XT\d+) ([^.\s]+)(?:\.\S+)? \S+ spd_nw } \
            [::sp::sim::readfile [::sp::stack_netlist $d $view]]] {
        if {[regexp {^([fb]\d+)_(\d+)$} $node -> s j]} {
            set inst x${s}_$j
        } elseif {$node in {RET SENSE}} {
            set inst x[expr {$node eq "RET" ? "f" : "b"}]1_$n
            # more than one string per direction: the node name and the
            # instance keep the tubs apart
            if {[dict exists $out $inst]} { set inst ${inst}_[string tolower $xt] }
        } else {
            return -code error "extracted stack [dict get $d name]: tub $xt on node '$node' (expected f/b<string>_<j>, RET or SENSE)"
        }
        dict set out $inst "@d.xstk_$t.[string tolower $xt].d_sub\[id\]"
    }
    return $out
}

# ngspice measurements of one HBM circuit: peak pad voltage (max for +, min
# for -), peak and final VDD at the clamp, clamp current peak, gate peak.
# tend: transient stop time (s).
# gate: the big FET's gate node (the clamp's g; inside the central block
# zapped at its PAD, xstk_<t>.cl_g); icl 0: no clamp current (the central
# block's clamp has no source in series).
proc ::sp::clamp::hbm_meas {t pol tend {gate {}} {icl 1}} {
    variable VGON
    if {$gate eq ""} { set gate xcl_$t.g }
    # measurement names carry an m_ prefix: a vector named like a node
    # (e.g. vdd_dp) would shadow v(vdd_dp) in later commands (wrdata)
    set ext [expr {$pol > 0 ? "max" : "min"}]
    set l [list "meas tran m_vpk_$t $ext v(pad_$t)" \
        "meas tran m_vdd_$t max v(vdd_$t)" \
        "meas tran m_vddend_$t find v(vdd_$t) at=[expr {0.999*$tend}]"]
    if {$icl} { lappend l "let i_cl_$t = i(vic_$t)" "meas tran m_icl_$t max i_cl_$t" }
    lappend l "meas tran m_gpk_$t max v($gate)" \
        "echo RESULT vpk_$t \$&m_vpk_$t >> hbm_$t.rows" \
        "echo RESULT vdd_$t \$&m_vdd_$t >> hbm_$t.rows" \
        "echo RESULT vddend_$t \$&m_vddend_$t >> hbm_$t.rows"
    if {$icl} { lappend l "echo RESULT icl_$t \$&m_icl_$t >> hbm_$t.rows" }
    lappend l "echo RESULT gpk_$t \$&m_gpk_$t >> hbm_$t.rows"
    return [join $l \n]
}

# on-time: the gate's last fall through VGON (only for positive zaps, where
# the clamp conducts).  Prints RESULT ton_t (s) or -1 when the gate never rose.
proc ::sp::clamp::ton_meas {t {gate {}}} {
    variable VGON
    if {$gate eq ""} { set gate xcl_$t.g }
    return [join [list \
        "if m_gpk_$t > $VGON" \
        "  meas tran m_ton_$t when v($gate)=$VGON fall=LAST" \
        "  echo RESULT ton_$t \$&m_ton_$t >> hbm_$t.rows" \
        "else" \
        "  echo RESULT ton_$t -1 >> hbm_$t.rows" \
        "end"] \n]
}

# Supply ramp circuit: VDD from 0 to 3.3 V in tr seconds, held; clamp alone.
proc ::sp::clamp::ramp_lines {t tr thold} {
    return [join [list \
        "Vdd_$t vdd_$t 0 pwl(0 0 $tr 3.3 [expr {$tr + $thold}] 3.3)" \
        [::sp::ports::inst Xcl_$t clamp clamp [list VDD vdd_$t VSS 0]]] \n]
}

proc ::sp::clamp::fmt_s {x} { return [format %.4g $x] }

# LVS-friendliness of a hand-written clamp netlist: every element is a kit
# device as Magic extracts it (ihp-sg13g2-extract.tech 'device' lines), with
# its pin count and only the parameters Magic writes; no ideal element, no
# expression (::sp::netlist::lint, the lint of every signed-off netlist).
# Returns the number of devices; raises an error naming the file, line and
# problem otherwise.
proc ::sp::clamp::lint {file {pins {VDD VSS}}} {
    return [::sp::netlist::lint [list $file] {sg13_hv_nmos sg13_hv_pmos rhigh rppd cap_cmim dantenna} [list clamp $pins]]
}
