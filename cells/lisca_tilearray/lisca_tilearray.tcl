# lisca_tilearray layout: every ordered pair of slices in N and FS, side by side in rows and stacked (left edges in line) in columns
#
# The slices are placed as subcells from the layouts that their own scripts
# wrote.  The rows stand apart, so they meet only side by side, and in each
# column the slices share their GND rails.  We add only supply straps and
# the Metal3 that joins a slice's split clock pins.

source [file join [file dirname [info script]] tiles.tcl]
source [file join [file dirname [info script]] .. .. tech lisca_draw.tcl]

set cell   lisca_tilearray
set outdir [expr {[info exists ::env(LISCA_BUILD)] ? $::env(LISCA_BUILD) : "build"}]
set h      $lisca::height

# Parts are set 2.88 um apart, which holds a GND strap and a VNW strap
# and clears the 1.80 um that the kit asks between NWells of different nets
set gap       2.88
set row_gap   0.96
set strap     $lisca::vnw_width
set clearance 0.50

lisca::draw::start $cell 0
addpath [file join $outdir mag]

# the clock pins that a slice may leave in pieces, each joined on the track
# of phase 1
set clock_tracks [dict create]
foreach name {PC CS} {
    set index [lsearch -exact $lisca::clock_nets ${name}1]
    dict set clock_tracks $name [lindex $lisca::clock_tracks $index]
}

# Slice abstracts

proc read_abstract {path} {
    set file [open $path]
    set text [read $file]
    close $file
    if {![regexp {SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $text -> width height]} {
        error "$path: no SIZE"
    }
    set pins [dict create]
    foreach {- name body} [regexp -all -inline {PIN (\S+)\n(.*?)\n\s*END \1\n} $text] {
        set ports {}
        foreach {- port} [regexp -all -inline {PORT\n(.*?)\n\s*END} $body] {
            set layer ""
            set rects {}
            foreach line [split $port \n] {
                if {[regexp {LAYER\s+(\S+)\s*;} $line -> layer]} {
                    continue
                }
                if {$layer eq "Metal2" && [regexp {RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;} $line -> x0 y0 x1 y1]} {
                    lappend rects [list $x0 $y0 $x1 $y1]
                }
            }
            lappend ports $rects
        }
        dict set pins $name $ports
    }
    return [dict create width $width height $height pins $pins]
}

set abstracts [dict create]
foreach slice $lisca::tiles::slices {
    set abstract [read_abstract [file join $outdir lef $slice.lef]]
    if {abs([dict get $abstract height] - $h) > 1e-6} {
        error "$slice is [dict get $abstract height] um high, not a slice"
    }
    dict set abstracts $slice $abstract
}

proc slice_width {slice} {
    return [dict get $::abstracts $slice width]
}

# a rectangle of the slice's own coordinates in the array, FS turned about
# the slice's centre line
proc placed {rect x y orientation} {
    lassign $rect x0 y0 x1 y1
    if {$orientation eq "FS"} {
        set h $::lisca::height
        lassign [list [expr {$h - $y1}] [expr {$h - $y0}]] y0 y1
    }
    return [list [expr {$x + $x0}] [expr {$y + $y0}] [expr {$x + $x1}] [expr {$y + $y1}]]
}

# Placement

proc place {name slice orientation x y} {
    set h $::lisca::height
    if {$orientation eq "N"} {
        getcell $slice child 0 0 parent ${x}um ${y}um
    } else {
        getcell $slice child 0 ${h}um parent ${x}um ${y}um v
    }
    identify $name

    # Magic reports a bad getcell and goes on, so every place is checked
    select cell $name
    set want [list $x $y [expr {$x + [slice_width $slice]}] [expr {$y + $h}]]
    foreach got [instance list abutment] expected $want {
        if {abs($got - $expected) > 1e-6} {
            error "$name placed at [instance list abutment], not $want"
        }
    }
    select clear
}

# Join the pieces of a clock pin with a Via2 on each and Metal3 between them
proc join_clocks {slice orientation x y} {
    set half [expr {$::lisca::via2_size / 2.0}]
    set cut  [expr {$half + $::lisca::via2_side}]
    set end  [expr {$half + $::lisca::via2_end}]
    dict for {pin ports} [dict get $::abstracts $slice pins] {
        if {![dict exists $::clock_tracks $pin] || [llength $ports] < 2} {
            continue
        }
        set track_y [expr {$y + [lisca::track_y [dict get $::clock_tracks $pin]]}]
        set centres {}
        foreach rects $ports {
            lassign [placed [lindex $rects 0] $x $y $orientation] x0 y0 x1 y1
            if {$y0 > $track_y - $end || $y1 < $track_y + $end} {
                error "$slice $pin does not reach its track at y = $track_y"
            }
            set centre [expr {($x0 + $x1) / 2.0}]
            lisca::draw::rect via2 [expr {$centre - $cut}] [expr {$track_y - $cut}] \
                [expr {$centre + $cut}] [expr {$track_y + $cut}]
            lappend centres $centre
        }
        set m3_half [expr {$::lisca::m3_width / 2.0}]
        lisca::draw::rect metal3 [expr {[tcl::mathfunc::min {*}$centres] - $end}] [expr {$track_y - $m3_half}] \
            [expr {[tcl::mathfunc::max {*}$centres] + $end}] [expr {$track_y + $m3_half}]
    }
}

# Rows from x = 0 up.  Each part records its left and right edge, its VNW
# levels and its GND rails as {y x}, x being where the rail ends on the right.
set lines [lisca::tiles::lines]
set count [llength $lines]
set row_pitch [expr {$h + $row_gap}]
set rows_right 0
foreach instance [lisca::tiles::instances] {
    lassign $instance name slice orientation part line place
    if {$part ne "row"} {
        continue
    }
    set y [expr {$line * $row_pitch}]
    if {$place == 0} {
        set x 0
    }
    place $name $slice $orientation $x $y
    join_clocks $slice $orientation $x $y
    set x [expr {$x + [slice_width $slice]}]
    dict set row_ends $line [list $y $x]
    set rows_right [expr {max($rows_right, $x)}]
}
set rows [dict create left 0 right $rows_right vnw {} gnd {}]
dict for {line end} $row_ends {
    lassign $end y x
    dict lappend rows vnw [expr {$y + $lisca::vnw_rail}]
    dict lappend rows gnd [list $y $x] [list [expr {$y + $h}] $x]
}
set parts [list $rows]

# Columns to the right, each as wide as its widest slice
set x [expr {$rows_right + $gap}]
set line 0
foreach tiles $lines {
    set widths {}
    foreach tile $tiles {
        lappend widths [slice_width [lindex $tile 0]]
    }
    set widest [tcl::mathfunc::max {*}$widths]
    set column [dict create left $x right [expr {$x + $widest}] vnw {} gnd {}]
    for {set level 0} {$level <= [llength $tiles]} {incr level} {
        set touching [lrange $widths [expr {max($level - 1, 0)}] $level]
        dict lappend column gnd [list [expr {$level * $h}] [expr {$x + [tcl::mathfunc::max {*}$touching]}]]
        if {$level < [llength $tiles]} {
            dict lappend column vnw [expr {$level * $h + $lisca::vnw_rail}]
        }
    }
    lappend parts $column
    dict set column_x $line $x
    set x [expr {$x + $widest + $gap}]
    incr line
}
foreach instance [lisca::tiles::instances] {
    lassign $instance name slice orientation part line place
    if {$part ne "column"} {
        continue
    }
    set x [dict get $column_x $line]
    set y [expr {$place * $h}]
    place $name $slice $orientation $x $y
    join_clocks $slice $orientation $x $y
}

# Supply straps, VNW left of each part and GND right of it.  The end-cap joins
# its two GND rails only through the substrate, so every GND rail gets a stub
# of its own.  A bus on top joins the VNW straps, and bridges along the bottom
# rail join the GND straps.
set top 0
foreach part $parts {
    foreach rail [dict get $part gnd] {
        set top [expr {max($top, [lindex $rail 0])}]
    }
}
set gnd_half [expr {$lisca::gnd_width / 2.0}]
set vnw_half [expr {$lisca::vnw_width / 2.0}]
set strap_half [expr {$strap / 2.0}]
set bus_y0 [expr {$top + $gnd_half + $clearance}]
set bus_y1 [expr {$bus_y0 + $strap}]

set bridge_x0 ""
foreach part $parts {
    set left  [dict get $part left]
    set right [dict get $part right]

    set centre [expr {$left - $clearance - $strap_half}]
    lisca::draw::rect metal1 [expr {$centre - $strap_half}] [expr {$lisca::vnw_rail - $vnw_half}] \
        [expr {$centre + $strap_half}] $bus_y1
    foreach y [dict get $part vnw] {
        lisca::draw::rect metal1 $centre [expr {$y - $vnw_half}] $left [expr {$y + $vnw_half}]
    }
    if {$bridge_x0 eq ""} {
        set bus_x0 [expr {$centre - $strap_half}]
    } else {
        lisca::draw::rect metal1 $bridge_x0 [expr {-$gnd_half}] $left $gnd_half
        lappend bridges [list $bridge_x0 $left]
    }
    set bus_x1 [expr {$centre + $strap_half}]

    set centre [expr {$right + $clearance + $strap_half}]
    set highest [tcl::mathfunc::max {*}[lmap rail [dict get $part gnd] {lindex $rail 0}]]
    lisca::draw::rect metal1 [expr {$centre - $strap_half}] [expr {-$gnd_half}] \
        [expr {$centre + $strap_half}] [expr {$highest + $gnd_half}]
    foreach rail [dict get $part gnd] {
        lassign $rail y x
        lisca::draw::rect metal1 $x [expr {$y - $gnd_half}] $centre [expr {$y + $gnd_half}]
    }
    set bridge_x0 $centre
}
lisca::draw::rect metal1 $bus_x0 $bus_y0 $bus_x1 $bus_y1

# ports
lassign [lindex $bridges 0] x0 x1
lisca::draw::pin VNW metal1 $bus_x0 $bus_y0 $bus_x1 $bus_y1 1 inout power
lisca::draw::pin GND metal1 $x0 [expr {-$gnd_half}] $x1 $gnd_half 2 inout ground

# views
foreach sub {mag gds lef} { file mkdir [file join $outdir $sub] }
select top cell
gds write [file join $outdir gds $cell.gds]
lef write [file join $outdir lef $cell.lef] -hide
set here [pwd]
cd [file join $outdir mag]
save $cell
cd $here
quit -noprompt
