#!/usr/bin/env tclsh
# Switch-level state of a two-input cell's evaluation networks: usage tclsh char/network.tcl NETLIST CELL FUNCTION

package require Tcl 8.6

namespace eval lisca::network {
    # value of Y over the inputs
    variable functions [dict create \
        and {{A B} {expr {$A && $B}}} \
        or  {{A B} {expr {$A || $B}}} \
        xor {{A B} {expr {$A != $B}}}]

    variable ports {A A_N B B_N Y Y_N PC GND}
    variable inputs {A A_N B B_N}

    # latch and N7, the same in every state
    variable constant_gates {Y Y_N CS}
}

source [file join [file dirname [file normalize [info script]]] bench.tcl]

# Evaluation devices of a cell as {name drain gate source}, with a gate on
# an input rail or on GND.  Capacitors of an extracted netlist are passed
# over, and any other line that is not a device fails.
proc lisca::network::devices {text cell} {
    variable ports
    variable inputs
    variable constant_gates
    lassign [lisca::bench::subcircuit $text $cell] found body
    foreach port $ports {
        if {$port ni $found} {
            error "$cell has no port $port"
        }
    }

    set devices {}
    foreach line $body {
        set words [regexp -all -inline {\S+} [string toupper $line]]
        set first [lindex $words 0]
        if {$first eq "" || [string match {\**} $first] || [string match C* $first]} {
            continue
        }
        set model [lsearch -regexp $words {^SG13_LV_[NP]MOS$}]
        if {$model < 0 || ![string match X* $first]} {
            error "$cell: cannot read \"[string trim $line]\""
        }
        lassign $words name drain gate source
        if {$model != 5} {
            error "$cell: $name has [expr {$model - 1}] nets before its model, not 4"
        }
        if {$gate in $constant_gates} {
            continue
        }
        if {[lindex $words $model] ne "SG13_LV_NMOS" || ($gate ni $inputs && $gate ne "GND")} {
            error "$cell: $name ([string tolower [lindex $words $model]]) is gated by $gate,\
                not by an input rail or GND"
        }
        lappend devices [list $name $drain $gate $source]
    }
    if {![llength $devices]} {
        error "$cell has no evaluation devices"
    }
    return $devices
}

# nets joined to start through the channels (drain source pairs, flat),
# never entering a blocked net
proc lisca::network::reach {channels start blocked} {
    set found [list $start]
    set queue [list $start]
    while {[llength $queue]} {
        set queue [lassign $queue net]
        foreach {one other} $channels {
            foreach {from to} [list $one $other $other $one] {
                if {$from eq $net && $to ni $found && $to ni $blocked} {
                    lappend found $to
                    lappend queue $to
                }
            }
        }
    }
    return $found
}

# Charged inner nodes by network, floating inner nodes and the number of off
# devices with 1 on one net and 0 on the other, for inputs a and b
proc lisca::network::state {devices function a b} {
    set f [expr {[apply $function $a $b] ? 1 : 0}]
    set literals [dict create A $a A_N [expr {!$a}] B $b B_N [expr {!$b}] GND 0]
    set fixed [dict create PC 1 GND 0 Y $f Y_N [expr {!$f}]]
    set on {}
    set tree {}
    set nets {}
    foreach device $devices {
        lassign $device name drain gate source
        lappend nets $drain $source
        if {[dict get $literals $gate]} {
            lappend on $drain $source
        }
        if {$gate ne "GND"} {
            lappend tree $drain $source
        }
    }

    # groups of joined nets
    set values [dict create]
    foreach net [lsort -unique $nets] {
        if {[dict exists $values $net]} {
            continue
        }
        set group [reach $on $net {}]
        set levels [dict create]
        foreach member $group {
            if {[dict exists $fixed $member]} {
                dict lappend levels [dict get $fixed $member] $member
            }
        }
        if {[dict size $levels] > 1} {
            error "state $a$b shorts [dict get $levels 1] to [dict get $levels 0]"
        }
        foreach member $group {
            dict set values $member [lindex [dict keys $levels] 0]
        }
    }

    # Networks by reach from PC and from GND, not through the rails.  Devices
    # gated by GND are left out because a leaker ties an inner node to the
    # other supply.
    set upper [reach $tree PC {GND Y Y_N}]
    set lower [reach $tree GND {PC Y Y_N}]
    set result [dict create f $f upper {} lower {} other {} floating {} full 0]
    foreach net [lsort -dictionary [dict keys $values]] {
        set value [dict get $values $net]
        if {![dict exists $fixed $net] && $value eq ""} {
            dict lappend result floating $net
        } elseif {![dict exists $fixed $net] && $value} {
            set side [expr {($net in $upper) + 2 * ($net in $lower)}]
            dict lappend result [lindex {other upper lower other} $side] $net
        }
    }

    # full-voltage off devices
    foreach device $devices {
        lassign $device name drain gate source
        set ends [list [dict get $values $drain] [dict get $values $source]]
        if {![dict get $literals $gate] && [lsort $ends] eq {0 1}} {
            dict incr result full
        }
    }
    return $result
}

proc lisca::network::line {a b result} {
    set groups {}
    set charged 0
    foreach side {upper lower other} {
        set nets [dict get $result $side]
        if {$side ne "other" || [llength $nets]} {
            lappend groups "$side [expr {[llength $nets] ? [join $nets] : "-"}]"
        }
        incr charged [llength $nets]
    }
    set floating [dict get $result floating]
    set text "state $a$b f=[dict get $result f] charged $charged ([join $groups {, }])"
    append text " floating [llength $floating] [expr {[llength $floating] ? "([join $floating]) " : ""}]"
    append text "full [dict get $result full]"
}

proc lisca::network::report {text cell function} {
    set devices [devices $text $cell]
    lmap {a b} {0 0 0 1 1 0 1 1} {line $a $b [state $devices $function $a $b]}
}

proc lisca::network::main {arguments} {
    variable functions
    lassign $arguments netlist cell name
    if {[llength $arguments] != 3 || ![dict exists $functions $name]} {
        error "usage: tclsh char/network.tcl NETLIST CELL FUNCTION ([join [dict keys $functions] {, }])"
    }
    set text [lisca::bench::read_file $netlist]
    if {[catch {report $text $cell [dict get $functions $name]} lines]} {
        error "$netlist: $lines"
    }
    puts [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {lisca::network::main $argv} message]} {
        puts stderr "network: $message"
        exit 1
    }
}
