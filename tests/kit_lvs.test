# kit_lvs.test -- the kit-LVS form of our netlists and the judging of the
# kit's LVS results (issue 13, lib/kitlvs.tcl); no tool runs here (seconds).
# The runs themselves are in the layout tests, on the layouts they draw
# anyway: layout_stack.test (the 4x4 matches; the stack's faults fail it),
# mux_layout.test (mux slice and scan register match), scan_fault.test,
# clamp_layout.test (the clamp and the central block: exactly the 21 rhigh
# open, bigfet named by both runs, the central SUB tie compared).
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

# the open list: a block's kit LVS that differs exactly by its listed
# differences is "open"; anything else, or a listed row that no longer
# shows, fails (cases built from the clamp's real messages)
set cdl [file join $env(STACKPAD_BUILD) kit_lvs_test.cdl]
file mkdir [file dirname $cdl]
set fh [open $cdl w]
puts $fh [::sp::kitlvs::convert [slurp [file join $repo clamp clamp.spice]]]
close $fh
proc judged {reasons} {
    set r [dict create ok 0 reasons $reasons]
    return [::sp::kitlvs::open_items $r clamp $::cdl]
}
set rh {}
foreach n {R1 R2 R3 R4 R5 R6 R7 R8 R9 R10 R11 R12 R13 R14 R15 R16 RG RN1 RN2 RN3 RN4} {
    lappend rh "device mismatch: clamp: layout - | schematic RHIGH $n (w=0.5 l=20 ps=0 b=0 m=1)"
}
set common [list "netlists don't match" "circuit nomatch: layout clamp | schematic CLAMP" \
    "net mismatch: clamp: layout - | schematic N1A" "net mismatch: clamp: layout G | schematic G"]

test kit-open-exact "clamp: exactly the 21 listed rhigh -> open" -body {
    set r [judged [concat $common $rh]]
    list [dict get $r ok] [regexp {^21 rhigh \(branch i13-res} [dict get $r open]]
} -result {1 1}

test kit-open-extra "clamp: the 21 rhigh and MB's width -> fails, naming MB" -body {
    set r [judged [concat $common $rh [list "device parameters differ: clamp: layout sg13_hv_nmos \$3 (L=0.45 W=1800 rfmode=0) | schematic sg13_hv_nmos MB (L=0.45 W=2000 rfmode=0)"]]]
    list [dict get $r ok] [dict get $r open] [dict get $r reasons]
} -result {0 {} {{device parameters differ: clamp: layout sg13_hv_nmos $3 (L=0.45 W=1800 rfmode=0) | schematic sg13_hv_nmos MB (L=0.45 W=2000 rfmode=0)}}}

test kit-open-count "clamp: 20 rhigh where 21 are listed -> fails" -body {
    set r [judged [concat $common [lrange $rh 1 end]]]
    list [dict get $r ok] [dict get $r reasons]
} -result {0 {{kit_lvs_open.tsv lists 21 RHIGH for clamp, the comparison shows 20}}}

test kit-open-net "clamp: a net no missing resistor touches differs -> fails" -body {
    set r [judged [concat $common $rh [list "net mismatch: clamp: layout N2 | schematic N2"]]]
    list [dict get $r ok] [dict get $r reasons]
} -result {0 {{net mismatch: clamp: layout N2 | schematic N2}}}

test kit-open-gone "clamp matches while the list holds its row -> fails: take it off" -body {
    set r [::sp::kitlvs::open_items [dict create ok 1 reasons {}] clamp $cdl]
    list [dict get $r ok] [regexp {lists 21 rhigh for clamp: take the row off the list} [dict get $r reasons]]
} -result {0 1}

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
} -match glob -result {0 {the deck gave no verdict*} {{run_lvs.py summary status FAIL, not PASS} {run_lvs.py wrote no database *x.lvsdb}}}

cleanupTests
