# Tests of char/energy_math.tcl

package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file dirname [file normalize [info script]]]] \
    char energy_math.tcl]

# Closed-form list.  Every intermediate figure is a sum or ratio of small
# binary fractions, so any order of evaluation gives exactly these doubles.
set sorted {1 3 3 3 4 4 6 8}
set eav_expected  [expr {(1 + 3 + 3 + 3 + 4 + 4 + 6 + 8) / 8.0}]
set ned_expected  [expr {100.0 * (8 - 1) / 8}]
set nsd_expected  [expr {100.0 * sqrt((9 + 1 + 1 + 1 + 0 + 0 + 4 + 16) / 8.0) / 4.0}]

set orders [dict create \
    ascending          $sorted \
    descending         [lreverse $sorted] \
    largest_in_middle  {3 4 1 8 3 6 3 4} \
    smallest_in_middle {8 4 3 1 3 6 3 4}]

# closed form
test closed-form-1 {Eav of the closed-form list} -body {
    lisca::energy::eav $sorted
} -result $eav_expected

test closed-form-2 {NED of the closed-form list} -body {
    lisca::energy::ned_pct $sorted
} -result $ned_expected

test closed-form-3 {NSD of the closed-form list} -body {
    lisca::energy::nsd_pct $sorted
} -result $nsd_expected

test closed-form-4 {closed-form values as numbers} -body {
    list $eav_expected $ned_expected $nsd_expected
} -result {4.0 87.5 50.0}

test closed-form-5 {the same list in femtojoule units} -body {
    set scaled {}
    foreach value $sorted {
        lappend scaled [expr {$value * 2.0 ** -50}]
    }
    set figures [lisca::energy::summary $scaled]
    list [expr {[dict get $figures eav] == $eav_expected * 2.0 ** -50}] \
        [dict get $figures ned_pct] [dict get $figures nsd_pct]
} -result [list 1 $ned_expected $nsd_expected]

# order of the values
set case 0
dict for {name energies} $orders {
    incr case
    test order-$case "summary, $name" -body {
        lisca::energy::summary $energies
    } -result [dict create n 8 eav $eav_expected emax 8.0 emin 1.0 \
        ned_pct $ned_expected nsd_pct $nsd_expected]
}

test order-5 {Emax and Emin of two unequal values, both orders} -body {
    list [lisca::energy::emax {2.5e-15 2.6e-15}] \
        [lisca::energy::emax {2.6e-15 2.5e-15}] \
        [lisca::energy::emin {2.5e-15 2.6e-15}] \
        [lisca::energy::emin {2.6e-15 2.5e-15}]
} -result {2.6e-15 2.6e-15 2.5e-15 2.5e-15}

# length of the list
test count-1 {empty list fails} -body {
    lisca::energy::summary {}
} -returnCodes error -result {need at least two energies, got 0}

test count-2 {one value fails} -body {
    lisca::energy::ned_pct {2.6e-15}
} -returnCodes error -result {need at least two energies, got 1}

test count-3 {two values pass} -body {
    lisca::energy::ned_pct {3 4}
} -result 25.0

test count-4 {each figure refuses one value} -body {
    set codes {}
    foreach figure {eav emax emin ned_pct nsd_pct summary} {
        lappend codes [catch {lisca::energy::$figure {1.0}}]
    }
    set codes
} -result {1 1 1 1 1 1}

# bad values
set case 0
foreach bad {abc {} 1.5e 0x10 nan NaN inf -Inf 1e400 {1 2} 2,5 { 2.5}} {
    incr case
    test value-$case "\"$bad\" among good values fails" -body {
        lisca::energy::ned_pct [list 2.5 $bad 2.6]
    } -returnCodes error -match glob -result {energy "*" is not *}
}

set garbled "2.5 \{2.6"
test value-13 {garbled list fails} -body {
    lisca::energy::eav $garbled
} -returnCodes error -result {energy list is not a Tcl list}

test value-14 {leading zero reads as decimal} -body {
    lisca::energy::emax {010 9}
} -result 10.0

# sign of Emax and Eav
test sign-1 {Emax of zero fails} -body {
    lisca::energy::ned_pct {0 0}
} -returnCodes error -result {Emax 0.0 is not positive}

test sign-2 {negative Emax fails} -body {
    lisca::energy::ned_pct {-2 -1}
} -returnCodes error -result {Emax -1.0 is not positive}

test sign-3 {NSD with negative Emax fails} -body {
    lisca::energy::nsd_pct {-1 -2}
} -returnCodes error -result {Emax -1.0 is not positive}

test sign-4 {smallest positive Emax passes} -body {
    lisca::energy::ned_pct {0 4.9e-324}
} -result 100.0

test sign-5 {NSD with Eav of zero fails} -body {
    lisca::energy::nsd_pct {-1 1}
} -returnCodes error -result {Eav 0.0 is not positive}

test sign-6 {NSD with negative Eav fails} -body {
    lisca::energy::nsd_pct {-3 1}
} -returnCodes error -result {Eav -1.0 is not positive}

test sign-7 {summary fails where NSD fails} -body {
    lisca::energy::summary {-3 1}
} -returnCodes error -result {Eav -1.0 is not positive}

set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
exit $failed
