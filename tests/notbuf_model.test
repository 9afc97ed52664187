# Four-phase Verilog model of lisca_notbuf_x1 in Icarus

package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build test notbuf_model]

proc run_model {} {
    global root work
    file mkdir $work
    set vvp [file join $work notbuf.vvp]
    exec iverilog -g2005 -o $vvp \
        [file join $root tests cases model notbuf_tb.v] \
        [file join $root cells lisca_notbuf_x1 lisca_notbuf_x1.v]
    set rails {}
    foreach line [split [exec vvp -n $vvp] \n] {
        if {[regexp {^(\S+) (hold|recover) Y=(\S) Y_N=(\S)$} $line -> name phase y y_n]} {
            dict set rails $name $phase "$y$y_n"
        }
    }
    return $rails
}

set rails [run_model]

test model-1 {a valid one holds Y high} -body {
    dict get $rails one hold
} -result 10

test model-2 {a valid zero holds Y_N high} -body {
    dict get $rails zero hold
} -result 01

test model-3 {both rails fall to the null spacer after recovery} -body {
    list [dict get $rails one recover] [dict get $rails zero recover]
} -result {00 00}

test model-4 {a null pair at evaluate gives X on both rails} -body {
    dict get $rails null hold
} -result xx

test model-5 {a both-high pair at evaluate gives X on both rails} -body {
    dict get $rails both_high hold
} -result xx

test model-6 {CS high while PC is high gives X} -body {
    dict get $rails cs_in_hold hold
} -result xx

test model-7 {a valid pair after an X cycle evaluates again} -body {
    dict get $rails after hold
} -result 01

test model-8 {every case printed both phases} -body {
    lsort [dict keys $rails]
} -result {after both_high cs_in_hold null one zero}

cleanupTests
