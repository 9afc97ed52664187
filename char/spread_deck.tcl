#!/usr/bin/env tclsh
# Writes char/spread_2in.sp from the energy bench's plan, shape and solver
# settings: usage tclsh char/spread_deck.tcl ?-cells DIR? ?DECK?

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] energy.tcl]

namespace eval lisca::spreaddeck {
    variable root [file dirname $lisca::energybench::here]
    variable generator char/spread_deck.tcl

    # name in the deck, cell, and the energy bench's description of the gate
    variable gates {
        andnand lisca_andnand_x1 lisca_andnand_x1
        ornor   lisca_andnand_x1 lisca_ornor_x1
        xorxnor lisca_xorxnor_x1 lisca_xorxnor_x1
    }

    # The energy bench's third solver setting (abstol 1e-12), since a plain
    # deck cannot fall back from one setting to the next.  With the three
    # gates in one deck the first setting stopped with "Timestep too small"
    # at 4e-18 s (tt, 13.56 MHz, the XOR/XNOR study tree in place of the
    # cell).  Its options with a first step of 1/100 of the maximum step
    # stopped at the end of a CS rise (ss, 1 and 10 MHz, extracted cells).
    variable solver_setting 2
}

# A time in the deck: k periods, plus or minus one CS edge.  Every instant
# is written by this alone, so that breakpoints of different sources that
# mean one instant are one brace expression and one number in ngspice.
proc lisca::spreaddeck::time_text {k sign} {
    if {$k == 0} {
        return [dict get {-1 {{-edge}} 0 0 1 {{edge}}} $sign]
    }
    set text "[format %.10g $k]*period"
    switch -- $sign {
        -1 {append text -edge}
        1  {append text +edge}
    }
    return "{$text}"
}

proc lisca::spreaddeck::level_text {level} {
    if {abs($level) < 1e-12} {
        return 0
    }
    if {abs($level - 1) < 1e-12} {
        return "{vdd}"
    }
    error "level $level of the supply is neither 0 nor 1"
}

# Corners of a wave that has its corners on quarter periods.  `level` is a
# command prefix that gives the level at a time in periods; points inside
# a straight stretch are left out.
proc lisca::spreaddeck::quarter_corners {cycles level} {
    set samples {}
    for {set quarter 0} {$quarter <= 4 * $cycles} {incr quarter} {
        set time [expr {$quarter / 4.0}]
        lappend samples [list $time [{*}$level $time]]
    }
    set corners [list [lindex $samples 0]]
    for {set index 1} {$index < [llength $samples] - 1} {incr index} {
        lassign [lindex $samples $index-1] -> before
        lassign [lindex $samples $index] -> here
        lassign [lindex $samples $index+1] -> after
        if {$here - $before != $after - $here} {
            lappend corners [lindex $samples $index]
        }
    }
    lappend corners [lindex $samples end]
    lmap corner $corners {list {*}$corner 0}
}

# CS of each cycle: it starts to rise at cs_rise and has fallen at cs_high,
# with edges of {edge}
proc lisca::spreaddeck::cs_corners {shape cycles} {
    set rise [dict get $shape cs_rise]
    set high [dict get $shape cs_high]
    set corners [list {0 0 0}]
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        if {$cycle + $rise > 0} {
            lappend corners [list [expr {$cycle + $rise}] 0 0]
        }
        lappend corners \
            [list [expr {$cycle + $rise}] 1 1] \
            [list [expr {$cycle + $high}] 1 -1] \
            [list [expr {$cycle + $high}] 0 0]
    }
    return $corners
}

# PWL source, one line per cycle.  Corners are {time level sign}.
proc lisca::spreaddeck::pwl {name node corners} {
    set lines [list "$name $node 0 PWL("]
    set line {}
    set cycle 0
    foreach corner $corners {
        lassign $corner time level sign
        set here [expr {int(floor($time))}]
        if {$here != $cycle && [llength $line]} {
            lappend lines "+ [join $line]"
            set line {}
        }
        set cycle $here
        lappend line [time_text $time $sign] [level_text $level]
    }
    lappend lines "+ [join $line]" "+ )"
    return [join $lines \n]
}

proc lisca::spreaddeck::schematic_ports {cells cell} {
    lisca::bench::ports [file join $cells $cell $cell.spice] $cell
}

proc lisca::spreaddeck::deck {cells} {
    variable gates
    variable generator
    variable solver_setting

    set shape [lisca::bench::shape]
    set setting [lindex $lisca::energybench::energy_settings $solver_setting]
    set divisor [lindex $lisca::energybench::divisors end]

    # one plan for the shared inputs
    set plans {}
    foreach {gate cell as} $gates {
        set info [lisca::energybench::cell_info $as]
        lappend plans [lisca::energybench::plan [dict get $info inputs] [dict get $info function]]
    }
    set plan [lindex $plans 0]
    foreach other [lrange $plans 1 end] {
        foreach key {inputs states bits measured} {
            if {[dict get $other $key] ne [dict get $plan $key]} {
                error "the gates' plans differ in their $key"
            }
        }
    }
    set cycles [llength [dict get $plan states]]
    set measured [dict get $plan measured]
    set first [lindex $measured 0]
    set last [lindex $measured end]
    if {$last - $first + 1 != [llength $measured]} {
        error "the measured cycles $measured are not one run of cycles"
    }

    set lines [list \
        "* Two-input spread, AND/NAND, OR/NOR and XOR/XNOR on one phase, generated by $generator" \
        ".param period={1e-6/freq_mhz}" \
        ".param edge={min(50e-12, 0.005*period)}" \
        ".csparam period={period}" \
        ".options [dict get $setting options]" \
        "" \
        "* inputs from the phase before"]
    dict for {rail bits} [dict get $plan bits] {
        set level [list lisca::bench::rail_level $shape 1.0 1.0 0 $bits]
        lappend lines [pwl V$rail [string tolower $rail] [quarter_corners $cycles $level]]
    }
    lappend lines "VVNW vnw 0 {vdd}"

    set pc [quarter_corners $cycles [list lisca::bench::pc_level $shape 1.0 1.0 0]]
    set cs [cs_corners $shape $cycles]
    foreach {gate cell as} $gates {
        set info [lisca::energybench::cell_info $as]
        set exchange [expr {[dict exists $info exchange] && [dict get $info exchange]}]
        set nodes [dict map {pin node} [lisca::energybench::pin_nodes [dict get $info inputs] $exchange] {
            expr {$node in {pc cs y y_n} ? "${node}_$gate" : $node}
        }]
        set label [string toupper $gate]
        lappend lines "" "* [dict get {andnand AND/NAND ornor OR/NOR xorxnor XOR/XNOR} $gate]" \
            [pwl VPC_$label pc_$gate $pc] \
            [pwl VCS_$label cs_$gate $cs] \
            [lisca::bench::instance X$label $cell [schematic_ports $cells $cell] $nodes] \
            "CY_$label y_$gate 0 {cload_ff*1e-15}" \
            "CY_N_$label y_n_$gate 0 {cload_ff*1e-15}"
    }

    lappend lines "" \
        ".tran {[dict get $setting first_step]*period/$divisor} {[expr {$cycles + 0.05}]*period} 0 {period/$divisor}" \
        "" \
        ".control" \
        "run" \
        "set numdgt=15" \
        "let start = $first * period" \
        "let end = [expr {$last + 1}] * period"
    # One window over the measured cycles, divided by their number, is the
    # mean of the energy bench's windows.  $& gives six digits, which moves
    # a window edge by under 1e-5 of the period at the rows' frequencies, at
    # a time when PC is at 0 V and CS has only just started to rise.
    foreach {gate cell as} $gates {
        lappend lines \
            "let ${gate}_power = -(v(pc_$gate) * i(vpc_$gate) + v(cs_$gate) * i(vcs_$gate))" \
            "meas tran ${gate}_energy integ ${gate}_power from=\$&start to=\$&end" \
            "let ${gate}_eav_fj = 1e15 * ${gate}_energy / [llength $measured]" \
            "print ${gate}_eav_fj"
    }
    lappend lines ".endc" ".end" ""
    return [join $lines \n]
}

proc lisca::spreaddeck::main {arguments} {
    variable root
    set usage "usage: tclsh char/spread_deck.tcl ?-cells DIR? ?DECK?"
    set cells [file join $root cells]
    if {[lindex $arguments 0] eq "-cells"} {
        if {[llength $arguments] < 2} {
            error $usage
        }
        set cells [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
    }
    if {[llength $arguments] > 1 || [string match -* [lindex $arguments 0]]} {
        error $usage
    }
    set path [file join $root char spread_2in.sp]
    if {[llength $arguments]} {
        set path [lindex $arguments 0]
    }
    lisca::bench::write_file $path [deck $cells]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {lisca::spreaddeck::main $argv} message]} {
        puts stderr "spread_deck: $message"
        exit 1
    }
}
