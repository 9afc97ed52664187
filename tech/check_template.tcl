#!/usr/bin/env tclsh
# Slice-template check on LEF abstracts

source [file join [file dirname [file normalize [info script]]] lisca_template.tcl]

namespace eval lisca::template_check {
    variable tolerance 1e-6

    # routing and cut layers of the kit's technology LEF
    variable layers {
        OVERLAP GatPoly Cont Metal1 Via1 Metal2 Via2 Metal3 Via3 Metal4 Via4
        Metal5 TopVia1 TopMetal1 TopVia2 TopMetal2
    }

    # parser state
    variable tokens {}
    variable position 0
    variable source ""
}

# Lexing

proc lisca::template_check::tokenize {text} {
    variable source
    set result {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set index 0
        set length [string length $line]
        while {$index < $length} {
            set char [string index $line $index]
            if {[string is space $char]} {
                incr index
                continue
            }
            if {$char eq "#"} {
                break
            }
            if {$char eq "\""} {
                set close [string first "\"" $line [expr {$index + 1}]]
                if {$close < 0} {
                    error "$source: line $number: unterminated string" {} {LISCA LEF}
                }
                lappend result [list [string range $line $index $close] $number]
                set index [expr {$close + 1}]
                continue
            }
            regexp -start $index {\S+} $line word
            lappend result [list $word $number]
            incr index [string length $word]
        }
    }
    return $result
}

# Parser helpers

proc lisca::template_check::fail {message} {
    variable tokens
    variable position
    variable source
    set index [expr {min($position, [llength $tokens]) - 1}]
    set line [expr {$index < 0 ? 1 : [lindex $tokens $index 1]}]
    error "$source: line $line: $message" {} {LISCA LEF}
}

proc lisca::template_check::more {} {
    variable tokens
    variable position
    return [expr {$position < [llength $tokens]}]
}

proc lisca::template_check::next_word {context} {
    variable tokens
    variable position
    if {![more]} {
        fail "file ends inside $context"
    }
    set word [lindex $tokens $position 0]
    incr position
    return $word
}

proc lisca::template_check::statement {keyword} {
    set words {}
    while {[set word [next_word "$keyword statement"]] ne ";"} {
        lappend words $word
    }
    return $words
}

proc lisca::template_check::number {word what} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $word]} {
        fail "$what '$word' is not a number"
    }
    scan $word %g value
    return $value
}

proc lisca::template_check::expect_count {keyword words count} {
    if {[llength $words] != $count} {
        fail "$keyword needs $count values, got [llength $words]"
    }
}

proc lisca::template_check::expect_one_of {keyword word allowed} {
    if {$word ni $allowed} {
        fail "$keyword '$word' is not one of [join $allowed {, }]"
    }
}

proc lisca::template_check::close_block {kind name} {
    set word [next_word "$kind $name"]
    if {$word ne $name} {
        fail "END $word does not close $kind $name"
    }
}

# The next keyword of a block that has no name after its END (UNITS,
# PROPERTYDEFINITIONS), or "" once the block is closed
proc lisca::template_check::next_in_block {block} {
    set keyword [next_word $block]
    if {$keyword eq "END"} {
        close_block $block $block
        return ""
    }
    return $keyword
}

# Library level

proc lisca::template_check::parse_lef {text {name "LEF"}} {
    variable tokens
    variable position
    variable source
    set source $name
    set position 0
    set tokens [tokenize $text]

    set macros {}
    set ended 0
    while {[more]} {
        if {$ended} {
            fail "text after END LIBRARY"
        }
        set keyword [next_word "the library"]
        switch -- $keyword {
            VERSION - MANUFACTURINGGRID {
                set words [statement $keyword]
                expect_count $keyword $words 1
                number [lindex $words 0] $keyword
            }
            NOWIREEXTENSIONATPIN - NAMESCASESENSITIVE {
                set words [statement $keyword]
                expect_count $keyword $words 1
                expect_one_of $keyword [lindex $words 0] {ON OFF}
            }
            DIVIDERCHAR - BUSBITCHARS {
                set words [statement $keyword]
                expect_count $keyword $words 1
                if {![string match {"*"} [lindex $words 0]]} {
                    fail "$keyword needs a quoted string"
                }
            }
            UNITS {
                parse_units
            }
            PROPERTYDEFINITIONS {
                parse_property_definitions
            }
            SITE {
                parse_site [next_word SITE]
            }
            MACRO {
                lappend macros [parse_macro [next_word MACRO]]
            }
            END {
                set word [next_word END]
                if {$word ne "LIBRARY"} {
                    fail "END $word closes nothing open"
                }
                set ended 1
            }
            default {
                fail "unknown statement $keyword"
            }
        }
    }

    if {[llength $macros] == 0} {
        fail "no MACRO"
    }
    return $macros
}

proc lisca::template_check::parse_units {} {
    while {[set keyword [next_in_block UNITS]] ne ""} {
        expect_one_of "UNITS entry" $keyword {
            DATABASE TIME CAPACITANCE RESISTANCE POWER CURRENT VOLTAGE FREQUENCY
        }
        set words [statement $keyword]
        expect_count $keyword $words 2
        number [lindex $words 1] $keyword
    }
}

proc lisca::template_check::parse_property_definitions {} {
    while {[set keyword [next_in_block PROPERTYDEFINITIONS]] ne ""} {
        expect_one_of "property object" $keyword {
            LIBRARY MACRO PIN LAYER VIA VIARULE NONDEFAULTRULE COMPONENTPIN
        }
        set words [statement $keyword]
        if {[llength $words] < 2} {
            fail "property definition needs a name and a type"
        }
        expect_one_of "property type" [lindex $words 1] {STRING INTEGER REAL}
    }
}

proc lisca::template_check::parse_site {name} {
    while 1 {
        set keyword [next_word "SITE $name"]
        switch -- $keyword {
            END {
                close_block SITE $name
                return
            }
            CLASS - SYMMETRY {
                statement $keyword
            }
            SIZE {
                parse_size
            }
            default {
                fail "unknown statement $keyword in SITE $name"
            }
        }
    }
}

proc lisca::template_check::parse_size {} {
    set words [statement SIZE]
    if {[llength $words] != 3 || [lindex $words 1] ne "BY"} {
        fail "SIZE needs 'width BY height'"
    }
    return [list [number [lindex $words 0] "SIZE width"] \
                 [number [lindex $words 2] "SIZE height"]]
}

# Macro level

proc lisca::template_check::parse_macro {name} {
    set origin {0.0 0.0}
    set size {}
    set pins [dict create]
    set obstructions {}

    while 1 {
        set keyword [next_word "MACRO $name"]
        switch -- $keyword {
            END {
                close_block MACRO $name
                break
            }
            CLASS {
                set words [statement CLASS]
                if {[llength $words] == 0} {
                    fail "CLASS needs a value"
                }
                expect_one_of CLASS [lindex $words 0] {COVER RING BLOCK PAD CORE ENDCAP}
            }
            FOREIGN {
                set words [statement FOREIGN]
                if {[llength $words] ni {1 3 4}} {
                    fail "FOREIGN needs a name and an optional point"
                }
                foreach word [lrange $words 1 2] {
                    number $word FOREIGN
                }
            }
            ORIGIN {
                set words [statement ORIGIN]
                expect_count ORIGIN $words 2
                set origin [list [number [lindex $words 0] ORIGIN] \
                                 [number [lindex $words 1] ORIGIN]]
            }
            SIZE {
                if {[llength $size]} {
                    fail "second SIZE in MACRO $name"
                }
                set size [parse_size]
            }
            SYMMETRY {
                foreach word [statement SYMMETRY] {
                    expect_one_of SYMMETRY $word {X Y R90}
                }
            }
            SITE - PROPERTY {
                if {[llength [statement $keyword]] == 0} {
                    fail "$keyword needs a value"
                }
            }
            PIN {
                set pin [next_word PIN]
                if {[dict exists $pins $pin]} {
                    fail "second PIN $pin in MACRO $name"
                }
                dict set pins $pin [parse_pin $pin]
            }
            OBS {
                lappend obstructions {*}[parse_geometry OBS]
            }
            default {
                fail "unknown statement $keyword in MACRO $name"
            }
        }
    }

    if {![llength $size]} {
        fail "MACRO $name has no SIZE"
    }

    # Placed geometry is the written geometry shifted by ORIGIN.
    lassign $origin dx dy
    dict for {pin record} $pins {
        dict set pins $pin rects [shift [dict get $record rects] $dx $dy]
    }
    set obstructions [shift $obstructions $dx $dy]

    return [dict create name $name width [lindex $size 0] height [lindex $size 1] \
                pins $pins obs $obstructions]
}

proc lisca::template_check::shift {rects dx dy} {
    set result {}
    foreach rect $rects {
        lassign $rect layer x1 y1 x2 y2
        lappend result [list $layer [expr {$x1 + $dx}] [expr {$y1 + $dy}] \
                                    [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
    }
    return $result
}

proc lisca::template_check::parse_pin {name} {
    set use ""
    set rects {}
    set antenna {
        ANTENNAGATEAREA ANTENNADIFFAREA ANTENNAPARTIALMETALAREA
        ANTENNAPARTIALMETALSIDEAREA ANTENNAPARTIALCUTAREA ANTENNAMAXAREACAR
        ANTENNAMAXSIDEAREACAR ANTENNAMAXCUTCAR
    }

    while 1 {
        set keyword [next_word "PIN $name"]
        switch -- $keyword {
            END {
                close_block PIN $name
                break
            }
            DIRECTION {
                set words [statement DIRECTION]
                if {$words ni {INPUT OUTPUT INOUT FEEDTHRU {OUTPUT TRISTATE}}} {
                    fail "DIRECTION '$words' is not a LEF direction"
                }
            }
            USE {
                set words [statement USE]
                expect_count USE $words 1
                set use [lindex $words 0]
                expect_one_of USE $use {SIGNAL ANALOG POWER GROUND CLOCK}
            }
            SHAPE {
                set words [statement SHAPE]
                expect_count SHAPE $words 1
                expect_one_of SHAPE [lindex $words 0] {ABUTMENT RING FEEDTHRU}
            }
            NETEXPR {
                set words [statement NETEXPR]
                if {[llength $words] != 1 || ![string match {"*"} [lindex $words 0]]} {
                    fail "NETEXPR needs one quoted string"
                }
            }
            ANTENNAMODEL {
                set words [statement ANTENNAMODEL]
                expect_count ANTENNAMODEL $words 1
                if {![regexp {^OXIDE[1-4]$} [lindex $words 0]]} {
                    fail "ANTENNAMODEL '[lindex $words 0]' is not an oxide"
                }
            }
            PROPERTY {
                if {[llength [statement PROPERTY]] == 0} {
                    fail "PROPERTY needs a value"
                }
            }
            PORT {
                lappend rects {*}[parse_geometry "PORT of $name"]
            }
            default {
                if {$keyword ni $antenna} {
                    fail "unknown statement $keyword in PIN $name"
                }
                set words [statement $keyword]
                if {[llength $words] ni {1 3}
                        || ([llength $words] == 3 && [lindex $words 1] ne "LAYER")} {
                    fail "$keyword needs 'value' or 'value LAYER name'"
                }
                number [lindex $words 0] $keyword
            }
        }
    }
    return [dict create use $use rects $rects]
}

# PORT and OBS bodies, as a list of {layer x1 y1 x2 y2}
proc lisca::template_check::parse_geometry {context} {
    variable layers
    set layer ""
    set rects {}
    while 1 {
        set keyword [next_word $context]
        switch -- $keyword {
            END {
                return $rects
            }
            LAYER {
                set words [statement LAYER]
                if {[llength $words] != 1} {
                    fail "LAYER takes only a name here, got '$words'"
                }
                set layer [lindex $words 0]
                if {$layer ni $layers} {
                    fail "unknown layer $layer"
                }
            }
            RECT {
                set words [statement RECT]
                if {[llength $words] != 4} {
                    fail "RECT needs four numbers, got [llength $words] values"
                }
                if {$layer eq ""} {
                    fail "RECT before any LAYER in $context"
                }
                lassign [lmap word $words {number $word RECT}] x1 y1 x2 y2
                lappend rects [list $layer [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
                                           [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
            }
            POLYGON - PATH - VIA - WIDTH - CLASS {
                fail "$keyword in $context is not supported"
            }
            default {
                fail "unknown statement $keyword in $context"
            }
        }
    }
}

proc lisca::template_check::read_lef {path} {
    if {![file exists $path]} {
        error "$path: no such file" {} {LISCA LEF}
    }
    if {![file isfile $path]} {
        error "$path: not a regular file" {} {LISCA LEF}
    }
    if {[catch {open $path r} channel]} {
        error "$path: cannot read ($channel)" {} {LISCA LEF}
    }
    try {
        set text [read $channel]
    } on error message {
        error "$path: cannot read ($message)" {} {LISCA LEF}
    } finally {
        close $channel
    }
    return [parse_lef $text $path]
}

# Geometry

proc lisca::template_check::on_layer {rects layer} {
    set result {}
    foreach rect $rects {
        if {[lindex $rect 0] eq $layer} {
            lappend result [lrange $rect 1 4]
        }
    }
    return $result
}

proc lisca::template_check::gap {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set dx [expr {max(0.0, $bx1 - $ax2, $ax1 - $bx2)}]
    set dy [expr {max(0.0, $by1 - $ay2, $ay1 - $by2)}]
    return [expr {hypot($dx, $dy)}]
}

proc lisca::template_check::um {value} {
    set text [format %.4f $value]
    set text [string trimright [string trimright $text 0] .]
    return [expr {$text eq "-0" ? "0" : $text}]
}

proc lisca::template_check::box_text {rect} {
    return [join [lmap value $rect {um $value}] " "]
}

# Metal2 a Via2 needs on a stub at track k, centred on the stub
proc lisca::template_check::landing_pad {rect k} {
    lassign $rect x1 y1 x2 y2
    set half [expr {$lisca::via2_size / 2.0 + $lisca::via2_side}]
    set centre [expr {($x1 + $x2) / 2.0}]
    lassign [lisca::via2_reach $k] bottom top
    return [list [expr {$centre - $half}] $bottom [expr {$centre + $half}] $top]
}

proc lisca::template_check::via_fits {rect k} {
    variable tolerance
    lassign $rect x1 y1 x2 y2
    lassign [landing_pad $rect $k] px1 py1 px2 py2
    return [expr {$x2 - $x1 >= $px2 - $px1 - $tolerance
                  && $y1 <= $py1 + $tolerance && $y2 >= $py2 - $tolerance}]
}

# Shapes that can block a Via2 on a pin: every other net's Metal2 and any
# Metal3 or Via2, as a list of {label x1 y1 x2 y2}.
proc lisca::template_check::blockers {macro pin} {
    set result {}
    dict for {other record} [dict get $macro pins] {
        if {$other eq $pin} {
            continue
        }
        foreach layer {Metal2 Metal3 Via2} {
            foreach rect [on_layer [dict get $record rects] $layer] {
                lappend result [list "pin $other $layer" {*}$rect]
            }
        }
    }
    foreach layer {Metal2 Metal3 Via2} {
        foreach rect [on_layer [dict get $macro obs] $layer] {
            lappend result [list "OBS $layer" {*}$rect]
        }
    }
    return $result
}

# "" when a Via2 lands on rect at track k, otherwise why not
proc lisca::template_check::track_problem {rect k blockers} {
    variable tolerance
    if {![via_fits $rect $k]} {
        return "no room for a Via2"
    }
    set pad [landing_pad $rect $k]
    set labels {}
    foreach blocker $blockers {
        if {[gap $pad [lrange $blocker 1 4]] < $lisca::m2_space - $tolerance} {
            lappend labels [lindex $blocker 0]
        }
    }
    if {[llength $labels]} {
        return "blocked by [join [lsort -unique $labels] {, }]"
    }
    return ""
}

# Equal area of two rectangle sets, compared on a 1e-6 um grid
proc lisca::template_check::same_area {first second} {
    set snap {value {expr {round($value * 1e6)}}}
    set first [lmap rect $first {lmap value $rect {apply $snap $value}}]
    set second [lmap rect $second {lmap value $rect {apply $snap $value}}]
    set xs {}
    set ys {}
    foreach rect [concat $first $second] {
        lassign $rect x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    foreach xa [lrange $xs 0 end-1] xb [lrange $xs 1 end] {
        foreach ya [lrange $ys 0 end-1] yb [lrange $ys 1 end] {
            set x [expr {($xa + $xb) / 2.0}]
            set y [expr {($ya + $yb) / 2.0}]
            set inside {}
            foreach shapes [list $first $second] {
                set hit 0
                foreach rect $shapes {
                    lassign $rect x1 y1 x2 y2
                    if {$x1 < $x && $x < $x2 && $y1 < $y && $y < $y2} {
                        set hit 1
                        break
                    }
                }
                lappend inside $hit
            }
            if {[lindex $inside 0] != [lindex $inside 1]} {
                return 0
            }
        }
    }
    return 1
}

proc lisca::template_check::bounding_box {rects} {
    set x1 Inf
    set y1 Inf
    set x2 -Inf
    set y2 -Inf
    foreach rect $rects {
        lassign $rect ax1 ay1 ax2 ay2
        set x1 [expr {min($x1, $ax1)}]
        set y1 [expr {min($y1, $ay1)}]
        set x2 [expr {max($x2, $ax2)}]
        set y2 [expr {max($y2, $ay2)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# Template bands

proc lisca::template_check::lower_band_top {} {
    set lowest_clock [tcl::mathfunc::min {*}$lisca::clock_tracks]
    set below {}
    foreach k $lisca::data_tracks {
        if {$k < $lowest_clock} {
            lappend below $k
        }
    }
    set top_data [tcl::mathfunc::max {*}$below]
    return [expr {([lisca::track_y $top_data] + [lisca::track_y $lowest_clock]) / 2.0}]
}

proc lisca::template_check::is_clock_pin {name} {
    return [expr {$name in [concat PC CS $lisca::clock_nets]}]
}

# Checks of one macro

proc lisca::template_check::check_data_pin {macro pin} {
    variable tolerance
    set pins [dict get $macro pins]
    set metal2 [on_layer [dict get $pins $pin rects] Metal2]
    if {![llength $metal2]} {
        return [list [list $pin "has no Metal2"]]
    }
    set findings {}

    # pin grid, only the columns inside the cell
    set last_column [expr {int(floor(([dict get $macro width] - $lisca::pin_offset)
                                     / $lisca::x_pitch + $tolerance))}]
    set reported {}
    foreach rect $metal2 {
        lassign $rect x1 y1 x2 y2
        set centre [expr {($x1 + $x2) / 2.0}]
        set column [expr {round(($centre - $lisca::pin_offset) / $lisca::x_pitch)}]
        set column [expr {min(max($column, 0), $last_column)}]
        set grid [lisca::pin_x $column]
        if {abs($centre - $grid) > $tolerance && [um $centre] ni $reported} {
            lappend reported [um $centre]
            lappend findings [list $pin \
                "Metal2 centre x = [um $centre] is off the pin grid (nearest [um $grid])"]
        }
    }

    # rail pairing, band and mirror
    if {[string match *_N $pin]} {
        set true_rail [string range $pin 0 end-2]
        if {![dict exists $pins $true_rail]} {
            lappend findings [list $pin "has no true rail $true_rail"]
        }
    } else {
        set complement ${pin}_N
        set top [lower_band_top]
        lassign [bounding_box $metal2] bx1 by1 bx2 by2
        if {$by2 > $top + $tolerance} {
            lappend findings [list $pin \
                "Metal2 reaches y = [um $by2], above the lower data band (top [um $top])"]
        }
        if {![dict exists $pins $complement]} {
            lappend findings [list $pin "has no complement $complement"]
        } else {
            set mirrored {}
            foreach rect $metal2 {
                lassign $rect x1 y1 x2 y2
                lappend mirrored [list $x1 [lisca::mirror_y $y2] $x2 [lisca::mirror_y $y1]]
            }
            set theirs [on_layer [dict get $pins $complement rects] Metal2]
            if {[llength $theirs] && ![same_area $mirrored $theirs]} {
                lappend findings [list $complement \
                    "Metal2 is not the mirror of $pin about y = [um $lisca::centre]\
                     (expected [box_text [bounding_box $mirrored]],\
                     found [box_text [bounding_box $theirs]])"]
            }
        }
    }

    # access from a data-band track
    set blockers [blockers $macro $pin]
    set blocked [dict create]
    set free 0
    foreach k $lisca::data_tracks {
        foreach rect $metal2 {
            set problem [track_problem $rect $k $blockers]
            if {$problem eq ""} {
                set free 1
            } elseif {$problem ne "no room for a Via2"} {
                dict lappend blocked $k $problem
            }
        }
    }
    if {!$free} {
        if {[dict size $blocked] == 0} {
            lappend findings [list $pin "Metal2 crosses no data-band track with room for a Via2"]
        } else {
            set notes {}
            dict for {k problems} $blocked {
                lappend notes "track $k [join [lsort -unique $problems] {, }]"
            }
            lappend findings [list $pin \
                "every data-band track it reaches is blocked: [join $notes {; }]"]
        }
    }
    return $findings
}

proc lisca::template_check::check_clock_pin {macro pin} {
    set metal2 [on_layer [dict get $macro pins $pin rects] Metal2]
    if {![llength $metal2]} {
        return [list [list $pin "has no Metal2"]]
    }
    set blockers [blockers $macro $pin]

    set ranking {}
    foreach rect $metal2 {
        set notes {}
        foreach k $lisca::clock_tracks {
            set problem [track_problem $rect $k $blockers]
            if {$problem ne ""} {
                lappend notes "track $k $problem"
            }
        }
        if {![llength $notes]} {
            return {}
        }
        lappend ranking [list [llength $notes] {*}$rect $notes]
    }

    # Report the rectangle that reaches most tracks. Coordinates break ties,
    # so the report does not depend on the order of the RECTs.
    foreach index {4 3 2 1} {
        set ranking [lsort -index $index -real $ranking]
    }
    set best [lindex [lsort -index 0 -integer $ranking] 0]
    set clock_list "[tcl::mathfunc::min {*}$lisca::clock_tracks] to\
                    [tcl::mathfunc::max {*}$lisca::clock_tracks]"
    return [list [list $pin \
        "no single Metal2 rectangle lands a Via2 on every clock track $clock_list\
         (best [box_text [lrange $best 1 4]]: [join [lindex $best 5] {, }])"]]
}

proc lisca::template_check::is_slice {macro} {
    variable tolerance
    return [expr {abs([dict get $macro height] - $lisca::height) <= $tolerance}]
}

# Findings of one slice macro, as a list of {pin reason}; pin is "" for the cell
proc lisca::template_check::check_macro {macro} {
    set findings {}
    set pins [dict get $macro pins]

    dict for {pin record} $pins {
        if {[llength [on_layer [dict get $record rects] Metal3]]} {
            lappend findings [list $pin "draws Metal3"]
        }
        if {[is_clock_pin $pin]} {
            lappend findings {*}[check_clock_pin $macro $pin]
        } elseif {[dict get $record use] ni {POWER GROUND}} {
            lappend findings {*}[check_data_pin $macro $pin]
        }
    }

    set metal3 [on_layer [dict get $macro obs] Metal3]
    if {[llength $metal3]} {
        lappend findings [list "" "OBS draws Metal3"]
    }
    return $findings
}

# Report lines for parsed macros, and whether any failed
proc lisca::template_check::report {macros} {
    set lines {}
    set failed 0
    foreach macro $macros {
        set name [dict get $macro name]
        if {![is_slice $macro]} {
            lappend lines "skip $name: height [um [dict get $macro height]]\
                           is not the slice height [um $lisca::height]"
            continue
        }
        set findings [check_macro $macro]
        foreach finding $findings {
            lassign $finding pin reason
            lappend lines "FAIL [string trimright "$name $pin"]: $reason"
        }
        if {[llength $findings]} {
            set failed 1
        } else {
            lappend lines "ok $name"
        }
    }
    return [list $lines $failed]
}

proc lisca::template_check::check_files {paths} {
    if {![llength $paths]} {
        return [list [list "FAIL: no LEF file given"] 1]
    }
    set lines {}
    set failed 0
    foreach path $paths {
        if {[catch {read_lef $path} macros]} {
            lappend lines "FAIL $macros"
            set failed 1
            continue
        }
        lassign [report $macros] more bad
        lappend lines {*}$more
        set failed [expr {$failed || $bad}]
    }
    return [list $lines $failed]
}

proc lisca::template_check::main {arguments} {
    if {[catch {check_files $arguments} result]} {
        puts "FAIL: check stopped: $result"
        return 1
    }
    lassign $result lines failed
    foreach line $lines {
        puts $line
    }
    return $failed
}

if {[info exists ::argv0]
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    set code [lisca::template_check::main $::argv]
    flush stdout
    exit $code
}
