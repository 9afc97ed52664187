# Tests of the two-input spread bench: char/spread.tcl, and char/spread_2in.sp
# as char/spread_deck.tcl writes it

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases spread]
set work [file join $root build test spread]

source [file join $root char spread_deck.tcl]
source [file join $root char spread.tcl]

# The cross-check with the energy bench takes about three minutes of one
# core, so it runs only with -constraints simulation
testConstraint simulation [expr {"simulation" in [configure -constraints]}]

if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    set env(PDK_ROOT) /opt/pdk
}

file delete -force $work
file mkdir $work

proc case_text {name} {
    global cases
    lisca::bench::read_file [file join $cases $name]
}

# good.log with each gate's Eav replaced
proc with_eavs {andnand ornor xorxnor} {
    set text [case_text good.log]
    foreach gate {andnand ornor xorxnor} {
        set value [format %.15e [set $gate]]
        regsub -line "^${gate}_eav_fj = .*\$" $text "${gate}_eav_fj = $value" text
    }
    return $text
}

# Runs the post script as signoff does, in the project's root with
# SIGNOFF_DIR set, and returns its exit code, output and error output
proc post {log} {
    global root cases work env
    set folder [file join $work post]
    file delete -force $folder
    file mkdir $folder
    if {$log ne ""} {
        file copy [file join $cases $log] [file join $folder run.log]
    }
    set saved [pwd]
    cd $root
    set env(SIGNOFF_DIR) $folder
    set code [catch {exec tclsh char/spread.tcl 2> [file join $folder post.err]} output]
    unset env(SIGNOFF_DIR)
    cd $saved
    list $code [expr {$code ? "" : $output}] [string trim [lisca::bench::read_file [file join $folder post.err]]]
}

# closed form: mean 7, deviations -1, -1 and 2, sigma sqrt(6 / 3)
set six_six_nine [expr {100.0 * sqrt(2.0) / 7}]

test closed-form-1 {6, 6 and 9 fJ give 100 sqrt(2) / 7 %} -body {
    lisca::spread::figures [case_text good.log]
} -result [dict create andnand_eav_fj 6.0 ornor_eav_fj 6.0 xorxnor_eav_fj 9.0 spread_pct $six_six_nine]

test closed-form-2 {the closed form as a number} -body {
    format %.10f $six_six_nine
} -result 20.2030508910

test closed-form-3 {the post script prints each gate's Eav and the spread} -body {
    post good.log
} -result [list 0 "andnand_eav_fj = 6\nornor_eav_fj = 6\nxorxnor_eav_fj = 9\nspread_pct = 20.2031" ""]

test closed-form-4 {equal energies give no spread} -body {
    lisca::spread::spread_pct [lisca::spread::eavs [with_eavs 5.25 5.25 5.25]]
} -result 0.0

# every order of 3, 6 and 9 fJ: mean 6, sigma sqrt(18 / 3)
set three_six_nine [expr {100.0 * sqrt(6.0) / 6}]
set case 0
foreach order {{3 6 9} {3 9 6} {6 3 9} {6 9 3} {9 3 6} {9 6 3}} {
    incr case
    test order-$case "3, 6 and 9 fJ as $order" -body {
        set figures [lisca::spread::figures [with_eavs {*}$order]]
        list [dict get $figures andnand_eav_fj] [dict get $figures ornor_eav_fj] \
            [dict get $figures xorxnor_eav_fj] [dict get $figures spread_pct]
    } -result [list {*}[lmap value $order {expr {double($value)}}] $three_six_nine]
}

test order-7 {the closed form of 3, 6 and 9 fJ as a number} -body {
    format %.10f $three_six_nine
} -result 40.8248290464

# missing and garbled output
test fail-1 {a gate missing from the output fails} -body {
    lisca::spread::figures [case_text missing.log]
} -returnCodes error -result {no xorxnor_eav_fj}

test fail-2 {the post script exits non-zero on a missing gate} -body {
    post missing.log
} -result {1 {} {spread: no xorxnor_eav_fj}}

test fail-3 {a garbled value fails} -body {
    lisca::spread::figures [case_text garbled.log]
} -returnCodes error -result {ornor_eav_fj is "6.000000000000000e+0O"}

test fail-4 {the post script exits non-zero on a garbled value} -body {
    post garbled.log
} -result {1 {} {spread: ornor_eav_fj is "6.000000000000000e+0O"}}

test fail-5 {nan fails} -body {
    lisca::spread::figures [case_text nan.log]
} -returnCodes error -result {andnand_eav_fj is "nan"}

test fail-6 {a gate printed twice fails} -body {
    lisca::spread::figures [case_text twice.log]
} -returnCodes error -result {andnand_eav_fj printed 2 times}

test fail-7 {a zero Eav fails} -body {
    lisca::spread::figures [case_text zero.log]
} -returnCodes error -result {xorxnor_eav_fj is 0.0, not positive}

test fail-8 {a negative Eav fails} -body {
    lisca::spread::figures [with_eavs 6 -6 9]
} -returnCodes error -result {ornor_eav_fj is -6.0, not positive}

test fail-9 {a run that stopped on "Timestep too small" fails} -body {
    lisca::spread::figures [case_text aborted.log]
} -returnCodes error -result {the transient was aborted}

test fail-10 {no run.log in SIGNOFF_DIR fails} -body {
    lindex [post ""] 0
} -result 1

test fail-11 {no SIGNOFF_DIR and no log fails} -body {
    set saved [array get env SIGNOFF_DIR]
    unset -nocomplain env(SIGNOFF_DIR)
    set code [catch {exec tclsh [file join $root char spread.tcl] 2>@1} message]
    array set env $saved
    list $code [lindex [split $message \n] 0]
} -result {1 {spread: SIGNOFF_DIR is not set}}

# the committed deck
set deck_text [lisca::bench::read_file [file join $root char spread_2in.sp]]

test deck-1 {the committed deck is what the generator writes from the cells' schematics} -body {
    expr {[lisca::spreaddeck::deck [file join $root cells]] eq $deck_text}
} -result 1

test deck-2 {the title line names the generator} -body {
    string match "* *generated by char/spread_deck.tcl" [lindex [split $deck_text \n] 0]
} -result 1

test deck-3 {the AND/NAND schematic has the port order that deck-4 expects} -body {
    lisca::bench::ports [file join $root cells lisca_andnand_x1 lisca_andnand_x1.spice] lisca_andnand_x1
} -result {A A_N B B_N Y Y_N PC CS VNW GND}

test deck-4 {OR/NOR has every rail pair exchanged at its pins, the others are wired straight} -body {
    regexp -all -inline -line {^X.*$} $deck_text
} -result [list \
    "XANDNAND a a_n b b_n y_andnand y_n_andnand pc_andnand cs_andnand vnw 0 lisca_andnand_x1" \
    "XORNOR a_n a b_n b y_n_ornor y_ornor pc_ornor cs_ornor vnw 0 lisca_andnand_x1" \
    "XXORXNOR a a_n b b_n y_xorxnor y_n_xorxnor pc_xorxnor cs_xorxnor vnw 0 lisca_xorxnor_x1"]

test deck-5 {10 fF from cload_ff on each output rail} -body {
    regexp -all -inline -line {^C.*$} $deck_text
} -result [list \
    "CY_ANDNAND y_andnand 0 {cload_ff*1e-15}" \
    "CY_N_ANDNAND y_n_andnand 0 {cload_ff*1e-15}" \
    "CY_ORNOR y_ornor 0 {cload_ff*1e-15}" \
    "CY_N_ORNOR y_n_ornor 0 {cload_ff*1e-15}" \
    "CY_XORXNOR y_xorxnor 0 {cload_ff*1e-15}" \
    "CY_N_XORXNOR y_n_xorxnor 0 {cload_ff*1e-15}"]

test deck-6 {the energy bench's third solver setting and a maximum step of 1/1000 of the period} -body {
    list [regexp -inline -line {^\.options .*$} $deck_text] [regexp -inline -line {^\.tran .*$} $deck_text]
} -result [list \
    [list ".options [dict get [lindex $lisca::energybench::energy_settings 2] options]"] \
    [list ".tran {1e-5*period/1000} {19.05*period} 0 {period/1000}"]]

test deck-7 {one window over the 16 measured cycles, 3 to 18} -body {
    list [regexp -all -inline -line {^let (?:start|end) = .*$} $deck_text] \
        [regexp -all -line {^let \w+_eav_fj = 1e15 \* \w+_energy / 16$} $deck_text] \
        [dict get [lisca::energybench::plan {A B} {{A B} {expr {$A && $B}}}] measured]
} -result {{{let start = 3 * period} {let end = 19 * period}} 3 {3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18}}

# PWL sources of the deck, name -> {time_text level_text ...}
proc deck_sources {text} {
    regsub -all {\n\+} $text " " text
    set sources [dict create]
    foreach {line name points} [regexp -all -inline -line {^(V\w+) \w+ 0 PWL\((.*)\)\s*$} $text] {
        dict set sources $name [regexp -all -inline {\S+} $points]
    }
    return $sources
}

proc time_value {text period edge} {
    if {$text eq "0"} {
        return 0.0
    }
    if {![regexp {^\{(?:([0-9.]+)\*period)?([-+]?edge)?\}$} $text -> periods sign]} {
        error "time \"$text\" is not of the form {K*period+edge}"
    }
    set time [expr {$periods eq "" ? 0.0 : $periods * $period}]
    if {$sign eq "-edge"} {
        set time [expr {$time - $edge}]
    } elseif {$sign ne ""} {
        set time [expr {$time + $edge}]
    }
    return $time
}

proc level_value {text vdd} {
    dict get [dict create 0 0.0 "{vdd}" $vdd] $text
}

# Every instant written once per source, in order, and two instants that
# are not one text at least 10 ps apart at every frequency of the rows
test time-1 {breakpoints that mean one instant are one expression} -body {
    set sources [deck_sources $deck_text]
    set problems {}
    foreach freq {1 10 13.56 100} {
        set period [expr {1e-6 / $freq}]
        set edge [expr {min(50e-12, 0.005 * $period)}]
        set instants [dict create]
        dict for {name points} $sources {
            set last -1.0
            foreach {time level} $points {
                set value [time_value $time $period $edge]
                if {$value <= $last} {
                    lappend problems "$name at $freq MHz: $time not after the point before"
                }
                set last $value
                dict set instants $time $value
            }
        }
        set sorted [lsort -real -stride 2 -index 1 [dict get $instants]]
        foreach {text value} [lrange $sorted 0 end-2] {next next_value} [lrange $sorted 2 end] {
            if {$next_value - $value < 10e-12} {
                lappend problems "$text and $next at $freq MHz are [expr {$next_value - $value}] s apart"
            }
        }
    }
    return $problems
} -result {}

test time-2 {ten sources: four input rails, and a PC and a CS for each gate} -body {
    lsort [dict keys [deck_sources $deck_text]]
} -result {VA VA_N VB VB_N VCS_ANDNAND VCS_ORNOR VCS_XORXNOR VPC_ANDNAND VPC_ORNOR VPC_XORXNOR}

# The deck's waveforms against the energy bench's levels at every corner and
# halfway between corners, at 13.56 MHz and 1.08 V
proc pwl_level {points time period edge vdd} {
    set previous {}
    foreach {time_text level_text} $points {
        set here [time_value $time_text $period $edge]
        set level [level_value $level_text $vdd]
        if {$time <= $here} {
            if {![llength $previous]} {
                return $level
            }
            lassign $previous before level_before
            return [expr {$level_before + ($level - $level_before) * ($time - $before) / ($here - $before)}]
        }
        set previous [list $here $level]
    }
    return [lindex $previous 1]
}

proc wave_error {name bench_level} {
    global deck_text
    set period [expr {1e-6 / 13.56}]
    set edge [expr {min(50e-12, 0.005 * $period)}]
    set vdd 1.08
    set points [dict get [deck_sources $deck_text] $name]
    set times {}
    dict for {other other_points} [deck_sources $deck_text] {
        foreach {time level} $other_points {
            lappend times [time_value $time $period $edge]
        }
    }
    set times [lsort -real -unique $times]
    set samples $times
    foreach before [lrange $times 0 end-1] after [lrange $times 1 end] {
        lappend samples [expr {($before + $after) / 2}]
    }
    set worst 0.0
    foreach time $samples {
        set error [expr {abs([pwl_level $points $time $period $edge $vdd] \
            - [{*}$bench_level $vdd $period 0 $time])}]
        set worst [expr {max($worst, $error)}]
    }
    return $worst
}

set shape [lisca::bench::shape]
set and_plan [lisca::energybench::plan {A B} {{A B} {expr {$A && $B}}}]

test wave-1 {each PC is the energy bench's PC} -body {
    lmap gate {ANDNAND ORNOR XORXNOR} {
        expr {[wave_error VPC_$gate [list lisca::bench::pc_level $shape]] < 1e-9}
    }
} -result {1 1 1}

test wave-2 {each CS is the energy bench's CS} -body {
    lmap gate {ANDNAND ORNOR XORXNOR} {
        expr {[wave_error VCS_$gate [list lisca::bench::cs_level $shape]] < 1e-9}
    }
} -result {1 1 1}

test wave-3 {the input rails follow the phase before in the energy bench's order} -body {
    lmap rail {A A_N B B_N} {
        set bits [dict get $and_plan bits $rail]
        expr {[wave_error V$rail [list apply {{shape bits vdd period shift time} {
            lisca::bench::rail_level $shape $vdd $period $shift $bits $time
        }} $shape $bits]] < 1e-9}
    }
} -result {1 1 1 1}

# Second simulation: the deck's AND/NAND and XOR/XNOR against the energy
# bench on the same extracted netlists at tt and 13.56 MHz
set extracted [file join $root build extracted]
set freq 13.56
set vdd 1.2
set cload_ff 10

proc tt_header {path} {
    global env vdd
    lisca::bench::write_file $path [join [list \
        "* tt, 25 C, $vdd V" \
        ".lib $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt" \
        ".temp 25" \
        ".param vdd=$vdd" ""] \n]
}

# The deck as signoff runs it: header, cells, the rows' parameters
proc spread_deck_eavs {folder} {
    global extracted deck_text freq cload_ff
    file delete -force $folder
    file mkdir $folder
    tt_header [file join $folder header.spice]
    set cells {}
    foreach cell {lisca_andnand_x1 lisca_xorxnor_x1} {
        lappend cells [lisca::bench::read_file [file join $extracted $cell.spice]]
    }
    lisca::bench::write_file [file join $folder cells.spice] [join $cells \n]
    set lines [split $deck_text \n]
    lisca::bench::write_file [file join $folder deck.cir] [join [list \
        [lindex $lines 0] \
        ".include header.spice" \
        ".include cells.spice" \
        ".param freq_mhz=$freq cload_ff=$cload_ff" \
        {*}[lrange $lines 1 end]] \n]
    lisca::bench::write_file [file join $folder .spiceinit] [lisca::bench::spiceinit tests/spread.test]
    set log [lisca::bench::run $folder]
    lisca::spread::eavs [lisca::bench::read_file $log]
}

# eav_fj of char/energy.tcl, which takes it from its run at 1/1000 of the period
proc energy_bench_eav {cell folder} {
    global extracted freq vdd cload_ff shape
    file mkdir $folder
    set header [file join $folder header.spice]
    tt_header $header
    set netlist [file join $extracted $cell.spice]
    set info [lisca::energybench::cell_info $cell]
    set run [dict create kind energy cell $cell \
        ports [lisca::bench::ports $netlist $cell] \
        header $header netlist $netlist vdd $vdd cload_ff $cload_ff \
        shape $shape exchange 0 \
        plan [lisca::energybench::plan [dict get $info inputs] [dict get $info function]] \
        period [expr {1e-6 / $freq}] divisor [lindex $lisca::energybench::divisors end] \
        settings $lisca::energybench::energy_settings]
    set readings [lisca::energybench::simulate $run [file join $folder step1000]]
    expr {[lisca::energy::eav [dict get $readings energy]] * 1e15}
}

proc compare {gate cell} {
    global work
    set deck [dict get [once deck {spread_deck_eavs [file join $work cross deck]}] $gate]
    set bench [energy_bench_eav $cell [file join $work cross $gate]]
    puts "$gate: deck $deck fJ, energy bench $bench fJ, [format %+.4f [expr {100 * ($deck / $bench - 1)}]]%"
    expr {abs($deck / $bench - 1) < 1e-3}
}

# the deck runs once for both tests
set results [dict create]
proc once {key script} {
    global results
    if {![dict exists $results $key]} {
        dict set results $key [list [catch {uplevel #0 $script} result] $result]
    }
    lassign [dict get $results $key] code result
    if {$code} {
        error $result
    }
    return $result
}

test cross-1 {AND/NAND Eav of the deck within 0.1% of the energy bench's eav_fj} -constraints simulation -body {
    compare andnand lisca_andnand_x1
} -result 1

test cross-2 {XOR/XNOR Eav of the deck within 0.1% of the energy bench's eav_fj} -constraints simulation -body {
    compare xorxnor lisca_xorxnor_x1
} -result 1

set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
exit $failed
