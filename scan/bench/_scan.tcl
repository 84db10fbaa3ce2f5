# scan/bench/_scan.tcl -- helpers of the scan register benches (issue 7).
# (Sourced by the driver with the benches; defines no bench itself.)
#
# The register: N bits of sp_sbit (scan/scan.spice: static master-slave
# flip-flop + update latch with clear) in a chain SI -> bit 0 -> ... ->
# bit N-1 -> sp_sobuf -> SO.  Bit i's latch output SELi selects mux slice i
# (one-hot: one SEL high = one stack on the sense pad, none high = no stack).
# N = max(8, pads in tile/tile.plan) (::sp::scan::stages).
#
# Views:  schematic  scan/scan.spice + the register written by ::sp::scan::netlist
#         extracted  <build>/scan/layout/sp_scan<N>.ext.spice (Magic, with C)

namespace eval ::sp::scan {}

proc ::sp::scan::dir {} { return [file join [::sp::build] scan] }

proc ::sp::scan::stages {} {
    set plan [file join [::sp::root] tile tile.plan]
    set n 8
    if {[file exists $plan]} {
        set n [expr {max(8, [llength [::sp::input::read_plan $plan]] / 2)}]
    }
    return $n
}

proc ::sp::scan::pins {n} {
    set p {VDD VSS SI CLK UPD RSTB SO}
    for {set i 0} {$i < $n} {incr i} { lappend p SEL$i }
    return $p
}

# The register subcircuit sp_scan<N> (text).
proc ::sp::scan::netlist {n} {
    if {![string is integer -strict $n] || $n < 1 || $n > 64} {
        return -code error -errorcode {STACKPAD INPUT} "scan register: stages '$n' (allowed: integer 1..64)"
    }
    set l [list "* sp_scan$n -- $n-bit scan register (written by ::sp::scan::netlist, scan/bench/_scan.tcl)" \
        ".subckt sp_scan$n [join [pins $n] { }]"]
    set d SI
    for {set i 0} {$i < $n} {incr i} {
        set q [expr {$i == $n-1 ? "qlast" : "q$i"}]
        lappend l "XB$i $d $q SEL$i CLK UPD RSTB VDD VSS sp_sbit"
        set d $q
    }
    lappend l "XSO qlast SO VDD VSS sp_sobuf" ".ends sp_scan$n"
    return [join $l \n]\n
}

# Path of the register netlist for a view (schematic: written to the build).
proc ::sp::scan::netlist_files {view n} {
    switch -- $view {
        schematic {
            set p [file join [dir] sp_scan$n.spice]
            ::sp::sim::write_atomic $p "[netlist $n]"
            return [list [file join [::sp::root] scan scan.spice] $p]
        }
        extracted {
            set p [file join [dir] layout sp_scan$n.ext.spice]
            if {![file exists $p]} {
                return -code error -errorcode {STACKPAD INPUT} \
                    "no extracted register netlist $p: run 'tclsh stackpad scan_layout' first"
            }
            return [list $p]
        }
        default {
            return -code error -errorcode {STACKPAD INPUT} \
                "unknown view '$view' (allowed: schematic, extracted)"
        }
    }
}

proc ::sp::scan::report {name lines} {
    set p [file join [::sp::build] report scan $name]
    ::sp::sim::write_atomic $p [join $lines \n]\n
    return $p
}

# Deck lines instantiating the register and N mux slices:
#   register pins as named, slice i: A = s<i>, B = sense, SEL = sel<i>
proc ::sp::scan::top {view n} {
    set l {}
    foreach f [netlist_files $view $n] { lappend l ".include $f" }
    lappend l ".include [::sp::mux::netlist $view]"
    set sel {}
    for {set i 0} {$i < $n} {incr i} { lappend sel sel$i }
    lappend l "XREG vdd 0 si clk upd rstb so [join $sel { }] sp_scan$n"
    for {set i 0} {$i < $n} {incr i} { lappend l "XMUX$i s$i sense sel$i vdd 0 sp_mux" }
    return [join $l \n]
}

# Transient decks of the register (pattern test) load a copy of the kit's HV
# MOS corner library in which only the pmos cards have impact ionisation
# switched off (swimpact = 0; everything else is the kit's text).  Reason
# (docs/mux-review.md, "simulator workaround"): with the kit's psp103.osdi,
# ngspice-45 stops these decks with "Timestep too small" at clock edges; the
# failure follows the pmos impact-ionisation term (switching it off for the
# nmos does not help, for the pmos it does).  The DC benches (mux_ron,
# mux_off, standby) use the kit's library unchanged.
# Returns the path of the patched cornerMOShv.lib (written once per build).
proc ::sp::scan::models_noii {} {
    set k [file join [::sp::sim::kit] libs.tech ngspice models]
    set out [file join [dir] models_noii]
    set files {cornerMOShv.lib sg13g2_moshv_mod.lib sg13g2_moshv_parm.lib
               sg13g2_moshv_mismatch.lib sg13g2_moshv_mod_mismatch.lib sg13g2_moshv_stat.lib
               sg13g2_svaricaphv_mod.lib sg13g2_svaricaphv_mod_mismatch.lib}
    foreach f $files {
        if {![file exists [file join $k $f]]} continue
        set fh [open [file join $k $f] r]; set text [read $fh]; close $fh
        # includes of these files -> absolute paths to the copies
        foreach g $files {
            set text [regsub -all -line "^(\\s*\\.include\\s+)$g\\s*\$" $text "\\1[file join $out $g]"]
        }
        if {$f eq "sg13g2_moshv_parm.lib"} {
            set n 0
            set lines {}
            set inp 0
            foreach line [split $text \n] {
                if {[regexp {^\.model\s+(\S+)} $line -> m]} { set inp [string match sg13g2_hv_pmos* $m] }
                if {$inp && [regsub {(swimpact\s*=\s*)1\.0} $line {\10.0} line]} { incr n }
                lappend lines $line
            }
            if {$n != 2} {
                return -code error "models_noii: expected 2 hv pmos cards with swimpact = 1.0 in $f, found $n"
            }
            set text [join $lines \n]
        }
        ::sp::sim::write_atomic [file join $out $f] $text
    }
    return [file join $out cornerMOShv.lib]
}

# Corner lines for transient decks of the register (see models_noii).
proc ::sp::scan::corner_spice {corner} {
    string map [list ".lib cornerMOShv.lib " ".lib [models_noii] "] [::sp::corners::spice $corner]
}
