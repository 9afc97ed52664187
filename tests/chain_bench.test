# Tests of char/chain.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases chain]
set work [file join $root build test chain_bench]

source [file join $root char chain.tcl]

# Known misses stay off unless asked for with -constraints knownMiss
testConstraint knownMiss [expr {"knownMiss" in [configure -constraints]}]

if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    set env(PDK_ROOT) /opt/pdk
}

file delete -force $work
file mkdir $work

# nominal corner header, as signoff writes it
set vdd 1.2
set freq_mhz 13.56
set cload_ff 10
set tt_header [file join $work tt.lib]
lisca::bench::write_file $tt_header [join [list \
    "* tt, 25 C, 1.2 V" \
    ".lib $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt" \
    ".temp 25" \
    ".param vdd=$vdd" ""] \n]

set netlist [file join $root build extracted lisca_notbuf_x1.spice]
set plan [lisca::chainbench::plan]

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

# signoff's settings for a run at tt and 13.56 MHz
proc signoff_env {load_ff} {
    global env netlist tt_header vdd freq_mhz
    set env(SIGNOFF_NETLIST) $netlist
    set env(SIGNOFF_HEADER) $tt_header
    set env(SIGNOFF_VDD) $vdd
    set env(SIGNOFF_FREQ_MHZ) $freq_mhz
    set env(SIGNOFF_CLOAD_FF) $load_ff
}

proc chain_run {} {
    global cload_ff
    signoff_env $cload_ff
    set run [lisca::chainbench::signoff_run [lisca::bench::command_line lisca_notbuf_x1 usage]]
    dict set run divisor [lindex $lisca::chainbench::divisors 0]
    return $run
}

proc nominal_run {} {
    global work
    lisca::chainbench::simulate [chain_run] [file join $work tt_13.56MHz_step2000]
}

proc nominal {} {
    once chain nominal_run
}

# plan
test plan-1 {the eight windows are named by the eight distinct three-bit words} -body {
    set names [lmap window [dict get $plan windows] {lisca::chainbench::window_name $plan $window}]
    list [llength $names] [lsort -unique $names]
} -result {8 {000 001 010 011 100 101 110 111}}

test plan-2 {each window's middle value is the middle bit of its name} -body {
    set values {}
    foreach window [dict get $plan windows] {
        set name [lisca::chainbench::window_name $plan $window]
        set value [lisca::chainbench::middle_value $plan $window]
        if {$value ne [string index $name 1]} {
            error "window $window ($name) has middle value $value"
        }
        lappend values $value
    }
    return $values
} -result {0 0 1 0 1 1 1 0}

# grouping on hand-made readings
#
# Energies are whole and half multiples of u = 2^-50 J (0.888 fJ).  Scaling
# by a power of two rounds nothing, so every figure below is exact.  In
# window order the names are 000 001 010 101 011 111 110 100, and the middle
# values, the groups, are 0 0 1 0 1 1 1 0.
#
#   dear:   3 3 5 3 5 5 3 5 u.  Eav 4 u, every value 1 u off, so sigma is
#           1 u and NSD 25%.  NED (5 - 3) / 5 = 40%.  The Y = 1 mean is
#           (5 + 5 + 5 + 3) / 4 = 4.5 u and the Y = 0 mean (3 + 3 + 3 + 5) / 4
#           = 3.5 u, so de is 1 / 4 = 25%.
#   mirror: 8 u less each, 5 5 3 5 3 3 5 3 u.  NED and NSD as above, de -25%.
#   cheap:  8 7.5 4.5 7.5 4.5 6 6 6 u.  Eav 6.25 u and squared deviations
#           3.0625 1.5625 3.0625 1.5625 3.0625 0.0625 0.0625 0.0625 summing
#           to 12.5, so sigma is 1.25 u and NSD 20%.  NED 3.5 / 8 = 43.75%.
#           Y = 1 mean 5.25 u, Y = 0 mean 7.25 u, de -2 / 6.25 = -32%.
#
# dear has the lower NED and the higher NSD of dear and cheap, so each
# figure has to be picked on its own.
set unit [expr {2.0 ** -50}]

proc hand_readings {units {attempt 1}} {
    global unit
    set flat [lrepeat [llength $units] 0.0]
    set readings [dict create \
        stage1 [lrepeat [llength $units] 3e-15] \
        stage2 [lrepeat [llength $units] 3e-15] \
        stage3 [lrepeat [llength $units] 3.5e-15] \
        residue1 [lrepeat [llength $units] 0.45] \
        residue2 [lrepeat [llength $units] 0.45] \
        residue3 [lrepeat [llength $units] 0.45] \
        energy [lmap multiple $units {expr {$multiple * $unit}}] \
        all [lmap multiple $units {expr {$multiple * $unit}}] \
        high2 [lrepeat [llength $units] 1.2] \
        low2 [lrepeat [llength $units] 0.0] \
        lowmax2 [lrepeat [llength $units] 0.001] \
        lowmin2 [lrepeat [llength $units] -0.002]]
    foreach key {q_p1 q_p2 q_n3 q_n4 q_n5 q_n6} {
        dict set readings $key $flat
    }
    dict set readings attempt $attempt
    return $readings
}

set dear [hand_readings {3 3 5 3 5 5 3 5}]
set mirror [hand_readings {5 5 3 5 3 3 5 3}]
set cheap [hand_readings {8 7.5 4.5 7.5 4.5 6 6 6}]

proc picked {figures args} {
    lmap name $args {dict get $figures $name}
}

test group-1 {NED, NSD and de of one run, exactly} -body {
    picked [lisca::chainbench::figures $plan $dear] ned_pct nsd_pct de_pct
} -result {40.0 25.0 25.0}

test group-2 {de is positive when the Y = 1 windows are dearer, and exactly its negative mirrored} -body {
    set forward [lisca::chainbench::figures $plan $dear]
    set mirrored [lisca::chainbench::figures $plan $mirror]
    list {*}[picked $mirrored ned_pct nsd_pct de_pct] \
        [expr {[dict get $mirrored de_pct] == -[dict get $forward de_pct]}]
} -result {40.0 25.0 -25.0 1}

test group-3 {NED is the larger of base and fine in both orders, the step figure their difference} -body {
    concat \
        [picked [lisca::chainbench::figures $plan $dear $cheap] ned_pct ned_step_pct] \
        [picked [lisca::chainbench::figures $plan $cheap $dear] ned_pct ned_step_pct]
} -result {43.75 3.75 43.75 3.75}

test group-4 {NSD is the larger of base and fine in both orders} -body {
    concat \
        [picked [lisca::chainbench::figures $plan $dear $cheap] nsd_pct] \
        [picked [lisca::chainbench::figures $plan $cheap $dear] nsd_pct]
} -result {25.0 25.0}

test group-5 {de and Eav come from the fine run} -body {
    set figures [lisca::chainbench::figures $plan $dear $cheap]
    list [dict get $figures de_pct] [format %.9g [expr {[dict get $figures eav_fj] / ($unit * 1e15)}]] \
        [dict get [lisca::chainbench::figures $plan $cheap $dear] de_pct]
} -result {-32.0 6.25 25.0}

test group-6 {no step figure from a single run} -body {
    dict exists [lisca::chainbench::figures $plan $dear] ned_step_pct
} -result 0

test group-7 {the solver setting is the higher of the two runs, in both orders} -body {
    list \
        [dict get [lisca::chainbench::figures $plan [hand_readings {3 3 5 3 5 5 3 5} 2] $cheap] solver_setting] \
        [dict get [lisca::chainbench::figures $plan $cheap [hand_readings {3 3 5 3 5 5 3 5} 3]] solver_setting]
} -result {2 3}

test group-8 {window energies by name} -body {
    set figures [lisca::chainbench::figures $plan $dear]
    lmap name {e000_fj e001_fj e010_fj e101_fj e011_fj e111_fj e110_fj e100_fj} {
        format %.9g [expr {[dict get $figures $name] / ($unit * 1e15)}]
    }
} -result {3 3 5 3 5 5 3 5}

# difference of the two groups
test difference-1 {unequal groups of one and two, group 1 dearer, in both orders} -body {
    list \
        [lisca::energybench::difference {6 2 2} {1 0 0}] \
        [lisca::energybench::difference {2 2 6} {0 0 1}]
} -result {4.0 4.0}

test difference-2 {unequal groups of one and two, group 0 dearer, in both orders} -body {
    list \
        [lisca::energybench::difference {2 6 6} {1 0 0}] \
        [lisca::energybench::difference {6 6 2} {0 0 1}]
} -result {-4.0 -4.0}

test difference-3 {swapping the groups flips the sign} -body {
    list \
        [lisca::energybench::difference {1 3 3} {0 1 1}] \
        [lisca::energybench::difference {1 3 3} {1 0 0}]
} -result {2.0 -2.0}

test difference-4 {no value in group 0 fails} -body {
    lisca::energybench::difference {1 2} {1 1}
} -returnCodes error -result {no value in group 0}

test difference-5 {no value in group 1 fails} -body {
    lisca::energybench::difference {1 2} {0 0}
} -returnCodes error -result {no value in group 1}

test difference-6 {one group short or one too many fails} -body {
    list \
        [catch {lisca::energybench::difference {1 2 3} {0 1}} short] $short \
        [catch {lisca::energybench::difference {1 2} {0 1 1}} long] $long
} -result {1 {need one group for each value} 1 {need one group for each value}}

test difference-7 {no values fail} -body {
    lisca::energybench::difference {} {}
} -returnCodes error -result {need one group for each value}

test difference-8 {a value that is not a number fails, in first place too} -body {
    list \
        [catch {lisca::energybench::difference {nan 2} {0 1}} first] $first \
        [catch {lisca::energybench::difference {1 0x10} {0 1}} last] $last
} -result {1 {value "nan" is not a number} 1 {value "0x10" is not a number}}

test difference-9 {a group other than 0 or 1 fails} -body {
    lisca::energybench::difference {1 2 3} {0 1 2}
} -returnCodes error -result {group "2" is neither 0 nor 1}

test difference-10 {de of energies that are not positive fails} -body {
    lisca::chainbench::de_pct {-1e-15 -1e-15} {0 1}
} -returnCodes error -match glob -result {Eav * is not positive}

# probed devices
test probe-1 {exactly one device for each probe of the extracted NOT/BUF} -body {
    lisca::chainbench::probe_devices $netlist lisca_notbuf_x1
} -result {P1 x6.nsg13_lv_pmos P2 x8.nsg13_lv_pmos N3 x0.nsg13_lv_nmos N4 x7.nsg13_lv_nmos\
    N5 x1.nsg13_lv_nmos N6 x4.nsg13_lv_nmos}

test probe-2 {a netlist without P2's device fails, describing P2} -body {
    lisca::chainbench::probe_devices [file join $cases no_p2.spice] lisca_notbuf_x1
} -returnCodes error -match glob \
    -result {*no_p2.spice: no pmos device with gate Y between Y_N and PC in lisca_notbuf_x1}

test probe-3 {a netlist with N3's gate on A_N fails, describing N3} -body {
    lisca::chainbench::probe_devices [file join $cases n3_gate.spice] lisca_notbuf_x1
} -returnCodes error -match glob \
    -result {*n3_gate.spice: no nmos device with gate A between Y and PC in lisca_notbuf_x1}

test probe-4 {a cell that the netlist does not hold fails} -body {
    lisca::chainbench::probe_devices $netlist lisca_missing_x1
} -returnCodes error -match glob -result {* has no subcircuit lisca_missing_x1}

# The kit's model gives ids positive whichever way the channel conducts, so
# the deck takes the direction from the rail against the other channel net.
test probe-5 {each probe current is signed by its rail against its other channel net} -body {
    set deck [lisca::chainbench::deck [chain_run] [lindex $lisca::chainbench::settings 0]]
    set found {}
    foreach {line probe rail other} [regexp -all -inline -line \
            {^let lisca_i_(\w+) = .* \* \(2 \* \((\S+) gt (\S+)\) - 1\)$} $deck] {
        lappend found $probe $rail $other
    }
    return $found
} -result {p1 v(y2) v(pc2) p2 v(y2_n) v(pc2) n3 v(y2) v(pc2) n4 v(y2_n) v(pc2) n5 v(y2) 0 n6 v(y2_n) 0}

# log reading
#
# good.log is a run of the chain at tt, 13.56 MHz and 1/2000 of the
# period.  timestep.log is the same deck at the energy bench's abstol of
# 1e-15, which stopped 17 ns in.  ngspice carried on through the control
# block, printed 0 for every integral and the end marker, and only the
# residue finds are missing.  timestep_cut.log is that log cut after the
# "Timestep too small" line.
proc case_log {name} {
    global cases
    file join $cases $name.log
}

test log-1 {a good log gives eight readings of each kind, the integral of all sources among them} -body {
    set readings [lisca::chainbench::readings $plan [case_log good]]
    list [dict keys $readings] [lsort -unique [lmap key [dict keys $readings] {
        llength [dict get $readings $key]
    }]] [lmap value [dict get $readings all] {format %.7g $value}]
} -result {{stage1 residue1 stage2 residue2 stage3 residue3 energy all high2 low2 lowmax2 lowmin2 q_p1 q_p2 q_n3 q_n4 q_n5 q_n6}\
    8 {9.454688e-15 9.454727e-15 9.454097e-15 9.454136e-15 9.454094e-15 9.454709e-15 9.454737e-15\
    9.454087e-15}}

test log-2 {a log without one stage's residue print fails, though meas echoed it} -body {
    lisca::chainbench::readings $plan [case_log no_residue]
} -returnCodes error -match glob -result {*no_residue.log: no lisca_residue2_5}

test log-3 {a log that ends in "Timestep too small" without the end marker fails} -body {
    lisca::chainbench::readings $plan [case_log timestep_cut]
} -returnCodes error -match glob -result {*timestep_cut.log: no end marker, the run stopped early}

test log-4 {the whole log of a run stopped by "Timestep too small" fails} -body {
    lisca::chainbench::readings $plan [case_log timestep]
} -returnCodes error -match glob -result {*timestep.log: the transient was aborted}

test log-5 {a garbled value fails} -body {
    lisca::chainbench::readings $plan [case_log garbled]
} -returnCodes error -match glob -result {*garbled.log: lisca_all_7 is "9.4540940x0000000e-15"}

# stage shares against the integral of all sources
set share_limit 1e-19

proc worst_gap {readings} {
    set energies [dict get $readings energy]
    set totals [dict get $readings all]
    if {![llength $energies] || [llength $energies] != [llength $totals]} {
        error "need one integral of all sources for each window"
    }
    set worst 0.0
    foreach energy $energies total $totals {
        set gap [expr {$energy - $total}]
        if {abs($gap) > abs($worst)} {
            set worst $gap
        }
    }
    return $worst
}

proc gap_readings {gaps} {
    set totals [lrepeat [llength $gaps] 9.4546879e-15]
    dict create energy [lmap total $totals gap $gaps {expr {$total + $gap}}] all $totals
}

test gap-1 {the worst gap is found in first and last place, of either sign} -body {
    lmap gaps {
        {1.1e-19 0 2e-20 0 0 0 0 0}
        {0 0 0 0 0 2e-20 0 1.1e-19}
        {-1.1e-19 0 0 0 0 0 -2e-20 0}
        {0 -2e-20 0 0 0 0 0 -1.1e-19}
    } {format %.3g [worst_gap [gap_readings $gaps]]}
} -result {1.1e-19 1.1e-19 -1.1e-19 -1.1e-19}

test gap-2 {a gap of 0.11 aJ is past the limit, 0.09 aJ is inside} -body {
    lmap gap {1.1e-19 -1.1e-19 9e-20 -9e-20} {
        expr {abs([worst_gap [gap_readings [list 0 0 $gap 0]]]) < $share_limit}
    }
} -result {0 0 1 1}

test gap-3 {one integral short fails} -body {
    set readings [gap_readings {0 0 0}]
    dict set readings all [lrange [dict get $readings all] 1 end]
    worst_gap $readings
} -returnCodes error -result {need one integral of all sources for each window}

# nominal chain run
test chain-1 {tt, 13.56 MHz: the stage shares of every window add up to the integral of all sources within 0.1 aJ} -body {
    expr {abs([worst_gap [nominal]]) < $share_limit}
} -result 1

test chain-2 {tt, 13.56 MHz: eight windows, each with a positive share from every stage} -body {
    set readings [nominal]
    lmap key {stage1 stage2 stage3 all} {
        set values [dict get $readings $key]
        list [llength $values] [expr {[tcl::mathfunc::min {*}$values] > 0}]
    }
} -result {{8 1} {8 1} {8 1} {8 1}}

# In recovery the charge goes back from the high rail to PC through P1 when
# Y = 1 and through P2 when Y = 0.
test chain-3 {tt, 13.56 MHz: recovery charge flows out of the high rail through P1 and through P2} -body {
    set readings [nominal]
    set groups [lmap window [dict get $plan windows] {lisca::chainbench::middle_value $plan $window}]
    set out {}
    foreach key {q_p1 q_p2} high {1 0} {
        set charges {}
        foreach charge [dict get $readings $key] group $groups {
            if {$group == $high} {
                lappend charges $charge
            }
        }
        lappend out [llength $charges] [expr {[tcl::mathfunc::min {*}$charges] > 0}]
    }
    return $out
} -result {4 1 4 1}

# input capacitance of the next stage
#
# The wiring capacitors of the extracted subcircuit that touch one pin.  The
# gate capacitance of the devices on that pin is not among them.
proc wiring_ff {path cell pin} {
    set text [lisca::bench::read_file $path]
    regsub -all {\n\+} $text " " text
    set inside 0
    set sum 0.0
    set count 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            set inside [string equal -nocase $name $cell]
            continue
        }
        if {[regexp -nocase {^\s*\.ends} $line]} {
            set inside 0
            continue
        }
        if {!$inside || ![regexp -nocase {^\s*c} $line]} {
            continue
        }
        if {![regexp -nocase {^\s*c\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> first second value]
                || ![lisca::bench::is_number $value]} {
            error "$path: cannot read capacitor line \"$line\""
        }
        if {[string equal -nocase $first $pin] || [string equal -nocase $second $pin]} {
            set sum [expr {$sum + $value}]
            incr count
        }
    }
    if {!$count} {
        error "$path: no wiring capacitor on $pin of $cell"
    }
    expr {$sum * 1e15}
}

# Cw0 to Cw6: 0.14718 + 0.48598 + 0.00886 + 0.01845 + 0.1657 + 0.17584 + 0.03546
test input-1 {the wiring capacitors on A of the extracted NOT/BUF add up to 1.03747 fF} -body {
    format %.6g [wiring_ff $netlist lisca_notbuf_x1 A]
} -result 1.03747

test input-2 {a cell that the netlist does not hold fails} -body {
    wiring_ff $netlist lisca_missing_x1 A
} -returnCodes error -match glob -result {*: no wiring capacitor on A of lisca_missing_x1}

test input-3 {a garbled capacitor value fails} -body {
    wiring_ff [file join $cases garbled_cap.spice] lisca_notbuf_x1 A
} -returnCodes error -match glob -result {*garbled_cap.spice: cannot read capacitor line "Cw5 A Y 1.7584e-1x"}

# middle stage against the one-cell energy bench
proc agrees {value reference limit_pct} {
    expr {abs($value / $reference - 1) * 100 < $limit_pct}
}

test agree-1 {4.9% off agrees within 5%, 5.1% off does not, either way round} -body {
    lmap value {1.049 1.051 0.951 0.949} {agrees $value 1.0 5}
} -result {1 0 1 0}

proc cell_run {} {
    global work netlist freq_mhz cload_ff
    set load [format %.9g [expr {$cload_ff + [wiring_ff $netlist lisca_notbuf_x1 A]}]]
    signoff_env $load
    set run [lisca::energybench::signoff_run [lisca::bench::command_line lisca_notbuf_x1 usage] energy]
    dict set run period [expr {1e-6 / $freq_mhz}]
    lassign [lisca::energybench::measure $run [file join $work cell_13.56MHz_${load}fF]] base fine figures
    return $figures
}

# The chain's middle stage read 2.978 fJ against 3.680 fJ from the cell
# bench at 11.04 fF, 19% less.  Split by quarter of its period, the middle
# stage paid 1.1 fJ more than the cell bench in evaluation, and in hold it
# gave 0.48 fJ back where the cell bench paid 1.02 fJ.  We think the third
# stage, evaluating in that quarter, pushes charge through the gates of its
# input devices into the middle stage's high rail and on into PC2.  The
# third stage, which drives no further stage, read 3.532 fJ, within 0.8% of
# the cell bench at 10 fF.
test cell-1 {tt, 13.56 MHz: the middle stage's share is within 5% of the cell bench's Eav at\
        10 fF and the next stage's wiring} -constraints knownMiss -body {
    set share [expr {[lisca::chainbench::mean [dict get [nominal] stage2]] * 1e15}]
    set eav [dict get [once cell cell_run] eav_fj]
    if {![agrees $share $eav 5]} {
        error [format "stage 2 share %.4f fJ, cell bench Eav %.4f fJ" $share $eav]
    }
    return 1
} -result 1


# worst samples of a sign-off run
# The worst sample's NED from its log against values.csv, which holds the
# bench's print to six significant digits
test printed-1 {a value that rounds to the printed six digits agrees} -body {
    list [lisca::chainbench::same_as_printed 10.327968336149972 10.328] \
        [lisca::chainbench::same_as_printed 5.8372049 5.8372]
} -result {1 1}

test printed-2 {a value off in the sixth digit disagrees, above and below} -body {
    list [lisca::chainbench::same_as_printed 10.32794 10.328] \
        [lisca::chainbench::same_as_printed 10.32806 10.328]
} -result {0 0}

proc repeat_case {name} {
    global root
    file join $root tests cases chain repeat $name
}

test worst-1 {the largest sample of each frequency, wherever it stands} -body {
    lisca::chainbench::worst_samples [repeat_case values.csv] chain_notbuf_x1_ned_mismatch
} -result [dict create \
    1 {{typ_1p20V_25C cload_ff=10 freq_mhz=1 sample 2} 7.25} \
    13.56 {{typ_1p20V_25C cload_ff=10 freq_mhz=13.56 sample 1} 3.5}]

test worst-2 {a quoted statistic row is read and passed over} -body {
    dict size [lisca::chainbench::worst_samples [repeat_case values.csv] chain_notbuf_x1_ned_mismatch]
} -result 2

test worst-3 {a row of the nominal runs is no sample and fails} -body {
    lisca::chainbench::worst_samples [repeat_case values.csv] chain_notbuf_x1_ned
} -returnCodes error -match glob -result {*chain_notbuf_x1_ned at "typ_1p20V_25C cload_ff=10 freq_mhz=1" is no mismatch sample}

test worst-4 {a garbled value fails} -body {
    lisca::chainbench::worst_samples [repeat_case garbled.csv] chain_notbuf_x1_ned_mismatch
} -returnCodes error -match glob -result {*is "7.2x"}

test worst-5 {a short line fails} -body {
    lisca::chainbench::worst_samples [repeat_case short.csv] chain_notbuf_x1_ned_mismatch
} -returnCodes error -match glob -result {*short.csv: cannot read *}

test worst-6 {no sample at all fails} -body {
    lisca::chainbench::worst_samples [repeat_case no_samples.csv] chain_notbuf_x1_ned_mismatch
} -returnCodes error -match glob -result {*no sample of chain_notbuf_x1_ned_mismatch}

test worst-7 {a missing values.csv fails} -body {
    lisca::chainbench::worst_samples [repeat_case none.csv] chain_notbuf_x1_ned_mismatch
} -returnCodes error -match glob -result {*none.csv is missing}

test worst-8 {header parameters are read, and a missing one fails} -body {
    list [lisca::chainbench::header_param [repeat_case header.spice] freq_mhz] \
        [catch {lisca::chainbench::header_param [repeat_case header.spice] temp} message] $message
} -result [list 13.56 1 "[repeat_case header.spice] gives no temp"]


test middle-1 {the middle stage's worst swing and its low rail's extreme, in mV} -body {
    set base [hand_readings {8 8 8 8 8 8 8 8}]
    dict set base high2 {1.2 1.2 1.1 1.2 1.2 1.2 1.2 1.2}
    dict set base low2 {0 0 0.05 0 0 0 0 0}
    dict set base lowmax2 {0.001 0.003 0.001 0.001 0.001 0.001 0.001 0.001}
    dict set base lowmin2 {-0.002 -0.002 -0.002 -0.002 -0.002 -0.004 -0.002 -0.002}
    set figures [lisca::chainbench::figures $plan $base]
    list [format %.6g [dict get $figures swing_mv]] [format %.6g [dict get $figures low_peak_mv]]
} -result {1050 -4}

test middle-2 {a positive low-rail peak wins when it is the larger} -body {
    set base [hand_readings {8 8 8 8 8 8 8 8}]
    dict set base lowmax2 {0.001 0.005 0.001 0.001 0.001 0.001 0.001 0.001}
    format %.6g [dict get [lisca::chainbench::figures $plan $base] low_peak_mv]
} -result 5

test options-1 {bench command lines} -body {
    list [lisca::bench::command_line {-cs-rise 0.12 lisca_notbuf_x1} usage] \
        [lisca::bench::command_line {-as lisca_notbuf_x1 study_notbuf_pd} usage] \
        [catch {lisca::bench::command_line {-cs-rise late lisca_notbuf_x1} usage} one] $one \
        [catch {lisca::bench::command_line {-speed 2 lisca_notbuf_x1} usage} two] $two \
        [catch {lisca::bench::command_line {} usage} three] $three
} -result [list {as lisca_notbuf_x1 cs_rise 0.12 cell lisca_notbuf_x1} \
    {as lisca_notbuf_x1 cs_rise 0 cell study_notbuf_pd} 1 usage 1 usage 1 usage]

test options-2 {a later CS rise moves only the rising edge} -body {
    list [lisca::bench::cs_points [lisca::bench::shape] 1e-6] \
        [lisca::bench::cs_points [lisca::bench::shape cs_rise 0.125] 1e-6]
} -result [list {0 0 5e-5 1 0.22995000000000002 1 0.23 0 1 0} \
    {0 0 0.125 0 0.12505 1 0.22995000000000002 1 0.23 0 1 0}]

test options-3 {a CS rise at or after its fall fails} -body {
    list [catch {lisca::bench::shape cs_rise 0.23} one] $one [catch {lisca::bench::shape cs_rise -0.01} two] $two
} -result {1 {CS must rise in idle before it falls} 1 {CS must rise in idle before it falls}}


test study-1 {the pipeline study's configuration reads} -body {
    exec signoff validate [file join $root study pipeline pipeline.toml]
} -match glob -result {*are valid*}


test recovery-1 {the bit each stage recovers in window 5, and the end of that recovery} -body {
    lmap stage {1 2 3} {lisca::chainbench::recovery $stage 5}
} -result {{5 6.0} {5 6.25} {4 5.5}}

set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
exit $failed
