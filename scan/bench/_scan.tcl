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

# The register's ports, in the order benches and parents use
# (::sp::ports::of: VDD VSS SI CLK UPD RSTB SO SEL0 .. SEL<n-1>).
proc ::sp::scan::pins {n} { return [::sp::ports::of sp_scan$n] }

# The register's instance line: dict port -> net for the seven fixed pins,
# SEL<i> on sel<i>.
proc ::sp::scan::inst {inst n conn} {
    for {set i 0} {$i < $n} {incr i} { dict set conn SEL$i sel$i }
    return [::sp::ports::inst $inst sp_scan$n sp_scan$n $conn]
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
            set files [list [file join [::sp::root] scan scan.spice] $p]
            # the signed-off register: no ideal element (issue 21 item 5)
            ::sp::netlist::lint $files {sg13_hv_nmos sg13_hv_pmos} [list sp_scan$n [pins $n]]
            return $files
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
    lappend l [inst XREG $n {VDD vdd VSS 0 SI si CLK clk UPD upd RSTB rstb SO so}]
    for {set i 0} {$i < $n} {incr i} {
        lappend l [::sp::ports::inst XMUX$i sp_mux sp_mux [list A s$i B sense SEL sel$i VDD vdd VSS 0]]
    }
    return [join $l \n]
}
