# gap.test -- the PWell:block gap around every n-well tub (issue 44, item 1):
# the stack description's field pwb_gap (0, or 0.62..2.0 um on the grid),
# the netlist's xd from lib/geometry.tcl, the drawn ring (Magic's pblock,
# GDS 46/21) at both ends of the range signed off on the kit's full DRC deck,
# Magic's DRC, both LVS tools, the guard ring and the extraction; a gap one
# grid step under PWB.a reaches both DRC decks only through a planted fault
# on a copy and is named there; the S-parameter bench takes the gap and, at
# 125 C where the kit's model has no solution with a gap, stops with a
# message (spec/open.tsv, issue 44).
source [file join [file dirname [file normalize [info script]]] common.tcl]

set base [file join $env(STACKPAD_BUILD) gap]
file delete -force $base
file mkdir $base
set cdir [file join $cases gap]
set tiny [file join $cases layout tiny.stack]

proc readf {f} { set h [open $f r]; set t [read $h]; close $h; return $t }

# a stack description with pwb_gap value v (or none when v is {})
proc gapstack {v} {
    set f [file join $::base in_[string map {. p - m} [expr {$v eq "" ? "none" : $v}]].stack]
    set t [regsub -all -line {^#.*$} [readf $::tiny] ""]
    if {$v ne ""} { append t "\npwb_gap   $v\n" }
    set h [open $f w]; puts $h $t; close $h
    return $f
}

test gap-input "pwb_gap: none, 0, 0.62 and 2.0 are read; 0.615 and 2.005 (one grid step outside), 0.3, 0.623 (off the grid) and a word are refused naming the file, the field and the range" -body {
    set r {}
    foreach v {{} 0 0.62 2.0} {
        lappend r [dict get [::sp::input::read_stack [gapstack $v]] pwb_gap]
    }
    foreach {v pat} {0.615 {out of range} 2.005 {out of range} 0.3 {out of range} 0.623 {not on the 0.005 um grid} wide {not a number}} {
        set f [gapstack $v]
        set rc [catch {::sp::input::read_stack $f} m]
        lappend r $rc [expr {[string match "$f: field 'pwb_gap': *" $m] && [regexp $pat $m] \
            && [string match {*allowed: 0 or 0.62..2.0 on the 0.005 um grid*} $m]}]
    }
    set r
} -result {0 0 0.62 2.0 1 1 1 1 1 1 1 1 1 1}

test gap-netlist "the schematic netlist passes the gap as xd on every diode (lib/geometry.tcl); without a gap no line carries xd" -body {
    set d [::sp::input::read_stack [file join $cdir tiny_gap0p62.stack]]
    set n [::sp::netlist::stack $d]
    set n0 [::sp::netlist::stack [::sp::input::read_stack $tiny]]
    list [regexp -all -line {^X[FB]1_\d \S+ \S+ SUB spd_pnw .* xd=0\.620$} $n] \
        [regexp -all {xd=} $n0] [regexp {pwb_gap=0.62 um} $n] [regexp -all -line {spd_pnw} $n]
} -result {4 0 1 4}

# sign off the gap case g (0p62, 2p0) in its own build folder
proc signoff_gap {g} {
    set ::env(STACKPAD_BUILD) [file join $::base so_$g]
    return [run_sp signoff [file join $::cdir tiny_gap$g.stack] -benches ""]
}

# the drawn rings of a GDS: {rings holes ring_area_um2 overlap_um2}
proc rings {gds} {
    set py [file join $::repo build venv bin python]
    exec $py -c "
import klayout.db as db
ly = db.Layout(); ly.read('$gds')
top = ly.top_cell()
pb = db.Region(top.begin_shapes_rec(ly.find_layer(46, 21))).merged()
nw = db.Region(top.begin_shapes_rec(ly.find_layer(31, 0))).merged()
print(pb.count(), sum(p.holes() for p in pb.each()), pb.area()*ly.dbu**2, (pb & nw).area()*ly.dbu**2)"
}

foreach {g gap} {0p62 0.62 2p0 2.0} {
    test gap-signoff-$g "gap $gap um: signed off (the kit's full DRC deck and Magic's at zero, both LVS tools match, guard ring proven, extracted); four rings on 46/21 of the gap's width around the tubs, none over an n-well; every extracted tub carries xd" -body {
        lassign [signoff_gap $g] rc out
        if {$rc} { puts $out }
        set name tinygap$g
        set dir [file join $base so_$g stacks $name]
        lassign [rings [file join $dir layout $name.gds]] n holes area over
        set geo [::sp::geom::diode 8 12.0 1.26 $gap]
        set want [expr {4*(([dict get $geo wnw] + 2*$gap)*([dict get $geo lnw] + 2*$gap) - [dict get $geo anw])}]
        set ext [readf [file join $dir $name.ext.spice]]
        list $rc [regexp {DRC clean \(the kit's KLayout deck and Magic's\), LVS match, guard ring proven} $out] \
            $n $holes [expr {abs($area - $want) < 1e-3}] [expr {$over == 0}] \
            [regexp -all -line [format {^XT\d \S+ SUB spd_nw .* xd=%.3f$} $gap] $ext]
    } -result {0 1 4 4 1 1 4}
}

test gap-drc-fault "planted (tests/faults/gap_narrow.tcl on a copy): a gap of 0.615 um, one grid step under PWB.a, reaches the generator; the kit's deck and Magic's both name PWB.a, while LVS still matches" -body {
    set dir [file join $base fault]
    set root [copy_tree [file join $dir tree]]
    puts [plant $root gap_narrow.tcl]
    lassign [run_copy $root [file join $dir build] signoff [file join $cdir tiny_gap0p615.stack] -benches ""] rc out
    list $rc [regexp {KLayout DRC \(main \+ extra rules \+ antenna\) tinygap0p615: [1-9]\d* error} $out] \
        [regexp -line {^\s+PWB\.a: [1-9]} $out] [regexp {MAGIC-DRC: PWell block width < 0.62 \(PWB\.a\)} $out] \
        [regexp {LVS tinygap0p615: match} $out] [regexp {signoff of tinygap0p615 failed: drc: DRC failed} $out]
} -result {1 1 1 1 1 1}

test gap-sp "stack_sp with the gap: at tt (27 C) the pad capacitance falls against the same stack without a gap (the tub's sidewall against the p-well); at ss (125 C), where the kit's ddnwpsub has no solution with a gap, the bench stops and names the cause" -body {
    set ::env(STACKPAD_BUILD) [file join $base sp]
    lassign [run_sp bench stack_sp [file join $cdir tiny_gap0p62.stack] -corners tt] rc1 o1
    lassign [run_sp bench stack_sp $tiny -corners tt] rc2 o2
    lassign [run_sp bench stack_sp [file join $cdir tiny_gap0p62.stack] -corners ss] rc3 o3
    regexp {cpad_2g4\s+([0-9.]+)} $o1 -> c1
    regexp {cpad_2g4\s+([0-9.]+)} $o2 -> c2
    puts "cpad_2g4 at tt: $c1 fF with a 0.62 um gap, $c2 fF without; ss: $o3"
    list $rc1 $rc2 [expr {$c1 < 0.95*$c2 && $c1 > 0.8*$c2}] $rc3 [regexp {S-parameters not finite \(NaN or inf\)} $o3]
} -result {0 0 1 1 1}

cleanupTests
