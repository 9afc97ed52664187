# Magic drawing helpers shared by the Lisca slice scripts (lengths in um)

source [file join [file dirname [info script]] lisca_template.tcl]

namespace eval lisca::draw {
    variable width 0.0
    namespace export start rect pair turned centred centred_pair cut poly_contact via1 pin rails supply_pins finish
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

proc lisca::draw::pair {layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    rect $layer {*}[turned $x0 $y0 $x1 $y1]
}

proc lisca::draw::centred {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

proc lisca::draw::centred_pair {layer x y w h} {
    pair $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# contact with its Metal1 pad, ends of the pad along the given direction
proc lisca::draw::cut {type x y {along y}} {
    centred_pair $type $x $y 0.16 0.16
    if {$along eq "y"} {
        centred_pair metal1 $x $y 0.16 0.26
    } else {
        centred_pair metal1 $x $y 0.26 0.16
    }
}

proc lisca::draw::poly_contact {x y {along y}} {
    centred_pair poly $x $y 0.30 0.30
    cut polycont $x $y $along
}

proc lisca::draw::via1 {x y {pad_w 0.21} {pad_h 0.29}} {
    centred_pair via1 $x $y 0.20 0.20
    centred_pair metal1 $x $y $pad_w $pad_h
    centred_pair metal2 $x $y 0.20 0.29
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
