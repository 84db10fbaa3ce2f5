# model/views.tcl -- the per-stack views (issue 6): xschem symbol, LEF,
# datasheet.
#
#   tclsh stackpad views STACK [-corners "tt ss ff"] [-params FILE] [-commit 1]
#                              [-report FILE] [-parts all|datasheet]
#
# Writes, into build/views/<name>/ by default (the source tree untouched):
#   <name>.sym                  symbol; netlists as "Xn PAD SENSE RET SUB <name>"
#   <name>.lef                  Magic 'lef write' of the layout of issue 5
#                               (build/stacks/<name>/layout/<name>.mag), only
#                               when that layout exists
#   <name>.md                   datasheet, and <name>/*.png (model/datasheet.py)
# With -commit 1 the same go to the committed small views: views/xschem/,
# views/lef/, docs/datasheet/ (refused for a partial set: every corner
# tt ss ff is needed).  -params: the model parameter set (default the
# committed model/params/<name>.tsv; 'make' gives the one it just fitted).
# In build/model/<name>/: validation.tsv (model against transistor level)
# and hbm_fail.tsv (HBM level to failure of the behavioural model).
# -report: the spec report the datasheet quotes (default
# build/report/spec.tsv).  -parts datasheet: the datasheet alone, from the
# results the build folder holds (no symbol, LEF or model run; the model
# folder's validation.tsv and hbm_fail.tsv as they are, MISSING when
# absent), into build/views/<name>/ (refused with -commit 1: the committed
# views are made whole).  The datasheet fails, naming the file, when a
# stack_harm input of a view and corner that ran is missing or garbled
# (model/datasheet.py, post/harm_sweep.py).

namespace eval ::sp::views {
    # pin: class use (LEF), side of the symbol
    variable PINS {
        PAD   {inout signal left}
        SENSE {inout signal left}
        RET   {inout power  right}
        SUB   {inout ground right}
    }
}

proc ::sp::views::symdir {} { return [file join [::sp::root] views xschem] }
proc ::sp::views::lefdir {} { return [file join [::sp::root] views lef] }
proc ::sp::views::dsdir {} { return [file join [::sp::root] docs datasheet] }

# xschem symbol of stack d: a black box (spice_primitive) whose netlist line
# instantiates the stack subcircuit <name> with pins PAD SENSE RET SUB.
proc ::sp::views::symbol {d {dir {}}} {
    variable PINS
    if {$dir eq ""} { set dir [symdir] }
    set name [dict get $d name]
    set L [list "v {xschem version=3.4.7 file_version=1.2}" "G {}" \
        "K {type=subcircuit" \
        "format=\"@name @pinlist @symname\"" \
        "template=\"name=x1\"" \
        "spice_primitive=true" \
        "}" "V {}" "S {}" "E {}"]
    # body
    lappend L "L 4 -60 -60 60 -60 {}" "L 4 60 -60 60 60 {}" "L 4 60 60 -60 60 {}" "L 4 -60 60 -60 -60 {}"
    set k 0
    set yl -30; set yr -30
    foreach {p spec} $PINS {
        incr k
        lassign $spec cls use side
        if {$side eq "left"} {
            set y $yl; incr yl 60
            lappend L "L 4 -80 $y -60 $y {}" \
                "B 5 -82.5 [expr {$y-2.5}] -77.5 [expr {$y+2.5}] {name=$p dir=inout sim_pinnumber=$k}" \
                "T {$p} -55 [expr {$y-6}] 0 0 0.15 0.15 {}"
        } else {
            set y $yr; incr yr 60
            lappend L "L 4 60 $y 80 $y {}" \
                "B 5 77.5 [expr {$y-2.5}] 82.5 [expr {$y+2.5}] {name=$p dir=inout sim_pinnumber=$k}" \
                "T {$p} 55 [expr {$y-6}] 0 1 0.15 0.15 {}"
        }
    }
    lappend L "T {@symname} -40 -12 0 0 0.3 0.3 {}" "T {@name} -60 -80 0 0 0.25 0.25 {}" \
        "T {[dict get $d series]+[dict get $d series] p+/n-well, [dict get $d fingers]x[dict get $d finger_w] um} -55 42 0 0 0.12 0.12 {}"
    set path [file join $dir $name.sym]
    ::sp::sim::write_atomic $path [join $L \n]\n
    return $path
}

# Netlist a one-instance schematic of the symbol with xschem (the kit's
# xschemrc when the kit has one); returns the netlist text.
proc ::sp::views::symbol_netlist {sym dir} {
    file mkdir $dir
    set sch [file join $dir symtest.sch]
    ::sp::sim::write_atomic $sch [join [list "v {xschem version=3.4.7 file_version=1.2}" \
        "G {}" "K {}" "V {}" "S {}" "E {}" \
        "C {[file normalize $sym]} 0 0 0 0 {name=x1}"] \n]\n
    set rc [file join [::sp::sim::kit] libs.tech xschem xschemrc]
    set args [list -n -s -q -x -o $dir]
    if {[file exists $rc]} { set args [linsert $args 0 --rcfile $rc] }
    # xschem writes ~/.xschem (recent files, a copy of its xschemrc) on its
    # first run: HOME is a folder of this run's own (dir/home), since the
    # views of several stacks run as parallel jobs and a shared ~/.xschem
    # made one of four first runs fail in a fresh clone's make (issue 43's
    # datasheet run, 2026-12-18)
    set home [file join [file normalize $dir] home]
    file mkdir $home
    set rc [catch {::sp::hexec env HOME=$home xschem {*}$args $sch 2>@1} msg]
    if {$rc} {
        return -code error "xschem failed on $sch: $msg"
    }
    set net [file join $dir symtest.spice]
    if {![file exists $net]} { return -code error "xschem wrote no netlist for $sch: $msg" }
    set fh [open $net]; set t [read $fh]; close $fh
    return $t
}

# Check an xschem netlist of the symbol: one instance line with four nets
# and the stack's subcircuit name, and no .subckt definition of it (the
# symbol is a black box for the stack netlist).  Error on failure.
proc ::sp::views::check_symbol_netlist {net name} {
    if {![regexp -line "^x1 \\S+ \\S+ \\S+ \\S+ $name\$" $net]} {
        return -code error "symbol of $name does not netlist to '$name' with 4 pins:\n$net"
    }
    if {[regexp -nocase -line "^\\.subckt $name\\M" $net]} {
        return -code error "symbol of $name writes its own (empty) .subckt $name:\n$net"
    }
}

# Check LEF text: every stack pin with DIRECTION INOUT and its USE.
proc ::sp::views::check_lef {text name} {
    variable PINS
    if {![regexp "MACRO $name\\M" $text]} { return -code error "LEF has no MACRO $name" }
    foreach {p spec} $PINS {
        lassign $spec cls use
        if {![regexp "PIN $p\\s+DIRECTION INOUT ;\\s+USE [string toupper $use] ;" $text]} {
            return -code error "LEF of $name: pin $p lacks DIRECTION INOUT / USE [string toupper $use]"
        }
    }
}

# LEF of the stack's Magic layout (issue 5's build product).  Returns the
# LEF path, or "" when there is no layout.
proc ::sp::views::lef {d {dir {}}} {
    variable PINS
    if {$dir eq ""} { set dir [lefdir] }
    set name [dict get $d name]
    set ldir [file join [::sp::stackdir $name] layout]
    if {![file exists [file join $ldir $name.mag]]} { return "" }
    set out [file join $dir $name.lef]
    file mkdir $dir
    set tmp [file join [::sp::build] views $name.lef]
    file mkdir [file dirname $tmp]
    file delete -force $tmp
    set s [list "path search \[concat [list [file normalize $ldir]] \[path search\]\]" "load $name" "select top cell"]
    foreach {p spec} $PINS {
        lassign $spec cls use
        lappend s "if {\[catch {port $p class $cls; port $p use $use} e\]} { puts \"STACKPAD-ERROR: port $p: \$e\" }"
    }
    lappend s "lef write [list [file normalize $tmp]] -hide -pinonly"
    ::sp::layout::magic [file join [::sp::build] views $name] lef [join $s \n]
    if {![file exists $tmp]} { return -code error "magic wrote no LEF for $name (see [::sp::build]/views/$name/lef.log)" }
    # the LEF must name every pin of the stack, with its direction and use
    set fh [open $tmp]; set t [read $fh]; close $fh
    check_lef $t $name
    file copy -force $tmp $out
    return $out
}

# HBM level to failure of the behavioural model (SUB floating, RET = 0, the
# HBM bench's source), per polarity: the highest passing and the lowest
# failing zap to 0.1 kV.  Returns dict pos {pass fail} neg {pass fail}.
proc ::sp::views::hbm_fail {d corner dir {pfile {}}} {
    set out [dict create]
    foreach sgn {1 -1} pol {pos neg} {
        set coarse {1 2 3 4 6 8 10 12 16 20 25 30}
        set zs [::sp::model::hbm $dir $d $corner bm [lmap k $coarse {expr {$sgn*$k*1000}}] {} $pfile]
        set pass 0; set fail ""
        foreach k $coarse z $zs {
            if {[dict get $z failed] > 0.5} { set fail $k; break }
            set pass $k
        }
        if {$fail ne ""} {
            while {$fail - $pass > 0.1001} {
                set mid [expr {round(($pass + $fail)*10/2.0)/10.0}]
                if {$mid <= $pass || $mid >= $fail} break
                set z [lindex [::sp::model::hbm $dir $d $corner bm [list [expr {$sgn*$mid*1000}]] {} $pfile] 0]
                if {[dict get $z failed] > 0.5} { set fail $mid } else { set pass $mid }
            }
        }
        dict set out $pol [list $pass $fail]
    }
    return $out
}

# Model against transistor level: pad C at 2.4 GHz (0, 1, 3.3 V across the
# stack), HBM peak at +-2 kV, TLP (100 ns) V and I at four charge voltages,
# both polarities (up to 600 V: beyond the 100 ns failure level of the
# stack, so the failure latch is off here: conduction is compared).
# Returns rows {corner quantity condition tl bm err_pct}.
proc ::sp::views::validate {d corner dir {pfile {}} {overrides {}}} {
    set rows {}
    set overrides [dict merge {failmode 0} $overrides]
    set tl [::sp::model::cpad $dir $d $corner tl {0 1 3.3}]
    set bm [::sp::model::cpad $dir $d $corner bm {0 1 3.3} $overrides $pfile]
    foreach v {0 1 3.3} a $tl b $bm {
        lappend rows [list $corner cpad_fF "V(PAD,RET)=$v V, 2.4 GHz" [lindex $a 1] [lindex $b 1] \
            [format %.2f [expr {100.0*([lindex $b 1]/[lindex $a 1]-1)}]]]
    }
    set ht [::sp::model::hbm $dir $d $corner tl {2000 -2000}]
    set hb [::sp::model::hbm $dir $d $corner bm {2000 -2000} $overrides $pfile]
    foreach a $ht b $hb {
        lappend rows [list $corner hbm_peak_V "[dict get $a vz] V zap" [dict get $a vpk] [dict get $b vpk] \
            [format %.2f [expr {100.0*([dict get $b vpk]/[dict get $a vpk]-1)}]]]
    }
    set ns [dict get $d series]
    set vl [list 20 [expr {10*$ns+40}] 300 600]
    foreach pol {pos neg} {
        set a [::sp::model::tlp $dir $d $corner tl $pol $vl 100e-9]
        set b [::sp::model::tlp $dir $d $corner bm $pol $vl 100e-9 $overrides $pfile]
        foreach x $a y $b {
            lappend rows [list $corner tlp_V "$pol, Vch [dict get $x vch] V" [dict get $x v] [dict get $y v] \
                [format %.2f [expr {100.0*([dict get $y v]/[dict get $x v]-1)}]]]
            lappend rows [list $corner tlp_I "$pol, Vch [dict get $x vch] V" [dict get $x i] [dict get $y i] \
                [format %.2f [expr {100.0*([dict get $y i]/[dict get $x i]-1)}]]]
        }
    }
    return $rows
}

proc ::sp::cmd_views {argv} {
    set o [opts $argv [list corners {tt ss ff} lef auto params {} commit 0 parts all \
        report [file join [::sp::build] report spec.tsv]]]
    lassign [dict get $o args] sfile
    if {$sfile eq "" || [llength [dict get $o args]] != 1} {
        return -code error "usage: stackpad views STACK \[-corners \"tt ss ff\"\] \[-params FILE\] \[-commit 1\] \[-report FILE\] \[-parts all|datasheet\]"
    }
    set parts [dict get $o parts]
    if {$parts ni {all datasheet}} {
        return -code error -errorcode {STACKPAD INPUT} "views: -parts '$parts' (allowed: all, datasheet)"
    }
    set d [::sp::input::read_stack $sfile]
    foreach c [dict get $o corners] { ::sp::corners::get $c }
    set name [dict get $d name]
    set commit [::sp::flag $o commit]
    if {$commit && [lsort [dict get $o corners]] ne {ff ss tt}} {
        return -code error -errorcode {STACKPAD INPUT} "views -commit 1: the committed views of $name need\
 every corner tt ss ff (given: -corners \"[dict get $o corners]\"): nothing written"
    }
    if {$commit && $parts ne "all"} {
        return -code error -errorcode {STACKPAD INPUT} "views -commit 1 -parts $parts: the committed views of $name\
 are made whole (-parts all): nothing written"
    }
    set pfile [expr {[dict get $o params] eq "" ? [::sp::model::params_file $name] : [file normalize [dict get $o params]]}]
    ::sp::model::read_params $pfile [lindex [dict get $o corners] 0]
    if {$commit} {
        lassign [list [::sp::views::symdir] [::sp::views::lefdir] [::sp::views::dsdir]] symd lefd dsd
    } else {
        set symd [set lefd [set dsd [file join [::sp::build] views $name]]]
    }
    set md [::sp::model::dir $name]
    file mkdir $md
    if {$parts eq "all"} {
        # symbol, checked by netlisting it
        set sym [::sp::views::symbol $d $symd]
        set net [::sp::views::symbol_netlist $sym [file join [::sp::build] views $name]]
        ::sp::views::check_symbol_netlist $net $name
        puts "symbol: $sym"
        set lef [::sp::views::lef $d $lefd]
        puts [expr {$lef eq "" ? "LEF: no layout of $name in [::sp::stackdir $name]/layout (run 'stackpad layout'): not written" : "LEF: $lef"}]
        # model validation and HBM failure level, per corner
        set vrows [list [list corner quantity condition transistor model err_pct]]
        set hrows [list [list corner polarity pass_kV fail_kV]]
        foreach c [dict get $o corners] {
            lappend vrows {*}[::sp::timed "views $name $c: model against transistor level" \
                [list ::sp::views::validate $d $c [file join $md val_$c] $pfile]]
            set h [::sp::timed "views $name $c: HBM level to failure (model)" \
                [list ::sp::views::hbm_fail $d $c [file join $md hbmfail_$c] $pfile]]
            foreach pol {pos neg} { lappend hrows [list $c $pol {*}[dict get $h $pol]] }
        }
        ::sp::sim::write_atomic [file join $md validation.tsv] [join [lmap r $vrows {join $r \t}] \n]\n
        ::sp::sim::write_atomic [file join $md hbm_fail.tsv] [join [lmap r $hrows {join $r \t}] \n]\n
    } else {
        # the datasheet alone: the symbol and LEF as the build folder holds them
        set sym [file join $symd $name.sym]
        set lef [file join $lefd $name.lef]
        if {![file exists $lef]} { set lef "" }
    }
    # datasheet
    set meta [list [list key value]]
    foreach k {name series parallel fingers finger_w finger_l fingers_bwd finger_w_bwd file} {
        lappend meta [list $k [dict get $d $k]]
    }
    lappend meta [list corners [join [dict get $o corners] ,]]
    lappend meta [list spec_report [file normalize [dict get $o report]]]
    lappend meta [list spec_table [file join [::sp::root] spec spec.tsv]]
    lappend meta [list comparison [file join [::sp::build] report stack-comparison.csv]]
    lappend meta [list params $pfile]
    lappend meta [list model_dir $md]
    lappend meta [list stack_dir [::sp::stackdir $name]]
    lappend meta [list symbol $sym]
    lappend meta [list lef $lef]
    lappend meta [list layout_png [file join [::sp::stackdir $name] layout $name.png]]
    foreach c [dict get $o corners] { lappend meta [list temp_$c [dict get [::sp::corners::get $c] temp]] }
    # the hd2_hd3 row's drive level (stack/bench/harm.tcl)
    lappend meta [list harm_top $::sp::stackb::HARM_TOP]
    set mf [file join $md datasheet_meta.tsv]
    ::sp::sim::write_atomic $mf [join [lmap r $meta {join $r \t}] \n]\n
    set r [::sp::timed "views $name: datasheet" [list ::sp::python model/datasheet.py $mf [file join $dsd $name.md]]]
    puts "datasheet: [file join $dsd $name.md]"
}
