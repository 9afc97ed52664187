# Magic drawing helpers shared by the Lisca slice scripts (lengths in um)

source [file join [file dirname [info script]] lisca_template.tcl]
source [file join [file dirname [info script]] lisca_rules.tcl]

namespace eval lisca::draw {
    variable width 0.0
    # the images that pair draws: the shape itself, and its turn about the
    # slice centre unless a script asks for other copies
    variable copies {same turned}
    namespace export start rect pair turned mirrored same copies centred centred_pair hwire vwire track cut poly_contact via1 pin rails supply_pins taps latch_pmos edge_straps two_input_pins finish
}

# Magic's commands fail when called from inside a namespace, so every one
# goes through the global level
proc lisca::draw::magic {args} {
    uplevel #0 $args
}

proc lisca::draw::start {cell cell_width} {
    variable width
    set width $cell_width
    magic random seed 1
    magic cellname rename (UNNAMED) $cell
    magic snap internal
}

proc lisca::draw::box {x0 y0 x1 y1} {
    magic box values ${x0}um ${y0}um ${x1}um ${y1}um
}

proc lisca::draw::rect {layer x0 y0 x1 y1} {
    box $x0 $y0 $x1 $y1
    magic paint $layer
}

# the 180 degree turn about the slice centre
proc lisca::draw::turned {x0 y0 x1 y1} {
    variable width
    set h $::lisca::height
    list [expr {$width - $x1}] [expr {$h - $y1}] [expr {$width - $x0}] [expr {$h - $y0}]
}

# the mirror image about y = 3.78
proc lisca::draw::mirrored {x0 y0 x1 y1} {
    set h $::lisca::height
    list $x0 [expr {$h - $y1}] $x1 [expr {$h - $y0}]
}

proc lisca::draw::same {x0 y0 x1 y1} {
    list $x0 $y0 $x1 $y1
}

# run script with pair drawing the given images
proc lisca::draw::copies {images script} {
    variable copies
    set saved $copies
    set copies $images
    try {
        uplevel 1 $script
    } finally {
        set copies $saved
    }
}

proc lisca::draw::pair {layer x0 y0 x1 y1} {
    variable copies
    foreach image $copies {
        rect $layer {*}[$image $x0 $y0 $x1 $y1]
    }
}

proc lisca::draw::centred {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

proc lisca::draw::centred_pair {layer x y w h} {
    pair $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# wires of the minimum width on poly, Metal1 or Metal2, drawn as pairs
proc lisca::draw::half_width {layer} {
    switch -- $layer {
        poly    { return $::lisca::rule::gate_half }
        metal1  { return $::lisca::rule::m1_half }
        metal2  { return [expr {$::lisca::m2_width / 2.0}] }
        default { error "no wire width for $layer" }
    }
}

proc lisca::draw::hwire {x0 x1 y {layer metal1}} {
    set h [half_width $layer]
    pair $layer $x0 [expr {$y - $h}] $x1 [expr {$y + $h}]
}

proc lisca::draw::vwire {x y0 y1 {layer metal1}} {
    set h [half_width $layer]
    pair $layer [expr {$x - $h}] $y0 [expr {$x + $h}] $y1
}

# a Manhattan wire through the given points, square at the corners and
# carried half its width past both ends
proc lisca::draw::track {layer args} {
    set h [half_width $layer]
    for {set i 0} {$i + 3 < [llength $args]} {incr i 2} {
        lassign [lrange $args $i [expr {$i + 3}]] x0 y0 x1 y1
        pair $layer [expr {min($x0, $x1) - $h}] [expr {min($y0, $y1) - $h}] \
            [expr {max($x0, $x1) + $h}] [expr {max($y0, $y1) + $h}]
    }
}

# contact with its Metal1 pad, ends of the pad along the given direction
proc lisca::draw::cut {type x y {along y}} {
    set size $::lisca::rule::cont_size
    set long $::lisca::rule::m1_pad_long
    centred_pair $type $x $y $size $size
    if {$along eq "y"} {
        centred_pair metal1 $x $y $size $long
    } else {
        centred_pair metal1 $x $y $long $size
    }
}

proc lisca::draw::poly_contact {x y {along y}} {
    set pad $::lisca::rule::poly_pad
    centred_pair poly $x $y $pad $pad
    cut polycont $x $y $along
}

# via with its Metal1 and Metal2 pads, long along y
proc lisca::draw::via1 {x y {pad_w ""} {pad_h ""}} {
    if {$pad_w eq ""} { set pad_w $::lisca::rule::via1_m1_wide }
    if {$pad_h eq ""} { set pad_h $::lisca::rule::via1_m1_long }
    set size $::lisca::rule::via1_drawn
    centred_pair via1 $x $y $size $size
    centred_pair metal1 $x $y $pad_w $pad_h
    centred_pair metal2 $x $y $::lisca::rule::via1_m2_wide $::lisca::rule::via1_m2_long
}

# GND rails at the slice edges, the VNW rail on the centre line, the NWell band
proc lisca::draw::rails {} {
    variable width
    set h $::lisca::height
    set g [expr {$::lisca::gnd_width / 2.0}]
    set v [expr {$::lisca::vnw_width / 2.0}]
    foreach y $::lisca::gnd_rails {
        rect metal1 0 [expr {$y - $g}] $width [expr {$y + $g}]
    }
    rect metal1 0 [expr {$::lisca::vnw_rail - $v}] $width [expr {$::lisca::vnw_rail + $v}]
    rect nwell 0 $::lisca::nwell_bottom $width [expr {$h - $::lisca::nwell_bottom}]
}

# the supply pins over the rails that rails drew
proc lisca::draw::supply_pins {vnw_index gnd_index} {
    variable width
    set g [expr {$::lisca::gnd_width / 2.0}]
    set v [expr {$::lisca::vnw_width / 2.0}]
    pin VNW metal1 0 [expr {$::lisca::vnw_rail - $v}] $width [expr {$::lisca::vnw_rail + $v}] $vnw_index inout power
    foreach y $::lisca::gnd_rails {
        pin GND metal1 0 [expr {$y - $g}] $width [expr {$y + $g}] $gnd_index inout ground
    }
}

# ptap1 contacts on both GND rails and one ntap1 on the VNW rail
proc lisca::draw::taps {ptap_x ptap_y ntap_x} {
    set diff_end $::lisca::rule::diff_end
    set m1_half $::lisca::rule::m1_half
    set first [lindex $ptap_x 0]
    set last [lindex $ptap_x end]
    copies {same mirrored} {
        pair psubdiff [expr {$first - $diff_end}] [expr {$ptap_y - $diff_end}] \
            [expr {$last + $diff_end}] [expr {$ptap_y + $diff_end}]
        foreach tap $ptap_x { cut psubdiffcont $tap $ptap_y }
        pair metal1 [expr {$first - $m1_half}] [expr {$::lisca::gnd_width / 2.0}] \
            [expr {$last + $m1_half}] [expr {$ptap_y + $m1_half}]
    }
    rect nsubdiff [expr {$ntap_x - 0.21}] [expr {$::lisca::vnw_rail - $diff_end}] \
        [expr {$ntap_x + 0.21}] [expr {$::lisca::vnw_rail + $diff_end}]
    cut nsubdiffcont $ntap_x $::lisca::vnw_rail x
}

# P1 on a gate column between y0 and y1 and P2 mirrored; returns the drain
# and source columns
proc lisca::draw::latch_pmos {gate y0 y1} {
    set pitch $::lisca::rule::cont_pitch
    set diff_end $::lisca::rule::diff_end
    set gate_half $::lisca::rule::gate_half
    set drain [expr {$gate - $pitch}]
    set source [expr {$gate + $pitch}]
    set middle [expr {($y0 + $y1) / 2.0}]
    copies {same mirrored} {
        pair pdiff [expr {$drain - $diff_end}] $y0 [expr {$source + $diff_end}] $y1
        pair pmos [expr {$gate - $gate_half}] $y0 [expr {$gate + $gate_half}] $y1
        foreach tap [list $drain $source] { cut pdiffc $tap $middle }
    }
    list $drain $source
}

# GND straps from both rails up to the shield at both side edges, for a slice
# drawn with its lower half mirrored
proc lisca::draw::edge_straps {} {
    variable width
    set strap $::lisca::rule::edge_strap
    set edge $::lisca::rule::via1_edge
    copies {same mirrored} {
        foreach x0 [list 0 [expr {$width - $strap}]] via_x [list $edge [expr {$width - $edge}]] {
            set x1 [expr {$x0 + $strap}]
            pair metal2 $x0 0 $x1 $::lisca::shield_bottom
            pair metal1 $x0 0 $x1 0.40
            via1 $via_x 0.25
        }
    }
}

# Data pins and ports of a two-input slice: Y in the lower data band, A and B
# above it, the complements mirrored, then the clock stubs and the supplies
proc lisca::draw::two_input_pins {x_y x_a x_b half pc_stub cs_stub} {
    set boxes [dict create \
        Y [list [expr {$x_y - $half}] 0.30 [expr {$x_y + $half}] 0.95] \
        A [list [expr {$x_a - $half}] 1.28 [expr {$x_a + $half}] 1.89] \
        B [list [expr {$x_b - $half}] 1.28 [expr {$x_b + $half}] 1.89]]
    foreach name {Y A B} {
        rect metal2 {*}[dict get $boxes $name]
        rect metal2 {*}[mirrored {*}[dict get $boxes $name]]
    }

    set index 0
    foreach {name use} {A input B input Y output} {
        pin $name metal2 {*}[dict get $boxes $name] [incr index] $use signal
        pin ${name}_N metal2 {*}[mirrored {*}[dict get $boxes $name]] [incr index] $use signal
    }
    pin PC metal2 {*}$pc_stub 7 input signal
    pin CS metal2 {*}$cs_stub 8 input signal
    supply_pins 9 10
}

proc lisca::draw::pin {name layer x0 y0 x1 y1 index class use} {
    box $x0 $y0 $x1 $y1
    magic label $name c $layer
    magic port make $index
    magic port class $class
    magic port use $use
}

proc lisca::draw::finish {cell outdir} {
    variable width
    magic box values 0 0 ${width}um ${::lisca::height}um
    magic property FIXED_BBOX "0 0 $width $::lisca::height"
    foreach sub {mag gds lef} { file mkdir [file join $outdir $sub] }
    magic gds write [file join $outdir gds $cell.gds]
    magic lef write [file join $outdir lef $cell.lef] -pinonly

    # save takes a bare name, or the cell is renamed after the path
    set here [pwd]
    cd [file join $outdir mag]
    magic save $cell
    cd $here
}
