# Tests of char/mismatch_probe.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set probe [file join $root char mismatch_probe.tcl]
set cases [file join $root tests cases probe]
set work [file join $root build test mismatch_probe]

source $probe

# Known misses stay off unless asked for with -constraints knownMiss
testConstraint knownMiss [expr {"knownMiss" in [configure -constraints]}]

# expected is {target tolerance}: the value lies within the relative tolerance
proc near_match {expected actual} {
    lassign $expected target tolerance
    expr {abs($actual / $target - 1) < $tolerance}
}
customMatch near near_match

# expected is {targets tolerance}: no value lies within it of any target
proc far_match {expected actual} {
    lassign $expected targets tolerance
    foreach value $actual {
        foreach target $targets {
            if {abs($value / $target - 1) < $tolerance} {
                return 0
            }
        }
    }
    return 1
}
customMatch far far_match

# expected is {low high}: low <= value < high
proc range_match {expected actual} {
    lassign $expected low high
    expr {$actual >= $low && $actual < $high}
}
customMatch range range_match

file delete -force $work
file mkdir $work

# log parsing
set pair {xp1 sg13_lv_pmos xp2 sg13_lv_pmos}

proc case_log {name} {
    global cases
    file join $cases $name.out
}

test parse-1 {a good log gives its print values, not the meas echoes} -body {
    lisca::probe::parse [case_log good] $pair 3
} -result [dict create \
    energies {2.500000000000000e-15 2.625000000000000e-15 2.750000000000000e-15 2.562500000000000e-15} \
    holds [list \
        {-2.70000000000000e-06 1.199995000000000e+00} {1.199995000000000e+00 -2.50000000000000e-06} \
        {1.199995000000000e+00 -2.50000000000000e-06} {-2.70000000000000e-06 1.199995000000000e+00}] \
    residues [list \
        {-9.80000000000000e-04 3.670000000000000e-01} {3.780000000000000e-01 -4.70000000000000e-04} \
        {3.780000000000000e-01 -4.70000000000000e-04} {-9.80000000000000e-04 3.670000000000000e-01}] \
    devices [dict create \
        xp1 {9.500000000000000e-03 9.950000000000000e-01 4.950000000000000e-07 1.320000000000000e-07} \
        xp2 {-2.00000000000000e-03 1.030000000000000e+00 4.960000000000000e-07 1.290000000000000e-07}]]

test parse-2 {a missing log fails} -body {
    lisca::probe::parse [file join $work no_such_run ngspice.log] $pair 3
} -returnCodes error -match glob -result {ngspice log * is missing}

test parse-3 {a log without one energy print fails, though meas echoed it} -body {
    lisca::probe::parse [case_log no_energy] $pair 3
} -returnCodes error -match glob -result {*no_energy.out: no lisca_energy_5}

test parse-4 {a nan energy fails} -body {
    lisca::probe::parse [case_log nan] $pair 3
} -returnCodes error -match glob -result {*nan.out: lisca_energy_4 is "nan"}

test parse-5 {a log cut inside cycle 4 fails} -body {
    lisca::probe::parse [case_log truncated] $pair 3
} -returnCodes error -match glob -result {*truncated.out: no lisca_residue_y_n_4}

test parse-6 {a seed line naming another seed fails} -body {
    lisca::probe::parse [case_log wrong_seed] $pair 3
} -returnCodes error -match glob -result {*wrong_seed.out: ngspice did not report seed 3}

test parse-7 {a log without its seed line fails} -body {
    lisca::probe::parse [case_log no_seed] $pair 3
} -returnCodes error -match glob -result {*no_seed.out: ngspice did not report seed 3}

test parse-8 {a log without its seed line passes for the nominal run} -body {
    dict get [lisca::probe::parse [case_log no_seed] $pair 0] energies
} -result {2.500000000000000e-15 2.625000000000000e-15 2.750000000000000e-15 2.562500000000000e-15}

test parse-9 {a garbled number fails} -body {
    lisca::probe::parse [case_log garbled] $pair 3
} -returnCodes error -match glob -result {*garbled.out: lisca_energy_6 is "2.5625O0000000000e-15"}

test parse-10 {a log of a run that did not read its .spiceinit fails} -body {
    lisca::probe::parse [case_log no_spiceinit] $pair 3
} -returnCodes error -match glob -result {*no_spiceinit.out: the run folder's .spiceinit was not read}

test parse-11 {an energy printed twice fails} -body {
    lisca::probe::parse [case_log twice] $pair 3
} -returnCodes error -match glob -result {*twice.out: lisca_energy_3 printed twice}

test parse-12 {a device the log does not print fails} -body {
    lisca::probe::parse [case_log good] [concat $pair xn1 sg13_lv_nmos] 3
} -returnCodes error -match glob -result {*good.out: no @n.xdut.xn1.nsg13_lv_nmos\[delvto\]}

# The cut falls inside the last printed value, which still reads as a number.
test parse-13 {a log cut inside its last value fails} -constraints knownMiss -body {
    lisca::probe::parse [case_log truncated_value] $pair 3
} -returnCodes error -match glob -result {*truncated_value.out: *}

# worst of the two step runs
test figures-1 {the larger NED and NSD of the two step runs, in both orders} -body {
    set coarse [lisca::probe::parse [case_log good] $pair 3]
    set fine $coarse
    dict set fine energies {2.60e-15 2.61e-15 2.62e-15 2.65e-15}
    set forward [lisca::probe::figures $coarse $fine 1.2]
    set backward [lisca::probe::figures $fine $coarse 1.2]
    set energies [dict get $coarse energies]
    list \
        [expr {[dict get $forward ned_pct] == [lisca::energy::ned_pct $energies]}] \
        [expr {[dict get $backward ned_pct] == [lisca::energy::ned_pct $energies]}] \
        [expr {[dict get $forward nsd_pct] == [lisca::energy::nsd_pct $energies]}] \
        [expr {[dict get $backward nsd_pct] == [lisca::energy::nsd_pct $energies]}] \
        [expr {[dict get $forward ned_step_pct] == [dict get $backward ned_step_pct]}]
} -result {1 1 1 1 1}

# RC energy cross-check
#
# One trapezoid cycle on PC (or CS) into a series R and C: ramp up over T,
# hold, ramp down over T and settle.  Hold and settling are 10 RC each, so
# the capacitor ends the window empty and the source energy is the heat of
# both ramps.  The probe's own options, transient, power and meas lines are
# used, with its step rule (a fraction of a period of four ramps).
set ramp 250e-9
set cload 10e-15
set vdd 1.2

proc rc_deck {rail ratio divisor} {
    global ramp cload vdd
    set tau [expr {$ratio * $ramp}]
    set hold [expr {10 * $tau}]
    set stop [expr {2 * $ramp + 2 * $hold}]
    set step [expr {4 * $ramp / $divisor}]
    set sources [dict create pc 0 cs 0]
    dict set sources $rail "PULSE(0 $vdd 0 $ramp $ramp $hold 1)"

    set lines [list \
        "RC energy cross-check deck, generated by tests/mismatch_probe.test" \
        [lisca::probe::solver_options] \
        "" \
        "VPC pc 0 [dict get $sources pc]" \
        "VCS cs 0 [dict get $sources cs]" \
        "R1 $rail top [expr {$tau / $cload}]" \
        "C1 top 0 $cload" \
        "" \
        ".control" \
        {*}[lisca::probe::energy_setup $step $stop] \
        [lisca::probe::energy_measure 1 0 $stop] \
        "set numdgt=15" \
        "print lisca_energy_1" \
        ".endc" \
        ".end" \
        ""]
    return [join $lines \n]
}

# twice the closed-form loss of one ramp
proc rc_expected {ratio} {
    global cload vdd
    expr {2 * $ratio * $cload * $vdd ** 2 * (1 - $ratio * (1 - exp(-1.0 / $ratio)))}
}

set rc_runs {}
foreach ratio {0.04 0.5} {
    foreach divisor $lisca::probe::steps {
        lappend rc_runs [list pc $ratio $divisor]
    }
}
lappend rc_runs [list cs 0.04 [lindex $lisca::probe::steps 0]]

set rc_folders [dict create]
foreach run $rc_runs {
    lassign $run rail ratio divisor
    set folder [file join $work rc_${rail}_${ratio}_step$divisor]
    file mkdir $folder
    lisca::probe::write_file [file join $folder .spiceinit] \
        [lisca::probe::spiceinit [dict create osdi {}]]
    lisca::probe::write_file [file join $folder deck.cir] [rc_deck $rail $ratio $divisor]
    dict set rc_folders $run $folder
}
set rc_failed [catch {lisca::probe::run_all [dict values $rc_folders] 2} rc_message]

proc rc_ratio {rail ratio divisor} {
    global rc_failed rc_message rc_folders
    if {$rc_failed} {
        error $rc_message
    }
    set log [file join [dict get $rc_folders [list $rail $ratio $divisor]] ngspice.log]
    set energy [dict get [lisca::probe::read_log $log 0] lisca_energy_1]
    expr {$energy / [rc_expected $ratio]}
}

set case 0
foreach run $rc_runs {
    lassign $run rail ratio divisor
    test rc-[incr case] "[string toupper $rail] at RC/T = $ratio, step 1/$divisor,\
            within 1% of twice the one-ramp loss" -body {
        rc_ratio $rail $ratio $divisor
    } -match near -result {1.0 0.01}
}

test rc-[incr case] {no cycle energy within 1% of half or twice the closed form} -body {
    lmap run $rc_runs {rc_ratio {*}$run}
} -match far -result {{0.5 2.0} 0.01}

# nominal schematic run
set nominal_set [file join $work tt_1.2V_25C_1MHz_w1_nominal]
set nominal_failed [catch {
    exec [info nameofexecutable] $probe -nominal -jobs 2 -out build/test/mismatch_probe 2>@1
} nominal_output]

proc nominal_row {} {
    global nominal_failed nominal_output nominal_set
    if {$nominal_failed} {
        error $nominal_output
    }
    set lines [split [string trim [lisca::probe::read_file \
        [file join $nominal_set samples.csv]]] \n]
    if {[llength $lines] != 3} {
        error "samples.csv has [llength $lines] lines, expected 3"
    }
    set header [split [lindex $lines 1] ,]
    set row [split [lindex $lines 2] ,]
    set figures [dict create]
    foreach name $header value $row {
        dict set figures $name $value
    }
    return $figures
}

test nominal-1 {the nominal run writes one generated row for seed 0} -body {
    set figures [nominal_row]
    set first [lindex [split [lisca::probe::read_file \
        [file join $nominal_set samples.csv]] \n] 0]
    list [string match "# generated by char/mismatch_probe.tcl *" $first] \
        [dict get $figures seed]
} -result {1 0}

test nominal-2 {nominal NED below 0.01%} -body {
    dict get [nominal_row] ned_pct
} -match range -result {0 0.01}

# within 2% of the study's nominal 2.594 fJ, so that CS held low (2.14 fJ) or
# an input falling a quarter early (2.37 fJ) shows
test nominal-3 {nominal Eav within 2% of 2.594 fJ} -body {
    dict get [nominal_row] eav_fj
} -match range -result {2.542 2.646}

set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
exit $failed
