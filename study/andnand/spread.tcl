#!/usr/bin/env tclsh
# Schematic two-input spread from runs of study/andnand/andnand.toml: usage tclsh study/andnand/spread.tcl VALUES.csv ...

package require Tcl 8.6

namespace eval lisca::spreadstudy {
    variable here [file dirname [file normalize [info script]]]

    # rows of each candidate, by figure.  A candidate's figures at 13.56 and
    # 100 MHz are in rows of their own.
    variable candidates [dict create \
        SL {
            eav {symleak_energy_eav symleak_energy_eav_all}
            ned {symleak_energy_ned symleak_energy_ned_all}
            nsd {symleak_energy_nsd symleak_energy_nsd_all}
        } \
        SL_OR {
            eav {symleak_ornor_energy_eav}
            ned {symleak_ornor_energy_ned}
            nsd {symleak_ornor_energy_nsd}
        } \
        X {
            eav {xortree_energy_eav xortree_energy_eav_all}
            ned {xortree_energy_ned xortree_energy_ned_all}
            nsd {xortree_energy_nsd xortree_energy_nsd_all}
        } \
        XL {
            eav {xorleak_energy_eav xorleak_energy_eav_all}
            ned {xorleak_energy_ned xorleak_energy_ned_all}
            nsd {xorleak_energy_nsd xorleak_energy_nsd_all}
        }]

    # AND/NAND, OR/NOR and XOR/XNOR of each set
    variable sets {
        {SL SL_OR X}
        {SL SL_OR XL}
    }
}

source [file join $lisca::spreadstudy::here .. .. char bench.tcl]
source [file join $lisca::spreadstudy::here .. .. char energy_math.tcl]

# row -> where -> value, from the text of one or more values.csv files.  A
# value from any netlist but the schematic fails, because the study cells have
# no layout and such a value would come from another configuration.
proc lisca::spreadstudy::parse {texts} {
    set values [dict create]
    foreach text $texts {
        set lines [split [string trimright $text \n] \n]
        if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
            error "not a values.csv: first line \"[lindex $lines 0]\""
        }
        foreach line [lrange $lines 1 end] {
            set fields [split $line ,]
            if {[llength $fields] != 5} {
                error "garbled line \"$line\""
            }
            lassign $fields row where value unit netlist
            if {$netlist ne "schematic"} {
                error "$row at $where is from the $netlist netlist"
            }
            if {[dict exists $values $row $where]} {
                error "$row at $where given twice"
            }
            dict set values $row $where $value
        }
    }
    return $values
}

proc lisca::spreadstudy::number {value what} {
    if {![regexp $lisca::energy::number_pattern $value]} {
        error "$what is \"$value\""
    }
    return [scan $value %g]
}

# where -> value of one figure of one candidate, over all its rows
proc lisca::spreadstudy::figure {values candidate name} {
    variable candidates
    set result [dict create]
    foreach row [dict get $candidates $candidate $name] {
        if {![dict exists $values $row]} {
            continue
        }
        dict for {where value} [dict get $values $row] {
            if {[dict exists $result $where]} {
                error "$candidate $name at $where given twice"
            }
            dict set result $where $value
        }
    }
    return $result
}

# corner in order of first appearance, then frequency
proc lisca::spreadstudy::points {wheres} {
    set corners {}
    set keyed {}
    foreach where $wheres {
        set corner [lindex $where 0]
        if {$corner ni $corners} {
            lappend corners $corner
        }
        if {![regexp {(?:^| )freq_mhz=(\S+)} $where -> freq]
                || ![string is double -strict $freq]} {
            error "no frequency in \"$where\""
        }
        lappend keyed [list [lsearch -exact $corners $corner] $freq $where]
    }
    set sorted [lsort -real -index 1 $keyed]
    set sorted [lsort -integer -index 0 $sorted]
    return [lmap entry $sorted {lindex $entry 2}]
}

# One dict a point: where, each candidate's eav, ned and nsd, and the spread
# of each set.  Every candidate of a set must have every figure at every
# point that any of them has.
proc lisca::spreadstudy::table {values} {
    variable sets
    set used [lsort -unique [concat {*}$sets]]

    set figures [dict create]
    set wheres {}
    foreach candidate $used {
        foreach name {eav ned nsd} {
            set found [figure $values $candidate $name]
            dict set figures $candidate $name $found
            foreach where [dict keys $found] {
                if {$where ni $wheres} {
                    lappend wheres $where
                }
            }
        }
    }
    if {![llength $wheres]} {
        error "no figures of the study's candidates"
    }

    set result {}
    foreach where [points $wheres] {
        set entry [dict create where $where]
        foreach candidate $used {
            foreach name {eav ned nsd} {
                if {![dict exists $figures $candidate $name $where]} {
                    error "no $name of $candidate at $where"
                }
                dict set entry $candidate $name \
                    [number [dict get $figures $candidate $name $where] "$candidate $name at $where"]
            }
        }
        foreach set $sets {
            set eavs [lmap candidate $set {dict get $entry $candidate eav}]
            dict set entry spread [join $set ,] [lisca::energy::nsd_pct $eavs]
        }
        lappend result $entry
    }
    return $result
}

proc lisca::spreadstudy::report {table} {
    variable sets
    set used [lsort -unique [concat {*}$sets]]
    set lines {}

    set head [format "%-16s %6s" corner MHz]
    foreach candidate $used {
        append head [format "  %-24s" "$candidate Eav/NED/NSD"]
    }
    lappend lines $head
    foreach entry $table {
        set where [dict get $entry where]
        regexp {freq_mhz=(\S+)} $where -> freq
        set line [format "%-16s %6s" [lindex $where 0] $freq]
        foreach candidate $used {
            append line [format "  %7.4f %7.4f %8.5f" \
                [dict get $entry $candidate eav] \
                [dict get $entry $candidate ned] \
                [dict get $entry $candidate nsd]]
        }
        lappend lines $line
    }

    lappend lines ""
    set head [format "%-16s %6s" corner MHz]
    foreach set $sets {
        append head [format "  %14s" "spread [lindex $set end]"]
    }
    foreach candidate [lsort -unique [lmap set $sets {lindex $set end}]] {
        append head [format "  %10s" "$candidate/SL-1"]
    }
    lappend lines $head
    foreach entry $table {
        set where [dict get $entry where]
        regexp {freq_mhz=(\S+)} $where -> freq
        set line [format "%-16s %6s" [lindex $where 0] $freq]
        foreach set $sets {
            append line [format "  %13.4f%%" [dict get $entry spread [join $set ,]]]
        }
        foreach candidate [lsort -unique [lmap set $sets {lindex $set end}]] {
            set ratio [expr {100.0 * ([dict get $entry $candidate eav] / [dict get $entry SL eav] - 1)}]
            append line [format "  %9.2f%%" $ratio]
        }
        lappend lines $line
    }
    return [join $lines \n]
}

proc lisca::spreadstudy::main {arguments} {
    if {![llength $arguments]} {
        error "usage: tclsh study/andnand/spread.tcl VALUES.csv ..."
    }
    set texts [lmap path $arguments {lisca::bench::read_file $path}]
    puts [report [table [parse $texts]]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {lisca::spreadstudy::main $argv} message]} {
        puts stderr "spread: $message"
        exit 1
    }
}
