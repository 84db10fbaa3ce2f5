# DELIBERATE TEST BUG (issue 42) -- an edit script that the LVS fault tests
# (tests/lvs_*.test) apply to a COPY of the source tree, never to the tree
# itself.  It swaps two ports in the .subckt line of one signed-off block,
# where that line is written (a netlist file, or the generator that writes
# it); the benches and parent cells still instantiate the block in the order
# of lib/ports.tcl.  netgen and the kit's LVS match pins by name, so the
# port-order term of the LVS verdict is what must fail, naming both ports.
#
#   tclsh lvs_port_swap.tcl COPYROOT BLOCK
#   BLOCK: stack (the generator lib/netlist.tcl: PAD and SENSE, every stack),
#          clamp (VDD, VSS), dcpad (PAD, VDD), mux (A, B), scan (SI, CLK),
#          central (PAD, SENSE); central_inst: the parent's instance line
#          of the stack in layout/central.spice (PAD and SENSE nets swapped)
# Each edit must match exactly once; otherwise the script fails and writes
# nothing.
lassign $argv root block
set edits {
    stack   {lib/netlist.tcl {".subckt $name PAD SENSE RET SUB"} {".subckt $name SENSE PAD RET SUB"}}
    clamp   {clamp/clamp.spice {.subckt clamp VDD VSS} {.subckt clamp VSS VDD}}
    dcpad   {clamp/dcpad.spice {.subckt dcpad PAD VDD VSS} {.subckt dcpad VDD PAD VSS}}
    mux     {mux/mux.spice {.subckt sp_mux A B SEL VDD VSS} {.subckt sp_mux B A SEL VDD VSS}}
    scan    {scan/bench/_scan.tcl {".subckt sp_scan$n [join [pins $n] { }]"} {".subckt sp_scan$n [join [lreplace [pins $n] 2 3 CLK SI] { }]"}}
    central {layout/central.spice {.subckt central PAD SENSE VDD VSS} {.subckt central SENSE PAD VDD VSS}}
    central_inst {layout/central.spice {Xstk PAD SENSE VDD VSS s4x4} {Xstk SENSE PAD VDD VSS s4x4}}
}
if {[llength $argv] != 2 || ![dict exists $edits $block]} {
    puts stderr "usage: tclsh lvs_port_swap.tcl COPYROOT BLOCK (BLOCK: [join [dict keys $edits] {, }])"
    exit 2
}
lassign [dict get $edits $block] rel old new
set f [file join $root $rel]
set fh [open $f r]; set t [read $fh]; close $fh
set n [llength [regexp -all -inline -indices [string map {\\ \\\\ . \\. [ \\[ ] \\] $ \\$ \{ \\\{ \} \\\} ( \\( ) \\) * \\* + \\+ ? \\? ^ \\^ | \\|} $old] $t]]
if {$n != 1} {
    puts stderr "lvs_port_swap.tcl: '$old' occurs $n times in $rel (expected once)"
    exit 1
}
set fh [open $f w]; puts -nonewline $fh [string map [list $old $new] $t]; close $fh
puts "planted: $rel: $new"
