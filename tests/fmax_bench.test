# Tests of char/fmax.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build test fmax_bench]

source [file join $root char fmax.tcl]

# Known misses stay off unless asked for with -constraints knownMiss
testConstraint knownMiss [expr {"knownMiss" in [configure -constraints]}]

if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    set env(PDK_ROOT) /opt/pdk
}

file delete -force $work
file mkdir $work

set vdd 1.2

# rail levels at mid-hold
proc share {percent} {
    global vdd
    expr {$percent / 100.0 * $vdd}
}

test misses-1 {a true Y at 90.1% of VDD evaluates, at 89.9% it misses} -body {
    list \
        [lisca::fmaxbench::misses {1} [list [share 90.1]] {0} $vdd] \
        [lisca::fmaxbench::misses {1} [list [share 89.9]] {0} $vdd]
} -result {0 1}

test misses-2 {a true Y_N at 90.1% of VDD evaluates, at 89.9% it misses} -body {
    list \
        [lisca::fmaxbench::misses {0} {0} [list [share 90.1]] $vdd] \
        [lisca::fmaxbench::misses {0} {0} [list [share 89.9]] $vdd]
} -result {0 1}

test misses-3 {a false Y_N at 9.9% of VDD evaluates, at 10.1% it misses} -body {
    list \
        [lisca::fmaxbench::misses {1} [list $vdd] [list [share 9.9]] $vdd] \
        [lisca::fmaxbench::misses {1} [list $vdd] [list [share 10.1]] $vdd]
} -result {0 1}

test misses-4 {a false Y at 9.9% of VDD evaluates, at 10.1% it misses} -body {
    list \
        [lisca::fmaxbench::misses {0} [list [share 9.9]] [list $vdd] $vdd] \
        [lisca::fmaxbench::misses {0} [list [share 10.1]] [list $vdd] $vdd]
} -result {0 1}

test misses-5 {full rails of the wrong sense miss} -body {
    list \
        [lisca::fmaxbench::misses {1} {0} [list $vdd] $vdd] \
        [lisca::fmaxbench::misses {0} [list $vdd] {0} $vdd]
} -result {1 1}

set outputs {0 1 1 0}
set good_y [list 0 $vdd $vdd 0]
set good_y_n [list $vdd 0 0 $vdd]

test misses-6 {four good cycles miss none} -body {
    lisca::fmaxbench::misses $outputs $good_y $good_y_n $vdd
} -result 0

test misses-7 {one bad cycle is counted in first and in last place} -body {
    list \
        [lisca::fmaxbench::misses $outputs [lreplace $good_y 0 0 [share 10.1]] $good_y_n $vdd] \
        [lisca::fmaxbench::misses $outputs $good_y [lreplace $good_y_n end end [share 89.9]] $vdd]
} -result {1 1}

test misses-8 {no cycles fail} -body {
    lisca::fmaxbench::misses {} {} {} $vdd
} -returnCodes error -result {need one Y and one Y_N level for each cycle}

test misses-9 {one Y level short fails} -body {
    lisca::fmaxbench::misses $outputs [lrange $good_y 0 end-1] $good_y_n $vdd
} -returnCodes error -result {need one Y and one Y_N level for each cycle}

test misses-10 {one Y_N level short fails} -body {
    lisca::fmaxbench::misses $outputs $good_y [lrange $good_y_n 1 end] $vdd
} -returnCodes error -result {need one Y and one Y_N level for each cycle}

test misses-11 {a level that is not a number fails} -body {
    list \
        [catch {lisca::fmaxbench::misses $outputs [lreplace $good_y 0 0 nan] $good_y_n $vdd} first] \
        $first \
        [catch {lisca::fmaxbench::misses $outputs $good_y [lreplace $good_y_n end end 1.2V] $vdd} last] \
        $last
} -result {1 {rail level "nan" is not a number} 1 {rail level "1.2V" is not a number}}

# search over a stub
#
# The stub stands in for the light deck.  It passes below a chosen frequency
# and keeps a list of what it was asked.
set resolution [expr {($lisca::fmaxbench::high_mhz / double($lisca::fmaxbench::low_mhz))
    ** (1.0 / 2 ** $lisca::fmaxbench::steps)}]

proc stub_search {pass_below} {
    global asked
    set asked {}
    rename lisca::fmaxbench::evaluates lisca::fmaxbench::light_evaluates
    proc lisca::fmaxbench::evaluates {run folder freq_mhz} [string map [list @limit $pass_below] {
        lappend ::asked $freq_mhz [expr {$freq_mhz < @limit}]
        expr {$freq_mhz < @limit}
    }]
    set code [catch {lisca::fmaxbench::search {} {}} result options]
    rename lisca::fmaxbench::evaluates {}
    rename lisca::fmaxbench::light_evaluates lisca::fmaxbench::evaluates
    return -options $options $result
}

# pass < limit <= fail, and fail / pass is one step of the resolution
proc brackets {pass_below} {
    global resolution
    lassign [stub_search $pass_below] pass fail
    list [expr {$pass < $pass_below && $pass_below <= $fail}] \
        [expr {abs($fail / $pass / $resolution - 1) < 1e-9}]
}

test search-1 {the resolution of eight steps over 10 to 4000 MHz is 400^(1/256)} -body {
    expr {abs($resolution / 400 ** (1.0 / 256) - 1) < 1e-12}
} -result 1

test search-2 {a limit just above the bottom is bracketed within one step} -body {
    brackets 10.1
} -result {1 1}

test search-3 {a limit just below the top is bracketed within one step} -body {
    brackets 3990
} -result {1 1}

test search-4 {a limit inside the range is bracketed within one step} -body {
    brackets 1144
} -result {1 1}

test search-5 {a stub failing at 10 MHz fails the search} -body {
    stub_search 9.9
} -returnCodes error -result {the cell does not evaluate at 10 MHz, the bottom of the search}

test search-6 {the bottom is asked first, then eight midpoints} -body {
    stub_search 1144
    list [lindex $asked 0] [expr {[llength $asked] / 2}]
} -result {10 9}

# When every midpoint passes, the top is returned as the failing frequency
# without a run there.
test search-7 {the failing frequency that search returns was run and failed} -body {
    lassign [stub_search 3990] pass fail
    expr {[dict exists $asked $fail] && ![dict get $asked $fail]}
} -result 1

test search-8 {a stub still passing at 4000 MHz fails the search} -body {
    stub_search 4001
} -returnCodes error -result {the cell still evaluates at 4000 MHz, the top of the search}

test search-9 {the top is run only when no midpoint failed} -body {
    stub_search 1000
    set first [list [expr {[llength $asked] / 2}] [dict exists $asked 4000]]
    stub_search 3990
    list {*}$first [expr {[llength $asked] / 2}] [dict get $asked 4000]
} -result {9 0 10 0}

# light deck against a second simulation
#
# The search runs the light deck on the extracted NOT/BUF.  Its verdicts on
# either side of the bracket are then run again with the energy deck's tight
# options and its finer step.
proc notbuf_run {} {
    global env root vdd work
    set header [file join $work tt.lib]
    lisca::bench::write_file $header [join [list \
        "* tt, 25 C, 1.2 V" \
        ".lib $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt" \
        ".temp 25" \
        ".param vdd=$vdd" ""] \n]
    set env(SIGNOFF_NETLIST) [file join $root build extracted lisca_notbuf_x1.spice]
    set env(SIGNOFF_HEADER) $header
    set env(SIGNOFF_VDD) $vdd
    set env(SIGNOFF_CLOAD_FF) 10
    lisca::energybench::signoff_run [lisca::bench::command_line lisca_notbuf_x1 usage] fmax
}

# A search runs once; its result, or its error, goes to every test that reads it
set light_code [catch {
    set light_run [notbuf_run]
    lisca::fmaxbench::search $light_run [file join $work light]
} light_bracket]

proc light_bracket {} {
    global light_code light_bracket
    if {$light_code} {
        error $light_bracket
    }
    return $light_bracket
}

proc tight_misses {freq_mhz} {
    global light_run work
    set run $light_run
    dict set run period [expr {1e-6 / $freq_mhz}]
    dict set run settings $lisca::energybench::energy_settings
    dict set run divisor [tcl::mathfunc::max {*}$lisca::energybench::divisors]
    set readings [lisca::energybench::simulate $run \
        [file join $work tight [format %.6gMHz $freq_mhz]]]
    lisca::fmaxbench::misses [lisca::energybench::measured_outputs [dict get $run plan]] \
        [dict get $readings y] [dict get $readings y_n] [dict get $run vdd]
}

test light-1 {the light search brackets the NOT/BUF fmax within one step, above 10 MHz} -body {
    lassign [light_bracket] pass fail
    list [expr {$pass > $lisca::fmaxbench::low_mhz && $pass < $fail}] \
        [expr {abs($fail / $pass / $resolution - 1) < 1e-9}]
} -result {1 1}

test light-2 {the tight deck evaluates every cycle at the reported fmax} -body {
    tight_misses [lindex [light_bracket] 0]
} -result 0

test light-3 {the tight deck misses at least one cycle at the first failing frequency} -body {
    expr {[tight_misses [lindex [light_bracket] 1]] > 0}
} -result 1

set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
exit $failed
