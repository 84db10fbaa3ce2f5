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
    # Monte Carlo sections of the kit (issue 24): global process statistics
    # (tt only: cornerMOShv/RES/CAP.lib have *_stat at the typical corner
    # alone) and device mismatch at every corner (mos_<c>_mismatch,
    # res_<r>_mismatch, cap_<c>_mismatch).  The kit has no section with both.
    # No diode section moves the stack diodes or the pad diodes (dio_tt).
    variable mc {mos_tt_stat res_typ_stat cap_typ_stat dio_tt}
}

# The Monte Carlo kinds at a corner: the global statistics (tt only) and
# the mismatch.
proc ::sp::corners::mc_kinds {corner} {
    get $corner
    return [expr {$corner eq "tt" ? {stat mismatch} : {mismatch}}]
}

# SPICE lines loading the kit's Monte Carlo sections of kind (stat or
# mismatch) at corner, as a list of lines.
proc ::sp::corners::mc_sections {kind corner} {
    variable mc
    set c [get $corner]
    switch -- $kind {
        stat {
            if {$corner ne "tt"} {
                return -code error -errorcode {STACKPAD INPUT} \
                    "Monte Carlo kind 'stat' at corner '$corner': the kit has global statistics at tt only (allowed: tt)"
            }
            lassign $mc mos res cap dio
        }
        mismatch {
            set mos [dict get $c mos]_mismatch
            set res [dict get $c res]_mismatch
            set cap [dict get $c cap]_mismatch
            set dio [dict get $c dio]
        }
        default {
            return -code error -errorcode {STACKPAD INPUT} "Monte Carlo kind '$kind' (allowed: stat, mismatch)"
        }
    }
    return [list ".lib cornerMOShv.lib $mos" ".lib cornerRES.lib $res" ".lib cornerCAP.lib $cap" ".lib cornerDIO.lib $dio"]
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
