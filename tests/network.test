# Tests of char/network.tcl against switch-level counts read off each netlist

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases network]
set study [file join $root study andnand]
set script [file join $root char network.tcl]

source $script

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

proc devices {path cell} {
    lisca::network::devices [lisca::bench::read_file $path] $cell
}

# charged inner nodes, floating nodes and full-voltage off devices of one state
proc counts {path cell function a b} {
    set result [lisca::network::state [devices $path $cell] \
        [dict get $lisca::network::functions $function] $a $b]
    dict with result {}
    list [concat $upper $lower $other] $floating $full
}

# full-voltage off devices of every state, 00 01 10 11
proc full {path cell function} {
    lmap {a b} {0 0 0 1 1 0 1 1} {lindex [counts $path $cell $function $a $b] 2}
}

# study netlists

# 01: A_N and B on.  PC-UAN-Y_N-LA is high and UA-Y-LAN-GND low, so UAN and
# LA are charged.  Off with 1 against 0: XU1 (PC, UA), XU4 (UA, Y_N),
# XL1 (LA, GND) and XL4 (Y, LA), four.
# 11: A and B on, Y high.  PC-UA-Y-LAN is high and UAN-Y_N-LA-GND low, so
# UA and LAN are charged.  Off with 1 against 0: XU2 (PC, UAN), XU4 (UA,
# Y_N), XL2 (LAN, GND) and XL4 (Y, LA), four.
# 00 and 10 put PC-UA-UAN-Y_N high and LA-LAN-Y-GND low, leaving XU3 and XL3.
test network-1 {the AND/NAND tree's full-voltage count is 2 plus twice B} -body {
    run [file join $study study_andnand_tree.spice] study_andnand_tree and
} -result [list 0 [list \
    "state 00 f=0 charged 2 (upper UA UAN, lower -) floating 0 full 2" \
    "state 01 f=0 charged 2 (upper UAN, lower LA) floating 0 full 4" \
    "state 10 f=0 charged 2 (upper UA UAN, lower -) floating 0 full 2" \
    "state 11 f=1 charged 2 (upper UA, lower LAN) floating 0 full 4"]]

# A leaker holds the full rail when its upper node is high (XD1, XD2) or
# its lower node is low (XD3, XD4).  That adds four to the tree's 2 in 00
# and 10, and two to its 4 in 01 (XD2, XD4) and 11 (XD1, XD3).
test network-2 {the tree with leakers holds six full-voltage off devices in every state} -body {
    full [file join $study study_andnand_leak.spice] study_andnand_leak and
} -result {6 6 6 6}

test network-3 {the leakers leave the charged nodes of the tree} -body {
    lmap {a b} {0 0 0 1 1 0 1 1} {
        lindex [counts [file join $study study_andnand_leak.spice] study_andnand_leak and $a $b] 0
    }
} -result {{UA UAN} {UAN LA} {UA UAN} {UA LAN}}

# 00: PC-UAN-Y_N-LA high and UA-Y-LAN-GND low, and every off device of the
# six (XU1, XU3, XU5, XL1, XL3, XL5) spans the two groups.
test network-4 {XOR/XNOR charges two nodes and holds six full in every state} -body {
    lmap {a b} {0 0 0 1 1 0 1 1} {
        lassign [counts [file join $study study_xorxnor_tree.spice] study_xorxnor_tree xor $a $b] \
            charged floating full
        list [llength $charged] [llength $floating] $full
    }
} -result {{2 0 6} {2 0 6} {2 0 6} {2 0 6}}

# states 01 and 10 with the roots exchanged

test network-5 {with A at the root, 01 holds four full-voltage off devices and 10 two} -body {
    set tree [file join $study study_andnand_tree.spice]
    list [counts $tree study_andnand_tree and 0 1] [counts $tree study_andnand_tree and 1 0]
} -result {{{UAN LA} {} 4} {{UA UAN} {} 2}}

test network-6 {with B at the root, 01 holds two and 10 four} -body {
    set tree [file join $cases and_broot.spice]
    list [counts $tree and_broot and 0 1] [counts $tree and_broot and 1 0]
} -result {{{UB UBN} {} 2} {{UBN LB} {} 4}}

# a stack from PC to GND, drawn both ways

test network-7 {an inner node joined to nothing floats} -body {
    counts [file join $cases stack.spice] stack_down and 0 0
} -result {{} X 0}

test network-8 {an off device counts with the high net on either end} -body {
    set stack [file join $cases stack.spice]
    list [counts $stack stack_down and 0 1] [counts $stack stack_up and 0 1]
} -result {{{} {} 1} {{} {} 1}}

test network-9 {a node on a path from both supplies is charged in neither network} -body {
    lisca::network::line 1 0 [lisca::network::state [devices [file join $cases stack.spice] stack_down] \
        [dict get $lisca::network::functions and] 1 0]
} -result {state 10 f=0 charged 1 (upper -, lower -, other X) floating 0 full 1}

test network-10 {a short from PC to GND fails in state 11, drawn from PC down} -body {
    counts [file join $cases stack.spice] stack_down and 1 1
} -returnCodes error -result {state 11 shorts PC to GND}

test network-11 {a short from PC to GND fails in state 11, drawn from GND up} -body {
    counts [file join $cases stack.spice] stack_up and 1 1
} -returnCodes error -result {state 11 shorts PC to GND}

test network-12 {the program stops on the short with no partial report} -body {
    run [file join $cases stack.spice] stack_down and
} -result [list 1 [list "network: [file join $cases stack.spice]: state 11 shorts PC to GND"]]

# netlists that cannot be read

test network-13 {a missing netlist fails} -body {
    run [file join $cases absent.spice] and_broot and
} -result [list 1 [list "network: [file join $cases absent.spice] is missing"]]

test network-14 {a missing subcircuit fails} -body {
    run [file join $cases and_broot.spice] and_aroot and
} -result [list 1 [list "network: [file join $cases and_broot.spice]: no subcircuit and_aroot"]]

test network-15 {a device line with too few nets fails} -body {
    devices [file join $cases garbled.spice] garbled
} -returnCodes error -result {garbled: XU3 has 3 nets before its model, not 4}

test network-16 {a device gated by a net that is no input rail fails} -body {
    devices [file join $cases enable_gate.spice] enable_gate
} -returnCodes error -result {enable_gate: XU2 (sg13_lv_nmos) is gated by EN, not by an input rail or GND}

test network-17 {an unknown function name fails with the usage} -body {
    run [file join $cases and_broot.spice] and_broot nand
} -result {1 {{network: usage: tclsh char/network.tcl NETLIST CELL FUNCTION (and, or, xor)}}}

set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
exit $failed
