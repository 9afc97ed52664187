#!/usr/bin/env tclsh
# Wiring-capacitance balance of dual-rail cells: usage tclsh char/balance.tcl NETLIST ...

package require Tcl 8.6

namespace eval lisca::balance {
    variable supplies {PC GND CS VNW}
    variable pairs {{Y Y_N} {A A_N} {B B_N}}

    # SPICE scale letters; F after the scale is the unit
    variable scales [dict create t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18]
    variable value_pattern {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?f?$}
}

source [file join [file dirname [file normalize [info script]]] bench.tcl]

# A capacitor value in farads
proc lisca::balance::farads {text} {
    variable scales
    variable value_pattern
    if {![regexp $value_pattern [string tolower $text] -> number scale]} {
        error "\"$text\" is no capacitance"
    }
    set value [scan $number %g]
    if {$scale ne ""} {
        set value [expr {$value * [dict get $scales $scale]}]
    }
    return $value
}

# The one subcircuit of a netlist: its name, ports and wiring capacitors as
# {net net farads}, net names in upper case
proc lisca::balance::read_netlist {path} {
    set text [lisca::bench::read_file $path]
    regsub -all {\n\+} $text " " joined
    set names [regexp -all -inline -line -nocase {^\s*\.subckt\s+(\S+)} $joined]
    if {![llength $names]} {
        error "$path holds no subcircuit"
    }
    if {[llength $names] > 2} {
        error "$path holds [expr {[llength $names] / 2}] subcircuits, not one cell"
    }
    set cell [lindex $names 1]
    lassign [lisca::bench::subcircuit $text $cell] ports body

    set capacitors {}
    foreach line $body {
        set words [regexp -all -inline {\S+} [string toupper $line]]
        set first [lindex $words 0]
        if {$first eq "" || [string match {\**} $first] || [string match {[XM]*} $first]} {
            continue
        }
        if {![string match C* $first]} {
            error "$path: cannot read \"[string trim $line]\", only devices and capacitors are expected"
        }
        if {[llength $words] != 4 || [catch {farads [lindex $words 3]} value]} {
            error "$path: cannot read capacitor line \"[string trim $line]\""
        }
        lappend capacitors [list [lindex $words 1] [lindex $words 2] $value]
    }
    if {![llength $capacitors]} {
        error "$path: $cell has no wiring capacitors"
    }
    return [dict create cell $cell ports $ports capacitors $capacitors]
}

# C(P, Q) summed over every capacitor between the two nets, and each net's
# total to every other net, in farads
proc lisca::balance::couplings {capacitors} {
    set pair [dict create]
    set total [dict create]
    foreach capacitor $capacitors {
        lassign $capacitor first second value
        if {$first eq $second} {
            continue
        }
        dict set pair $first,$second [expr {[coupling $pair $first $second] + $value}]
        dict set pair $second,$first [dict get $pair $first,$second]
        foreach net [list $first $second] {
            dict set total $net [expr {[total_of $total $net] + $value}]
        }
    }
    return [list $pair $total]
}

proc lisca::balance::coupling {pair first second} {
    if {[dict exists $pair $first,$second]} {
        return [dict get $pair $first,$second]
    }
    return 0.0
}

proc lisca::balance::total_of {total net} {
    if {[dict exists $total $net]} {
        return [dict get $total $net]
    }
    return 0.0
}

# The rail pairs of a cell and, for each, the nets it is compared against.
# Y, A and their complements must be there; B and B_N together or not at all.
proc lisca::balance::plan {cell ports} {
    variable supplies
    variable pairs
    foreach net [concat Y Y_N A A_N $supplies] {
        if {$net ni $ports} {
            error "$cell has no port $net"
        }
    }
    set present {}
    foreach rails $pairs {
        lassign $rails true complement
        if {$true in $ports && $complement in $ports} {
            lappend present $rails
        } elseif {$true in $ports} {
            error "$cell has $true but no port $complement"
        } elseif {$complement in $ports} {
            error "$cell has $complement but no port $true"
        }
    }

    set plan {}
    foreach rails $present {
        set others $supplies
        foreach other $present {
            if {$other ne $rails} {
                lappend others {*}$other
            }
        }
        lappend plan $rails $others
    }
    return $plan
}

# Rows of one cell: pair, net, C(true, net), C(complement, net), difference
# and share, in fF and percent.  The share divides by the mean of the two
# rails' totals.
proc lisca::balance::rows {netlist} {
    lassign [couplings [dict get $netlist capacitors]] pair total
    set rows {}
    foreach {rails others} [plan [dict get $netlist cell] [dict get $netlist ports]] {
        lassign $rails true complement
        set mean [expr {([total_of $total $true] + [total_of $total $complement]) / 2.0}]
        foreach net $others {
            set c_true [expr {[coupling $pair $true $net] * 1e15}]
            set c_complement [expr {[coupling $pair $complement $net] * 1e15}]
            set difference [expr {$c_true - $c_complement}]
            set share [expr {$mean > 0 ? 100.0 * $difference / ($mean * 1e15) : ""}]
            set note ""
            if {![dict exists $pair $true,$net] && ![dict exists $pair $complement,$net]} {
                set note "no capacitor to either rail"
            } elseif {![dict exists $pair $true,$net]} {
                set note "no capacitor to $true"
            } elseif {![dict exists $pair $complement,$net]} {
                set note "no capacitor to $complement"
            }
            lappend rows [dict create pair $true-$complement net $net \
                true $c_true complement $c_complement difference $difference share $share note $note]
        }
    }
    return $rows
}

proc lisca::balance::totals {netlist} {
    lassign [couplings [dict get $netlist capacitors]] pair total
    set out {}
    foreach {rails others} [plan [dict get $netlist cell] [dict get $netlist ports]] {
        foreach net $rails {
            lappend out $net [expr {[total_of $total $net] * 1e15}]
        }
    }
    return $out
}

# The row with the largest absolute difference; the first of equals wins
proc lisca::balance::worst {rows} {
    set found {}
    foreach row $rows {
        if {$found eq "" || abs([dict get $row difference]) > abs([dict get $found difference])} {
            set found $row
        }
    }
    return $found
}

proc lisca::balance::share_text {share} {
    if {$share eq ""} {
        return -
    }
    format %+.3f $share
}

proc lisca::balance::row_line {row} {
    dict with row {}
    string trimright [format "  %-7s %-5s %10.4f %10.4f %+10.4f %10s   %s" \
        $pair $net $true $complement $difference [share_text $share] $note]
}

proc lisca::balance::worst_text {row} {
    dict with row {}
    format "%s to %s, %+.4f fF (%s%%)" $pair $net $difference [share_text $share]
}

proc lisca::balance::report {paths} {
    set cells {}
    foreach path $paths {
        set netlist [read_netlist $path]
        if {[catch {rows $netlist} rows]} {
            error "$path: $rows"
        }
        lappend cells [list $path $netlist $rows]
    }

    set lines [list \
        "Wiring capacitance between rail pairs and the nets around them, in fF." \
        "C(P, X) is the sum of every capacitor between P and X, and the difference is" \
        "C(true rail, X) - C(complement, X).  The share is that difference over the mean" \
        "of the two rails' total wiring capacitance (to every net), or - where both are zero."]
    set overall {}
    foreach cell $cells {
        lassign $cell path netlist rows
        lappend lines "" "[dict get $netlist cell] ($path)"
        set parts {}
        foreach {net value} [totals $netlist] {
            lappend parts [format "%s %.4f" $net $value]
        }
        lappend lines "  rail totals, fF: [join $parts {, }]" ""
        lappend lines [format "  %-7s %-5s %10s %10s %10s %10s" pair net C(true) C(compl) difference {share %}]
        foreach row $rows {
            lappend lines [row_line $row]
        }
        set worst [worst $rows]
        lappend lines "  largest: [worst_text $worst]"
        lappend overall [dict merge $worst [dict create cell [dict get $netlist cell]]]
    }
    set worst [worst $overall]
    lappend lines "" "largest overall: [dict get $worst cell] [worst_text $worst]"
    return [join $lines \n]
}

proc lisca::balance::main {arguments} {
    if {![llength $arguments] || [string match -* [lindex $arguments 0]]} {
        error "usage: tclsh char/balance.tcl NETLIST ..."
    }
    puts [report $arguments]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {lisca::balance::main $argv} message]} {
        puts stderr "balance: $message"
        exit 1
    }
}
