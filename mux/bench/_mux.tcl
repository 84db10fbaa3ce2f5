# mux/bench/_mux.tcl -- helpers of the Kelvin-sense mux benches (issue 7).
# (Sourced by the driver with the benches; defines no bench itself.)
#
# Views:  schematic  mux/mux.spice (hand-written)
#         extracted  <build>/mux/layout/sp_mux.ext.spice (Magic, with
#                    parasitic C; 'tclsh stackpad mux_layout' writes it)

namespace eval ::sp::mux {}

proc ::sp::mux::dir {} { return [file join [::sp::build] mux] }

proc ::sp::mux::netlist {view} {
    switch -- $view {
        schematic {
            set p [file join [::sp::root] mux mux.spice]
        }
        extracted {
            set p [file join [dir] layout sp_mux.ext.spice]
            if {![file exists $p]} {
                return -code error -errorcode {STACKPAD INPUT} \
                    "no extracted mux netlist $p: run 'tclsh stackpad mux_layout' first"
            }
        }
        default {
            return -code error -errorcode {STACKPAD INPUT} \
                "unknown view '$view' (allowed: schematic, extracted)"
        }
    }
    if {![file readable $p]} {
        return -code error -errorcode {STACKPAD INPUT} "mux netlist '$p' cannot be read"
    }
    # the signed-off slice: no ideal element (issue 21 item 5)
    if {$view eq "schematic"} {
        ::sp::netlist::lint [list $p] {sg13_hv_nmos sg13_hv_pmos} [list sp_mux [::sp::ports::of sp_mux]]
    }
    return [file normalize $p]
}

# Report files (figures that are not spec rows) go to <build>/report/mux/.
proc ::sp::mux::report {name lines} {
    set p [file join [::sp::build] report mux $name]
    ::sp::sim::write_atomic $p [join $lines \n]\n
    return $p
}

# Common deck head: corner sections, the mux netlist, temperature.
proc ::sp::mux::head {title corner view temp} {
    join [list "* $title, corner $corner, $temp C, view $view" \
        [::sp::corners::spice $corner] \
        ".include [netlist $view]" \
        ".option gmin=1e-18 abstol=1e-16" \
        ".temp $temp"] \n
}
