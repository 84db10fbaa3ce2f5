# lvs_blocks.test -- LVS of the clamp, the protected DC pad, the mux slice
# and the scan register at its edges (issue 42): the cases of
# tests/lvs_cases.tcl (ports swapped; one device's W and another's L just
# past and just inside each tool's tolerance; for MOS the two tools' edges
# apart).  The central block's in lvs_central.test, the stacks' in
# lvs_stacks.test.
source [file join [file dirname [file normalize [info script]]] common.tcl]

set base [file join $env(STACKPAD_BUILD) lvs_blocks]
file delete -force $base
file mkdir $base

# block -> layout command, cell, ports swapped, the W device, the L device,
# the third device (MOS blocks), kit device class of each, the property
# names the kit reports for W and L
set blocks {
    clamp {clamp_layout clamp {VDD VSS} MB MP3 MN2 {sg13_hv_nmos sg13_hv_pmos sg13_hv_nmos}}
    dcpad {dcpad_layout dcpad {PAD VDD} DP DN {} {dpantenna dantenna}}
    mux   {mux_layout sp_mux {A B} NS PS ND1 {sg13_hv_nmos sg13_hv_pmos sg13_hv_nmos}}
    scan  {scan_layout sp_scan8 {SI CLK} N1 P1 N2 {sg13_hv_nmos sg13_hv_pmos sg13_hv_nmos}}
}
set prefix lvs-blocks
source [file join $::here lvs_cases.tcl]

cleanupTests
