# Four-phase Verilog model of lisca_xorxnor_x1 in Icarus

package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build test xorxnor_model]

proc run_model {} {
    global root work
    file mkdir $work
    set vvp [file join $work xorxnor.vvp]
    exec iverilog -g2005 -DCELL=lisca_xorxnor_x1 -o $vvp \
        [file join $root tests cases model two_input_tb.v] \
        [file join $root cells lisca_xorxnor_x1 lisca_xorxnor_x1.v]
    set rails {}
    foreach line [split [exec vvp -n $vvp] \n] {
        if {[regexp {^(\S+) (hold|recover) Y=(\S) Y_N=(\S)$} $line -> name phase y y_n]} {
            dict set rails $name $phase "$y$y_n"
        }
    }
    return $rails
}

set rails [run_model]

test model-1 {Y = A ^ B in all four states} -body {
    lmap state {s00 s01 s10 s11} {dict get $rails $state hold}
} -result {01 10 10 01}

test model-2 {both rails fall to the null spacer after recovery} -body {
    lsort -unique [lmap state {s00 s01 s10 s11} {dict get $rails $state recover}]
} -result 00

test model-3 {a null pair on either input gives X on both rails} -body {
    lmap state {a_null b_null zero_null} {dict get $rails $state hold}
} -result {xx xx xx}

test model-4 {a both-high pair on either input gives X on both rails} -body {
    lmap state {a_high b_high} {dict get $rails $state hold}
} -result {xx xx}

test model-5 {a valid pair after an X cycle evaluates again} -body {
    dict get $rails after hold
} -result 01

test model-6 {every case printed both phases} -body {
    lsort [dict keys $rails]
} -result {a_high a_null after b_high b_null s00 s01 s10 s11 zero_null}

cleanupTests
