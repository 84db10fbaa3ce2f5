# mux_fault.test -- planted fault (issue 7): the mux slice's switch nMOS at a
# tenth of its width.  mux_ron must fail the checker (the slice is then nMOS
# starved at low signal voltages); the same bench on the real netlist passes
# (mux_bench.test).
source [file join [file dirname [file normalize [info script]]] common.tcl]
set env(STACKPAD_BUILD) [file join $env(STACKPAD_BUILD) mux_fault]
file delete -force $env(STACKPAD_BUILD)
set s4 [file join $cases stacks s4x4.stack]

test mux-fault-nmos-tenth "nMOS at w/10 -> mux_ron fails the checker" -body {
    set fh [open [file join $repo mux mux.spice]]; set t [read $fh]; close $fh
    set n [regsub -line {^(XNS A EN  B VSS sg13_hv_nmos w=)160u} $t {\116u} t]
    file mkdir $env(STACKPAD_BUILD)
    set f [file join $env(STACKPAD_BUILD) mux_nmos_tenth.spice]
    set fh [open $f w]; puts -nonewline $fh $t; close $fh
    set env(STACKPAD_MUX_SPICE) $f
    lassign [run_sp bench mux_ron [file join $cases stacks s4x4.stack] -corners {tt ss ff}] rc1 out1
    unset env(STACKPAD_MUX_SPICE)
    lassign [run_sp check -require mux_ron] rc2 out2
    puts $out2
    list $n $rc1 $rc2 [llength [regexp -all -inline {mux_ron\s+\S+\s+<=50 ohm\s+\S+\s+\S+\s+no} $out2]]
} -result {1 0 1 3}

cleanupTests
