# Lisca tile array: which slices, in which order, as rows and as columns

source [file join [file dirname [info script]] .. .. tech lisca_template.tcl]

namespace eval lisca::tiles {
    variable slices {lisca_endcap lisca_notbuf_x1 lisca_andnand_x1 lisca_xorxnor_x1}
}

# every slice in each orientation of the template
proc lisca::tiles::symbols {} {
    variable slices
    set symbols {}
    foreach cell $slices {
        foreach orientation $lisca::orientations {
            lappend symbols [list $cell $orientation]
        }
    }
    return $symbols
}

# De Bruijn sequence of order 2 over n symbols: the Lyndon words of length one
# and two in lexicographic order, with the first symbol repeated at the end so
# that n * n + 1 slices in a line hold every ordered pair once
proc lisca::tiles::de_bruijn {n} {
    set sequence {}
    for {set first 0} {$first < $n} {incr first} {
        lappend sequence $first
        for {set second [expr {$first + 1}]} {$second < $n} {incr second} {
            lappend sequence $first $second
        }
    }
    lappend sequence 0
    return $sequence
}

# The sequence cut into n lines of n junctions; each line starts with the
# slice that ended the line before, so no pair is lost at a cut
proc lisca::tiles::lines {} {
    set symbols [symbols]
    set n [llength $symbols]
    set sequence [de_bruijn $n]

    set lines {}
    set pairs [dict create]
    for {set line 0} {$line < $n} {incr line} {
        set indices [lrange $sequence [expr {$line * $n}] [expr {($line + 1) * $n}]]
        set tiles {}
        foreach index $indices {
            lappend tiles [lindex $symbols $index]
        }
        lappend lines $tiles
        foreach left [lrange $indices 0 end-1] right [lrange $indices 1 end] {
            dict set pairs "$left $right" 1
        }
    }
    if {[dict size $pairs] != $n * $n} {
        error "the lines hold [dict size $pairs] of the [expr {$n * $n}] ordered pairs"
    }
    return $lines
}

# One record for every instance: name, cell, orientation, part, line and
# place along the line.  The same lines are laid out twice, as rows (left to
# right) and as columns (bottom to top).
proc lisca::tiles::instances {} {
    set instances {}
    foreach part {row column} {
        set line 0
        foreach tiles [lines] {
            set place 0
            foreach tile $tiles {
                lassign $tile cell orientation
                lappend instances [list ${part}${line}_$place $cell $orientation $part $line $place]
                incr place
            }
            incr line
        }
    }
    return $instances
}
