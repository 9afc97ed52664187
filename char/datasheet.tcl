#!/usr/bin/env tclsh
# Cell datasheets from the figures of one sign-off run

package require Tcl 8.6
package require json
package require csv

namespace eval lisca::datasheet {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable generator char/datasheet.tcl

    # figures held against the specification, in table order
    variable figures {
        energy eav_fj      {Eav (fJ)}           significant4
        energy ned_pct     {NED (%)}            significant4
        energy nsd_pct     {NSD (%)}            significant4
        energy swing_pct   {Swing (%)}          decimals4
        energy low_peak_mv {Low-rail peak (mV)} decimals2
        fmax   fmax_mhz    {fmax (MHz)}         decimals1
    }

    variable pin_roles [dict create \
        A   "input, true rail" \
        A_N "input, false rail" \
        B   "input, true rail" \
        B_N "input, false rail" \
        Y   "output, true rail" \
        Y_N "output, false rail" \
        PC  "trapezoidal power-clock, which charges the high output rail and takes the charge back in recovery" \
        CS  "charge-sharing clock, high in idle, shorts Y to Y_N" \
        VNW "n-well bias, held at the supply" \
        GND "ground and substrate"]

    # Seed paper, "Symmetric charge-sharing adiabatic logic", section V,
    # Table I, proposed logic: Eav (fJ), %NED and %NSD by PC frequency in
    # MHz.  A 180 nm process at 1.8 V with 10 fF loads.  The stored text of
    # the paper is an extraction, and each gate's groups read [9], [10],
    # proposed at 1, 10 and 100 MHz in turn; these are the third group of
    # each frequency.
    variable paper [dict create \
        notbuf [dict create \
            1   {1.867 0.267 0.104} \
            10  {2.538 0.393 0.176} \
            100 {5.710 0.279 0.122}] \
        andnand [dict create \
            1   {5.869 0.458 0.111} \
            10  {6.459 0.139 0.033} \
            100 {10.690 0.186 0.093}] \
        xorxnor [dict create \
            1   {5.870 0.508 0.137} \
            10  {6.460 0.030 0.007} \
            100 {10.691 0.186 0.050}]]
    variable gate_names [dict create notbuf NOT/BUF andnand AND/NAND xorxnor XOR/XNOR]
    variable paper_cload_ff 10

    # A static CMOS cell gives one rail, so a two-input slice is set beside
    # the kit's gate and its complement
    variable kit_pair {sg13g2_xor2_1 sg13g2_xnor2_1}
}

source [file join $lisca::datasheet::here bench.tcl]

namespace eval lisca::datasheet {
    namespace import ::lisca::bench::read_file ::lisca::bench::write_file
}

proc lisca::datasheet::usage {} {
    return "usage: tclsh char/datasheet.tcl ?-config FILE? ?-cells DIR? ?-kitlef FILE? RUN"
}

proc lisca::datasheet::options {arguments} {
    variable root
    set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set settings [dict create \
        -config [file join $root signoff lisca.toml] \
        -cells [file join $root cells] \
        -kitlef [file join $pdk ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_stdcell.lef]]
    while {[llength $arguments] > 1} {
        set arguments [lassign $arguments name value]
        if {![dict exists $settings $name]} {
            error [usage]
        }
        dict set settings $name $value
    }
    if {[llength $arguments] != 1 || [string match -* [lindex $arguments 0]]} {
        error [usage]
    }
    dict set settings run [lindex $arguments 0]
    return $settings
}

proc lisca::datasheet::line_of {text index} {
    expr {[regexp -all {\n} [string range $text 0 $index-1]] + 1}
}

# tcllib's reader; objects become dicts, arrays lists, null the word null
proc lisca::datasheet::parse_json {text} {
    json::json2dict $text
}

# TOML, the part that signoff configurations use

proc lisca::datasheet::toml_skip {text indexName {newlines 1}} {
    upvar 1 $indexName index
    set pattern [expr {$newlines ? {\A(?:[ \t\r\n]+|#[^\n]*)+} : {\A(?:[ \t\r]+|#[^\n]*)+}}]
    if {[regexp -start $index -indices $pattern $text range]} {
        set index [expr {[lindex $range 1] + 1}]
    }
}

proc lisca::datasheet::toml_key {text indexName} {
    upvar 1 $indexName index
    if {[regexp -start $index -indices {\A[A-Za-z0-9_-]+} $text range]} {
        set index [expr {[lindex $range 1] + 1}]
        return [string range $text {*}$range]
    }
    if {[string index $text $index] eq "\""} {
        return [toml_value $text index]
    }
    error "no key at line [line_of $text $index]"
}

# Strings and numbers keep their text, arrays become lists, tables dicts.
proc lisca::datasheet::toml_value {text indexName} {
    upvar 1 $indexName index
    set char [string index $text $index]
    if {$char eq "\""} {
        if {![regexp -start $index -indices {\A"((?:[^"\\\n]|\\.)*)"} $text whole inner]} {
            error "unterminated string at line [line_of $text $index]"
        }
        set index [expr {[lindex $whole 1] + 1}]
        return [subst -nocommands -novariables [string range $text {*}$inner]]
    }
    if {$char eq "'"} {
        if {![regexp -start $index -indices {\A'([^'\n]*)'} $text whole inner]} {
            error "unterminated string at line [line_of $text $index]"
        }
        set index [expr {[lindex $whole 1] + 1}]
        return [string range $text {*}$inner]
    }
    if {$char eq "\["} {
        incr index
        set array {}
        while 1 {
            toml_skip $text index
            if {[string index $text $index] eq "\]"} {
                incr index
                return $array
            }
            lappend array [toml_value $text index]
            toml_skip $text index
            set char [string index $text $index]
            if {$char eq ","} {
                incr index
            } elseif {$char ne "\]"} {
                error "bad array at line [line_of $text $index]"
            }
        }
    }
    if {$char eq "\{"} {
        incr index
        set table [dict create]
        toml_skip $text index 0
        if {[string index $text $index] eq "\}"} {
            incr index
            return $table
        }
        while 1 {
            toml_skip $text index 0
            toml_pair $text index table
            toml_skip $text index 0
            set char [string index $text $index]
            incr index
            if {$char eq "\}"} {
                return $table
            }
            if {$char ne ","} {
                error "bad inline table at line [line_of $text $index]"
            }
        }
    }
    if {[regexp -start $index -indices {\A([-+]?[0-9][0-9_.eE+-]*|true|false)} $text range]} {
        set index [expr {[lindex $range 1] + 1}]
        set word [string map {_ {}} [string range $text {*}$range]]
        if {$word ni {true false} && ![lisca::bench::is_number $word]} {
            error "bad number \"$word\" at line [line_of $text [lindex $range 0]]"
        }
        return $word
    }
    error "bad value at line [line_of $text $index]"
}

# A list of {kind header table}, kind being root, table or array.
# key = value, into the table
proc lisca::datasheet::toml_pair {text indexName tableName} {
    upvar 1 $indexName index $tableName table
    set key [toml_key $text index]
    toml_skip $text index 0
    if {[string index $text $index] ne "="} {
        error "no = after $key at line [line_of $text $index]"
    }
    incr index
    toml_skip $text index 0
    dict set table $key [toml_value $text index]
}

proc lisca::datasheet::parse_toml {text} {
    set sections {}
    set kind root
    set header {}
    set table [dict create]
    set index 0
    while 1 {
        toml_skip $text index
        if {$index >= [string length $text]} {
            break
        }
        if {[regexp -start $index -indices {\A\[\[\s*([A-Za-z0-9_.-]+)\s*\]\]} $text range name]} {
            lappend sections [list $kind $header $table]
            lassign [list array [string range $text {*}$name] [dict create]] kind header table
            set index [expr {[lindex $range 1] + 1}]
        } elseif {[regexp -start $index -indices {\A\[\s*([A-Za-z0-9_.-]+)\s*\]} $text range name]} {
            lappend sections [list $kind $header $table]
            lassign [list table [string range $text {*}$name] [dict create]] kind header table
            set index [expr {[lindex $range 1] + 1}]
        } else {
            toml_pair $text index table
        }
        toml_skip $text index 0
        if {$index < [string length $text] && [string index $text $index] ne "\n"} {
            error "unexpected text at line [line_of $text $index]"
        }
    }
    lappend sections [list $kind $header $table]
    return $sections
}

# configuration: corners, spec rows and library, includes first
proc lisca::datasheet::read_config {path {seen {}}} {
    variable root
    set normal [file normalize $path]
    if {$normal in $seen} {
        error "$path includes itself"
    }
    lappend seen $normal
    set text [read_file $path]
    if {[catch {parse_toml $text} sections]} {
        error "$path: $sections"
    }
    set config [dict create name [file rootname [file tail $path]] \
        corners {} specs {} library [dict create]]
    foreach section $sections {
        lassign $section kind header table
        if {$kind eq "root"} {
            if {[dict exists $table include]} {
                foreach include [dict get $table include] {
                    set part [read_config [file join $root $include] $seen]
                    dict lappend config corners {*}[dict get $part corners]
                    dict lappend config specs {*}[dict get $part specs]
                    dict set config library [dict merge [dict get $part library] [dict get $config library]]
                }
            }
            if {[dict exists $table name]} {
                dict set config name [dict get $table name]
            }
        } elseif {$kind eq "array" && $header eq "corner"} {
            dict lappend config corners $table
        } elseif {$kind eq "array" && $header eq "spec"} {
            dict lappend config specs $table
        } elseif {$kind eq "table" && $header eq "library"} {
            dict set config library [dict merge [dict get $config library] $table]
        }
    }
    return $config
}

# values.csv: a list of dicts row where value unit netlist
proc lisca::datasheet::read_values {path} {
    set lines [split [string trimright [read_file $path] \n] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: the first line is not row,where,value,unit,netlist"
    }
    set values {}
    set seen [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        # a "where" with a statistic holds a comma and comes quoted
        if {[catch {csv::split [string trimright $line \r]} fields]
                || [llength $fields] != 5 || "" in $fields} {
            error "$path line $number is garbled: \"$line\""
        }
        lassign $fields row where value unit netlist
        if {![lisca::bench::is_number $value]} {
            error "$path line $number: $row at $where is \"$value\", not a number"
        }
        # a statistic row (", 3sigma of 20 samples") gives its low and high end
        if {[dict exists $seen $row $where] && ![string match "*, *" $where]} {
            error "$path line $number: $row at $where is given twice"
        }
        dict set seen $row $where 1
        lappend values [dict create row $row where $where value $value unit $unit netlist $netlist]
    }
    return $values
}

# a bench's command.log: name = value lines
proc lisca::datasheet::read_log {path} {
    set figures [dict create]
    set number 0
    foreach line [split [read_file $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$} $line -> name value]} {
            error "$path line $number is not \"name = value\": \"$line\""
        }
        if {![lisca::bench::is_number $value]} {
            error "$path line $number: $name is \"$value\", not a number"
        }
        if {[dict exists $figures $name]} {
            error "$path line $number: $name is printed twice"
        }
        dict set figures $name $value
    }
    if {![dict size $figures]} {
        error "$path holds no figures"
    }
    return $figures
}

proc lisca::datasheet::log_figure {logs path name} {
    set figures [dict get $logs $path]
    if {![dict exists $figures $name]} {
        error "$path has no $name"
    }
    dict get $figures $name
}

# where a row value was taken, and the run folder of that point
proc lisca::datasheet::where {corner at {sample 0}} {
    set where $corner
    foreach key [lsort [dict keys $at]] {
        append where " $key=[dict get $at $key]"
    }
    if {$sample} {
        append where " sample $sample"
    }
    return $where
}

proc lisca::datasheet::folder {run bench where} {
    file join $run spec $bench [string map {" " _ = _} $where]/command.log
}

# spec rows

proc lisca::datasheet::row_bench {spec} {
    if {![dict exists $spec figure] || ![regexp {^([^.]+)\.(.+)$} [dict get $spec figure] -> bench name]} {
        return {}
    }
    list $bench $name
}

proc lisca::datasheet::is_true {spec key} {
    expr {[dict exists $spec $key] && [dict get $spec $key] eq "true"}
}

# the one gating row of a figure: no samples, no stretch
proc lisca::datasheet::gating_row {config bench name} {
    set found {}
    foreach spec [dict get $config specs] {
        if {[row_bench $spec] eq [list $bench $name] && ![is_true $spec stretch]
                && ![dict exists $spec samples]} {
            lappend found $spec
        }
    }
    if {[llength $found] != 1} {
        error "the configuration has [llength $found] gating rows for $bench.$name, not one"
    }
    set spec [lindex $found 0]
    foreach key {min max} {
        if {[dict exists $spec $key] && ![lisca::bench::is_number [dict get $spec $key]]} {
            error "row [dict get $spec name]: $key is \"[dict get $spec $key]\", not a number"
        }
    }
    if {![dict exists $spec min] && ![dict exists $spec max]} {
        error "row [dict get $spec name] has no limit"
    }
    return $spec
}

# corners of a row; sampled rows run at the typical corner only
proc lisca::datasheet::row_corners {config spec} {
    set names [lmap corner [dict get $config corners] {dict get $corner name}]
    if {[dict exists $spec corners]} {
        foreach name [dict get $spec corners] {
            if {$name ni $names} {
                error "row [dict get $spec name] names no known corner $name"
            }
        }
        return [dict get $spec corners]
    }
    if {[dict exists $spec samples]} {
        foreach corner [dict get $config corners] {
            if {[dict exists $corner process] && [dict get $corner process] eq "tt"} {
                return [list [dict get $corner name]]
            }
        }
        error "row [dict get $spec name] has samples but there is no tt corner"
    }
    return $names
}

# every combination of the row's conditions, as dicts
proc lisca::datasheet::row_points {spec} {
    set points [list [dict create]]
    set at [expr {[dict exists $spec at] ? [dict get $spec at] : {}}]
    foreach key [lsort [dict keys $at]] {
        set next {}
        foreach point $points {
            foreach value [dict get $at $key] {
                lappend next [dict merge $point [dict create $key $value]]
            }
        }
        set points $next
    }
    return $points
}

proc lisca::datasheet::limit_text {spec} {
    set has_min [dict exists $spec min]
    set has_max [dict exists $spec max]
    if {$has_min && $has_max} {
        return "[dict get $spec min] to [dict get $spec max]"
    }
    if {$has_min} {
        return "\u2265 [dict get $spec min]"
    }
    return "\u2264 [dict get $spec max]"
}

# outside the row: below min or above max
proc lisca::datasheet::is_outside {spec value} {
    expr {([dict exists $spec min] && $value < [dict get $spec min])
        || ([dict exists $spec max] && $value > [dict get $spec max])}
}

# least, median, greatest and the count outside the row's limits
proc lisca::datasheet::sample_summary {spec values} {
    if {![llength $values]} {
        error "no sample values"
    }
    set sorted [lsort -real $values]
    set count [llength $sorted]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        set median [lindex $sorted $middle]
    } else {
        set median [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
    }
    set outside 0
    foreach value $values {
        incr outside [is_outside $spec $value]
    }
    list [lindex $sorted 0] $median [lindex $sorted end] $outside
}

# numbers

proc lisca::datasheet::significant4 {value} {
    if {$value == 0} {
        return 0
    }
    set decimals [expr {3 - int(floor(log10(abs($value))))}]
    set text [format %.*f [expr {max($decimals, 0)}] $value]
    if {abs($text) >= 10.0 ** (4 - $decimals) && $decimals > 0} {
        set text [format %.*f [expr {$decimals - 1}] $value]
    }
    return $text
}

proc lisca::datasheet::decimals1 {value} {format %.1f $value}
proc lisca::datasheet::decimals2 {value} {format %.2f $value}
proc lisca::datasheet::decimals4 {value} {format %.4f $value}

proc lisca::datasheet::table {header rows} {
    set lines [list "| [join $header { | }] |" "|[string repeat ---| [llength $header]]"]
    foreach row $rows {
        lappend lines "| [join $row { | }] |"
    }
    return [join $lines \n]
}

# report.json

proc lisca::datasheet::report_item {report name} {
    foreach item [dict get $report checks spec items] {
        if {[dict get $item name] eq $name} {
            return $item
        }
    }
    error "report.json has no spec item $name"
}

proc lisca::datasheet::area {report cell} {
    set found {}
    dict for {key value} [dict get $report figures] {
        if {$key eq "$cell.area_um2" || [string match *.$cell.area_um2 $key]} {
            lappend found $value
        }
    }
    dict for {check result} [dict get $report checks] {
        if {[dict exists $result figures $cell.area_um2 value]} {
            lappend found [dict get $result figures $cell.area_um2 value]
        }
    }
    set found [lsort -unique -real $found]
    if {[llength $found] > 1} {
        error "report.json gives $cell more than one area: [join $found {, }]"
    }
    if {[llength $found] && ![lisca::bench::is_number [lindex $found 0]]} {
        error "report.json gives $cell the area \"[lindex $found 0]\""
    }
    return [lindex $found 0]
}

# Footprint of a macro in a LEF file, from its SIZE line, in um2
proc lisca::datasheet::lef_area {path macro} {
    set text [read_file $path]
    set pattern "(?w)^\\s*MACRO\\s+$macro\\s*\n(.*?)^\\s*END\\s+$macro\\s*\$"
    if {![regexp $pattern $text -> body]} {
        error "$path has no macro $macro"
    }
    set sizes [regexp -all -inline -line {^\s*SIZE\s+(.*)$} $body]
    if {[llength $sizes] != 2} {
        error "$path gives $macro [expr {[llength $sizes] / 2}] SIZE lines, not one"
    }
    if {![regexp {^(\S+)\s+BY\s+(\S+)\s*;\s*$} [lindex $sizes 1] -> width height]
            || ![lisca::bench::is_number $width] || ![lisca::bench::is_number $height]
            || $width <= 0 || $height <= 0} {
        error "$path: cannot read the SIZE of $macro: \"[string trim [lindex $sizes 1]]\""
    }
    expr {$width * $height}
}

# The two-input slices beside the kit's pair of static gates
proc lisca::datasheet::kit_section {data ports} {
    variable kit_pair
    if {"B" ni $ports} {
        return ""
    }
    set cell [dict get $data cell]
    set own [lef_area [file join [dict get $data settings -cells] $cell $cell.lef] $cell]
    set kit_lef [dict get $data settings -kitlef]
    set rows [list [list $cell [format %.2f $own] 1.000]]
    set pair 0.0
    foreach macro $kit_pair {
        set pair [expr {$pair + [lef_area $kit_lef $macro]}]
    }
    lappend rows [list [join $kit_pair " + "] [format %.2f $pair] [format %.3f [expr {$pair / $own}]]]

    set text "## Area beside the kit\n\n"
    append text "A static CMOS gate gives one rail, so a dual-rail two-input gate is set beside the\
        kit's [join $kit_pair { and }] together. Both areas are LEF footprints (the cell's own LEF\
        and the kit's `[file tail $kit_lef]`), so the half rails that the sign-off area counts are\
        left out.\n\n"
    append text [table {Cell {Area (um²)} {Relative area}} $rows] \n\n
    return $text
}

proc lisca::datasheet::git_state {} {
    variable root
    if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
        error "git rev-parse failed in $root: $commit"
    }
    if {[catch {exec git -C $root status --porcelain --untracked-files=no} changes]} {
        error "git status failed in $root: $changes"
    }
    if {$changes ne ""} {
        append commit ", with uncommitted changes"
    }
    return $commit
}

# the schematic's title line and port list
proc lisca::datasheet::schematic {cells cell} {
    set path [file join $cells $cell $cell.spice]
    set text [read_file $path]
    if {![regexp -line "^\\*\\s*$cell:\\s*(.+)\$" $text -> title]} {
        error "$path has no \"* $cell: ...\" title line"
    }
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s+(.+)\$" $text -> ports]} {
        error "$path has no .subckt $cell line"
    }
    list [string trim $title] [regexp -all -inline {\S+} $ports]
}

# the benches of every library cell that has figures in the run
proc lisca::datasheet::cells_with_figures {config values run} {
    if {![dict exists $config library cells]} {
        error "the configuration has no \[library\] cells"
    }
    set found {}
    foreach cell [lsort [dict get $config library cells]] {
        if {![regexp {^lisca_(.+)$} $cell -> short]} {
            continue
        }
        set benches [list energy_$short fmax_$short]
        set present 0
        foreach bench $benches {
            if {[file isdirectory [file join $run spec $bench]]} {
                set present 1
            }
        }
        foreach value $values {
            foreach spec [dict get $config specs] {
                if {[dict get $spec name] eq [dict get $value row]
                        && [lindex [row_bench $spec] 0] in $benches} {
                    set present 1
                }
            }
        }
        if {$present} {
            lappend found $cell $short
        }
    }
    return $found
}

# Reads one run and returns a dict of sheet path and text, for every cell
# with figures.  Nothing is written here, so a failure leaves no sheet.
proc lisca::datasheet::sheets {settings} {
    set run [dict get $settings run]
    if {![file isdirectory $run]} {
        error "run folder $run is missing"
    }
    set config [read_config [dict get $settings -config]]
    set values [read_values [file join $run spec values.csv]]
    set report_path [file join $run report.json]
    if {[catch {parse_json [read_file $report_path]} report]} {
        error "$report_path: $report"
    }
    foreach key {version name verdict figures checks inputs} {
        if {![dict exists $report $key]} {
            error "$report_path has no $key"
        }
    }
    if {[dict get $report name] ne [dict get $config name]} {
        error "$report_path is a run of [dict get $report name], not of [dict get $config name]"
    }
    if {![dict exists $report checks spec items]} {
        error "$report_path has no spec check, so the run holds no figures"
    }

    set sheets [dict create]
    set git [git_state]
    foreach {cell short} [cells_with_figures $config $values $run] {
        set data [dict create settings $settings config $config report $report git $git \
            run $run cell $cell short $short energy energy_$short fmax fmax_$short]
        set data [gather $data $values]
        set text [title_section $data]
        foreach section {run_section energy_section figure_section mismatch_section paper_section} {
            append text [$section $data]
        }
        dict set sheets [file join [dict get $settings -cells] $cell $cell.md] [string trimright $text \n]\n
    }
    return $sheets
}

proc lisca::datasheet::spec_named {config name} {
    foreach spec [dict get $config specs] {
        if {[dict get $spec name] eq $name} {
            return $spec
        }
    }
    error "values.csv row $name is not a \[\[spec\]\] row of the configuration"
}

proc lisca::datasheet::read_log_once {dataName path} {
    upvar 1 $dataName data
    if {![dict exists $data logs $path]} {
        dict set data logs $path [read_log $path]
    }
    return $path
}

# The row values, logs, grid and transitions of one cell, every row value
# held to the figure of the same name in its own log.
proc lisca::datasheet::gather {data values} {
    variable figures
    set config [dict get $data config]
    set run [dict get $data run]
    set benches [list [dict get $data energy] [dict get $data fmax]]
    dict set data logs [dict create]

    # row values
    set row_values [dict create]
    set netlists {}
    foreach value $values {
        set row [dict get $value row]
        set spec [spec_named $config $row]
        lassign [row_bench $spec] bench name
        if {$bench ni $benches} {
            continue
        }
        if {[dict get $value unit] ne [dict get $spec unit]} {
            error "values.csv gives $row in [dict get $value unit], the row is in [dict get $spec unit]"
        }
        set where [dict get $value where]
        set path [read_log_once data [folder $run $bench $where]]
        set logged [log_figure [dict get $data logs] $path $name]
        if {!([dict get $value value] == $logged)} {
            error "values.csv gives $row at $where as [dict get $value value],\
                but $path has $name = $logged"
        }
        dict set row_values $row $where [dict get $value value]
        lappend netlists [dict get $value netlist]
    }
    dict set data row_values $row_values
    dict set data netlists [lsort -unique $netlists]

    # grid of the gating energy rows
    set rows [dict create]
    set frequencies {}
    set loads {}
    foreach {kind name label style} $figures {
        set spec [gating_row $config ${kind}_[dict get $data short] $name]
        dict set rows $name $spec
        if {$kind ne "energy"} {
            continue
        }
        if {![dict exists $spec at freq_mhz] || ![dict exists $spec at cload_ff]} {
            error "row [dict get $spec name] has no freq_mhz and cload_ff"
        }
        lappend frequencies {*}[dict get $spec at freq_mhz]
        lappend loads {*}[dict get $spec at cload_ff]
    }
    set loads [lsort -real -unique $loads]
    if {[llength $loads] != 1} {
        error "the energy rows of [dict get $data cell] are at loads [join $loads {, }] fF, not one"
    }
    set corners [lmap corner [dict get $config corners] {dict get $corner name}]
    dict set data rows $rows
    dict set data corners $corners
    dict set data frequencies [lsort -real -unique $frequencies]
    dict set data cload [lindex $loads 0]

    # every point of every row in values.csv
    dict for {name spec} $rows {
        foreach corner [row_corners $config $spec] {
            foreach point [row_points $spec] {
                set where [where $corner $point]
                if {![dict exists $row_values [dict get $spec name] $where]} {
                    error "values.csv has no [dict get $spec name] at $where"
                }
            }
        }
    }

    # nominal logs of the grid
    foreach corner $corners {
        foreach frequency [dict get $data frequencies] {
            set point [dict create cload_ff [dict get $data cload] freq_mhz $frequency]
            set path [folder $run [dict get $data energy] [where $corner $point]]
            dict set data nominal $corner $frequency [read_log_once data $path]
        }
    }

    # transitions, the same in every nominal log
    set transitions {}
    dict for {corner paths} [dict get $data nominal] {
        dict for {frequency path} $paths {
            set names [lsort [lsearch -all -inline -regexp \
                [dict keys [dict get $data logs $path]] {^e[01]+_fj$}]]
            if {![llength $names]} {
                error "$path has no per-transition energies"
            }
            if {$transitions eq ""} {
                set transitions $names
            } elseif {$names ne $transitions} {
                error "$path has the transitions $names, others have $transitions"
            }
        }
    }
    dict set data transitions $transitions
    return $data
}

proc lisca::datasheet::title_section {data} {
    variable generator
    variable pin_roles
    set cell [dict get $data cell]
    set report [dict get $data report]
    lassign [schematic [dict get $data settings -cells] $cell] title ports

    set text "<!-- Generated by $generator from the sign-off run in [dict get $data run]. Do not edit. -->\n\n"
    append text "# $cell\n\n"
    append text "[string toupper [string index $title 0]][string range $title 1 end].\
        The cell is a one-bit Lisca slice. It evaluates while its power-clock PC ramps up,\
        holds while PC is high and gives the charge back to PC as it ramps down,\
        and its CS clock shorts Y to Y_N in the idle quarter so that every cycle\
        starts from the same charge.\n\n"
    set pin_rows {}
    foreach port $ports {
        if {![dict exists $pin_roles $port]} {
            error "pin $port of $cell has no known role"
        }
        lappend pin_rows [list $port [dict get $pin_roles $port]]
    }
    append text [table {Pin Role} $pin_rows] \n\n

    set area [area $report $cell]
    if {$area ne ""} {
        append text "The cell covers [significant4 $area] um\u00b2 in the run's layout.\n\n"
    } elseif {[dict exists $report not_run] && "lvs" in [dict get $report not_run]} {
        append text "The run holds no area for the cell, because its lvs check, which measures it, was not run.\n\n"
    } else {
        error "report.json holds no area for $cell although lvs ran"
    }
    append text [kit_section $data $ports]
    return $text
}

proc lisca::datasheet::run_section {data} {
    set config [dict get $data config]
    set report [dict get $data report]
    set cell [dict get $data cell]
    if {![dict exists $config library layout]} {
        error "the configuration has no \[library\] layout"
    }
    set layout [string map [list \{cell\} $cell] [dict get $config library layout]]
    if {![dict exists $report inputs $layout]} {
        error "report.json lists no input $layout"
    }
    set digest [dict get $report inputs $layout]
    if {![regexp {^[0-9a-f]{64}$} $digest]} {
        error "report.json gives $layout the sha256 \"$digest\""
    }
    set checks_run {}
    dict for {check result} [dict get $report checks] {
        if {![dict exists $result status]} {
            error "report.json gives the check $check no status"
        }
        lappend checks_run "$check ([dict get $result status])"
    }
    set release no
    if {[dict exists $report release] && [dict get $report release] eq "true"} {
        set release yes
    }

    set text "## Sign-off run\n\n"
    append text "Every figure below comes from the sign-off run in `[dict get $data run]`, whose benches ran on the\
        [join [dict get $data netlists] { and }] netlist.\n\n"
    set facts [list \
        [list "signoff version" [dict get $report version]] \
        [list configuration [dict get $report name]] \
        [list verdict [dict get $report verdict]] \
        [list "release run" $release] \
        [list "checks run" [join $checks_run {, }]]]
    if {[dict exists $report not_run] && [llength [dict get $report not_run]]} {
        lappend facts [list "checks not run" [join [dict get $report not_run] {, }]]
    }
    lappend facts \
        [list layout "`$layout`, sha256 [string range $digest 0 11]"] \
        [list "work tree" [dict get $data git]]
    append text [table {Item Value} $facts] \n\n
    append text "The work tree is the one in which this sheet was written, not necessarily the one of the run.\n\n"
    return $text
}

proc lisca::datasheet::energy_section {data} {
    set logs [dict get $data logs]
    set text "## Energy per transition\n\n"
    append text "The energy drawn from PC and CS in one cycle, with CS from an ideal source that takes\
        its charge back, so the draw of a CMOS CS buffer is not included, in fJ to the nearest\
        0.01 aJ, with [dict get $data cload] fF on each output rail. A column is named by the input\
        bits of the cycle before and of the measured cycle. These energies come from the bench's\
        1/1000 step run, while NED and NSD below are the larger of its two step runs, so they need\
        not equal the figures recomputed from this table.\n\n"
    set header [list Corner {PC (MHz)}]
    foreach name [dict get $data transitions] {
        regexp {^e([01]+)_fj$} $name -> bits
        set half [expr {[string length $bits] / 2}]
        lappend header "[string range $bits 0 $half-1] \u2192 [string range $bits $half end]"
    }
    set rows {}
    foreach corner [dict get $data corners] {
        foreach frequency [dict get $data frequencies] {
            set path [dict get $data nominal $corner $frequency]
            set row [list $corner $frequency]
            foreach name [dict get $data transitions] {
                lappend row [format %.5f [log_figure $logs $path $name]]
            }
            lappend rows $row
        }
    }
    append text [table $header $rows] \n\n
    return $text
}

# one line of the figure table, at a frequency or, for fmax, at none
proc lisca::datasheet::figure_line {data kind name style frequency} {
    set spec [dict get $data rows $name]
    set row_name [dict get $spec name]
    set status [dict get [report_item [dict get $data report] $row_name] status]
    set point [dict create cload_ff [dict get $data cload]]
    if {$kind eq "energy"} {
        dict set point freq_mhz $frequency
    }
    set line {}
    set covered 0
    foreach corner [dict get $data corners] {
        set where [where $corner $point]
        if {[dict exists $data row_values $row_name $where]} {
            set value [dict get $data row_values $row_name $where]
            set covered 1
            if {[is_outside $spec $value] && $status eq "pass"} {
                error "$row_name at $where is $value, outside its limit, yet report.json says pass"
            }
        } elseif {$kind eq "energy"} {
            set value [log_figure [dict get $data logs] [dict get $data nominal $corner $frequency] $name]
        } else {
            error "values.csv has no $row_name at $where"
        }
        lappend line [$style $value]
    }
    if {$covered} {
        lappend line "[limit_text $spec] [dict get $spec unit]" `$row_name`
    } else {
        lappend line "no row" \u2014
    }
    return $line
}

proc lisca::datasheet::figure_section {data} {
    variable figures
    set text "## Figures against the specification\n\n"
    append text "Each figure is the row value of the run, which was checked against the bench's own print.\
        A figure marked \"no row\" is printed by the bench where the specification has no row,\
        and is given for information.\n\n"
    set rows {}
    set passed 0
    set others {}
    foreach {kind name label style} $figures {
        set row_name [dict get $data rows $name name]
        set status [dict get [report_item [dict get $data report] $row_name] status]
        if {$status eq "pass"} {
            incr passed
        } else {
            lappend others "`$row_name` ($status)"
        }
        if {$kind eq "energy"} {
            set first $label
            foreach frequency [dict get $data frequencies] {
                lappend rows [concat [list $first $frequency] [figure_line $data $kind $name $style $frequency]]
                set first ""
            }
        } else {
            lappend rows [concat [list $label \u2014] [figure_line $data $kind $name $style {}]]
        }
    }
    append text [table [concat Figure {{PC (MHz)}} [dict get $data corners] Limit Row] $rows] \n\n

    if {![llength $others]} {
        append text "The run passed every one of these $passed rows."
    } else {
        append text "In the run, [join $others {, }] did not pass."
    }
    set fails {}
    foreach corner [dict get $data corners] {
        set where [where $corner [dict create cload_ff [dict get $data cload]]]
        set path [read_log_once data [folder [dict get $data run] [dict get $data fmax] $where]]
        lappend fails "[decimals1 [log_figure [dict get $data logs] $path fail_mhz]] MHz at $corner"
    }
    append text " The fmax search first failed at [join $fails { and }].\n\n"
    return $text
}

proc lisca::datasheet::mismatch_section {data} {
    set config [dict get $data config]
    set text ""
    foreach spec [dict get $config specs] {
        if {[lindex [row_bench $spec] 0] ne [dict get $data energy] || ![dict exists $spec samples]} {
            continue
        }
        set row_name [dict get $spec name]
        set count [dict get $spec samples]
        if {![string is digit -strict $count] || $count < 2} {
            error "row $row_name has samples = \"$count\""
        }
        append text "## Mismatch\n\n"
        append text "Row `$row_name` asks for NED [limit_text $spec] [dict get $spec unit] on each of\
            $count mismatch samples. A sample counts as outside when its value is beyond the limit.\n\n"
        set rows {}
        set outside_total 0
        foreach corner [row_corners $config $spec] {
            foreach point [row_points $spec] {
                set samples {}
                for {set sample 1} {$sample <= $count} {incr sample} {
                    set where [where $corner $point $sample]
                    if {![dict exists $data row_values $row_name $where]} {
                        error "values.csv has no $row_name at $where"
                    }
                    lappend samples [dict get $data row_values $row_name $where]
                }
                lassign [sample_summary $spec $samples] least median greatest outside
                incr outside_total $outside
                set frequency \u2014
                if {[dict exists $point freq_mhz]} {
                    set frequency [dict get $point freq_mhz]
                }
                lappend rows [list $corner $frequency [significant4 $least] [significant4 $median] \
                    [significant4 $greatest] "$outside of $count"]
            }
        }
        append text [table {Corner {PC (MHz)} {Least (%)} {Median (%)} {Greatest (%)} Outside} $rows] \n\n

        set item [report_item [dict get $data report] $row_name]
        set status [dict get $item status]
        if {$outside_total && $status eq "pass"} {
            error "$row_name has $outside_total of its samples outside its limit, yet report.json says pass"
        }
        if {$status eq "pass"} {
            append text "The row is met in this run.\n\n"
            continue
        }
        if {$outside_total} {
            append text "The row misses in this run"
        } else {
            append text "The row has the status $status in this run"
        }
        if {[dict exists $item pending]} {
            append text ", and it stands on the project's pending list.\n\n"
        } else {
            append text ", and it is not on the project's pending list.\n\n"
        }
    }
    return $text
}

proc lisca::datasheet::paper_section {data} {
    variable paper
    variable paper_cload_ff
    variable gate_names
    regexp {^([a-z]+)} [dict get $data short] -> kind
    if {![dict exists $paper $kind] || [dict get $data cload] != $paper_cload_ff} {
        return ""
    }
    set cell [dict get $data cell]
    set corner [lindex [dict get $data corners] 0]
    set text "## Seed paper, for comparison\n\n"
    append text "The seed paper, \"Symmetric charge-sharing adiabatic logic\", gives these figures\
        for the [dict get $gate_names $kind] of its proposed logic in section V, Table I. They come from a 180 nm process\
        at 1.8 V with 10 fF loads, so they are set beside ours for comparison only and are not limits.\
        The project's stored text of the paper is an extraction from it, and the values are taken in\
        the column order in which that text reads (its references \[9\] and \[10\], then the proposed\
        logic, at each frequency). The figures of $cell are those of $corner.\n\n"
    set rows {}
    foreach frequency [lsort -real [dict keys [dict get $paper $kind]]] {
        lassign [dict get $paper $kind $frequency] eav ned nsd
        lappend rows [list $frequency "seed paper, proposed logic" $eav $ned $nsd]
        foreach known [dict get $data frequencies] {
            if {$known == $frequency} {
                set path [dict get $data nominal $corner $known]
                set logs [dict get $data logs]
                lappend rows [list $frequency $cell \
                    [significant4 [log_figure $logs $path eav_fj]] \
                    [significant4 [log_figure $logs $path ned_pct]] \
                    [significant4 [log_figure $logs $path nsd_pct]]]
            }
        }
    }
    append text [table {{PC (MHz)} Source {Eav (fJ)} {NED (%)} {NSD (%)}} $rows] \n
    return $text
}

proc lisca::datasheet::main {arguments} {
    set sheets [sheets [options $arguments]]
    dict for {path text} $sheets {
        write_file $path $text
        puts "wrote $path"
    }
    if {![dict size $sheets]} {
        puts "no cell has energy or fmax figures in the run"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {lisca::datasheet::main $argv} message]} {
        puts stderr "datasheet: $message"
        exit 1
    }
}
