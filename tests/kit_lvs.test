# kit_lvs.test -- the kit-LVS form of our netlists and the judging of the
# kit's LVS results (issue 13, lib/kitlvs.tcl); no tool runs here (seconds).
# The runs themselves are in the layout tests, on the layouts they draw
# anyway: layout_stack.test (the 4x4 matches; the stack's faults fail it),
# mux_layout.test (mux slice and scan register match), scan_fault.test,
# clamp_layout.test (the clamp and the central block match, the 21 rhigh
# included; bigfet named by both runs, rnolayers names XR16, the central SUB
# tie compared).
source [file join [file dirname [file normalize [info script]]] common.tcl]

proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }

test kit-form-clamp "clamp.spice: every kit device an element with the kit's model name, nothing else changed" -body {
    set src [slurp [file join $repo clamp clamp.spice]]
    set k [::sp::kitlvs::convert $src]
    list [regexp -all -line {^X} $k] \
        [regexp -all -line {^M\S+ \S+ \S+ \S+ \S+ sg13_hv_(n|p)mos w=\S+ l=\S+ ng=\d+$} $k] \
        [regexp -all -line {^R\S+ \S+ \S+ VSS rhigh w=0.5u l=\d+u$} $k] \
        [regexp -line {^CC1 X VSS cap_cmim w=18.5u l=18.5u$} $k] \
        [regexp -line {^MMB VDD G VSS VSS sg13_hv_nmos w=2000u l=0.45u ng=100$} $k] \
        [regexp -line {^\.subckt clamp VDD VSS$} $k]
} -result {0 6 21 1 1 1}

test kit-form-same-source "the kit form and netgen's form hold the same devices, nodes and parameters" -body {
    # each X line of the source reappears as one element with the same
    # nodes, model and parameters (only the first letter of its name changes)
    set bad {}
    foreach f {clamp/clamp.spice mux/mux.spice scan/scan.spice} {
        set src [slurp [file join $repo $f]]
        set k [::sp::kitlvs::convert $src]
        set want [lmap l [::sp::kitlvs::lines $src] {
            if {![regexp {^X(\S+)\s+(.*\m(?:sg13_hv_nmos|sg13_hv_pmos|rhigh|cap_cmim)\M.*)$} $l -> n rest]} continue
            regsub -all {\s+} $rest { } rest
            list $n $rest
        }]
        set have [lmap l [::sp::kitlvs::lines $k] {
            if {![regexp {^[MRCD](\S+)\s+(.*)$} $l -> n rest]} continue
            list $n $rest
        }]
        if {[lsort $want] ne [lsort $have]} { lappend bad $f }
    }
    set bad
} -result {}

test kit-form-stack "stack: diodes as D dpantenna, force metal as res_topmetal1, the ring's ptap1" -body {
    set d [::sp::input::read_stack [file join $cases stacks s4x4.stack]]
    set k [::sp::kitlvs::convert [::sp::netlist::stack $d lvs] \
        -metal [list Rforce [list res_topmetal1 $::sp::netlist::FORCE_W [::sp::netlist::force_l]]] \
        -extra {s4x4 {{XRING SUB sub! ptap1 A=1p P=4u}}}]
    list [regexp -all -line {^D\S+ \S+ \S+ dpantenna w=23.12u l=1.26u$} $k] \
        [regexp -line {^Rforce PAD SENSE res_topmetal1 w=4.00u l=7.335u$} $k] \
        [regexp -line {^RRING SUB sub! ptap1 A=1p P=4u$} $k] [::sp::netlist::force_l]
} -result {64 1 1 7.335}

test kit-form-flat "flat form: instances expanded, internal nets and names prefixed, the global sub! mapped" -body {
    set t ".subckt top A B VSS\nXu A m VSS cell\nXv m B VSS cell\n.ends\n.subckt cell P Q G\nXR P Q G rhigh w=0.5u l=2u\nXT P sub! ptap1 A=1p P=4u\n.ends"
    ::sp::kitlvs::convert $t -flat top -global {sub! VSS}
} -match regexp -result {\.subckt top A B VSS\nRXu\.R A m VSS rhigh w=0\.5u l=2u\nRXu\.T A VSS ptap1 A=1p P=4u\nRXv\.R m B VSS rhigh w=0\.5u l=2u\nRXv\.T m VSS ptap1 A=1p P=4u\n\.ends top}

test kit-form-refusals "what the kit's LVS cannot compare is refused with the line" -body {
    set r {}
    catch {::sp::kitlvs::convert ".subckt a x y\nR1 x y 0.03\n.ends"} m; lappend r [regexp {resistor 'R1' is a plain value} $m]
    catch {::sp::kitlvs::convert ".subckt a x y\nXM x y sg13_hv_nmos w=1u l=1u\n.ends"} m; lappend r [regexp {sg13_hv_nmos needs 4 nodes, 'XM' has 2} $m]
    catch {::sp::kitlvs::convert ".subckt a x y\nM1 x y x y nmos\n.ends"} m; lappend r [regexp {unexpected element} $m]
    catch {::sp::kitlvs::convert ".subckt a x y\nXu x y nosuch\n.ends" -flat a} m; lappend r [regexp {instance Xu of 'nosuch'} $m]
    catch {::sp::kitlvs::convert ".subckt a x\n.ends" -nosuch 1} m; lappend r [regexp {unknown option -nosuch} $m]
    set r
} -result {1 1 1 1 1}

test kit-judge-log "a run is judged on the deck's log and run_lvs.py's summary, not its exit code" -body {
    set d [file join $env(STACKPAD_BUILD) kit_judge]
    file delete -force $d; file mkdir $d
    set out [file join $d run.out]
    set r {}
    # the deck's 'don't match' with run_lvs.py's exit 0
    set fh [open [file join $d x.log] w]; puts $fh "ERROR : Netlists don't match"; close $fh
    set fh [open $out w]; puts $fh "| Status           | FAIL |"; close $fh
    lappend r [dict get [::sp::kitlvs::judge $d x.gds $out 0] ok]
    # no verdict at all (a run that stopped)
    set fh [open [file join $d x.log] w]; puts $fh "Starting SG13G2 LVS runset"; close $fh
    lappend r [lindex [dict get [::sp::kitlvs::judge $d x.gds $out 0] reasons] 0]
    # 'match' in the log but run_lvs.py's summary says otherwise
    set fh [open [file join $d x.log] w]; puts $fh "INFO : Congratulations! Netlists match."; close $fh
    lappend r [dict get [::sp::kitlvs::judge $d x.gds $out 0] reasons]
} -match glob -result {0 {the deck gave no verdict*} {{run_lvs.py summary status FAIL, not PASS} {run_lvs.py wrote no LVS database (.lvsdb): *x.lvsdb is missing}}}

cleanupTests
