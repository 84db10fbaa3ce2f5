# gap.test -- the PWell:block gap around every n-well tub (issue 44, item 1):
# the stack description's field pwb_gap (0, or 0.62..2.0 um on the grid),
# the netlist's xd from lib/geometry.tcl, the drawn ring (Magic's pblock,
# GDS 46/21) at both ends of the range signed off on the kit's full DRC deck,
# Magic's DRC, both LVS tools, the guard ring and the extraction; a gap one
# grid step under PWB.a reaches both DRC decks only through a planted fault
# on a copy and is named there; at 125 C, where the kit's ddnwpsub has no
# capacitance with a gap, the S-parameter bench takes the tubs' conduction
# with the hot bound as their capacitance (held against the kit where it
# still solves), and the harmonic bench stops with a message (spec/open.tsv,
# part.gap.hot.harm).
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

# one 4x4-size tub with a 0.62 um gap at 125 C, the kit's as it is (Xk)
# and with neutral_lines (Xn): DC currents, and the 2.4 GHz capacitance of
# the one named (c: k or n)
proc neutral_tub {c} {
    set dir [file join $::base neutral_$c]
    set L [list "* ddnwpsub with a gap at 125 C, as the kit has it and neutral (tests/gap.test)" [::sp::corners::spice ss] ".temp 125" \
        "Xk n1 0 ddnwpsub w=19.36u l=25.36u xd=0.62u" "Vk n1 0 dc 3.3 ac [expr {$c eq "k"}]" \
        "Xn n2 0 ddnwpsub w=19.36u l=25.36u xd=0.62u" "Vn n2 0 dc 3.3 ac [expr {$c eq "n"}]" ".options abstol=1e-18 reltol=1e-9" ".control" \
        {*}[::sp::tub::neutral_lines xn] "op" "let ik = -i(vk)" "let in = -i(vn)" \
        "echo RESULT ik \$&ik >> n.rows" "echo RESULT in \$&in >> n.rows" "ac lin 1 2.4e9 2.4e9" \
        "let c = -imag(i(v$c))/(2*pi*2.4e9)" "echo RESULT c \$&c >> n.rows" ".endc" ".end"]
    list [catch {::sp::sim::run [::sp::sim::rundir $dir] n [join $L \n]\n} r] $r
}

test gap-neutral "a 4x4 tub with a 0.62 um gap at 125 C: the kit's capacitance is not a number (the run is refused); with its capacitance elements set to zero (::sp::tub::neutral_lines) the capacitance is zero and the DC current the kit's to 1e-9" -body {
    lassign [neutral_tub k] rck mk
    lassign [neutral_tub n] rcn r
    puts "kit: $mk\nneutral: $r"
    list $rck [regexp {RESULT c NAN} $mk] $rcn [expr {abs([dict get $r c]) < 1e-21}] \
        [expr {abs([dict get $r in]/[dict get $r ik] - 1) < 1e-9}] [expr {[dict get $r ik] > 0}]
} -result {1 1 0 1 1 1}

test gap-bound-where-kit-solves "the hot bound with a gap is not below the kit's own capacitance wherever the kit solves (xd 0.62 um to 100 C, 1 um to 80 C, 2 um to 40 C), three tub sizes; 10 C further the kit has no solution and says so; a bound planted 1e-6 under the kit's figure is named" -body {
    set r {}
    foreach {xd temps past} {0.62 {27 60 100} 110 1.0 {27 80} 90 2.0 {27 40} 60} {
        lassign [::sp::tub::coeffs27 [::sp::tub::terms ddnwpsub $xd]] c27 b
        foreach T $temps {
            set k [::sp::tub::kit_coeffs ddnwpsub tt [file join $base kit] $T $xd]
            lappend r [llength [::sp::tub::problems ddnwpsub $T $k $b]]
        }
        set rc [catch {::sp::tub::kit_coeffs ddnwpsub tt [file join $base kit] $past $xd} m]
        lappend r $rc [regexp {gives no capacitance} $m]
    }
    # planted: the bound 1e-6 under the kit's own at xd 0.62 um, 100 C
    set k [::sp::tub::kit_coeffs ddnwpsub tt [file join $base kit] 100 0.62]
    set low [dict create a [expr {[dict get $k a]*(1 - 1e-6)}] p [expr {[dict get $k p]*(1 - 1e-6)}] k [expr {[dict get $k k]*(1 - 1e-6)}]]
    set p [::sp::tub::problems ddnwpsub 100 $k $low]
    lappend r [llength $p] [regexp {bound .* below the kit model's own} [lindex $p 0]]
} -result {0 0 0 1 1 0 0 1 1 0 0 1 1 3 1}

test gap-sp "stack_sp with the gap: at tt (27 C) the pad capacitance falls against the same stack without a gap; at ss (125 C) the kit's ddnwpsub gives no figure (NaN in tub_variant.tsv) and the row is the hot bound with the tubs' capacitance elements zeroed (the deck carries the altermods), between the gapped stack's tt figure and the ungapped stack's ss figure" -body {
    set ::env(STACKPAD_BUILD) [file join $base sp]
    lassign [run_sp bench stack_sp [file join $cdir tiny_gap0p62.stack] -corners tt] rc1 o1
    lassign [run_sp bench stack_sp $tiny -corners "tt ss"] rc2 o2
    lassign [run_sp bench stack_sp [file join $cdir tiny_gap0p62.stack] -corners ss] rc3 o3
    regexp {tt\s+27\s+cpad_2g4\s+([0-9.]+)} $o1 -> c1
    regexp {tt\s+27\s+cpad_2g4\s+([0-9.]+)} $o2 -> c2
    regexp {ss\s+125\s+cpad_2g4\s+([0-9.]+)} $o2 -> c2s
    regexp {ss\s+125\s+cpad_2g4\s+([0-9.]+)} $o3 -> c3
    set run [file join $base sp stacks tinygap0p62 sp_schematic_ss]
    set tv [readf [file join $run tub_variant.tsv]]
    set deck [readf [file join $run tub_ddnwpsub_bound sp.sp]]
    puts "cpad_2g4: gap 0.62 um $c1 fF (tt), $c3 fF (ss, bound); no gap $c2 fF (tt), $c2s fF (ss)"
    list $rc1 $rc2 $rc3 [expr {$c1 < 0.95*$c2 && $c1 > 0.8*$c2}] [expr {$c3 > $c1 && $c3 < $c2s}] \
        [regexp -line {^ddnwpsub\tkit\tkit\tss\t125\tNaN\tNaN$} $tv] [regexp -line {^ddnwpsub\tbound\trow\tss\t125\t} $tv] \
        [regexp -all -line {^altermod xdut\.x[fb]1_\d\.x_sub:doutcaparea_mod cjsw=0$} $deck]
} -result {0 0 0 1 1 1 1 4}

test gap-harm-hot "stack_harm with a gap at ss (125 C) stops and names why: no bound of the harmonic margin without the kit's capacitance (spec/open.tsv, part.gap.hot.harm)" -body {
    set ::env(STACKPAD_BUILD) [file join $base harm]
    lassign [run_sp bench stack_harm [file join $cdir tiny_gap0p62.stack] -corners ss] rc o
    list $rc [regexp {has no capacitance at 125 C .* part\.gap\.hot\.harm} $o]
} -result {1 1}

cleanupTests
