#!/usr/bin/env tclsh
# Highest PC frequency of one adiabatic cell: usage tclsh char/fmax.tcl CELL

package require Tcl 8.6

namespace eval lisca::fmaxbench {
    variable here [file dirname [file normalize [info script]]]

    variable light_settings {
        {options "method=gear reltol=1e-4" first_step 1e-5}
        {options "method=gear reltol=1e-4" first_step 1}
    }
    variable divisor 200

    # geometric bisection between these frequencies (MHz)
    variable low_mhz  10
    variable high_mhz 4000
    variable steps    8

    # a rail is high above this share of VDD at mid-hold, low below the other
    variable high_share 0.9
    variable low_share  0.1
}

source [file join $lisca::fmaxbench::here energy.tcl]

# Every measured cycle must put its true rail high and its false rail low
# at mid-hold.  Returns the number of cycles that do not.
proc lisca::fmaxbench::misses {outputs ys y_ns vdd} {
    variable high_share
    variable low_share
    set count 0
    foreach pair [lisca::energybench::rail_pairs $outputs $ys $y_ns] {
        lassign $pair high low
        if {!($high > $high_share * $vdd && $low < $low_share * $vdd)} {
            incr count
        }
    }
    return $count
}

proc lisca::fmaxbench::evaluates {run folder freq_mhz} {
    variable light_settings
    variable divisor
    dict set run period [expr {1e-6 / $freq_mhz}]
    dict set run settings $light_settings
    dict set run divisor $divisor
    set readings [lisca::energybench::simulate $run \
        [file join $folder [format %.6gMHz $freq_mhz]]]
    set plan [dict get $run plan]
    set count [misses [lisca::energybench::measured_outputs $plan] \
        [dict get $readings y] [dict get $readings y_n] [dict get $run vdd]]
    return [expr {$count == 0}]
}

# The bottom of the range must pass and the top must fail, or the search
# has nothing to stand on.  Returns the highest passing and the lowest
# failing frequency, each of them simulated.
proc lisca::fmaxbench::search {run folder} {
    variable low_mhz
    variable high_mhz
    variable steps
    if {![evaluates $run $folder $low_mhz]} {
        error "the cell does not evaluate at $low_mhz MHz, the bottom of the search"
    }
    set low $low_mhz
    set high $high_mhz
    for {set step 0} {$step < $steps} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[evaluates $run $folder $middle]} {
            set low $middle
        } else {
            set high $middle
        }
    }
    if {$high == $high_mhz && [evaluates $run $folder $high_mhz]} {
        error "the cell still evaluates at $high_mhz MHz, the top of the search"
    }
    return [list $low $high]
}

proc lisca::fmaxbench::main {arguments} {
    set line [lisca::bench::command_line $arguments \
        "usage: tclsh char/fmax.tcl ?-as CELL? ?-cs-rise SHARE? CELL"]
    set run [lisca::energybench::signoff_run $line fmax]
    lassign [search $run [lisca::bench::path_setting DIR]] pass fail
    puts [lisca::bench::report [dict create fmax_mhz $pass fail_mhz $fail]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {lisca::fmaxbench::main $argv} message]} {
        puts stderr "fmax: $message"
        exit 1
    }
}
