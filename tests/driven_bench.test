# Tests of char/driven.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build test driven_bench]

source [file join $root char driven.tcl]

if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    set env(PDK_ROOT) /opt/pdk
}

file delete -force $work
file mkdir $work

# nominal corner header, as signoff writes it
set vdd 1.2
set tt_header [file join $work tt.lib]
lisca::bench::write_file $tt_header [join [list \
    "* tt, 25 C, 1.2 V" \
    ".lib $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt" \
    ".temp 25" \
    ".param vdd=$vdd" ""] \n]

# the drivers as extracted, the cell as its schematic
set drivers [file join $root build extracted lisca_notbuf_x1.spice]
set schematic [file join $root cells lisca_andnand_x1 lisca_andnand_x1.spice]
set and_info [lisca::energybench::cell_info lisca_andnand_x1]
set plan [lisca::drivenbench::plan [dict get $and_info inputs] [dict get $and_info function]]

proc signoff_env {freq_mhz} {
    global env schematic tt_header vdd work
    set env(SIGNOFF_NETLIST) $schematic
    set env(SIGNOFF_HEADER) $tt_header
    set env(SIGNOFF_VDD) $vdd
    set env(SIGNOFF_FREQ_MHZ) $freq_mhz
    set env(SIGNOFF_CLOAD_FF) 10
    set env(SIGNOFF_DIR) $work
}

proc driven_run {arguments} {
    signoff_env 13.56
    set line [lisca::drivenbench::command_line $arguments usage]
    set run [lisca::drivenbench::signoff_run $line]
    dict set run divisor [lindex $lisca::chainbench::divisors 0]
    return $run
}

# A simulation runs once; its result, or its error, goes to every test that reads it
set results [dict create]
proc once {key script} {
    global results
    if {![dict exists $results $key]} {
        set code [catch {uplevel #0 $script} result]
        dict set results $key [list $code $result]
    }
    lassign [dict get $results $key] code result
    if {$code} {
        error $result
    }
    return $result
}

# plan and wiring

test plan-1 {sixteen windows, each transition of two inputs once} -body {
    set names [lmap cycle [dict get $plan measured] {lisca::energybench::transition $plan $cycle}]
    list [llength $names] [llength [lsort -unique $names]]
} -result {16 16}

test wire-1 {the cell's inputs come from the drivers' rails, on the second phase} -body {
    set nodes [lisca::drivenbench::cell_nodes {A B} 0]
    lmap pin {A A_N B B_N Y Y_N PC CS} {dict get $nodes $pin}
} -result {da da_n db db_n y y_n pc2 cs2}

test wire-2 {exchanged, every rail pair of the cell is turned round} -body {
    set nodes [lisca::drivenbench::cell_nodes {A B} 1]
    lmap pin {A A_N B B_N Y Y_N PC CS} {dict get $nodes $pin}
} -result {da_n da db_n db y_n y pc2 cs2}

test deck-1 {two drivers on the first phase, the cell on the second, every rail loaded} -body {
    set text [lisca::drivenbench::deck [driven_run [list -drivers $drivers lisca_andnand_x1]] \
        [lindex $lisca::chainbench::settings 0]]
    set instances [regexp -all -inline -line {^X\S+ .*$} $text]
    set loads [regexp -all -inline -line {^C\S+ (\S+) 0 10(?:\.0)?f$} $text]
    list $instances [lsort [lmap {line node} $loads {set node}]]
} -result {{{XDA a a_n da da_n pc1 cs1 vnw 0 lisca_notbuf_x1} {XDB b b_n db db_n pc1 cs1 vnw 0 lisca_notbuf_x1}\
    {XDUT da da_n db db_n y y_n pc2 cs2 vnw 0 lisca_andnand_x1}} {da da_n db db_n y y_n}}

test deck-2 {window k runs from the drivers' period start k T to (k + 1) T} -body {
    set run [driven_run [list -drivers $drivers lisca_andnand_x1]]
    set text [lisca::drivenbench::deck $run [lindex $lisca::chainbench::settings 0]]
    regexp -line {^meas tran lisca_pc1_5 integ lisca_ppc1 from=(\S+) to=(\S+)$} $text -> from to
    set period [dict get $run period]
    list [format %.6f [expr {$from / $period}]] [format %.6f [expr {$to / $period}]]
} -result {5.000000 6.000000}

test deck-3 {the run stops after the cell's last recovery} -body {
    set run [driven_run [list -drivers $drivers lisca_andnand_x1]]
    set text [lisca::drivenbench::deck $run [lindex $lisca::chainbench::settings 0]]
    regexp -line {^tran \S+ (\S+) 0 \S+$} $text -> stop
    set last [lindex [dict get $plan measured] end]
    expr {$stop / [dict get $run period] > $last + 1.25}
} -result 1

# command line

test line-1 {the drivers' netlist comes first} -body {
    lisca::drivenbench::command_line {lisca_andnand_x1 -drivers x.spice} usage
} -returnCodes error -result usage

test line-2 {-drivers with no cell fails} -body {
    lisca::drivenbench::command_line {-drivers x.spice} usage
} -returnCodes error -result usage

test line-3 {a missing drivers' netlist fails} -body {
    driven_run [list -drivers [file join $work none.spice] lisca_andnand_x1]
} -returnCodes error -match glob -result {cannot read the drivers' netlist */none.spice}

test line-4 {-as takes another cell's description} -body {
    dict get [driven_run [list -drivers $drivers -as lisca_ornor_x1 lisca_andnand_x1]] exchange
} -result 1

# figures from readings made up here

proc made_up {drivers cell} {
    set count [llength $drivers]
    dict create drivers $drivers cell $cell \
        energy [lmap d $drivers c $cell {expr {$d + $c}}] \
        all [lmap d $drivers c $cell {expr {$d + $c}}] \
        high [lrepeat $count 1.2] low [lrepeat $count 0.0] \
        lowmax [lrepeat $count 0.001] lowmin [lrepeat $count -0.002] attempt 1
}

# 16 windows: the drivers draw 4 fJ, 5 fJ in the window of transition
# 0011; the cell 5 fJ, 6 fJ in the window of 0000
proc one_step {index value base} {
    set values [lrepeat 16 $base]
    lset values $index $value
    return $values
}

test figures-1 {driver NED exactly: one window of 5 fJ among 4 fJ is 20%} -body {
    set readings [made_up [one_step 5 5e-15 4e-15] [lrepeat 16 5e-15]]
    set figures [lisca::drivenbench::figures $plan $vdd $readings]
    list [format %.6f [dict get $figures driver_ned_pct]] [format %.6f [dict get $figures ned_pct]]
} -result {20.000000 10.000000}

test figures-2 {the larger NED of base and fine, in both orders, with their difference} -body {
    set low [made_up [one_step 5 4.4e-15 4e-15] [lrepeat 16 5e-15]]
    set high [made_up [one_step 5 5e-15 4e-15] [lrepeat 16 5e-15]]
    set out {}
    foreach {base fine} [list $low $high $high $low] {
        set figures [lisca::drivenbench::figures $plan $vdd $base $fine]
        lappend out [format %.4f [dict get $figures driver_ned_pct]] \
            [format %.4f [dict get $figures driver_ned_step_pct]]
    }
    return $out
} -result {20.0000 10.9091 20.0000 10.9091}

test figures-3 {de is positive when the Y = 1 windows are dearer} -body {
    set outputs [lisca::energybench::measured_outputs $plan]
    set cell [lmap y $outputs {expr {$y ? 6e-15 : 5e-15}}]
    set figures [lisca::drivenbench::figures $plan $vdd [made_up [lrepeat 16 4e-15] $cell]]
    # four windows of 10 fJ and twelve of 9 fJ: (10 - 9) / 9.25
    format %.6f [dict get $figures de_pct]
} -result 10.810811

test figures-4 {transition energies by name, and the shares} -body {
    set figures [lisca::drivenbench::figures $plan $vdd \
        [made_up [one_step 0 5e-15 4e-15] [lrepeat 16 5e-15]]]
    list [format %.4f [dict get $figures e0000_fj]] [format %.4f [dict get $figures e0001_fj]] \
        [format %.4f [dict get $figures drivers_fj]] [format %.4f [dict get $figures cell_fj]]
} -result {10.0000 9.0000 4.0625 5.0000}

test figures-5 {a window short of the drivers' readings fails} -body {
    set readings [made_up [lrepeat 16 4e-15] [lrepeat 16 5e-15]]
    dict set readings drivers [lrepeat 15 4e-15]
    lisca::drivenbench::figures $plan $vdd $readings
} -returnCodes error -result {need one drivers reading for each of the 16 windows}

test study-1 {the AND/NAND study's configuration reads} -body {
    global root
    exec signoff validate [file join $root study andnand andnand.toml]
} -match glob -result {*valid*}

# one real run of the schematic cell behind extracted drivers

proc real_run {} {
    global work drivers
    lisca::drivenbench::simulate [driven_run [list -drivers $drivers lisca_andnand_x1]] \
        [file join $work tt_13.56MHz_step2000]
}

test run-1 {tt, 13.56 MHz: the shares of every window add up to the integral of all four sources within 0.1 aJ} -body {
    set readings [once run real_run]
    set worst 0.0
    foreach energy [dict get $readings energy] total [dict get $readings all] {
        set worst [expr {max($worst, abs($energy - $total))}]
    }
    list [llength [dict get $readings all]] [expr {$worst < 1e-19}]
} -result {16 1}

test run-2 {tt, 13.56 MHz: the cell evaluates every window with its true rail high} -body {
    set readings [once run real_run]
    set figures [lisca::drivenbench::figures $plan $vdd $readings]
    expr {[dict get $figures swing_pct] > 95}
} -result 1

cleanupTests
