# Runs every tests/*.test in its own tclsh and sums the tcltest counts

package require tcltest 2.5
tcltest::configure {*}$argv

set here [file dirname [file normalize [info script]]]
set totals [dict create Total 0 Passed 0 Skipped 0 Failed 0]
set failed_files {}

set files {}
foreach pattern [tcltest::matchFiles] {
    lappend files {*}[glob -nocomplain -directory $here $pattern]
}
set kept {}
foreach file [lsort -unique $files] {
    set skip 0
    foreach pattern [tcltest::skipFiles] {
        if {[string match $pattern [file tail $file]]} {
            set skip 1
        }
    }
    if {!$skip} {
        lappend kept $file
    }
}
set files $kept
if {![llength $files]} {
    puts "no test files in $here"
    exit 1
}

foreach file $files {
    set name [file tail $file]
    puts $name
    flush stdout

    # A file fails when it exits non-zero, prints no tcltest counts, runs
    # no test at all or reports a failed test.
    set pipe [open |[list [tcltest::interpreter] $file {*}$argv 2>@1] r]
    set output [read $pipe]
    set status [catch {close $pipe} message]
    puts -nonewline $output

    set counts {}
    foreach line [split $output \n] {
        if {[regexp {^[^:]+:\tTotal\t(\d+)\tPassed\t(\d+)\tSkipped\t(\d+)\tFailed\t(\d+)$} \
                $line -> total passed skipped failed]} {
            set counts [dict create Total $total Passed $passed Skipped $skipped Failed $failed]
        }
    }
    if {$status} {
        lappend failed_files "$name ($message)"
    } elseif {![dict size $counts]} {
        lappend failed_files "$name (no tcltest counts)"
    } elseif {[dict get $counts Total] == 0} {
        lappend failed_files "$name (no tests)"
    } elseif {[dict get $counts Failed] > 0} {
        lappend failed_files "$name ([dict get $counts Failed] failed)"
    }
    dict for {key value} $counts {
        dict incr totals $key $value
    }
}

puts "\nall.tcl:\t[join $totals \t]"
puts "Test files: [llength $files], failed: [llength $failed_files]"
foreach entry $failed_files {
    puts "  $entry"
}
puts "[dict get $totals Passed] passed, [dict get $totals Failed] failed"
exit [expr {[llength $failed_files] > 0}]
