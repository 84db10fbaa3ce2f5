# input.tcl -- read and validate stack descriptions and tile plans.
#
# Format (documented in README.md, "Inputs"): plain text, one "key value" pair
# per line, '#' starts a comment line.  Tcl reads it natively as a list of
# words; we parse it line by line so duplicates and bad lines are named.
#
# Every error is raised as:  FILE: field 'F': message (allowed: RANGE)
# with -errorcode {STACKPAD INPUT}, and nothing is written before validation.

namespace eval ::sp::input {
    # field -> {type min max required default description}
    # Ranges: the upper bounds come from the generator (cell size, one
    # ngspice deck per stack); the lower bounds from the SG13G2 design rules
    # (Act.a min active width 0.15 um; the p+ stripe carries a contact row,
    # Cnt.a 0.16 um + Cnt.c enclosure 2 x 0.07 um -> 0.30 um minimum) and from
    # the ESD diode model fit (see docs/design-review.md section a).
    variable fields {
        name        {ident  {}   {}   1 {}    "stack name, [a-z][a-z0-9_]*"}
        series      {int    1    32   1 {}    "diodes in series per string"}
        parallel    {int    1    8    1 {}    "identical strings in parallel per direction"}
        fingers     {int    1    32   1 {}    "p+ fingers per diode"}
        finger_w    {real   1.0  50.0 1 {}    "finger width (length of the p+ stripe), um"}
        finger_l    {real   0.30 5.0  1 {}    "finger length (width of the p+ stripe), um"}
        junction    {enum   {pnw} {}  1 {}    "junction type: pnw = p+/n-well"}
        fingers_bwd {int    1    32   0 {}    "p+ fingers per diode of the backward string (default: fingers)"}
        finger_w_bwd {real  1.0  50.0 0 {}    "finger width of the backward string, um (default: finger_w)"}
        wire_weight {real   0.0  1.0  0 {}    "ohm per fF: the layout's strap plan minimises wiring R per string + wire_weight x anode-cathode C per diode (default 0.028, docs/layout.md)"}
        pwb_gap     {gap    0.62 2.0  0 {}    "PWell:block gap around every n-well tub, um: 0 (none, the default) or 0.62..2.0 on the 0.005 um grid (issue 44; lib/geometry.tcl)"}
    }
}

proc ::sp::input::fail {file field msg} {
    if {$field eq ""} {
        set text "$file: $msg"
    } else {
        set text "$file: field '$field': $msg"
    }
    return -code error -errorcode {STACKPAD INPUT} $text
}

# Read "key value" lines into a dict; refuse duplicates and malformed lines.
proc ::sp::input::read_pairs {file} {
    if {![file readable $file]} { fail $file "" "cannot read file" }
    set fh [open $file r]
    set text [read $fh]
    close $fh
    set d [dict create]
    set n 0
    foreach line [split $text \n] {
        incr n
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[catch {llength $line} len] || $len != 2} {
            fail $file "" "line $n: expected 'key value', got '$line'"
        }
        lassign $line k v
        if {[dict exists $d $k]} { fail $file $k "line $n: duplicate field" }
        dict set d $k $v
    }
    return $d
}

proc ::sp::input::check_value {file field spec value} {
    lassign $spec type min max
    switch -- $type {
        ident {
            if {![regexp {^[a-z][a-z0-9_]{0,31}$} $value]} {
                fail $file $field "'$value' is not a valid name (allowed: \[a-z\]\[a-z0-9_\]*, at most 32 characters)"
            }
        }
        int {
            if {![string is entier -strict $value]} {
                fail $file $field "'$value' is not an integer (allowed: integer $min..$max)"
            }
            if {$value < $min || $value > $max} {
                fail $file $field "$value is out of range (allowed: integer $min..$max)"
            }
        }
        real {
            if {![string is double -strict $value]} {
                fail $file $field "'$value' is not a number (allowed: $min..$max)"
            }
            if {$value < $min || $value > $max} {
                fail $file $field "$value is out of range (allowed: $min..$max)"
            }
        }
        enum {
            if {$value ni $min} {
                fail $file $field "'$value' is not allowed (allowed: [join $min {, }])"
            }
        }
        gap {
            # 0, or min..max on the layout grid (0.005 um)
            set allowed "0 or $min..$max on the 0.005 um grid"
            if {![string is double -strict $value]} {
                fail $file $field "'$value' is not a number (allowed: $allowed)"
            }
            if {$value != 0 && ($value < $min || $value > $max)} {
                fail $file $field "$value is out of range (allowed: $allowed)"
            }
            if {abs($value/0.005 - round($value/0.005)) > 1e-6} {
                fail $file $field "$value is not on the 0.005 um grid (allowed: $allowed)"
            }
        }
    }
}

# Read and validate a stack description; returns a dict with all fields
# (optional ones filled with their defaults) plus 'file'.
proc ::sp::input::read_stack {file} {
    variable fields
    set d [read_pairs $file]
    dict for {k v} $d {
        if {![dict exists $fields $k]} {
            fail $file $k "unknown field (allowed: [join [dict keys $fields] {, }])"
        }
    }
    dict for {k spec} $fields {
        set req [lindex $spec 3]
        if {![dict exists $d $k]} {
            if {$req} { fail $file $k "missing required field ([lindex $spec 5])" }
            continue
        }
        check_value $file $k $spec [dict get $d $k]
    }
    if {![dict exists $d fingers_bwd]}  { dict set d fingers_bwd  [dict get $d fingers] }
    if {![dict exists $d finger_w_bwd]} { dict set d finger_w_bwd [dict get $d finger_w] }
    if {![dict exists $d pwb_gap]}      { dict set d pwb_gap 0 }
    dict set d file $file
    return $d
}

# Tile plan: one line per pad:  PADNAME  STACKFILE
# STACKFILE is relative to the plan's folder.  Returns a list of
# {pad stackdict} pairs in plan order; each stackdict also holds 'file', the
# stack description's path.
proc ::sp::input::read_plan {file} {
    if {![file readable $file]} { fail $file "" "cannot read file" }
    set fh [open $file r]
    set text [read $fh]
    close $fh
    set out {}
    set seen [dict create]
    set n 0
    foreach line [split $text \n] {
        incr n
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[catch {llength $line} len] || $len != 2} {
            fail $file "" "line $n: expected 'PAD STACKFILE', got '$line'"
        }
        lassign $line pad sfile
        if {![regexp {^[A-Z][A-Z0-9_]{0,15}$} $pad]} {
            fail $file pad "line $n: '$pad' is not a pad name (allowed: \[A-Z\]\[A-Z0-9_\]*, at most 16 characters)"
        }
        if {[dict exists $seen $pad]} {
            fail $file pad "line $n: duplicate pad '$pad' (first on line [dict get $seen $pad])"
        }
        dict set seen $pad $n
        set path [file join [file dirname $file] $sfile]
        if {[catch {read_stack $path} d]} {
            return -code error -errorcode {STACKPAD INPUT} "$file: line $n: pad $pad: $d"
        }
        lappend out $pad [dict set d file [file normalize $path]]
    }
    if {[llength $out] == 0} { fail $file "" "the plan names no pad" }
    return $out
}
