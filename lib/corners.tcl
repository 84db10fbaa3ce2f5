# corners.tcl -- named corners: which kit library sections a bench loads.
#
# The kit's diode corners (cornerDIO.lib) move only the Schottky diode, so the
# stack diodes have no process corner: their extremes come from temperature
# (and, for HD2, from the deterministic width-asymmetry sweep).  MOS, resistor
# and capacitor corners move together (slow = ss/res_wcs/cap_wcs).
#
# corner -> {mos res cap dio temp_c}
namespace eval ::sp::corners {
    variable table {
        tt {mos_tt res_typ cap_typ dio_tt  27}
        ss {mos_ss res_wcs cap_wcs dio_tt 125}
        ff {mos_ff res_bcs cap_bcs dio_tt -40}
    }
    # Monte Carlo sections (mismatch + process statistics of the kit)
    variable mc {mos_tt_stat res_typ_stat cap_typ_stat dio_tt}
}

proc ::sp::corners::names {} { variable table; dict keys $table }

proc ::sp::corners::get {name} {
    variable table
    if {![dict exists $table $name]} {
        return -code error -errorcode {STACKPAD INPUT} \
            "unknown corner '$name' (allowed: [join [dict keys $table] {, }])"
    }
    lassign [dict get $table $name] mos res cap dio t
    dict create mos $mos res $res cap $cap dio $dio temp $t
}

# SPICE lines loading the kit sections of a corner.
proc ::sp::corners::spice {name} {
    set c [get $name]
    return [join [list \
        ".lib cornerMOShv.lib [dict get $c mos]" \
        ".lib cornerRES.lib [dict get $c res]" \
        ".lib cornerCAP.lib [dict get $c cap]" \
        ".lib cornerDIO.lib [dict get $c dio]"] \n]
}
