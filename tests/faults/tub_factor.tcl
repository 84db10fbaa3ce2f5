# DELIBERATE TEST BUG (issue 43) -- an edit script that tests/cpad_ladder.test
# applies to a COPY of the source tree, never to the tree itself.  It
# multiplies the tub (n-well/p-sub junction, ddnwpsub) of one diode of the
# stack netlist by FACTOR in the S-parameter bench's model sections: the
# subcircuit spd_pnw of sections esd_junctions_ddnw and esd_junctions_ddnw_hot
# (models/stackpad.lib, loaded by rf_ddnw and rf_ddnw_hot) gets a parameter
# tubm (default 1) as the
# multiplier m of its ddnwpsub instance, the netlist generator
# (lib/netlist.tcl, simulation form) passes tubm=FACTOR on that diode's line,
# and the copy's netlist lint (its device table in lib/netlist.tcl) takes
# tubm as a parameter of spd_pnw, so that the copy's benches run it.
#
#   tclsh tub_factor.tcl COPYROOT INSTANCE FACTOR
#   INSTANCE a diode of the stack netlist (B1_4: the backward string's last
#            diode, whose tub hangs on the pad; F1_2 ...)
# Each edit must match exactly once; otherwise the script fails and writes
# nothing.
proc fail {msg} { puts stderr "tub_factor.tcl: $msg"; exit 1 }
if {[llength $argv] != 3} {
    puts stderr "usage: tclsh tub_factor.tcl COPYROOT INSTANCE FACTOR"
    exit 2
}
lassign $argv root inst fac
if {![regexp {^[FB][0-9]+_[0-9]+$} $inst] || ![string is double -strict $fac] || $fac <= 0} {
    fail "bad arguments '$inst $fac' (INSTANCE like B1_4, FACTOR > 0)"
}
proc readf {f} { set h [open $f r]; set t [read $h]; close $h; return $t }
# models/stackpad.lib: the ddnwpsub instance of spd_pnw in section
# esd_junctions_ddnw (the kit model's runs) and in esd_junctions_ddnw_hot
# (the hot bound's runs above 27 C, whose C_hot line follows it)
set lib [file join $root models stackpad.lib]
set t [readf $lib]
set old1 {.subckt spd_pnw A C SUB nf=8 w=23.12 l=1.26 wnw=20 lnw=26 anw=520 pnw=92 xd=0}
set old2 "$old1\nD_pn  A   C diodevdd_mod area={nf*w*l}\nX_sub C SUB ddnwpsub  w={wnw*1e-6} l={lnw*1e-6} xd={xd*1e-6}\n"
set new2 "$old1 tubm=1\nD_pn  A   C diodevdd_mod area={nf*w*l}\nX_sub C SUB ddnwpsub  w={wnw*1e-6} l={lnw*1e-6} xd={xd*1e-6} m={tubm}\n"
foreach secname {esd_junctions_ddnw esd_junctions_ddnw_hot} {
    if {![regexp -indices "(?s)\n\\.lib $secname\n.*?\n\\.endl $secname\n" $t range]} {
        fail "no section $secname in models/stackpad.lib"
    }
    lassign $range a b
    set sec [string range $t $a $b]
    if {[set n [llength [regexp -all -inline -indices [string map {. \\. * \\* \{ \\\{ \} \\\}} $old2] $sec]]] != 1} {
        fail "spd_pnw of section $secname occurs $n times as expected (expected once)"
    }
    set t [string replace $t $a $b [string map [list $old2 $new2] $sec]]
}
# lib/netlist.tcl: the simulation-form line of the one instance
set gen [file join $root lib netlist.tcl]
set g [readf $gen]
set anchor "proc ::sp::netlist::diode_line \{inst a c d nf w \{form sim\} \{dev dpantenna\}\} \{"
if {[set n [llength [regexp -all -inline -indices [string map {. \\. * \\* \{ \\\{ \} \\\} \[ \\\[ \] \\\]} $anchor] $g]]] != 1} {
    fail "the head of ::sp::netlist::diode_line occurs $n times in lib/netlist.tcl (expected once)"
}
set dev {spd_pnw      {3 {nf w l wnw lnw anw pnw xd}}}
if {[set n [llength [regexp -all -inline -indices [string map {\{ \\\{ \} \\\}} $dev] $g]]] != 1} {
    fail "the lint's entry of spd_pnw occurs $n times in lib/netlist.tcl (expected once)"
}
set g [string map [list $dev {spd_pnw      {3 {nf w l wnw lnw anw pnw xd tubm}}}] $g]
append g [join [list "" \
    "# DELIBERATE TEST BUG (tests/faults/tub_factor.tcl): the tub of $inst x $fac" \
    "rename ::sp::netlist::diode_line ::sp::netlist::diode_line_intact" \
    "proc ::sp::netlist::diode_line {inst args} {" \
    "    set line \[::sp::netlist::diode_line_intact \$inst {*}\$args\]" \
    "    if {\$inst eq \"$inst\" && \[lindex \$args 5\] in {{} sim}} { append line \" tubm=$fac\" }" \
    "    return \$line" \
    "}" ""] \n]
set h [open $lib w]; puts -nonewline $h $t; close $h
set h [open $gen w]; puts -nonewline $h $g; close $h
puts "planted: models/stackpad.lib esd_junctions_ddnw and esd_junctions_ddnw_hot spd_pnw tubm; lib/netlist.tcl: tub of $inst x $fac"
