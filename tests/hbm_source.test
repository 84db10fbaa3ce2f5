# hbm_source.test -- the one HBM network (lib/hbm.tcl, issue 14 item 3):
# rise and decay into a short, measured from the network as the benches
# build it, inside the JS-001 window; planted sources just outside the window
# fail with their message; the decks the HBM benches write carry the one
# network (R, C, L, stray C) and the zap voltage.
source [file join [file dirname [file normalize [info script]]] common.tcl]

set env(STACKPAD_BUILD) [file join $env(STACKPAD_BUILD) hbm_source]
file delete -force $env(STACKPAD_BUILD)
set dir [file join $env(STACKPAD_BUILD) cal]

proc ns {c k} { format %.2f [expr {[dict get $c $k]*1e9}] }

test hbm-fast "the spec's network on a short: rise at the low end of 2..10 ns, decay in 130..170 ns" -body {
    set c [::sp::hbm::cal $dir]
    puts "HBM network into a short at 2 kV: [::sp::hbm::describe $c]"
    list [::sp::hbm::check $c] [expr {[dict get $c rise] >= 2e-9 && [dict get $c rise] < 2.5e-9}] \
        [expr {abs([dict get $c decay] - 150e-9) < 5e-9}] \
        [expr {[dict get $c ipk] >= 1.20 && [dict get $c ipk] <= 1.47}]
} -result {{} 1 1 1}

test hbm-slow "the slowest network: rise below 10 ns and above 9 ns, inside the window" -body {
    set c [::sp::hbm::cal $dir [::sp::hbm::network slow] 2.0 slow]
    list [::sp::hbm::check $c] [expr {[dict get $c rise] > 9e-9}]
} -result {{} 1}

# planted sources just outside the window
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

test hbm-decks-stack "the stack HBM bench's decks: the one network (ideal/slow for the sensitivity), zap voltages" -body {
    set d [::sp::input::read_stack [file join $cases stacks s4x4.stack]]
    ::sp::bench::stack_hbm $d tt schematic short
    set rdir [file join [::sp::stackdir [dict get $d name]] hbm_schematic_tt]
    set out {}
    foreach f [lsort [glob -directory $rdir hbm*.sp]] {
        set tag [file rootname [file tail $f]]
        set want [::sp::hbm::network [expr {$tag in {hbm_ideal hbm_slow} ? [string range $tag 4 end] : "fast"}]]
        set t [readf $f]
        set nets [::sp::hbm::parse $t]
        if {[llength $nets] != 1} { lappend out "$tag: [llength $nets] networks"; continue }
        set s [same [lindex $nets 0] $want]
        if {$s ne "ok"} { lappend out "$tag: $s" }
        set zv [regexp -all -inline {alterparam vz=(\S+)} $t]
        if {$tag in {hbm hbm_subret hbm_ideal hbm_slow} && [lsort -unique [lmap {a b} $zv {set b}]] ne {-2000 2000}} {
            lappend out "$tag: zaps $zv"
        }
        if {[string match hbm_cal* $tag] && [dict get [lindex $nets 0] vz] != 2000} { lappend out "$tag: vz" }
    }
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
