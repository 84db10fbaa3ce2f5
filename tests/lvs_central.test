# lvs_central.test -- LVS of the central block (the 4x4 with its clamp) at
# its edges (issue 42): the cases of tests/lvs_cases.tcl on the block's
# schematic (the stack's LVS form, clamp/clamp.spice, layout/central.spice):
# PAD and SENSE swapped in central's .subckt line; the clamp's MB wider and
# MP3 longer just past and just inside each tool's tolerance; MN2 just past
# the kit's, with MB and MP3 just inside netgen's.
source [file join [file dirname [file normalize [info script]]] common.tcl]

set base [file join $env(STACKPAD_BUILD) lvs_central]
file delete -force $base
file mkdir $base
set blocks {
    central {central_layout central {PAD SENSE} MB MP3 MN2 {sg13_hv_nmos sg13_hv_pmos sg13_hv_nmos}}
}
set prefix lvs-central
source [file join $::here lvs_cases.tcl]

cleanupTests
