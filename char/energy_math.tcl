# Figures of a list of per-cycle energies: Eav, Emax, Emin, NED and NSD

package require Tcl 8.6

namespace eval lisca::energy {
    namespace export values eav emax emin ned_pct nsd_pct summary

    # plain decimal numbers only
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# Tcl's own number test accepts nan, inf, hex and octal, so every value is
# matched against a decimal pattern first and converted with scan, which
# reads "010" as ten.
proc lisca::energy::values {energies} {
    variable number_pattern

    if {[catch {llength $energies} count]} {
        error "energy list is not a Tcl list"
    }
    if {$count < 2} {
        error "need at least two energies, got $count"
    }

    set result {}
    foreach energy $energies {
        if {![regexp $number_pattern $energy]} {
            error "energy \"$energy\" is not a number"
        }
        set value [scan $energy %g]
        if {$value == Inf || $value == -Inf} {
            error "energy \"$energy\" is not finite"
        }
        lappend result $value
    }
    return $result
}

proc lisca::energy::eav {energies} {
    set values [values $energies]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

proc lisca::energy::emax {energies} {
    return [tcl::mathfunc::max {*}[values $energies]]
}

proc lisca::energy::emin {energies} {
    return [tcl::mathfunc::min {*}[values $energies]]
}

proc lisca::energy::ned_pct {energies} {
    set high [emax $energies]
    set low [emin $energies]
    if {$high <= 0} {
        error "Emax $high is not positive"
    }
    return [expr {100.0 * ($high - $low) / $high}]
}

# population standard deviation, divided by n
proc lisca::energy::nsd_pct {energies} {
    set values [values $energies]
    set high [tcl::mathfunc::max {*}$values]
    if {$high <= 0} {
        error "Emax $high is not positive"
    }
    set mean [eav $values]
    if {$mean <= 0} {
        error "Eav $mean is not positive"
    }

    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($squares / [llength $values])}]
    return [expr {100.0 * $sigma / $mean}]
}

proc lisca::energy::summary {energies} {
    return [dict create \
        n       [llength [values $energies]] \
        eav     [eav $energies] \
        emax    [emax $energies] \
        emin    [emin $energies] \
        ned_pct [ned_pct $energies] \
        nsd_pct [nsd_pct $energies]]
}

package provide lisca::energy 1.0
