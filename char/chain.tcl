#!/usr/bin/env tclsh
# Three-stage chain bench of one adiabatic cell: usage tclsh char/chain.tcl CELL

package require Tcl 8.6
package require csv

namespace eval lisca::chainbench {
    variable here [file dirname [file normalize [info script]]]
    variable generator char/chain.tcl

    variable stages 3
    variable settle 2

    # At the energy deck's abstol of 1e-15 the chain stops with "Timestep
    # too small" at CS edges whatever the step, chgtol or trtol.  Right after
    # a PWL corner the step falls to femtoseconds, where C dV/dt turns the
    # rounding of the node voltages into more branch current than abstol
    # allows, and every smaller step makes that worse.  abstol 1e-11 runs,
    # and trtol 3 brings the nominal NED at 1/2000 of the period from 0.011%
    # to 0.003% (ss, 1 MHz).  One of 40 mismatch samples in a sign-off run
    # still stopped with the first setting and ran with the second.
    variable settings {
        {options "method=gear chgtol=1e-20 abstol=1e-11 vntol=1e-9 reltol=1e-6 trtol=3" first_step 1}
        {options "method=gear chgtol=1e-20 abstol=1e-11 vntol=1e-9 reltol=1e-6" first_step 1}
        {options "method=gear chgtol=1e-20 abstol=1e-10 vntol=1e-9 reltol=1e-6 trtol=3" first_step 1}
    }
    variable divisors {2000 8000}

    # Devices of the middle stage whose charge in recovery is probed, found
    # in the extracted netlist by kind, gate and the two nets of the channel.
    # The charge counts out of the first net, the rail.
    variable probes {
        P1 {pmos Y_N Y PC}
        P2 {pmos Y Y_N PC}
        N3 {nmos A Y PC}
        N4 {nmos A_N Y_N PC}
        N5 {nmos A_N Y GND}
        N6 {nmos A Y_N GND}
    }
}

source [file join $lisca::chainbench::here energy.tcl]

# Input values per cycle of the first stage: settling cycles, then a de
# Bruijn order of order 3, so that every window of three bits occurs once.
# Window k is the middle stage's period for bit k, from the start of its
# idle to the end of its recovery, and holds bits k-1, k and k+1 in flight.
proc lisca::chainbench::plan {} {
    variable settle
    lassign [lisca::bench::symbol_order 2 3 $settle] lead line
    set bits [concat $lead $line]
    set windows {}
    for {set cycle [expr {$settle + 1}]} {$cycle < [llength $bits] - 1} {incr cycle} {
        lappend windows $cycle
    }
    return [dict create bits $bits windows $windows]
}

proc lisca::chainbench::window_name {plan window} {
    join [lrange [dict get $plan bits] $window-1 $window+1] ""
}

# The value that the middle stage evaluates in a window
proc lisca::chainbench::middle_value {plan window} {
    lindex [dict get $plan bits] $window
}

# Device lines of a subcircuit, as {name nets model} with the nets in
# netlist order (drain gate source bulk for a MOS)
proc lisca::chainbench::devices {text cell} {
    lassign [lisca::bench::subcircuit $text $cell] ports body
    set found {}
    foreach line $body {
        if {[regexp -nocase {^\s*(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\M} \
                $line -> name drain gate source bulk model]} {
            lappend found [list $name [string toupper [list $drain $gate $source $bulk]] \
                [string tolower $model]]
        }
    }
    return $found
}

# The bit that a stage recovers inside window k, and the end of that
# recovery in periods.  Stage s runs (s - 1) quarters behind the first, and
# the window is the middle stage's period, from k + 1/4 to k + 5/4.
proc lisca::chainbench::recovery {stage window} {
    set shift [expr {($stage - 1) * 0.25}]
    set cycle [expr {int(floor($window + 0.25 - $shift))}]
    return [list $cycle [expr {$cycle + 1 + $shift}]]
}

# The probed devices of the cell, by probe
proc lisca::chainbench::probe_devices {netlist cell} {
    variable probes
    if {[catch {devices [lisca::bench::read_file $netlist] $cell} devices]} {
        error "$netlist has $devices"
    }
    set found [dict create]
    dict for {probe description} $probes {
        lassign $description kind gate rail other
        set matches {}
        foreach device $devices {
            lassign $device name nets model
            lassign $nets drain device_gate source
            if {$model ne "sg13_lv_$kind" || $device_gate ne $gate
                    || [lsort [list $drain $source]] ne [lsort [list $rail $other]]} {
                continue
            }
            lappend matches [string tolower $name].n$model
        }
        if {![llength $matches]} {
            error "$netlist: no $kind device with gate $gate between $rail and $other in $cell"
        }
        dict set found $probe $matches
    }
    return $found
}

proc lisca::chainbench::is_mismatch {header} {
    regexp -line {^\.lib\s+\S+\s+\S*_mismatch\s*$} [lisca::bench::read_file $header]
}

proc lisca::chainbench::measure_names {plan} {
    variable stages
    variable probes
    set names {}
    foreach window [dict get $plan windows] {
        for {set stage 1} {$stage <= $stages} {incr stage} {
            lappend names lisca_pc${stage}_$window lisca_cs${stage}_$window lisca_residue${stage}_$window
        }
        lappend names lisca_all_$window lisca_high2_$window lisca_low2_$window \
            lisca_lowmax2_$window lisca_lowmin2_$window
        foreach probe [dict keys $probes] {
            lappend names lisca_q_[string tolower $probe]_$window
        }
    }
    return $names
}

# The deck.  `run` holds cell, ports, header, netlist, probed (the probed
# devices), vdd, period, cload_ff, divisor, settings, shape and the plan;
# `setting` is one of the settings.
proc lisca::chainbench::deck {run setting} {
    variable generator
    variable stages
    variable probes
    dict with run {}
    set options [dict get $setting options]
    set first_step [dict get $setting first_step]

    set bits [dict get $plan bits]
    set cycles [llength $bits]
    # a little past the last window, so that a measure at its end is inside
    set stop [lisca::bench::time_text [expr {($cycles - 0.5) * $period}]]
    set step [expr {$period / $divisor}]
    set shifts {-0.25}
    for {set stage 1} {$stage <= $stages} {incr stage} {
        lappend shifts [expr {($stage - 1) * 0.25}]
    }
    set times [lisca::bench::timebase $shape $period $cycles $shifts]
    set inverse [lmap bit $bits {expr {!$bit}}]

    set lines [list \
        [format "* %s chain bench at %g MHz, %g fF a rail, step 1/%d of the period, generated by %s" \
            $cell [expr {1e-6 / $period}] $cload_ff $divisor $generator] \
        ".include $header" \
        ".include $netlist" \
        ".options $options" \
        "" \
        [lisca::bench::pwl VA a $times [list lisca::bench::rail_level $shape $vdd $period 0 $bits]] \
        [lisca::bench::pwl VA_N a_n $times [list lisca::bench::rail_level $shape $vdd $period 0 $inverse]] \
        "VVNW vnw 0 $vdd"]

    set input [list a a_n]
    for {set stage 1} {$stage <= $stages} {incr stage} {
        set shift [expr {($stage - 1) * 0.25}]
        lappend lines \
            [lisca::bench::pwl VPC$stage pc$stage $times [list lisca::bench::pc_level $shape $vdd $period $shift]] \
            [lisca::bench::pwl VCS$stage cs$stage $times [list lisca::bench::cs_level $shape $vdd $period $shift]]
        set nodes [dict create A [lindex $input 0] A_N [lindex $input 1] Y y$stage Y_N y${stage}_n \
            PC pc$stage CS cs$stage VNW vnw GND 0]
        lappend lines [lisca::bench::instance XS$stage $cell $ports $nodes] \
            "CY$stage y$stage 0 ${cload_ff}f" \
            "CY${stage}_N y${stage}_n 0 ${cload_ff}f"
        set input [list y$stage y${stage}_n]
    }

    # The kit's OSDI model gives a device's channel current as ids, an
    # operating-point output kept only when saved by name.  ids is positive
    # whichever way the channel conducts, so the sign of the voltage across
    # it gives the direction.
    set saved {}
    dict for {probe devices} $probed {
        foreach device $devices {
            lappend saved "@n.xs2.$device\[ids\]"
        }
    }
    lappend lines "" ".control" "save all [join $saved]" \
        "tran [expr {$step * $first_step}] $stop 0 $step"
    set sources {}
    for {set stage 1} {$stage <= $stages} {incr stage} {
        lappend lines \
            "let lisca_ppc$stage = -v(pc$stage) * i(vpc$stage)" \
            "let lisca_pcs$stage = -v(cs$stage) * i(vcs$stage)"
        lappend sources "v(pc$stage) * i(vpc$stage)" "v(cs$stage) * i(vcs$stage)"
    }
    # one integral of all six sources, to check the stage shares against
    lappend lines "let lisca_pall = -([join $sources " + "])"
    set middle [dict create Y v(y2) Y_N v(y2_n) PC v(pc2) GND 0]
    dict for {probe devices} $probed {
        lassign [dict get $probes $probe] kind gate rail other
        set across "(2 * ([dict get $middle $rail] gt [dict get $middle $other]) - 1)"
        set terms [lmap device $devices {string cat "@n.xs2.$device\[ids\]"}]
        lappend lines "let lisca_i_[string tolower $probe] = ([join $terms " + "]) * $across"
    }

    foreach window [dict get $plan windows] {
        set start [lisca::bench::time_text [expr {($window + 0.25) * $period}]]
        set end [lisca::bench::time_text [expr {($window + 1.25) * $period}]]
        for {set stage 1} {$stage <= $stages} {incr stage} {
            lappend lines \
                "meas tran lisca_pc${stage}_$window integ lisca_ppc$stage from=$start to=$end" \
                "meas tran lisca_cs${stage}_$window integ lisca_pcs$stage from=$start to=$end"
        }
        lappend lines "meas tran lisca_all_$window integ lisca_pall from=$start to=$end"

        # the high rail of each stage at the end of its recovery inside the window
        for {set stage 1} {$stage <= $stages} {incr stage} {
            lassign [recovery $stage $window] cycle at
            set rail [expr {[lindex $bits $cycle] ? "y$stage" : "y${stage}_n"}]
            lappend lines "meas tran lisca_residue${stage}_$window find v($rail)\
                at=[lisca::bench::time_text [expr {$at * $period}]]"
        }

        # the middle stage's rails at its mid-hold, and its low rail through
        # its hold and recovery
        set value [lindex $bits $window]
        set high [expr {$value ? "y2" : "y2_n"}]
        set low [expr {$value ? "y2_n" : "y2"}]
        set middle_hold [lisca::bench::time_text [expr {($window + 0.875) * $period}]]
        set hold_start [lisca::bench::time_text [expr {($window + 0.75) * $period}]]
        lappend lines \
            "meas tran lisca_high2_$window find v($high) at=$middle_hold" \
            "meas tran lisca_low2_$window find v($low) at=$middle_hold" \
            "meas tran lisca_lowmax2_$window max v($low) from=$hold_start to=$end" \
            "meas tran lisca_lowmin2_$window min v($low) from=$hold_start to=$end"

        set recovery [lisca::bench::time_text [expr {($window + 1) * $period}]]
        foreach probe [dict keys $probes] {
            lappend lines "meas tran lisca_q_[string tolower $probe]_$window integ\
                lisca_i_[string tolower $probe] from=$recovery to=$end"
        }
    }
    lappend lines {*}[lisca::bench::deck_end [measure_names $plan]]
    return [join $lines \n]
}

proc lisca::chainbench::simulate {run folder} {
    variable generator
    lisca::bench::simulate lisca::chainbench $run $folder $generator
}

# Per-window readings: stage energies, residues and probe charges
proc lisca::chainbench::readings {plan log} {
    variable stages
    variable probes
    set values [lisca::bench::read_prints $log [measure_names $plan]]
    set result [dict create]
    foreach window [dict get $plan windows] {
        set total 0.0
        for {set stage 1} {$stage <= $stages} {incr stage} {
            set energy [expr {[dict get $values lisca_pc${stage}_$window]
                + [dict get $values lisca_cs${stage}_$window]}]
            dict lappend result stage$stage $energy
            dict lappend result residue$stage [dict get $values lisca_residue${stage}_$window]
            set total [expr {$total + $energy}]
        }
        dict lappend result energy $total
        dict lappend result all [dict get $values lisca_all_$window]
        foreach key {high2 low2 lowmax2 lowmin2} {
            dict lappend result $key [dict get $values lisca_${key}_$window]
        }
        foreach probe [dict keys $probes] {
            set key q_[string tolower $probe]
            dict lappend result $key [dict get $values lisca_${key}_$window]
        }
    }
    return $result
}

# (E(Y = 1) - E(Y = 0)) / Eav in %, the periods grouped by the value that the
# middle stage evaluates
proc lisca::chainbench::de_pct {energies groups} {
    set average [lisca::energy::eav $energies]
    if {$average <= 0} {
        error "Eav $average is not positive"
    }
    expr {100.0 * [lisca::energybench::difference $energies $groups] / $average}
}

# Figures of the chain from its run, and from the run at a quarter step
# where there is one
proc lisca::chainbench::figures {plan base {fine {}}} {
    variable stages
    variable probes
    set runs [list $base]
    if {[llength $fine]} {
        lappend runs $fine
    }
    set last [lindex $runs end]
    set energies [dict get $last energy]
    set groups [lmap window [dict get $plan windows] {middle_value $plan $window}]
    set neds [lmap run $runs {lisca::energy::ned_pct [dict get $run energy]}]
    set nsds [lmap run $runs {lisca::energy::nsd_pct [dict get $run energy]}]

    set figures [dict create \
        eav_fj  [expr {[lisca::energy::eav $energies] * 1e15}] \
        ned_pct [tcl::mathfunc::max {*}$neds] \
        nsd_pct [tcl::mathfunc::max {*}$nsds] \
        de_pct  [de_pct $energies $groups] \
        solver_setting [tcl::mathfunc::max {*}[lmap run $runs {lisca::energybench::attempt_of $run}]]]
    if {[llength $runs] == 2} {
        dict set figures ned_step_pct [expr {abs([lindex $neds 0] - [lindex $neds 1])}]
    }
    for {set stage 1} {$stage <= $stages} {incr stage} {
        dict set figures stage${stage}_fj [expr {[lisca::energy::eav [dict get $last stage$stage]] * 1e15}]
    }

    # the middle stage's worst swing and its low rail's extreme
    set swings [lmap high [dict get $last high2] low [dict get $last low2] {expr {$high - $low}}]
    dict set figures swing_mv [expr {1e3 * [tcl::mathfunc::min {*}$swings]}]
    dict set figures low_peak_mv [expr {1e3 * [lisca::energybench::low_peak \
        [dict get $last lowmax2] [dict get $last lowmin2]]}]

    # residues, grouped by the bit each stage recovered
    set windows [dict get $plan windows]
    for {set stage 1} {$stage <= $stages} {incr stage} {
        set values [dict get $last residue$stage]
        set recovered [lmap window $windows {
            lindex [dict get $plan bits] [lindex [recovery $stage $window] 0]
        }]
        dict set figures residue${stage}_mv [expr {[lisca::energy::eav $values] * 1e3}]
        dict set figures residue${stage}_d_mv [expr {[lisca::energybench::difference $values $recovered] * 1e3}]
    }
    foreach probe [dict keys $probes] {
        set key q_[string tolower $probe]
        set values [dict get $last $key]
        dict set figures ${key}_fc [expr {[lisca::energy::eav $values] * 1e15}]
        dict set figures ${key}_d_fc [expr {[lisca::energybench::difference $values $groups] * 1e15}]
    }
    foreach window $windows energy $energies {
        dict set figures e[window_name $plan $window]_fj [expr {$energy * 1e15}]
    }
    return $figures
}

proc lisca::chainbench::signoff_run {line} {
    variable settings
    set cell [dict get $line cell]
    set netlist [lisca::bench::path_setting NETLIST]
    return [dict create \
        cell     $cell \
        ports    [lisca::bench::ports $netlist $cell] \
        header   [lisca::bench::path_setting HEADER] \
        netlist  $netlist \
        probed   [probe_devices $netlist $cell] \
        vdd      [lisca::bench::setting VDD] \
        period   [expr {1e-6 / [lisca::bench::setting FREQ_MHZ]}] \
        cload_ff [lisca::bench::setting CLOAD_FF] \
        settings $settings \
        shape    [lisca::bench::shape cs_rise [dict get $line cs_rise]] \
        plan     [plan]]
}

# A mismatch sample runs at the base step only; nominal runs are repeated
# at a quarter of it
proc lisca::chainbench::measure {run folder} {
    variable divisors
    lassign $divisors coarse fine
    dict set run divisor $coarse
    set base [simulate $run [file join $folder step$coarse]]
    set repeat {}
    if {![is_mismatch [dict get $run header]]} {
        dict set run divisor $fine
        set repeat [simulate $run [file join $folder step$fine]]
    }
    return [figures [dict get $run plan] $base $repeat]
}

# The worst mismatch sample of each frequency in a sign-off run's
# values.csv, as {where value} by frequency
proc lisca::chainbench::worst_samples {values_csv row} {
    set text [lisca::bench::read_file $values_csv]
    set lines [split [string trim $text] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$values_csv: not a values.csv of signoff"
    }
    set worst [dict create]
    foreach line [lrange $lines 1 end] {
        if {[catch {csv::split $line} fields] || [llength $fields] != 5} {
            error "$values_csv: cannot read \"$line\""
        }
        lassign $fields name where value
        if {$name ne $row} {
            continue
        }
        if {![regexp {freq_mhz=(\S+) sample (\d+)$} $where -> frequency sample]} {
            error "$values_csv: $row at \"$where\" is no mismatch sample"
        }
        if {![lisca::bench::is_number $value]} {
            error "$values_csv: $row at \"$where\" is \"$value\""
        }
        if {![dict exists $worst $frequency] || $value > [lindex [dict get $worst $frequency] 1]} {
            dict set worst $frequency [list $where $value]
        }
    }
    if {![dict size $worst]} {
        error "$values_csv: no sample of $row"
    }
    return $worst
}

# A .param of a signoff header
proc lisca::chainbench::header_param {header name} {
    if {![regexp -line "^\\.param $name=(\\S+)\\s*\$" [lisca::bench::read_file $header] -> value]
            || ![lisca::bench::is_number $value]} {
        error "$header gives no $name"
    }
    return $value
}

# A figure read back from a log against the one the bench printed, which
# carries six significant digits (lisca::bench::report)
proc lisca::chainbench::same_as_printed {computed printed} {
    expr {[format %.6g $computed] eq [format %.6g $printed]}
}

# Runs the worst sample of each frequency of a sign-off run again at a
# quarter of its step, in a folder beside the sample's own, and prints both
# NEDs.  The sample keeps its header, so it keeps its seed, and its own run
# at the base step is read from its log.
proc lisca::chainbench::repeat_worst {cell run_folder} {
    variable divisors
    set bench [file join $run_folder spec chain_[string map {lisca_ ""} $cell]]
    set worst [worst_samples [file join $run_folder spec values.csv] \
        chain_[string map {lisca_ ""} $cell]_ned_mismatch]
    set lines {}
    foreach frequency [lsort -real [dict keys $worst]] {
        lassign [dict get $worst $frequency] where value
        set sample [file join $bench [string map {" " _ = _} $where]]
        set header [file join $sample header.spice]
        set ::env(SIGNOFF_HEADER) $header
        set ::env(SIGNOFF_NETLIST) [file join $sample cells.spice]
        foreach name {vdd freq_mhz cload_ff} {
            set ::env(SIGNOFF_[string toupper $name]) [header_param $header $name]
        }
        set run [signoff_run [lisca::bench::command_line $cell usage]]
        lassign $divisors coarse fine
        set attempts [lsort -dictionary [glob -nocomplain -directory [file join $sample step$coarse] attempt*]]
        if {![llength $attempts]} {
            error "$sample holds no run at 1/$coarse"
        }
        set base [readings [dict get $run plan] [file join [lindex $attempts end] ngspice.log]]
        dict set run divisor $fine
        set repeat [simulate $run [file join $sample repeat$fine]]
        set figures [figures [dict get $run plan] $base $repeat]
        set ned_base [lisca::energy::ned_pct [dict get $base energy]]
        set ned_fine [lisca::energy::ned_pct [dict get $repeat energy]]
        if {![same_as_printed $ned_base $value]} {
            error "$sample: its log gives NED $ned_base, values.csv $value"
        }
        lappend lines [format "worst sample at %s: ned_pct %.6g at 1/%d and %.6g at 1/%d of the\
            period, ned_step_pct %.6g" $where $ned_base $coarse $ned_fine $fine \
            [dict get $figures ned_step_pct]]
    }
    return [join $lines \n]
}

proc lisca::chainbench::main {arguments} {
    if {[llength $arguments] == 3 && [lindex $arguments 0] eq "-repeat"} {
        puts [repeat_worst [lindex $arguments 1] [lindex $arguments 2]]
        return
    }
    set line [lisca::bench::command_line $arguments \
        "usage: tclsh char/chain.tcl ?-cs-rise SHARE? CELL, or tclsh char/chain.tcl -repeat CELL RUN_FOLDER"]
    set folder [lisca::bench::path_setting DIR]
    puts [lisca::bench::report [measure [signoff_run $line] $folder]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {lisca::chainbench::main $argv} message]} {
        puts stderr "chain: $message"
        exit 1
    }
}
