# hbm_source.test -- the one HBM network (lib/hbm.tcl; issue 14 item 3,
# issue 43 item 4): every network measured as the benches build it into the
# two loads JS-001 bounds a tester by, a short and 500 ohm, against the
# windows lib/hbm.tcl states (its header says where each figure was read: a
# tester maker's published JS-001 limits and the issues' text, not a copy of
# the standard).  The row's network is inside the short-circuit window and,
# by design, outside the 500 ohm rise window: faster than any legal tester,
# a bound, not a tester; the test expects exactly that.  The fastest legal
# network (`legal`) is inside both, and is what the bisection finds.
# Planted networks just outside each limit fail with their own message; ones
# just inside pass.  Every figure is judged unrounded.  The decks the HBM
# benches write carry the one network (R, C, L, stray C) and the zap voltage.
source [file join [file dirname [file normalize [info script]]] common.tcl]

set env(STACKPAD_BUILD) [file join $env(STACKPAD_BUILD) hbm_source]
file delete -force $env(STACKPAD_BUILD)
set dir [file join $env(STACKPAD_BUILD) cal]

proc ns {c k} { format %.2f [expr {[dict get $c $k]*1e9}] }
proc show {what c r} {
    puts [format "%s: into a short at 2 kV peak %.4f A, rise %.3f ns, decay %.2f ns; into 500 ohm peak %.4f A (at the network's output %.4f A), rise %.3f ns (at the output %.3f ns), Ipr/Ips %.3f" \
        $what [dict get $c ipk] [expr {[dict get $c rise]*1e9}] [expr {[dict get $c decay]*1e9}] \
        [dict get $r ipk] [dict get $r ipk_out] [expr {[dict get $r rise]*1e9}] [expr {[dict get $r rise_out]*1e9}] \
        [expr {[dict get $r ipk]/[dict get $c ipk]}]]
}

test hbm-fast "the row's network on a short: rise at the low end of 2..10 ns, decay in 130..170 ns" -body {
    set c [::sp::hbm::cal $dir]
    puts "HBM network into a short at 2 kV: [::sp::hbm::describe $c]"
    list [::sp::hbm::check $c] [expr {[dict get $c rise] >= 2e-9 && [dict get $c rise] < 2.5e-9}] \
        [expr {abs([dict get $c decay] - 150e-9) < 5e-9}] \
        [expr {[dict get $c ipk] >= 1.20 && [dict get $c ipk] <= 1.47}]
} -result {{} 1 1 1}

test hbm-fast-500 "the row's network into 500 ohm: peak inside 0.75..1.1 A, rise outside 5..25 ns by design (faster than any legal tester: a bound, not a tester); nothing else outside" -body {
    set c [::sp::hbm::cal $dir]
    set r [::sp::hbm::cal500 $dir]
    show "row's network (fast, 1.6 uH)" $c $r
    set bad [::sp::hbm::check500 $r $c]
    list [llength $bad] [string match "into 500 ohm: 10-90 % rise 1.* ns outside 5..25 ns" [lindex $bad 0]] \
        [expr {[dict get $r ipk] >= 0.75 && [dict get $r ipk] <= 1.1}] [expr {[dict get $r rise] < 5e-9}]
} -result {1 1 1 1}

test hbm-issue43-figures "issue 43's figures are the current at the network's output (before the 1 pF stray): 1.6 uH 0.99 A, 1.39 ns into 500 ohm; 5.5 uH 5.0 ns into 500 ohm, 6.6 ns and 1.24 A into a short" -body {
    set r [::sp::hbm::cal500 $dir]
    set n55 [dict replace [::sp::hbm::network] L 5.5e-6]
    set c55 [::sp::hbm::cal $dir $n55 2.0 l5u5]
    set r55 [::sp::hbm::cal500 $dir $n55 2.0 l5u5]
    show "5.5 uH" $c55 $r55
    list [format %.2f [dict get $r ipk_out]] [ns $r rise_out] \
        [format %.1f [expr {[dict get $r55 rise_out]*1e9}]] [format %.1f [expr {[dict get $c55 rise]*1e9}]] \
        [format %.2f [dict get $c55 ipk]] [expr {[dict get $r55 rise] > [dict get $r55 rise_out]}]
} -result {0.99 1.39 5.0 6.6 1.24 1}

test hbm-legal "the fastest legal network (lib/hbm.tcl legal): inside the windows into a short and into 500 ohm" -body {
    set net [::sp::hbm::network legal]
    set j [::sp::hbm::judge $dir $net 2.0 legal]
    show "fastest legal network (legal, [expr {[dict get $net L]*1e6}] uH)" [dict get $j short] [dict get $j r500]
    puts [::sp::hbm::describe [dict get $j short] $net [dict get $j r500]]
    dict get $j bad
} -result {}

test hbm-legal-fastest "the legal network is the bisection's: the smallest L on the 0.1 uH grid inside both windows" -body {
    set f [::sp::hbm::fastest [file join $dir bisect]]
    puts [format "bisection on L (12 steps from 1.6..8.6 uH): last bracket %.4f .. %.4f uH, grid L %g uH" \
        [expr {[dict get $f lo]*1e6}] [expr {[dict get $f hi]*1e6}] [expr {[dict get $f L]*1e6}]]
    foreach run [dict get $f runs] {
        puts [format "  L %.5f uH: %s" [expr {[lindex $run 0]*1e6}] [expr {[llength [lindex $run 1]] ? [join [lindex $run 1] {; }] : "inside both windows"}]]
    }
    set below [dict replace [::sp::hbm::network legal] L [expr {[dict get $f L] - 0.1e-6}]]
    list [expr {abs([dict get $f L] - [dict get [::sp::hbm::network legal] L]) < 1e-12}] \
        [llength [dict get [::sp::hbm::judge $dir $below 2.0 legal_below] bad]]
} -result {1 1}

test hbm-slow "the slowest network: rise below 10 ns and above 9 ns into a short, inside the window; inside the 500 ohm window too" -body {
    set c [::sp::hbm::cal $dir [::sp::hbm::network slow] 2.0 slow]
    set r [::sp::hbm::cal500 $dir [::sp::hbm::network slow] 2.0 slow]
    show "slowest network (slow, 8.6 uH)" $c $r
    list [::sp::hbm::check $c] [expr {[dict get $c rise] > 9e-9}] [::sp::hbm::check500 $r $c]
} -result {{} 1 {}}

# planted sources just outside the short-circuit window (the row's network
# changed)
foreach {name change pat} {
    rise-1ns-fast  {L 0.85e-6}  {*rise 1.1* ns outside 2..10 ns*}
    rise-1ns-slow  {L 9.9e-6}   {*rise 10.9* ns outside 2..10 ns*}
    decay-long     {C 120e-12}  {*decay 179.* ns outside 130..170 ns*}
    decay-short    {C 80e-12}   {*decay 1[12]* ns outside 130..170 ns*}
} {
    test hbm-planted-$name "a planted source ($change) fails the window with its message" -body {
        set n [dict merge [::sp::hbm::network] $change]
        set bad [::sp::hbm::check [::sp::hbm::cal $dir $n 2.0 $name]]
        puts "planted $change: $bad"
        string match $pat [join $bad {; }]
    } -result 1
}

# planted networks just outside (and just inside) each 500 ohm limit: the
# legal network changed a little; the 500 ohm check alone is judged (a
# change of R moves the short-circuit peak out of its window too, which
# `check` names on its own)
foreach {name change pat} {
    rise500-low     {L 5.2e-6}          {into 500 ohm: 10-90 % rise 4.9* ns outside 5..25 ns}
    rise500-high    {L 36e-6}           {into 500 ohm: 10-90 % rise 2[5-7].* ns outside 5..25 ns}
    peak500-high    {R 1220}            {into 500 ohm: peak 1.10* A (0.550* A/kV) outside 0.375..0.550 A/kV}
    peak500-low     {R 2070 L 7.5e-6}   {into 500 ohm: peak 0.74* A (0.37* A/kV) outside 0.375..0.550 A/kV}
    ratio500        {R 600}             {into 500 ohm: peak 1.6* A *; Ipr/Ips 0.6[01]* below 0.63}
    peak500-high-in {R 1230}            {}
    peak500-low-in  {R 2060 L 7.5e-6}   {}
} {
    test hbm-planted-$name "a planted network ($change) [expr {$pat eq {} ? {just inside the 500 ohm window passes it} : {fails the 500 ohm window with its message}}]" -body {
        set n [dict merge [::sp::hbm::network legal] $change]
        set j [::sp::hbm::judge $dir $n 2.0 $name]
        set bad [::sp::hbm::check500 [dict get $j r500] [dict get $j short]]
        puts [format "planted %s: into 500 ohm peak %.5f A, rise %.4f ns, Ipr/Ips %.4f: %s" $change \
            [dict get $j r500 ipk] [expr {[dict get $j r500 rise]*1e9}] [expr {[dict get $j r500 ipk]/[dict get $j short ipk]}] \
            [expr {[llength $bad] ? [join $bad {; }] : "inside"}]]
        expr {$pat eq "" ? [llength $bad] == 0 : [string match $pat [join $bad {; }]]}
    } -result 1
}

test hbm-bench-refuses "the stack HBM bench refuses a planted source outside the window" -body {
    set keep $::sp::hbm::NET(fast)
    set ::sp::hbm::NET(fast) [dict merge $keep {L 0.85e-6}]
    set d [::sp::input::read_stack [file join $cases stacks s4x4.stack]]
    set rc [catch {::sp::bench::stack_hbm $d tt schematic short} msg]
    list $rc [string match "*fails its calibration*rise*" $msg]
} -cleanup {
    set ::sp::hbm::NET(fast) $keep
} -result {1 1}

# the decks the HBM benches write: every network in them is the one network
proc same {net want} {
    foreach k {C R L CS} {
        if {abs([dict get $net $k] - [dict get $want $k]) > 1e-6*abs([dict get $want $k])} {
            return "[dict get $net sfx]: $k [dict get $net $k] is not [dict get $want $k]"
        }
    }
    return ok
}
proc readf {f} { set fh [open $f r]; set t [read $fh]; close $fh; return $t }

test hbm-decks-stack "the stack HBM bench's decks: the one network (ideal/slow/legal for the sensitivity), zap voltages; the fastest legal network's peak beside the row" -body {
    set d [::sp::input::read_stack [file join $cases stacks s4x4.stack]]
    ::sp::bench::stack_hbm $d tt schematic short
    set rdir [file join [::sp::stackdir [dict get $d name]] hbm_schematic_tt]
    set out {}
    foreach f [lsort [glob -directory $rdir hbm*.sp]] {
        set tag [file rootname [file tail $f]]
        set want [::sp::hbm::network [expr {[regexp {^hbm_(?:cal500_|cal_)?(ideal|slow|legal)$} $tag -> w] ? $w : "fast"}]]
        set t [readf $f]
        set nets [::sp::hbm::parse $t]
        if {[llength $nets] != 1} { lappend out "$tag: [llength $nets] networks"; continue }
        set s [same [lindex $nets 0] $want]
        if {$s ne "ok"} { lappend out "$tag: $s" }
        set zv [regexp -all -inline {alterparam vz=(\S+)} $t]
        if {$tag in {hbm hbm_subret hbm_ideal hbm_slow hbm_legal} && [lsort -unique [lmap {a b} $zv {set b}]] ne {-2000 2000}} {
            lappend out "$tag: zaps $zv"
        }
        if {[string match hbm_cal* $tag] && [dict get [lindex $nets 0] vz] != 2000} { lappend out "$tag: vz" }
    }
    foreach tag {hbm_legal hbm_cal_legal hbm_cal500_legal hbm_cal500_fast} {
        if {![file exists [file join $rdir $tag.sp]]} { lappend out "no deck $tag" }
    }
    set rep [readf [file join $rdir report.txt]]
    set L [format %g [expr {[dict get [::sp::hbm::network legal] L]*1e6}]]
    if {![regexp -line "^  fastest legal network \\(L $L uH; inside JS-001's windows into a short, rise \\S+ ns, and into 500 ohm, rise \\S+ ns, peak \\S+ A\\) (\\S+) V, max \\|V\\(pad\\)\\| at 2 kV \\(not a spec row; the row's network is faster than any legal tester: a bound\\)\$" $rep -> vl]} {
        lappend out "report.txt: no line of the fastest legal network's peak"
    } else {
        puts "s4x4 schematic tt: the fastest legal network's 2 kV peak $vl V"
    }
    if {![regexp -line {into 500 ohm: peak 0\.9\d\d A, rise 10-90 % 1\.\d\d ns$} $rep]} { lappend out "report.txt: no 500 ohm figures of the row's network" }
    expr {[llength $out] ? $out : "ok"}
} -result ok

test hbm-decks-clamp "the clamp HBM bench's and Monte Carlo's decks: the one network at +/-2 kV" -body {
    set d [::sp::input::read_stack [file join $cases stacks s4x4.stack]]
    set out {}
    foreach {t kind pol} {dp dcpad 1 dn dcpad -1 sp stack 1 sn stack -1} {
        set nets [::sp::hbm::parse [::sp::clamp::hbm_lines $t $kind $pol s4x4]]
        set n [lindex $nets 0]
        lappend out [llength $nets] [same $n [::sp::hbm::network]] [expr {[dict get $n vz] == 2000*$pol}]
    }
    lsort -unique $out
} -result {1 ok}

test hbm-decks-review "the review's HBM decks: the one network at +/-2 kV" -body {
    namespace eval ::sp::review {}
    source [file join $::repo docs review review.tcl]
    set out {}
    dict for {k text} [::sp::review::decks] {
        set nets [::sp::hbm::parse $text]
        if {![string match hbm_* $k]} {
            if {[llength $nets]} { lappend out "$k: unexpected network" }
            continue
        }
        set n [lindex $nets 0]
        lappend out [llength $nets] [same $n [::sp::hbm::network]] [expr {abs([dict get $n vz]) == 2000}]
    }
    lsort -unique $out
} -result {1 ok}

test hbm-one-definition "no bench, model or review source writes an HBM network of its own" -body {
    set out {}
    foreach f [glob -directory $::repo */bench/*.tcl model/*.tcl docs/review/*.tcl] {
        set t [readf $f]
        if {[regexp -nocase -line {^\s*"?[CRL]\w*\s+\S+\s+\S+\s+(100p|1500|[0-9.]+u)\b} $t m]} { lappend out "$f: $m" }
        if {[regexp {7\.5u|2\.5e-6|HBM_L} $t m]} { lappend out "$f: $m" }
    }
    set out
} -result {}

cleanupTests
