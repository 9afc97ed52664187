# Tests of char/balance.tcl, and Magic's own extraction of two cells beside it

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases balance]
set work [file join $root build test balance]
set script [file join $root char balance.tcl]

source $script

if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    set env(PDK_ROOT) /opt/pdk
}

file delete -force $work
file mkdir $work

# Runs the script as a program; returns the exit code and the output lines
proc run {args} {
    set code 0
    if {[catch {exec [info nameofexecutable] $::script {*}$args 2>@1} output options]} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set code [lindex $status 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $code [split $output \n]]
}

proc case {name} {
    file join $::cases $name
}

# the printed lines that match a pattern
proc lines {result pattern} {
    lsearch -all -inline -regexp [lindex $result 1] $pattern
}

# one printed row of a cell, as {C(true) C(complement) difference share}
proc row {result pair net} {
    set found [lines $result "^  $pair +$net "]
    if {[llength $found] != 1} {
        error "[llength $found] rows for $pair to $net"
    }
    lrange [lindex $found 0] 2 5
}

# capacitor values

test value-1 {SPICE scales and the farad unit} -body {
    lmap text {1.5f 1000a 0.00125p 1.25e-15 1fF 2E-15 .5F 3n 0} {
        format %.6g [lisca::balance::farads $text]
    }
} -result {1.5e-15 1e-15 1.25e-15 1.25e-15 1e-15 2e-15 5e-16 3e-09 0}

test value-2 {a value with a stray letter, a bare scale or another unit fails} -body {
    lmap text {1.7584e-1x f 1.5fC 1.5ohm nan 1,5f} {
        catch {lisca::balance::farads $text}
    }
} -result {1 1 1 1 1 1}

# a known difference on B_N, with capacitors written in either order and
# in several units

test known-1 {C(Y, B_N) 1.5 fF against C(Y_N, B_N) 1.0 fF gives +0.5 fF, 10% of the mean total} -body {
    set result [run [case bn_half.spice]]
    list [lindex $result 0] [row $result Y-Y_N B_N] [lines $result {^  largest}]
} -result {0 {1.5000 1.0000 +0.5000 +10.000} {{  largest: Y-Y_N to B_N, +0.5000 fF (+10.000%)}}}

test known-2 {the difference is exactly 0.5 fF} -body {
    set netlist [lisca::balance::read_netlist [case bn_half.spice]]
    foreach row [lisca::balance::rows $netlist] {
        if {[dict get $row pair] eq "Y-Y_N" && [dict get $row net] eq "B_N"} {
            set difference [dict get $row difference]
        }
    }
    expr {abs($difference - 0.5) < 1e-12}
} -result 1

test known-3 {rail totals count every capacitor on the rail, the split PC and the continued line too} -body {
    lines [run [case bn_half.spice]] {rail totals}
} -result {{  rail totals, fF: Y 5.2500, Y_N 4.7500, A 1.0000, A_N 1.0000, B 2.5000, B_N 2.5000}}

test known-4 {with Y and Y_N exchanged the sign turns} -body {
    set result [run [case bn_half_swapped.spice]]
    list [lindex $result 0] [row $result Y-Y_N B_N] [lines $result {^  largest}]
} -result {0 {1.0000 1.5000 -0.5000 -10.000} {{  largest: Y-Y_N to B_N, -0.5000 fF (-10.000%)}}}

test known-5 {the input pair rows see the same capacitors from the other side} -body {
    set result [run [case bn_half.spice]]
    list [row $result B-B_N Y] [row $result B-B_N Y_N] [row $result Y-Y_N B]
} -result {{1.2500 1.5000 -0.2500 -10.000} {1.2500 1.0000 +0.2500 +10.000} {1.2500 1.2500 +0.0000 +0.000}}

test known-6 {a port with no capacitor reads zero and says so} -body {
    set result [run [case one_side.spice]]
    list [lines $result {^  Y-Y_N +CS }] [lines $result {^  A-A_N +GND }] [lines $result {^  Y-Y_N +GND }]
} -result [list \
    {{  Y-Y_N   CS        0.2000     0.0000    +0.2000    +18.182   no capacitor to Y_N}} \
    {{  A-A_N   GND       0.0000     0.0000    +0.0000          -   no capacitor to A_N}} \
    {{  Y-Y_N   GND       0.0000     0.0000    +0.0000     +0.000   no capacitor to either rail}}]

test known-7 {a cell without B has no B rows} -body {
    set result [run [case worst_pc.spice]]
    list [llength [lines $result {^  (Y-Y_N|A-A_N|B-B_N) }]] \
        [llength [lines $result {^  (B-B_N +\S+|\S+ +B|\S+ +B_N) }]]
} -result {12 0}

# the largest difference, unequal in both orders

test worst-1 {the larger difference comes first} -body {
    lines [run [case worst_pc.spice]] {largest}
} -result {{  largest: Y-Y_N to PC, +0.4000 fF (+17.021%)} {largest overall: worst_pc Y-Y_N to PC, +0.4000 fF (+17.021%)}}

test worst-2 {the larger difference comes second, and is negative} -body {
    lines [run [case worst_gnd.spice]] {largest}
} -result {{  largest: Y-Y_N to GND, -0.4500 fF (-18.947%)} {largest overall: worst_gnd Y-Y_N to GND, -0.4500 fF (-18.947%)}}

test worst-3 {the largest of all cells, whichever netlist comes first} -body {
    list [lines [run [case worst_pc.spice] [case worst_gnd.spice]] {^largest}] \
        [lines [run [case worst_gnd.spice] [case worst_pc.spice]] {^largest}]
} -result [list {{largest overall: worst_gnd Y-Y_N to GND, -0.4500 fF (-18.947%)}} \
    {{largest overall: worst_gnd Y-Y_N to GND, -0.4500 fF (-18.947%)}}]

# netlists that cannot be read; each stops the report with no table

test input-1 {a net of the lists missing from the ports fails} -body {
    run [case no_vnw.spice]
} -result [list 1 [list "balance: [case no_vnw.spice]: no_vnw has no port VNW"]]

test input-2 {B without B_N fails} -body {
    run [case b_only.spice]
} -result [list 1 [list "balance: [case b_only.spice]: b_only has B but no port B_N"]]

test input-3 {a garbled capacitor value fails} -body {
    run [case garbled.spice]
} -result [list 1 [list "balance: [case garbled.spice]: cannot read capacitor line \"C1 Y_N PC 1.7584e-1x\""]]

test input-4 {a capacitor line without its value fails} -body {
    run [case short_line.spice]
} -result [list 1 [list "balance: [case short_line.spice]: cannot read capacitor line \"C1 Y_N PC\""]]

test input-5 {a resistor, which splits a rail into pieces, fails} -body {
    run [case resistor.spice]
} -result [list 1 [list "balance: [case resistor.spice]: cannot read \"R0 Y Y.n1 12.5\",\
    only devices and capacitors are expected"]]

test input-6 {a missing netlist fails, after a good one, with no partial report} -body {
    run [case bn_half.spice] [case absent.spice]
} -result [list 1 [list "balance: [case absent.spice] is missing"]]

test input-7 {a netlist with no subcircuit fails} -body {
    run [case no_subckt.spice]
} -result [list 1 [list "balance: [case no_subckt.spice] holds no subcircuit"]]

test input-8 {a netlist with two subcircuits fails} -body {
    run [case two_cells.spice]
} -result [list 1 [list "balance: [case two_cells.spice] holds 2 subcircuits, not one cell"]]

test input-9 {a netlist with no capacitor at all fails} -body {
    run [case no_capacitor.spice]
} -result [list 1 [list "balance: [case no_capacitor.spice]: no_capacitor has no wiring capacitors"]]

test input-10 {no netlist given fails with the usage} -body {
    run
} -result {1 {{balance: usage: tclsh char/balance.tcl NETLIST ...}}}

test input-11 {the extracted end-cap has no Y, so the Makefile leaves it out} -body {
    set netlist [file join $root build extracted lisca_endcap.spice]
    run $netlist
} -result [list 1 [list "balance: [file join $root build extracted lisca_endcap.spice]:\
    lisca_endcap has no port Y"]]

# Magic's own extraction
#
# The layout that signoff extracts, extracted again by Magic with every
# coupling capacitor kept, and read here with a parser of its own.  Returns
# C(P, Q) in fF for each pair of nets, keyed by the sorted pair.
proc magic_couplings {cell} {
    global root work env
    set folder [file join $work magic_$cell]
    file mkdir $folder
    set gds [file join $root build gds $cell.gds]
    if {![file readable $gds]} {
        error "$gds is missing"
    }
    set commands [open [file join $folder extract.tcl] w]
    puts $commands [join [list "gds read $gds" "load $cell" "select top cell" \
        "extract all" "ext2spice cthresh 0" "ext2spice" "quit -noprompt"] \n]
    close $commands
    set rc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set here [pwd]
    cd $folder
    set failed [catch {exec magic -dnull -noconsole -rcfile $rc extract.tcl > magic.log 2>@1} message]
    cd $here
    set netlist [file join $folder $cell.spice]
    if {$failed || ![file readable $netlist]} {
        error "Magic did not extract $cell in $folder: $message"
    }

    set units {"" 1e15 f 1 a 1e-3 p 1e3}
    set couplings [dict create]
    set channel [open $netlist r]
    foreach line [split [read $channel] \n] {
        if {![string match C* $line]} {
            continue
        }
        # Magic marks a capacitor on an unlabelled inner node **FLOATING
        if {![regexp {^C\d+ (\S+) (\S+) ([0-9.]+(?:e-?\d+)?)([fap]?)(?: \*\*FLOATING)?$} \
                $line -> first second number unit]} {
            close $channel
            error "cannot read \"$line\" in $netlist"
        }
        set key [lsort [list $first $second]]
        set value [expr {$number * [dict get $units $unit]}]
        if {[dict exists $couplings $key]} {
            set value [expr {$value + [dict get $couplings $key]}]
        }
        dict set couplings $key $value
    }
    close $channel
    return $couplings
}

proc magic_ff {couplings first second} {
    set key [lsort [list $first $second]]
    if {![dict exists $couplings $key]} {
        error "Magic gives no capacitor between $first and $second"
    }
    dict get $couplings $key
}

# 1 aF, far inside a factor of 2 and inside any pair of the cells' nets
# that could be taken for another
proc agrees {reported magic} {
    expr {abs($reported - $magic) <= 0.001}
}

test magic-1 {NOT/BUF: C(Y, PC), C(Y, GND) and C(Y_N, CS) as balance.tcl reports them and as Magic extracts them} -body {
    set magic [magic_couplings lisca_notbuf_x1]
    set result [run [file join $root build extracted lisca_notbuf_x1.spice]]
    set out {}
    foreach {net rail column} {PC Y 0 GND Y 0 CS Y_N 1} {
        set reported [lindex [row $result Y-Y_N $net] $column]
        set extracted [magic_ff $magic $rail $net]
        lappend out [agrees $reported $extracted]
    }
    set out
} -result {1 1 1}

test magic-2 {AND/NAND: the difference of Y and Y_N to GND and to PC, reported and extracted} -body {
    set magic [magic_couplings lisca_andnand_x1]
    set result [run [file join $root build extracted lisca_andnand_x1.spice]]
    set out {}
    foreach net {GND PC} {
        set reported [lindex [row $result Y-Y_N $net] 2]
        set extracted [expr {[magic_ff $magic Y $net] - [magic_ff $magic Y_N $net]}]
        lappend out [agrees $reported $extracted]
    }
    set out
} -result {1 1}

set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
exit $failed
