#!/usr/bin/env tclsh
# Spread of Eav over the gates of char/spread_2in.sp: usage tclsh char/spread.tcl ?LOG?

package require Tcl 8.6

namespace eval lisca::spread {
    variable here [file dirname [file normalize [info script]]]
    variable gates {andnand ornor xorxnor}
}

source [file join $lisca::spread::here bench.tcl]
source [file join $lisca::spread::here energy_math.tcl]

# Eav in fJ of every gate, as the deck prints it with print GATE_eav_fj.  A
# gate printed twice, not at all, or with a value that is not a positive
# number fails, and so does a log of a run that was cut short.
proc lisca::spread::eavs {text} {
    variable gates
    if {[regexp -line {^\s*tran simulation\(s\) aborted} $text]
            || [string match "*Timestep too small*" $text]} {
        error "the transient was aborted"
    }
    set result [dict create]
    foreach gate $gates {
        set found [regexp -all -inline -line "^${gate}_eav_fj = (\\S*)\\s*\$" $text]
        if {![llength $found]} {
            error "no ${gate}_eav_fj"
        }
        if {[llength $found] > 2} {
            error "${gate}_eav_fj printed [expr {[llength $found] / 2}] times"
        }
        set value [lindex $found 1]
        if {![lisca::bench::is_number $value]} {
            error "${gate}_eav_fj is \"$value\""
        }
        set value [scan $value %g]
        if {$value <= 0} {
            error "${gate}_eav_fj is $value, not positive"
        }
        dict set result $gate $value
    }
    return $result
}

# population standard deviation over the mean, in %
proc lisca::spread::spread_pct {eavs} {
    lisca::energy::nsd_pct [dict values $eavs]
}

proc lisca::spread::figures {text} {
    set eavs [eavs $text]
    set figures [dict create]
    dict for {gate eav} $eavs {
        dict set figures ${gate}_eav_fj $eav
    }
    dict set figures spread_pct [spread_pct $eavs]
    return $figures
}

proc lisca::spread::main {arguments} {
    if {[llength $arguments] > 1} {
        error "usage: tclsh char/spread.tcl ?LOG?"
    }
    if {[llength $arguments]} {
        set log [lindex $arguments 0]
    } else {
        set log [file join [lisca::bench::path_setting DIR] run.log]
    }
    puts [lisca::bench::report [figures [lisca::bench::read_file $log]]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {lisca::spread::main $argv} message]} {
        puts stderr "spread: $message"
        exit 1
    }
}
