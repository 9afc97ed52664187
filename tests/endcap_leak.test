# The end-cap bench against hand calculations on stand-in cells

package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build test endcap_leak]

# Runs char/endcap_leak.sp around a stand-in cell, as signoff would with the
# extracted one, and returns what it prints as leak_na
proc leak {stand_in vdd} {
    global root work
    file mkdir $work
    set deck [file join $work deck.sp]
    set bench [split [string trim [exec cat [file join $root char endcap_leak.sp]]] \n]
    set out [open $deck w]
    puts $out [lindex $bench 0]
    puts $out ".param vdd=$vdd"
    puts $out ".include [file join $root tests cases endcap $stand_in]"
    puts $out [join [lrange $bench 1 end] \n]
    close $out
    set init [open [file join $work .spiceinit] w]
    puts $init "set num_threads=1"
    close $init
    catch {exec sh -c "cd '$work' && ngspice -b deck.sp 2>&1"} log
    if {![regexp -line {^leak_na = (\S+)$} $log -> value]} {
        error "no leak_na line in the bench output"
    }
    if {![regexp {^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$} $value]} {
        error "leak_na is not a number: $value"
    }
    return $value
}

test endcap-1 {1.2 V across 1.2 MOhm reads 1000 nA} -body {
    expr {abs([leak resistive_endcap.sp 1.2] - 1000.0) < 1e-3}
} -result 1

test endcap-2 {the figure scales with the supply, 1.08 V reads 900 nA} -body {
    expr {abs([leak resistive_endcap.sp 1.08] - 900.0) < 1e-3}
} -result 1

test endcap-3 {a cell with no DC path reads zero} -body {
    expr {abs([leak open_endcap.sp 1.2]) < 1e-6}
} -result 1

test endcap-4 {a stand-in that does not define the cell fails the run} -body {
    leak missing_endcap.sp 1.2
} -returnCodes error -result {no leak_na line in the bench output}

set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
exit $failed
