# signoff_verdict.test -- the sign-off verdict (issue 42 item 3): signoff,
# clamp_signoff, mux_signoff and central_signoff end with the table of every
# spec row they measured (::sp::spec::verdict) and exit non-zero naming each
# failing row that spec/open.tsv does not list; a listed failing row is a
# "listed miss" and the last line counts them; a missing or garbled result
# fails with its own message; every option is refused before anything is
# drawn, run or deleted.  No layout and no bench runs here: the results are
# planted with a real record of their input (this file, sha256sum format, as
# a bench writes it; tests/spec.test does the same), and the commands run
# with -run 0 (their report step) or are refused before they start.
# Seconds.
source [file join [file dirname [file normalize [info script]]] common.tcl]
set env(STACKPAD_BUILD) [file join $env(STACKPAD_BUILD) signoff_verdict]
file delete -force $env(STACKPAD_BUILD)
file mkdir $env(STACKPAD_BUILD)
set me [file normalize [info script]]
set s4 [file join $cases stacks s4x4.stack]
set openfile [file join $repo spec open.tsv]
set table [::sp::spec::read_table [file join $repo spec spec.tsv]]
set open [::sp::spec::read_open $openfile $table]

# A planted result of folder/bench/view/corner holding rows (lists block
# view corner temp_c param measured), with the record of its input; returns
# the verdict's item {file bench view corner}.
proc plant {folder bench view corner rows} {
    set f [::sp::layout::result_file $folder $bench $view $corner]
    ::sp::sim::write_results $f $rows [list $::me]
    return [list $f $bench $view $corner]
}

# Run script, catching what it prints on stdout and stderr; returns {code
# result stdout stderr}.
proc capture {script} {
    set ::captured [dict create stdout {} stderr {}]
    foreach ch {stdout stderr} {
        chan push $ch [list apply {{name cmd ch args} {
            switch -- $cmd {
                initialize { return {initialize finalize write} }
                write { dict append ::captured $name [lindex $args 0]; return {} }
            }
        }} $ch]
    }
    set code [catch {uplevel 1 $script} res]
    chan pop stdout
    chan pop stderr
    return [list $code $res [dict get $::captured stdout] [dict get $::captured stderr]]
}

proc names {fails} { lmap r $fails {dict get $r name} }

# the figure each listed row carries (block view corner row -> measured)
proc listed_figures {block view} {
    set out [dict create]
    dict for {k r} $::open {
        if {[dict get $r kind] eq "row" && [lindex $k 0] eq $block && [lindex $k 1] eq $view} {
            dict set out $k [dict get $r measured]
        }
    }
    return $out
}

# the last line of a driver run's output
proc last_line {out} { lindex [split [string trim $out] \n] end }

# ---- (c) one corner failing among passing ones, each side of the limit
test verdict-corners "max limit fails at one corner, min limit at another; just inside, and at, the limit pass" -body {
    set items {}
    foreach {c cpad rl} {tt 199.999 15.001 ss 200.001 20 ff 200 14.999} {
        lappend items [plant vt stack_sp extracted $c [list [list vt extracted $c 27 cpad_2g4 $cpad] \
            [list vt extracted $c 27 rl_5g $rl]]]
    }
    lassign [capture {::sp::spec::verdict $items}] code fails text
    list $code [names $fails] [lmap r $fails {dict get $r listed}] \
        [regexp -all -line {^vt\s+extracted\s+\S+\s+27\s+\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+pass$} $text] \
        [regexp -line {^vt\s+extracted\s+ss\s+27\s+cpad_2g4\s+200.001\s+fF\s+<=200\s+-0.001\s+FAIL$} $text] \
        [regexp -line {^vt\s+extracted\s+ff\s+27\s+rl_5g\s+14.999\s+dB\s+>=15\s+-0.001\s+FAIL$} $text]
} -result {0 {{vt extracted ss cpad_2g4} {vt extracted ff rl_5g}} {0 0} 4 1 1}

test verdict-unrounded "the unrounded figure is judged: 200.0000001 fF fails <=200 though it prints as 200" -body {
    set items [list [plant vu stack_sp extracted tt [list [list vu extracted tt 27 cpad_2g4 200.0000001] \
        [list vu extracted tt 27 rl_5g 20]]]]
    lassign [capture {::sp::spec::verdict $items}] code fails text
    list [names $fails] [regexp -line {^vu\s+extracted\s+tt\s+27\s+cpad_2g4\s+200\s+fF\s+<=200\s+-1e-07\s+FAIL$} $text]
} -result {{{vu extracted tt cpad_2g4}} 1}

# ---- (f) the margin: limit - figure under a maximum, figure - limit over a minimum
test verdict-margin-sign "min and max are not swapped in the margin (unequal figures, both orders), as in the checker's report" -body {
    set r {}
    foreach {row fig} {cpad_2g4 150 cpad_2g4 250 rl_5g 20 rl_5g 10} {
        lappend r [::sp::spec::margin [dict get $table $row] $fig]
    }
    # the same figures through the verdict and through the checker's report
    set items [list [plant vm stack_sp extracted tt [list [list vm extracted tt 27 cpad_2g4 250] [list vm extracted tt 27 rl_5g 10]]] \
                    [plant vm stack_sp extracted ss [list [list vm extracted ss 125 cpad_2g4 150] [list vm extracted ss 125 rl_5g 20]]]]
    lassign [capture {::sp::spec::verdict $items}] code fails text
    lappend r [lmap x $fails {dict get $x margin}]
    set out [file join $env(STACKPAD_BUILD) report vm.tsv]
    lassign [capture {::sp::spec::check [file join $repo spec spec.tsv] $out [lmap i $items {lindex $i 0}] {} {}}] code res
    lappend r [lmap line [lrange [split [string trim [::sp::sim::readfile $out]] \n] 1 end] {lindex [split $line \t] 9}]
    lappend r [regexp -line {^vm\s+extracted\s+ss\s+125\s+cpad_2g4\s+150\s+fF\s+<=200\s+50\s+pass$} $text] \
        [regexp -line {^vm\s+extracted\s+ss\s+125\s+rl_5g\s+20\s+dB\s+>=15\s+5\s+pass$} $text]
} -result {50 -50 5 -5 {-50 -5} {-50 -5 50 5} 1 1}

# ---- (a) an unlisted failing row
test verdict-unlisted "a failing row not on the list: not listed, the close names it and fails" -body {
    set items [list [plant vt stack_sp extracted tt [list [list vt extracted tt 27 cpad_2g4 227] [list vt extracted tt 27 rl_5g 20]]]]
    lassign [capture {::sp::spec::verdict $items}] - fails text
    lassign [capture {::sp::spec::verdict_close "signoff of vt" $fails {} "signoff vt: DRC clean"}] code res out
    list [names $fails] [lmap r $fails {dict get $r listed}] $code $res [string match "*DRC clean*" $out] [last_line $out] \
        [regexp -line {^FAIL vt extracted tt cpad_2g4: 227 fF against <=200 fF \(margin -27 fF\); not on spec/open.tsv$} $text]
} -result {{{vt extracted tt cpad_2g4}} 0 1 {signoff of vt failed: 1 row(s) fail and are not on spec/open.tsv: vt extracted tt cpad_2g4} 0 {sign-off: 1 row fails, 1 not listed on spec/open.tsv} 1}

# ---- (b) failing rows the list holds
test verdict-listed "failing rows on the list: listed misses, the close passes and counts them" -body {
    set of [file join $env(STACKPAD_BUILD) open_vl.tsv]
    set L [list [join $::sp::spec::OPEN_HEADER \t]]
    foreach c {tt ss ff} {
        lappend L [join [list row row.vl.cpad_2g4 vl extracted $c cpad_2g4 227 <=200 227 "test: planted" "none" 0 open] \t]
    }
    ::sp::sim::write_atomic $of [join $L \n]\n
    set items {}
    foreach c {tt ss ff} {
        lappend items [plant vl stack_sp extracted $c [list [list vl extracted $c 27 cpad_2g4 227] [list vl extracted $c 27 rl_5g 20]]]
    }
    lassign [capture {::sp::spec::verdict $items {} $of}] - fails text
    lassign [capture {::sp::spec::verdict_close "signoff of vl" $fails {} "signoff vl: checks" $of}] code res out
    list [lmap r $fails {dict get $r listed}] [regexp -all -line {^vl\s+extracted\s+\S+\s+27\s+cpad_2g4\s+227\s+fF\s+<=200\s+-27\s+listed miss$} $text] \
        $code [split [string trim $out] \n]
} -result [list {1 1 1} 3 0 [list "signoff vl: checks" "sign-off: 3 rows fail, all listed on [::sp::spec::relname [file join $env(STACKPAD_BUILD) open_vl.tsv]]"]]

test verdict-none-fail "no failing row: the count line says so" -body {
    set items [list [plant vp stack_sp extracted tt [list [list vp extracted tt 27 cpad_2g4 150] [list vp extracted tt 27 rl_5g 20]]]]
    lassign [capture {::sp::spec::verdict $items}] - fails
    lassign [capture {::sp::spec::verdict_close "signoff of vp" $fails {} "signoff vp: checks"}] code res out
    list $code [split [string trim $out] \n]
} -result {0 {{signoff vp: checks} {sign-off: 0 rows fail}}}

test verdict-other-failure "rows all pass but a check failed: no success line, the failure named" -body {
    set items [list [plant vp stack_sp extracted tt [list [list vp extracted tt 27 cpad_2g4 150] [list vp extracted tt 27 rl_5g 20]]]]
    lassign [capture {::sp::spec::verdict $items}] - fails
    lassign [capture {::sp::spec::verdict_close "signoff of vp" $fails {{drc: DRC failed}} "signoff vp: DRC clean"}] code res out err
    list $code $res [string match "*DRC clean*" $out] [last_line $out] $err
} -result {1 {signoff of vp failed: drc: DRC failed} 0 {sign-off: 0 rows fail} {  drc: DRC failed
}}

# ---- (d) missing and garbled results
test verdict-missing-garbled "a missing, unreadable, stale, empty or incomplete result fails with its own message, never passes" -body {
    set dir [file join $env(STACKPAD_BUILD) results vg]
    set ok [list [list vg extracted tt 27 cpad_2g4 150] [list vg extracted tt 27 rl_5g 20]]
    set items {}
    # missing
    lappend items [list [::sp::layout::result_file vg stack_sp extracted tt] stack_sp extracted tt]
    # a figure that is not a number
    set i [plant vg stack_sp extracted ss [list [list vg extracted ss 125 cpad_2g4 150] [list vg extracted ss 125 rl_5g abc]]]
    lappend items $i
    # no header
    set i [plant vg stack_sp extracted ff $ok]
    ::sp::sim::write_atomic [lindex $i 0] "vg\textracted\tff\t-40\tcpad_2g4\t150\n"
    lappend items $i
    # stale: its recorded input changed after it was written
    set inp [file join $env(STACKPAD_BUILD) deck.spice]
    ::sp::sim::write_atomic $inp "* a deck\n"
    set f [::sp::layout::result_file vg stack_leak extracted tt]
    ::sp::sim::write_results $f [list [list vg extracted tt 27 leak_27 0.001] [list vg extracted tt 27 leak_125 2]] [list $inp]
    ::sp::sim::write_atomic $inp "* the deck, edited\n"
    lappend items [list $f stack_leak extracted tt]
    # no row at all
    lappend items [plant vg stack_hbm extracted tt {}]
    # a row its bench measures is not there
    lappend items [plant vg stack_leak extracted ss [list [list vg extracted ss 125 leak_27 0.001]]]
    # a row of another corner than its name (and so no row of its own)
    lappend items [plant vg stack_harm extracted ff [list [list vg extracted tt 27 hd2_hd3 40]]]
    # a row that names no spec row
    lappend items [plant vg stack_harm extracted tt [list [list vg extracted tt 27 hd2_hd3 40] [list vg extracted tt 27 hd9 1]]]
    # a passing one beside them
    lappend items [plant vg stack_sp schematic tt [list [list vg schematic tt 27 cpad_2g4 150] [list vg schematic tt 27 rl_5g 20]]]
    lassign [capture {::sp::spec::verdict $items}] code fails text
    lassign [capture {::sp::spec::verdict_close "signoff of vg" $fails {} "signoff vg: DRC clean"}] c2 res out
    list $code [names $fails] [lmap r $fails {dict get $r listed}] \
        [regexp -line "^FAIL stack_sp extracted tt \\(no result\\): no result \\S+/results/vg/stack_sp_extracted_tt.tsv \\(its bench wrote none\\)$" $text] \
        [regexp -line {^FAIL stack_sp extracted ss \(unreadable result\): .*line 3: field 'measured': 'abc' is not a number$} $text] \
        [regexp -line {^FAIL stack_sp extracted ff \(unreadable result\): .*header must be} $text] \
        [regexp -line {^FAIL stack_leak extracted tt \(stale result\): stale result .*input \S+deck.spice changed since the bench ran} $text] \
        [regexp -line {^FAIL vg extracted ss leak_125: result \S+ has no row leak_125 \(spec/spec.tsv gives it to bench stack_leak\)$} $text] \
        [regexp -line {^FAIL vg extracted tt hd2_hd3: a row of view extracted corner tt in \S+, whose name says view extracted corner ff$} $text] \
        [regexp -line {^FAIL vg extracted ff hd2_hd3: result \S+ has no row hd2_hd3 \(spec/spec.tsv gives it to bench stack_harm\)$} $text] \
        [regexp -line {^FAIL vg extracted tt hd9: names no row of the spec table} $text] \
        [regexp -line {^vg\s+schematic\s+tt\s+27\s+cpad_2g4\s+150\s+fF\s+<=200\s+50\s+pass$} $text] \
        $c2 [string match "*DRC clean*" $out] [last_line $out]
} -result {0 {{stack_sp extracted tt (no result)} {stack_sp extracted ss (unreadable result)} {stack_sp extracted ff (unreadable result)} {stack_leak extracted tt (stale result)} {stack_hbm extracted tt (no row)} {vg extracted ss leak_125} {vg extracted tt hd2_hd3} {vg extracted ff hd2_hd3} {vg extracted tt hd9}} {0 0 0 0 0 0 0 0 0} 1 1 1 1 1 1 1 1 1 1 0 {sign-off: 9 rows fail, 9 not listed on spec/open.tsv}}

test verdict-missing-listed-block "a missing result of a block whose rows the list holds is still a failure, not a listed miss" -body {
    set k [lindex [dict keys [listed_figures s4x4 extracted]] 0]
    lassign $k b v c row
    set f [file join $env(STACKPAD_BUILD) nowhere stack_sp_${v}_$c.tsv]
    lassign [capture {::sp::spec::verdict [list [list $f stack_sp $v $c]]}] - fails
    lmap r $fails {dict get $r listed}
} -result {0}

# ---- the commands' report steps on planted results (-run 0)

# mux_signoff -run 0: the rows of the mux's extracted results; the listed
# ones carry the list's figure, the others pass
proc plant_mux {{override {}}} {
    set L [listed_figures mux extracted]
    set pass {mux_ron 20 mux_off 10 mux_off_125 1}
    foreach c {tt ss ff} {
        set fig [dict create]
        foreach {row v} $pass {
            set k [list mux extracted $c $row]
            dict set fig $row [expr {[dict exists $override $k] ? [dict get $override $k] : [dict exists $L $k] ? [dict get $L $k] : $v}]
        }
        plant s4x4 mux_ron extracted $c [list [list mux extracted $c 27 mux_ron [dict get $fig mux_ron]]]
        plant s4x4 mux_off extracted $c [list [list mux extracted $c 27 mux_off [dict get $fig mux_off]] \
            [list mux extracted $c 125 mux_off_125 [dict get $fig mux_off_125]]]
    }
    return [dict size $L]
}

test mux-signoff-listed "mux_signoff -run 0: the list's failing rows are listed misses, exit 0, the count line last" -body {
    set n [plant_mux]
    lassign [run_sp mux_signoff -run 0] rc out
    list $rc [regexp -all -line {^mux\s+extracted\s+\S+\s+\S+\s+mux_off\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+listed miss$} $out] \
        [expr {[last_line $out] eq ($n ? "sign-off: $n rows fail, all listed on spec/open.tsv" : "sign-off: 0 rows fail")}] \
        [regexp -all -line {^mux\s+extracted\s+(tt|ss|ff)\s+} $out]
} -result [list 0 [dict size [listed_figures mux extracted]] 1 9]

test mux-signoff-unlisted "mux_signoff -run 0: one corner's mux_ron above its limit, not listed: exit 1, the row named" -body {
    plant_mux {{mux extracted ss mux_ron} 50.5}
    lassign [run_sp mux_signoff -run 0] rc out
    list $rc [regexp {mux/scan sign-off failed: 1 row\(s\) fail and are not on spec/open.tsv: mux extracted ss mux_ron\n} $out] \
        [regexp -line {^FAIL mux extracted ss mux_ron: 50.5 ohm against <=50 ohm \(margin -0.5 ohm\); not on spec/open.tsv$} $out] \
        [string match "*signoff -run 0: the rows*" $out]
} -result {1 1 1 0}

test mux-signoff-missing "mux_signoff -run 0: a missing result fails, named" -body {
    plant_mux
    file delete [::sp::layout::result_file s4x4 mux_off extracted tt]
    lassign [run_sp mux_signoff -run 0] rc out
    list $rc [regexp {not on spec/open.tsv: mux_off extracted tt \(no result\)\n} $out]
} -result {1 1}

# clamp_signoff -run 0 (measure's clamp report job): clamp_leak and
# clamp_ftrig of block clamp, clamp_hbm's hbm_peak of block dcpad, both views
proc plant_clamp {{override {}}} {
    foreach v {schematic extracted} {
        foreach c {tt ss ff} {
            set temp [dict get [::sp::corners::get $c] temp]
            foreach {b block row x} {clamp_leak clamp clamp_leak 0.2 clamp_ftrig clamp clamp_ftrig 1.3 clamp_hbm dcpad hbm_peak 7} {
                set k [list $block $v $c $row]
                if {[dict exists $override $k]} { set x [dict get $override $k] }
                plant s4x4 $b $v $c [list [list $block $v $c [expr {$b eq "clamp_leak" ? 27 : $temp}] $row $x]]
            }
        }
    }
}

test clamp-signoff "clamp_signoff -run 0: 18 rows pass, exit 0; clamp_ftrig above 10 uA at one corner of the extracted view: exit 1, named, in signoff.txt" -body {
    # the layout job's verdicts as clamp_layout writes them (both DRC decks
    # 0, both LVS match), which -run 0 reads before it says DRC clean
    set ldir [file join $env(STACKPAD_BUILD) clamp layout]
    file mkdir $ldir
    file copy -force [file join $cases cannot_run clamp_signoff complete.txt] [file join $ldir signoff.txt]
    plant_clamp
    lassign [run_sp clamp_signoff -run 0 -benches {clamp_leak clamp_ftrig clamp_hbm}] rc1 out1
    plant_clamp {{clamp extracted ss clamp_ftrig} 12.5}
    lassign [run_sp clamp_signoff -run 0] rc2 out2
    set txt [::sp::sim::readfile [file join $env(STACKPAD_BUILD) clamp layout signoff.txt]]
    list $rc1 [regexp {sign-off verdict: 18 row\(s\) from 18 result\(s\)} $out1] [last_line $out1] \
        $rc2 [regexp {clamp sign-off failed: 1 row\(s\) fail and are not on spec/open.tsv: clamp extracted ss clamp_ftrig\n} $out2] \
        [regexp -line {^failure\trow clamp extracted ss clamp_ftrig: 12.5 uA against <=10 uA} $txt]
} -result {0 1 {sign-off: 0 rows fail} 1 1 1}

# signoff STACK -run 0 (measure's report job): the layout job's verdicts
# (signoff_checks.tsv) and its generator's layout info are planted in their
# place with the benches' results; the 4x4's listed rows carry the list's
# figures
proc plant_stack {d override} {
    set name [dict get $d name]
    set dir [file join [::sp::stackdir $name] layout]
    file mkdir $dir
    ::sp::sim::write_atomic [file join $dir signoff_checks.tsv] "drc\tpass\nlvs\tpass\nguard\tpass\n"
    ::sp::sim::write_atomic [file join $dir $name.layout.tcl] [list set info [dict create \
        rules {istring 0.65 ifinger 0.04 istrap 0.1 w1 1.0 ns 2 top 7 ws 2.0 nvia 4} \
        bbox {0 0 100 100} ring {0 0 90 90}]]\n
    set pass {stack_sp {cpad_2g4 150 rl_5g 20} stack_leak {leak_27 0.001 leak_125 2} stack_hbm {hbm_peak 9} stack_harm {hd2_hd3 40}}
    set L [dict merge [listed_figures $name schematic] [listed_figures $name extracted] $override]
    dict for {b rows} $pass {
        foreach v {schematic extracted} {
            foreach c {tt ss ff} {
                set temp [dict get [::sp::corners::get $c] temp]
                plant $name $b $v $c [lmap {row x} $rows {
                    set k [list $name $v $c $row]
                    list $name $v $c $temp $row [expr {[dict exists $L $k] ? [dict get $L $k] : $x}]
                }]
            }
        }
    }
    return [dict size $L]
}

test signoff-stack-listed "signoff s4x4 -run 0: 24 results, the list's rows listed misses, exit 0, the checks' line and the count line" -body {
    set n [plant_stack [::sp::input::read_stack $s4] {}]
    lassign [run_sp signoff $s4 -run 0] rc out
    set L [split [string trim $out] \n]
    list $rc [regexp {sign-off verdict: 36 row\(s\) from 24 result\(s\)} $out] \
        [regexp -all -line {^s4x4\s+(schematic|extracted)\s+\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+listed miss$} $out] \
        [string match "signoff s4x4: DRC clean (the kit's KLayout deck and Magic's), LVS match, guard ring proven, *" [lindex $L end-1]] \
        [expr {[lindex $L end] eq "sign-off: $n rows fail, all listed on spec/open.tsv"}]
} -result [list 0 1 [dict size [dict merge [listed_figures s4x4 schematic] [listed_figures s4x4 extracted]]] 1 1]

# the issue's case: a new user's three-series stack, 227 fF at every corner
# of its extracted view and rl_5g below 15 dB at ss, DRC, LVS and ring clean
test signoff-stack-unlisted "signoff of a new stack -run 0: its failing rows are not listed: exit 1, each named, no 'DRC clean'" -body {
    set sf [file join $env(STACKPAD_BUILD) s3new.stack]
    set t [::sp::sim::readfile [file join $cases stacks s3x3.stack]]
    ::sp::sim::write_atomic $sf [regsub -line {^name\s+\S+} $t "name s3new"]
    set o {}
    foreach c {tt ss ff} { dict set o [list s3new extracted $c cpad_2g4] 227 }
    dict set o {s3new extracted ss rl_5g} 14.9
    plant_stack [::sp::input::read_stack $sf] $o
    lassign [run_sp signoff $sf -run 0] rc out
    list $rc [string match "*DRC clean*" $out] \
        [regexp {signoff of s3new failed: 4 row\(s\) fail and are not on spec/open.tsv: s3new extracted tt cpad_2g4, s3new extracted ss cpad_2g4, s3new extracted ss rl_5g, s3new extracted ff cpad_2g4\n} $out] \
        [regexp -line {^sign-off: 4 rows fail, 4 not listed on spec/open.tsv$} $out] \
        [regexp -line {^- row s3new extracted tt cpad_2g4: 227 fF against <=200 fF} \
            [::sp::sim::readfile [file join [::sp::stackdir s3new] layout signoff.md]]]
} -result {1 0 1 1 1}

# central_signoff -run 0: view central, which spec/open.tsv cannot list
test central-signoff-unlisted "central_signoff -run 0: a failing row on view central is an unlisted failure, said plainly" -body {
    foreach c {tt ss ff} cp {239.76 238.94 226.51} rl {14.66 14.69 15.14} lk {0.1677 0.02891 1.1619} {
        set temp [dict get [::sp::corners::get $c] temp]
        plant s4x4 stack_sp central $c [list [list s4x4 central $c $temp cpad_2g4 $cp] [list s4x4 central $c $temp rl_5g $rl]]
        plant s4x4 clamp_leak central $c [list [list clamp central $c 27 clamp_leak $lk]]
    }
    lassign [run_sp central_signoff -run 0] rc out
    list $rc [regexp -all -line {^s4x4\s+central\s+\S+\s+\S+\s+(cpad_2g4|rl_5g)\s+\S+\s+\S+\s+\S+\s+\S+\s+FAIL$} $out] \
        [regexp -all -line {^clamp\s+central\s+\S+\s+27\s+clamp_leak\s+\S+\s+nA\s+<=30\s+\S+\s+pass$} $out] \
        [regexp -line {^FAIL s4x4 central tt cpad_2g4: 239.76 fF against <=200 fF \(margin -39.76 fF\); not on spec/open.tsv, which cannot list view 'central' \(its row lines take schematic, extracted, model\)$} $out] \
        [regexp {central block sign-off failed: 5 row\(s\) fail and are not on spec/open.tsv} $out]
} -result {1 5 3 1 1}

test central-signoff-pass "central_signoff -run 0 -benches clamp_leak: every row passes, exit 0" -body {
    lassign [run_sp central_signoff -run 0 -benches clamp_leak] rc out
    list $rc [last_line $out]
} -result {0 {sign-off: 0 rows fail}}

# ---- (e) every option refused before anything is drawn, run or deleted
proc snapshot {} {
    lsort [split [exec find $::env(STACKPAD_BUILD) -printf {%P %y %s %T@\n}] \n]
}
set marker [file join $env(STACKPAD_BUILD) results s4x4 marker]
::sp::sim::write_atomic $marker "planted: must survive a refused sign-off\n"
foreach {id cmd opts msg} [list \
    signoff-corners signoff {-corners xx} {-corners 'xx': 'xx' (allowed: one or more of tt, ss, ff)} \
    signoff-corners-one signoff {-corners {tt ss xx}} {-corners 'tt ss xx': 'xx' (allowed: one or more of tt, ss, ff)} \
    signoff-corners-none signoff {-corners {}} {-corners '' (allowed: one or more of tt, ss, ff)} \
    signoff-corners-twice signoff {-corners {tt tt}} {-corners 'tt tt' names one twice (allowed: one or more of tt, ss, ff, each once)} \
    signoff-form signoff {-form medium} {-form 'medium' (allowed: short, long)} \
    signoff-benches signoff {-benches nope} {-benches 'nope': 'nope' (allowed: none, or one or more of stack_sp, stack_leak, stack_hbm, stack_harm)} \
    signoff-run signoff {-run 2} {-run '2' (allowed: 0, 1)} \
    signoff-deck signoff {-deck klayout} {-deck 'klayout' (allowed: full, magic, both)} \
    signoff-novalue signoff {-form} {option -form needs a value} \
    signoff-unknown signoff {-fast 1} {unknown option -fast (allowed: -form, -corners, -benches, -deck, -run)} \
    clamp-corners clamp_signoff {-corners xx} {-corners 'xx': 'xx' (allowed: one or more of tt, ss, ff)} \
    clamp-form clamp_signoff {-form medium} {-form 'medium' (allowed: short, long)} \
    clamp-benches clamp_signoff {-benches nope} {-benches 'nope': 'nope' (allowed: none, or one or more of clamp_leak, clamp_ftrig, clamp_tlp, clamp_hbm)} \
    clamp-run clamp_signoff {-run 2} {-run '2' (allowed: 0, 1)} \
    clamp-unknown clamp_signoff {-deck full} {unknown option -deck (allowed: -form, -corners, -benches, -run)} \
    mux-corners mux_signoff {-corners xx} {-corners 'xx': 'xx' (allowed: one or more of tt, ss, ff)} \
    mux-form mux_signoff {-form medium} {-form 'medium' (allowed: short, long)} \
    mux-run mux_signoff {-run 2} {-run '2' (allowed: 0, 1)} \
    mux-unknown mux_signoff {-benches mux_ron} {unknown option -benches (allowed: -form, -corners, -run)} \
    central-corners central_signoff {-corners xx} {-corners 'xx': 'xx' (allowed: one or more of tt, ss, ff)} \
    central-form central_signoff {-form medium} {-form 'medium' (allowed: short, long)} \
    central-benches central_signoff {-benches nope} {-benches 'nope': 'nope' (allowed: none, or one or more of stack_sp, stack_leak, stack_hbm, stack_harm, clamp_leak, clamp_ftrig, clamp_hbm)} \
    central-run central_signoff {-run 2} {-run '2' (allowed: 0, 1)}] {
    test refuse-$id "$cmd $opts: refused, naming the option, the value and what is allowed; the build folder unchanged" -body {
        set before [snapshot]
        set args [expr {$cmd eq "signoff" ? [list $s4] : {}}]
        lassign [run_sp $cmd {*}$args {*}$opts] rc out
        list $rc [lindex [split $out \n] 0] [expr {[snapshot] eq $before}] [file exists $marker]
    } -result [list 1 "stackpad $cmd: $msg" 1 1]
}

test refuse-before-layout "a refused signoff deletes no result of an earlier run and draws nothing" -body {
    set i [plant s4x4 stack_sp extracted tt [list [list s4x4 extracted tt 27 cpad_2g4 232.625] [list s4x4 extracted tt 27 rl_5g 14.9167]]]
    set before [snapshot]
    set r {}
    foreach o {{-corners xx} {-form medium} {-benches nope} {-run 2}} {
        lassign [run_sp signoff $s4 {*}$o] rc
        lappend r $rc
    }
    list $r [expr {[snapshot] eq $before}] [file exists [lindex $i 0]] \
        [file exists [file join [::sp::stackdir s4x4] layout s4x4.gds]]
} -result {{1 1 1 1} 1 1 0}

# the stack's sign-off judges each row bench on both views at each corner
test signoff-items "signoff's verdict items: the row benches x both views x the corners, the bench's result files" -body {
    set items [::sp::layout::verdict_items s4x4 $::sp::layout::STACK_BENCHES {schematic extracted} {tt ss ff}]
    list [llength $items] [lindex $items 0] [lindex $items end]
} -result [list 24 [list [file join $env(STACKPAD_BUILD) results s4x4 stack_sp_schematic_tt.tsv] stack_sp schematic tt] \
    [list [file join $env(STACKPAD_BUILD) results s4x4 stack_harm_extracted_ff.tsv] stack_harm extracted ff]]

cleanupTests
