# Tests of the slice-template check on LEF abstracts

package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set checker [file normalize [file join $here .. tech check_template.tcl]]
set cases [file join $here cases template]
source $checker

# helpers

proc case_file {name} {
    return [file join $::cases $name.lef]
}

proc case_text {name} {
    set channel [open [case_file $name]]
    set text [read $channel]
    close $channel
    return $text
}

# Edits the passing slice. Each old string must occur exactly once, so a
# mistyped edit cannot leave the passing case in place.
proc variant {args} {
    set text [case_text pass]
    foreach {old new} $args {
        set count 0
        set start 0
        while {[set start [string first $old $text $start]] >= 0} {
            incr count
            incr start
        }
        if {$count != 1} {
            error "variant: '$old' occurs $count times"
        }
        set text [string map [list $old $new] $text]
    }
    return $text
}

proc check_text {text} {
    return [lisca::template_check::report [lisca::template_check::parse_lef $text case]]
}

proc parse_error {text} {
    if {[catch {lisca::template_check::parse_lef $text case} message]} {
        return $message
    }
    return "parsed"
}

# Runs the checker as a program; returns the exit code and the output lines.
proc run {args} {
    set code 0
    if {[catch {exec [info nameofexecutable] $::checker {*}$args 2>@1} output options]} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set code [lindex $status 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $code [split $output \n]]
}

# Moves every RECT down by dy and sets ORIGIN to put it back.
proc shifted {text dy} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^(\s*RECT) (\S+) (\S+) (\S+) (\S+) ;$} $line -> head x1 y1 x2 y2]} {
            set line [format "%s %s %.3f %s %.3f ;" $head $x1 [expr {$y1 - $dy}] $x2 [expr {$y2 - $dy}]]
        }
        lappend lines $line
    }
    set text [join $lines \n]
    return [string map [list "ORIGIN 0.000 0.000" [format "ORIGIN 0.000 %.3f" $dy]] $text]
}

set blocked_a {FAIL case_blocked A: every data-band track it reaches is blocked: track 2 blocked by OBS Metal2}
set mirror_y {Metal2 is not the mirror of Y about y = 3.78 (expected 3.02 5.94 3.22 7.08, found 3.02 5.945 3.22 7.085)}

# case files through the program

test template-1.1 {passing slice} -body {
    run [case_file pass]
} -result {0 {{ok case_pass}}}

test template-1.2 {pins 0.005 off the pin grid fail} -body {
    run [case_file offgrid]
} -result {1 {{FAIL case_offgrid A: Metal2 centre x = 0.715 is off the pin grid (nearest 0.72)} {FAIL case_offgrid A_N: Metal2 centre x = 0.715 is off the pin grid (nearest 0.72)}}}

test template-1.3 {only free track blocked 0.205 from the landing pad} -body {
    run [case_file blocked]
} -result [list 1 [list $blocked_a]]

test template-1.4 {PC stub one clock track short} -body {
    run [case_file pc_short]
} -result {1 {{FAIL case_pc_short PC: no single Metal2 rectangle lands a Via2 on every clock track 5 to 12 (best 1.58 2.165 1.78 4.975: track 12 no room for a Via2)}}}

test template-1.5 {complement 0.005 off the mirror position} -body {
    run [case_file mirror]
} -result [list 1 [list "FAIL case_mirror Y_N: $mirror_y"]]

test template-1.6 {missing LEF} -body {
    run [case_file nothere]
} -result [list 1 [list "FAIL [case_file nothere]: no such file"]]

test template-1.7 {garbled LEF} -body {
    run [case_file garbled]
} -result [list 1 [list "FAIL [case_file garbled]: line 33: RECT needs four numbers, got 3 values"]]

test template-1.8 {two faulty pins, A first} -body {
    run [case_file two_faults]
} -result [list 1 [list \
    {FAIL case_two_faults A: every data-band track it reaches is blocked: track 2 blocked by OBS Metal2} \
    "FAIL case_two_faults Y_N: $mirror_y"]]

test template-1.9 {two faulty pins, Y_N first} -body {
    run [case_file two_faults_reversed]
} -result [list 1 [list \
    "FAIL case_two_faults_reversed Y_N: $mirror_y" \
    {FAIL case_two_faults_reversed A: every data-band track it reaches is blocked: track 2 blocked by OBS Metal2}]]

test template-1.10 {no file given} -body {
    run
} -result {1 {{FAIL: no LEF file given}}}

test template-1.11 {a folder is not a LEF} -body {
    run $cases
} -result [list 1 [list "FAIL $cases: not a regular file"]]

test template-1.12 {passing and missing file, both orders} -body {
    list [run [case_file pass] [case_file nothere]] [run [case_file nothere] [case_file pass]]
} -result [list \
    [list 1 [list {ok case_pass} "FAIL [case_file nothere]: no such file"]] \
    [list 1 [list "FAIL [case_file nothere]: no such file" {ok case_pass}]]]

test template-1.13 {passing and failing file, both orders} -body {
    list [run [case_file pass] [case_file blocked]] [run [case_file blocked] [case_file pass]]
} -result [list [list 1 [list {ok case_pass} $blocked_a]] [list 1 [list $blocked_a {ok case_pass}]]]

test template-1.14 {a crash inside the check fails} -setup {
    rename lisca::template_check::check_macro saved_check_macro
    proc lisca::template_check::check_macro {macro} {error "injected"}
} -body {
    set code [lisca::template_check::main [list [case_file pass]]]
} -cleanup {
    rename lisca::template_check::check_macro {}
    rename saved_check_macro lisca::template_check::check_macro
} -result 1 -output "FAIL: check stopped: injected\n"

# limits

test template-2.0 {grid columns end at the cell edges} -body {
    list [check_text [variant \
        {RECT 3.020 0.480 3.220 1.620} {RECT -0.340 0.480 -0.140 1.620} \
        {RECT 3.020 5.940 3.220 7.080} {RECT -0.340 5.940 -0.140 7.080}]] \
         [check_text [variant \
        {RECT 3.020 0.480 3.220 1.620} {RECT 4.460 0.480 4.660 1.620} \
        {RECT 3.020 5.940 3.220 7.080} {RECT 4.460 5.940 4.660 7.080}]]
} -result {{{{FAIL case_pass Y: Metal2 centre x = -0.24 is off the pin grid (nearest 0.24)} {FAIL case_pass Y_N: Metal2 centre x = -0.24 is off the pin grid (nearest 0.24)}} 1} {{{FAIL case_pass Y: Metal2 centre x = 4.56 is off the pin grid (nearest 4.08)} {FAIL case_pass Y_N: Metal2 centre x = 4.56 is off the pin grid (nearest 4.08)}} 1}}

test template-2.1 {pin 0.005 right of the grid} -body {
    check_text [variant \
        {RECT 3.020 0.480 3.220 1.620} {RECT 3.025 0.480 3.225 1.620} \
        {RECT 3.020 5.940 3.220 7.080} {RECT 3.025 5.940 3.225 7.080}]
} -result {{{FAIL case_pass Y: Metal2 centre x = 3.125 is off the pin grid (nearest 3.12)} {FAIL case_pass Y_N: Metal2 centre x = 3.125 is off the pin grid (nearest 3.12)}} 1}

test template-2.2 {stub exactly as long as one Via2 needs} -body {
    check_text [variant \
        {RECT 0.620 0.900 0.820 1.200} {RECT 0.620 0.905 0.820 1.195} \
        {RECT 0.620 6.360 0.820 6.660} {RECT 0.620 6.365 0.820 6.655}]
} -result {{{ok case_pass}} 0}

test template-2.3 {stub 0.005 short of a Via2} -body {
    check_text [variant \
        {RECT 0.620 0.900 0.820 1.200} {RECT 0.620 0.910 0.820 1.195} \
        {RECT 0.620 6.360 0.820 6.660} {RECT 0.620 6.365 0.820 6.650}]
} -result {{{FAIL case_pass A: Metal2 crosses no data-band track with room for a Via2} {FAIL case_pass A_N: Metal2 crosses no data-band track with room for a Via2}} 1}

test template-2.4 {stub 0.19 wide leaves no room for a Via2} -body {
    check_text [variant \
        {RECT 3.020 0.480 3.220 1.620} {RECT 3.025 0.480 3.215 1.620} \
        {RECT 3.020 5.940 3.220 7.080} {RECT 3.025 5.940 3.215 7.080}]
} -result {{{FAIL case_pass Y: Metal2 crosses no data-band track with room for a Via2} {FAIL case_pass Y_N: Metal2 crosses no data-band track with room for a Via2}} 1}

test template-2.5 {PC 0.005 short at the top} -body {
    check_text [variant {RECT 1.580 2.165 1.780 5.395} {RECT 1.580 2.165 1.780 5.390}]
} -result {{{FAIL case_pass PC: no single Metal2 rectangle lands a Via2 on every clock track 5 to 12 (best 1.58 2.165 1.78 5.39: track 12 no room for a Via2)}} 1}

test template-2.6 {CS 0.005 short at the bottom} -body {
    check_text [variant {RECT 2.540 2.165 2.740 5.395} {RECT 2.540 2.170 2.740 5.395}]
} -result {{{FAIL case_pass CS: no single Metal2 rectangle lands a Via2 on every clock track 5 to 12 (best 2.54 2.17 2.74 5.395: track 5 no room for a Via2)}} 1}

test template-2.7 {true rail up to the band edge} -body {
    check_text [variant \
        {RECT 0.620 0.900 0.820 1.200} {RECT 0.620 0.900 0.820 2.100} \
        {RECT 0.620 6.360 0.820 6.660} {RECT 0.620 5.460 0.820 6.660} \
        {RECT 0.000 2.100 1.340 5.460 ;} {}]
} -result {{{ok case_pass}} 0}

test template-2.8 {true rail 0.005 into the clock band} -body {
    check_text [variant \
        {RECT 0.620 0.900 0.820 1.200} {RECT 0.620 0.900 0.820 2.105} \
        {RECT 0.620 6.360 0.820 6.660} {RECT 0.620 5.455 0.820 6.660} \
        {RECT 0.000 2.100 1.340 5.460 ;} {}]
} -result {{{FAIL case_pass A: Metal2 reaches y = 2.105, above the lower data band (top 2.1)}} 1}

test template-2.9 {Metal2 clearance is Euclidean at a corner} -body {
    # 0.15 across and 0.15 down from A's pad corner is 0.212 away
    list [check_text [variant {RECT 1.030 0.900 1.230 1.200} {RECT 0.970 1.345 1.170 1.545}]] \
         [check_text [variant {RECT 1.030 0.900 1.230 1.200} {RECT 0.965 1.340 1.165 1.540}]]
} -result {{{{ok case_pass}} 0} {{{FAIL case_pass A: every data-band track it reaches is blocked: track 2 blocked by OBS Metal2}} 1}}

# rules

test template-3.1 {Via2 obstruction blocks the track} -body {
    check_text [variant {  END
END case_pass} {      LAYER Via2 ;
        RECT 1.025 0.955 1.215 1.145 ;
  END
END case_pass}]
} -result {{{FAIL case_pass A: every data-band track it reaches is blocked: track 2 blocked by OBS Via2}} 1}

test template-3.2 {Metal3 in OBS fails the cell} -body {
    check_text [variant {  END
END case_pass} {      LAYER Metal3 ;
        RECT 3.800 0.100 4.200 0.300 ;
  END
END case_pass}]
} -result {{{FAIL case_pass: OBS draws Metal3}} 1}

test template-3.3 {Metal3 in a pin fails the pin and blocks the others} -body {
    check_text [variant {        RECT 3.020 0.480 3.220 1.620 ;} {        RECT 3.020 0.480 3.220 1.620 ;
      LAYER Metal3 ;
        RECT 0.300 0.950 3.220 1.150 ;}]
} -result {{{FAIL case_pass A: every data-band track it reaches is blocked: track 2 blocked by pin Y Metal3} {FAIL case_pass Y: draws Metal3}} 1}

test template-3.4 {clock track blocked 0.205 from the PC landing pad} -body {
    check_text [variant {        RECT 1.030 0.900 1.230 1.200 ;} {        RECT 1.030 0.900 1.230 1.200 ;
        RECT 1.985 3.000 2.000 3.200 ;}]
} -result {{{FAIL case_pass PC: no single Metal2 rectangle lands a Via2 on every clock track 5 to 12 (best 1.58 2.165 1.78 5.395: track 7 blocked by OBS Metal2)}} 1}

test template-3.5 {rail without its pair} -body {
    check_text [variant {PIN A_N} {PIN B_N} {END A_N} {END B_N}]
} -result {{{FAIL case_pass A: has no complement A_N} {FAIL case_pass B_N: has no true rail B}} 1}

test template-3.6 {true rail in the upper band} -body {
    check_text [variant \
        {RECT 0.620 0.900 0.820 1.200} {upper} \
        {RECT 0.620 6.360 0.820 6.660} {RECT 0.620 0.900 0.820 1.200} \
        {upper} {RECT 0.620 6.360 0.820 6.660}]
} -result {{{FAIL case_pass A: Metal2 reaches y = 6.66, above the lower data band (top 2.1)}} 1}

test template-3.7 {a ground pin without USE GROUND is a data pin} -body {
    lindex [check_text [variant {    USE GROUND ;
} {}]] 1
} -result 1

test template-3.8 {PC marked USE POWER is still a clock pin} -body {
    check_text [variant {    USE CLOCK ;
    PORT
      LAYER Metal2 ;
        RECT 1.580 2.165 1.780 5.395} {    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 1.580 2.165 1.780 4.975}]
} -result {{{FAIL case_pass PC: no single Metal2 rectangle lands a Via2 on every clock track 5 to 12 (best 1.58 2.165 1.78 4.975: track 12 no room for a Via2)}} 1}

test template-3.9 {data pin without Metal2} -body {
    check_text [variant {      LAYER Metal2 ;
        RECT 3.020 0.480 3.220 1.620 ;} {      LAYER Metal1 ;
        RECT 3.020 0.480 3.220 1.620 ;}]
} -result {{{FAIL case_pass Y: has no Metal2}} 1}

test template-3.10 {clock pin without Metal2} -body {
    check_text [variant {      LAYER Metal2 ;
        RECT 2.540 2.165 2.740 5.395 ;} {      LAYER Metal1 ;
        RECT 2.540 2.165 2.740 5.395 ;}]
} -result {{{FAIL case_pass CS: has no Metal2}} 1}

test template-3.11 {a row-cell height is skipped, not passed} -body {
    check_text [variant {SIZE 4.320 BY 7.560} {SIZE 4.320 BY 3.780}]
} -result {{{skip case_pass: height 3.78 is not the slice height 7.56}} 0}

test template-3.12 {ORIGIN shifts the geometry} -body {
    check_text [shifted [case_text pass] 0.220]
} -result {{{ok case_pass}} 0}

test template-3.13 {ORIGIN without the matching geometry fails} -body {
    lindex [check_text [variant {ORIGIN 0.000 0.000} {ORIGIN 0.000 0.005}]] 1
} -result 1

test template-3.14 {the kit's stdcell LEF parses} -body {
    set macros [lisca::template_check::read_lef \
        [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_stdcell.lef]]
    list [expr {[llength $macros] > 50}] \
         [lsort -unique [lmap macro $macros {dict get $macro height}]]
} -result {1 3.78}

# orders

test template-4.1 {one stub off the grid among two, both orders} -body {
    set extra_low {        RECT 3.025 1.000 3.225 1.100 ;}
    set extra_high {        RECT 3.025 6.460 3.225 6.560 ;}
    set low {        RECT 3.020 0.480 3.220 1.620 ;}
    set high {        RECT 3.020 5.940 3.220 7.080 ;}
    list [check_text [variant $low "$low\n$extra_low" $high "$high\n$extra_high"]] \
         [check_text [variant $low "$extra_low\n$low" $high "$extra_high\n$high"]]
} -result [lrepeat 2 {{{FAIL case_pass Y: Metal2 centre x = 3.125 is off the pin grid (nearest 3.12)} {FAIL case_pass Y_N: Metal2 centre x = 3.125 is off the pin grid (nearest 3.12)}} 1}]

test template-4.2 {one free track among two stubs, both orders} -body {
    set free_low {        RECT 0.620 0.900 0.820 1.200 ;}
    set free_high {        RECT 0.620 6.360 0.820 6.660 ;}
    set blocked_low {        RECT 0.620 0.480 0.820 0.780 ;}
    set blocked_high {        RECT 0.620 6.780 0.820 7.080 ;}
    set obstruction {        RECT 1.030 0.900 1.230 1.200 ;}
    set more "$obstruction\n        RECT 1.025 0.480 1.225 0.780 ;"
    list [check_text [variant $free_low "$free_low\n$blocked_low" \
                              $free_high "$free_high\n$blocked_high" $obstruction $more]] \
         [check_text [variant $free_low "$blocked_low\n$free_low" \
                              $free_high "$blocked_high\n$free_high" $obstruction $more]]
} -result [lrepeat 2 {{{ok case_pass}} 0}]

test template-4.3 {both stubs blocked, both orders} -body {
    set low {        RECT 0.620 0.900 0.820 1.200 ;}
    set high {        RECT 0.620 6.360 0.820 6.660 ;}
    set extra_low {        RECT 0.620 0.480 0.820 0.780 ;}
    set extra_high {        RECT 0.620 6.780 0.820 7.080 ;}
    set obstruction {        RECT 1.030 0.900 1.230 1.200 ;}
    set wall {        RECT 1.025 0.480 1.225 1.200 ;}
    list [check_text [variant $low "$low\n$extra_low" $high "$high\n$extra_high" $obstruction $wall]] \
         [check_text [variant $low "$extra_low\n$low" $high "$extra_high\n$high" $obstruction $wall]]
} -result [lrepeat 2 {{{FAIL case_pass A: every data-band track it reaches is blocked: track 1 blocked by OBS Metal2; track 2 blocked by OBS Metal2}} 1}]

test template-4.4 {clock report names the longer of two stubs, both orders} -body {
    set long {        RECT 1.580 2.165 1.780 4.975 ;}
    set short {        RECT 1.580 2.165 1.780 3.715 ;}
    set pc {        RECT 1.580 2.165 1.780 5.395 ;}
    list [check_text [variant $pc "$long\n$short"]] [check_text [variant $pc "$short\n$long"]]
} -result [lrepeat 2 {{{FAIL case_pass PC: no single Metal2 rectangle lands a Via2 on every clock track 5 to 12 (best 1.58 2.165 1.78 4.975: track 12 no room for a Via2)}} 1}]

test template-4.5 {a full stub passes beside a short one, both orders} -body {
    set short {        RECT 1.580 2.165 1.780 3.715 ;}
    set pc {        RECT 1.580 2.165 1.780 5.395 ;}
    list [check_text [variant $pc "$pc\n$short"]] [check_text [variant $pc "$short\n$pc"]]
} -result [lrepeat 2 {{{ok case_pass}} 0}]

test template-4.6 {equal clock stubs are reported the same way, both orders} -body {
    set low {        RECT 1.580 2.165 1.780 4.975 ;}
    set high {        RECT 1.580 2.585 1.780 5.395 ;}
    set pc {        RECT 1.580 2.165 1.780 5.395 ;}
    list [check_text [variant $pc "$low\n$high"]] [check_text [variant $pc "$high\n$low"]]
} -result [lrepeat 2 {{{FAIL case_pass PC: no single Metal2 rectangle lands a Via2 on every clock track 5 to 12 (best 1.58 2.165 1.78 4.975: track 12 no room for a Via2)}} 1}]

# garbled input

test template-5.1 {no MACRO} -body {
    parse_error {VERSION 5.7 ;
END LIBRARY}
} -result {case: line 2: no MACRO}

test template-5.2 {empty file} -body {
    parse_error ""
} -result {case: line 1: no MACRO}

test template-5.3 {PIN closed under another name} -body {
    parse_error [variant {  END A
} {  END B
}]
} -result {case: line 19: END B does not close PIN A}

test template-5.4 {MACRO never closed} -body {
    parse_error [variant {END case_pass
END LIBRARY} {}]
} -result {case: line 88: file ends inside MACRO case_pass}

test template-5.5 {END after END LIBRARY} -body {
    parse_error "[case_text pass]END\n"
} -result {case: line 90: text after END LIBRARY}

test template-5.6 {PORT without END} -body {
    parse_error [variant {        RECT 0.620 0.900 0.820 1.200 ;
    END
} {        RECT 0.620 0.900 0.820 1.200 ;
}]
} -result {case: line 18: unknown statement A in PIN A}

test template-5.7 {extra END inside a MACRO} -body {
    parse_error [variant {  END A
} {  END A
  END
}]
} -result {case: line 21: END PIN does not close MACRO case_pass}

test template-5.8 {RECT with five numbers} -body {
    parse_error [variant {RECT 0.620 0.900 0.820 1.200} {RECT 0.620 0.900 0.820 1.200 1.300}]
} -result {case: line 17: RECT needs four numbers, got 5 values}

test template-5.9 {RECT with a mask number} -body {
    parse_error [variant {RECT 0.620 0.900 0.820 1.200} {RECT MASK 1 0.620 0.900 0.820 1.200}]
} -result {case: line 17: RECT needs four numbers, got 6 values}

test template-5.10 {numbers that do not parse} -body {
    lmap word {0.1.2 1e abc nan inf 0x10 1,5 1.2; --1} {
        parse_error [variant {RECT 0.620 0.900 0.820 1.200} "RECT 0.620 $word 0.820 1.200"]
    }
} -result [list \
    {case: line 17: RECT '0.1.2' is not a number} \
    {case: line 17: RECT '1e' is not a number} \
    {case: line 17: RECT 'abc' is not a number} \
    {case: line 17: RECT 'nan' is not a number} \
    {case: line 17: RECT 'inf' is not a number} \
    {case: line 17: RECT '0x10' is not a number} \
    {case: line 17: RECT '1,5' is not a number} \
    {case: line 17: RECT '1.2;' is not a number} \
    {case: line 17: RECT '--1' is not a number}]

test template-5.11 {leading zeros are decimal, not octal} -body {
    lindex [check_text [variant {RECT 0.620 0.900 0.820 1.200} {RECT 00.620 0.900 0.820 01.200}]] 0
} -result {{ok case_pass}}

test template-5.12 {unknown statements} -body {
    list [parse_error [variant {    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.620 0.900} {    FOO BAR ;
    PORT
      LAYER Metal2 ;
        RECT 0.620 0.900}]] \
         [parse_error [variant {  SYMMETRY X ;} {  EEQ other ;}]] \
         [parse_error [variant {VERSION 5.7 ;} {LAYER Metal2 ;}]]
} -result {{case: line 14: unknown statement FOO in PIN A} {case: line 11: unknown statement EEQ in MACRO case_pass} {case: line 2: unknown statement LAYER}}

test template-5.13 {POLYGON cannot be checked} -body {
    parse_error [variant {RECT 0.620 0.900 0.820 1.200 ;} {POLYGON 0.620 0.900 0.820 0.900 0.820 1.200 ;}]
} -result {case: line 17: POLYGON in PORT of A is not supported}

test template-5.14 {layer name not in the kit} -body {
    parse_error [variant {LAYER Metal2 ;
        RECT 0.620 0.900} {LAYER metal2 ;
        RECT 0.620 0.900}]
} -result {case: line 16: unknown layer metal2}

test template-5.15 {SIZE missing or malformed} -body {
    list [parse_error [variant {  SIZE 4.320 BY 7.560 ;
} {}]] \
         [parse_error [variant {SIZE 4.320 BY 7.560} {SIZE 4.320 7.560}]] \
         [parse_error [variant {SIZE 4.320 BY 7.560} {SIZE 4.320 BY 7.56O}]]
} -result {{case: line 88: MACRO case_pass has no SIZE} {case: line 10: SIZE needs 'width BY height'} {case: line 10: SIZE height '7.56O' is not a number}}

test template-5.16 {RECT before LAYER} -body {
    parse_error [variant {      LAYER Metal2 ;
        RECT 0.620 0.900} {        RECT 0.620 0.900}]
} -result {case: line 16: RECT before any LAYER in PORT of A}

test template-5.17 {statement without its semicolon at the end of the file} -body {
    set text [case_text pass]
    set size [string first "SIZE 4.320 BY 7.560" $text]
    parse_error [string range $text 0 [expr {$size + 18}]]
} -result {case: line 10: file ends inside SIZE statement}

test template-5.18 {unterminated string} -body {
    parse_error [variant {DIVIDERCHAR "/" ;} {DIVIDERCHAR "/ ;}]
} -result {case: line 4: unterminated string}

test template-5.19 {second PIN of the same name} -body {
    parse_error [variant {PIN A_N} {PIN A} {END A_N} {END A}]
} -result {case: line 20: second PIN A in MACRO case_pass}

set failed [set tcltest::numTests(Failed)]
cleanupTests
exit [expr {$failed > 0}]
