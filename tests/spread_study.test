# Tests of study/andnand/spread.tcl, the schematic two-input spread

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases spread_study]

source [file join $root study andnand spread.tcl]

proc case_path {name} {
    global cases
    file join $cases $name
}

proc case_table {args} {
    lisca::spreadstudy::table [lisca::spreadstudy::parse \
        [lmap name $args {lisca::bench::read_file [case_path $name]}]]
}

# the entry of one point, by corner and frequency
proc point {table corner freq} {
    foreach entry $table {
        set where [dict get $entry where]
        if {[lindex $where 0] eq $corner && [string match "* freq_mhz=$freq" $where]} {
            return $entry
        }
    }
    error "no point $corner $freq"
}

# Runs the script as a command and returns its exit code and error output
proc script {args} {
    global root
    set code [catch {exec tclsh [file join $root study andnand spread.tcl] \
        {*}[lmap name $args {case_path $name}]} output]
    if {$code} {
        return [list $code [lindex [split $output \n] 0]]
    }
    return [list $code ""]
}

# closed forms: {6 6 9} sigma sqrt(2) over 7, {3 6 9} sqrt(6) over 6,
# {3 6 6} and {4 4 7} sqrt(2) over 5
set six_six_nine [expr {100.0 * sqrt(2.0) / 7}]
set three_six_nine [expr {100.0 * sqrt(6.0) / 6}]
set sqrt_two_fifth [expr {100.0 * sqrt(2.0) / 5}]

test closed-form-1 {6, 6 and 9 fJ at tt and 1 MHz, and 6, 6, 6 for XL} -body {
    set entry [point [case_table good.csv] typ_1p20V_25C 1]
    list [dict get $entry spread SL,SL_OR,X] [dict get $entry spread SL,SL_OR,XL]
} -result [list $six_six_nine 0.0]

test closed-form-2 {3, 6 and 9 fJ and 3, 6 and 6 fJ at 13.56 MHz, from the rows of the other frequencies} -body {
    set entry [point [case_table good.csv] typ_1p20V_25C 13.56]
    list [dict get $entry spread SL,SL_OR,X] [dict get $entry spread SL,SL_OR,XL]
} -result [list $three_six_nine $sqrt_two_fifth]

test closed-form-3 {4, 4 and 4 fJ and 4, 4 and 7 fJ at ss and 1 MHz} -body {
    set entry [point [case_table good.csv] slow_1p08V_125C 1]
    list [dict get $entry spread SL,SL_OR,X] [dict get $entry spread SL,SL_OR,XL]
} -result [list 0.0 $sqrt_two_fifth]

test closed-form-4 {the closed forms as numbers} -body {
    list [format %.10f $six_six_nine] [format %.10f $three_six_nine] [format %.10f $sqrt_two_fifth]
} -result {20.2030508910 40.8248290464 28.2842712475}

test figures-1 {each candidate's Eav, NED and NSD are carried through} -body {
    set entry [point [case_table good.csv] slow_1p08V_125C 1]
    list [dict get $entry XL] [dict get $entry X nsd]
} -result {{eav 7.0 ned 0.04 nsd 0.006} 0.008}

test order-1 {points go by corner as first met, then by frequency} -body {
    lmap entry [case_table good.csv] {dict get $entry where}
} -result {{typ_1p20V_25C cload_ff=10 freq_mhz=1} {typ_1p20V_25C cload_ff=10 freq_mhz=13.56} {slow_1p08V_125C cload_ff=10 freq_mhz=1}}

test files-1 {two values files give the table of one} -body {
    expr {[case_table first.csv second.csv] eq [case_table good.csv]}
} -result 1

test script-1 {the script prints both tables and exits 0} -body {
    script good.csv
} -result {0 {}}

test script-2 {the printed spread of SL, SL as OR/NOR and X at tt and 1 MHz} -body {
    set output [exec tclsh [file join $root study andnand spread.tcl] [case_path good.csv]]
    regexp -line {^typ_1p20V_25C\s+1\s+(\S+)%\s+(\S+)%} $output -> spread_x spread_xl
    list $spread_x $spread_xl
} -result {20.2031 0.0000}

test missing-1 {a missing Eav fails} -body {
    case_table missing.csv
} -returnCodes error -result {no eav of XL at slow_1p08V_125C cload_ff=10 freq_mhz=1}

test missing-2 {the script exits 1 on a missing Eav} -body {
    script missing.csv
} -result {1 {spread: no eav of XL at slow_1p08V_125C cload_ff=10 freq_mhz=1}}

test missing-3 {a candidate with no rows at all fails} -body {
    case_table no_ornor.csv
} -returnCodes error -result {no eav of SL_OR at typ_1p20V_25C cload_ff=10 freq_mhz=1}

test missing-4 {a missing file fails} -body {
    script good.csv absent.csv
} -result [list 1 "spread: [case_path absent.csv] is missing"]

test missing-5 {no file at all fails} -body {
    script
} -result {1 {spread: usage: tclsh study/andnand/spread.tcl VALUES.csv ...}}

test garbled-1 {an Eav that is not a number fails} -body {
    case_table garbled.csv
} -returnCodes error -result {X eav at typ_1p20V_25C cload_ff=10 freq_mhz=1 is "nine"}

test garbled-2 {a value from a layout netlist fails} -body {
    case_table layout.csv
} -returnCodes error -result {symleak_energy_eav_all at typ_1p20V_25C cload_ff=10 freq_mhz=13.56 is from the layout netlist}

test garbled-3 {a row given twice at one point fails} -body {
    case_table twice.csv
} -returnCodes error -result {symleak_energy_eav at typ_1p20V_25C cload_ff=10 freq_mhz=1 given twice}

test garbled-4 {one figure in two rows at one point fails} -body {
    case_table overlap.csv
} -returnCodes error -result {SL eav at typ_1p20V_25C cload_ff=10 freq_mhz=1 given twice}

test garbled-5 {a file that is not a values.csv fails} -body {
    script good.csv ../spread/good.log
} -result {1 {spread: not a values.csv: first line ""}}

cleanupTests
