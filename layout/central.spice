* central.spice -- the "central block" (issue 5, phase 2): the 4x4 diode stack
* of the RF pad and the RC rail clamp, laid out whole as cell `central`
* (layout/central.tcl).  Hand-written top level for LVS; the driver prepends
* the stack's LVS netlist (::sp::netlist::stack, subckt s4x4 PAD SENSE RET SUB)
* and clamp/clamp.spice (subckt clamp VDD VSS).
* Connections as in the pad-cell schematic of the HBM bench
* (clamp/bench/lib.tcl, ::sp::clamp::hbm_lines, kind stack):
*   Xstk pad sense vddp 0 <stack>;  Xcl vdd vss clamp
* i.e. the stack's return RET on the VDD bus, its substrate/guard ring SUB on
* VSS (the p-sub), the clamp between VDD and VSS.
.subckt central PAD SENSE VDD VSS
Xstk PAD SENSE VDD VSS s4x4
Xcl VDD VSS clamp
.ends central
