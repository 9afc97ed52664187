# lisca_andnand_x1 layout: the upper tree in the bottom p-region, the lower
# tree as its mirror image about y = 3.78 in the top p-region
#
# The lower tree is the upper tree with PC and GND, Y and Y_N exchanged, so
# one drawing serves both.  In both trees PC comes in from the stub in the
# band and GND from the rail at the slice edge.  Each tree joins its A gates
# and its A_N gates on bars of its own in the band, and two poly bridges
# carry A and A_N across the VNW rail to the lower tree's bars.

source [file join [file dirname [info script]] .. .. tech lisca_draw.tcl]
namespace import lisca::draw::*
namespace upvar lisca::rule gate_half gate_half cont_pitch pitch diff_end diff_end \
    poly_endcap endcap poly_pad_half pad_half m1_half m1_half cont_half cont_half \
    m1_space m1_space via1_m1_wide via1_wide via1_m1_long via1_long diff_space diff_space

set cell   lisca_andnand_x1
set width  9.60
set h      $lisca::height
set outdir [expr {[info exists ::env(LISCA_BUILD)] ? $::env(LISCA_BUILD) : "build"}]

set wn 0.50
set wp 0.50

# Strips of the bottom p-region, left to right, regions and gates:
#   GND N1 Y N7A Y_N U4 UA D1 GND D2 UAN U5 Y_N | Y U6 UAN U2 PC U1 UA U3 Y
# The top p-region has the same columns with L for U, D3 and D4 for D1 and
# D2, PC and GND exchanged in the trees and Y and Y_N everywhere.  Steps
# widen where a gate contact sits beside a riser, where the r4 riser passes
# between the off devices' gates, and where the CS line passes P1 and P2.
set wide    [lisca::rule::um {$cont_half + $m1_space + $via1_wide / 2.0}]
set beside  [lisca::rule::um {2 * $m1_half + $m1_space}]
set p_clear [lisca::rule::um {$pitch + $diff_end + $lisca::rule::poly_diff_space + $gate_half}]
set gap     [lisca::rule::um {2 * $diff_end + $diff_space}]
set x(r0) 2.005
set previous r0
foreach {name step} [list g0 $pitch r1 $pitch g1 [expr {$p_clear - $pitch}] r2 $pitch g2 $pitch \
        r3 $pitch g3 $wide r4 $beside g4 $beside r5 $wide g5 $pitch r6 $pitch \
        r7 $gap g6 $pitch r8 $pitch g7 $pitch r9 $pitch g8 $pitch r10 $pitch \
        g9 $pitch r11 $pitch] {
    set x($name) [expr {$x($previous) + $step}]
    set previous $name
}
foreach {device column} {N1 g0 N7A g1 U4 g2 D1 g3 D2 g4 U5 g5 U6 g6 U2 g7 U1 g8 U3 g9} {
    set gate($device) $x($column)
}

set strip_y0 0.99
set strip_y1 [expr {$strip_y0 + $wn}]
set strip_yc [expr {($strip_y0 + $strip_y1) / 2.0}]
set endcap_y0 [expr {$strip_y0 - $endcap}]
set endcap_y1 [expr {$h - $endcap_y0}]

# rows of the bottom half; the top half uses their mirror images
set y_bus   0.48
set y_link  0.70
set y_gate  1.745
set y_hop   1.655
set y_root  2.15
set y_via   2.30
set y_y     2.60
set y_a     2.52
set y_b     2.89
set y_an    3.26

# Y and Y_N bridges left of the strips; P1 on the N1 line, P2 on the N2 line
set x_y     0.80
set x_yn    1.35
set y_yn_tail 1.00
set p_y0    2.97
set p_y1    [expr {$p_y0 + $wp}]
set p_yc    [expr {($p_y0 + $p_y1) / 2.0}]
set y_p_pc  3.26

# bar rows of the lower tree, the opposite way round to the upper tree's
set lower_a     [expr {$h - $y_an}]
set lower_an    [expr {$h - $y_a}]

# A and A_N bridges; each ends on the lower tree's bar of its own signal
set x_bridge_a  [expr {($x(r6) + $x(r7)) / 2.0}]
set end_a       $lower_a
set end_an      $lower_an
set y_an_pin    5.50

# pins and stubs
set x_pin_y   0.72
set x_pin_a   8.40
set x_pin_b   8.88
set x_bridge_an $x_pin_a
set pin_half  0.12
set clock_half 0.11
set y_stub0   2.155
set x_pc_stub $x(r4)
set x_cs_stub [expr {$x_pc_stub - 2 * $clock_half - 0.22}]

# Metal1 and Metal2 pads of a via stacked on a contact, big enough for the
# minimum Metal1 area
set stack_w 0.31
set stack_h 0.30

start $cell $width
set lisca::draw::copies {same}

# rails, wells and taps
rails

taps {8.50 8.90} 0.40 9.12

# NMOS strips and the gates on them
copies {same mirrored} {
    pair ndiff [expr {$x(r0) - $diff_end}] $strip_y0 [expr {$x(r6) + $diff_end}] $strip_y1
    pair ndiff [expr {$x(r7) - $diff_end}] $strip_y0 [expr {$x(r11) + $diff_end}] $strip_y1
    for {set k 0} {$k <= 11} {incr k} { cut ndiffc $x(r$k) $strip_yc }
    for {set k 0} {$k <= 9} {incr k} {
        pair nmos [expr {$x(g$k) - $gate_half}] $strip_y0 [expr {$x(g$k) + $gate_half}] $strip_y1
    }
}

# P1 above N1 and P2 below N2, drains on the bridges' side
lassign [latch_pmos $gate(N1) $p_y0 $p_y1] p_drain p_source

# gate lines that run straight across the band: B_N, the off devices' GND
# and B
foreach device {U4 D1 D2 U3} {
    vwire $gate($device) $endcap_y0 $endcap_y1 poly
}

# CS fingers end at their contacts.  A CS line across the band would run
# beside B_N and not B, so the band gets a GND line in its place, tied to the
# shield; it also keeps B_N as far from Y and Y_N as B is.
set poly_space 0.18 ;# Gat.b
set y_tie 4.85
copies {same mirrored} {
    vwire $gate(N7A) $endcap_y0 [expr {$y_gate + $pad_half}] poly
}
vwire $gate(N7A) [expr {$y_gate + $pad_half + $poly_space}] \
    [expr {$h - $y_gate - $pad_half - $poly_space}] poly
poly_contact $gate(N7A) $y_tie
via1 $gate(N7A) $y_tie $stack_w $stack_h

# A and A_N gates of each tree end on that tree's bars.  The lower tree's
# bars take the opposite rows to the upper tree's, so that each PC jog runs
# beside an A bar in one tree and an A_N bar in the other.  All four bars
# start at U5 for the same reason.
foreach {device y_bar} [list U6 $y_a U1 $y_a U5 $y_an U2 $y_an] {
    vwire $gate($device) $endcap_y0 [expr {$y_bar + $pad_half}] poly
    poly_contact $gate($device) $y_bar x
}
foreach {device y_bar} [list U6 $lower_a U1 $lower_a U5 $lower_an U2 $lower_an] {
    vwire $gate($device) [expr {$y_bar - $pad_half}] $endcap_y1 poly
    poly_contact $gate($device) $y_bar x
}
foreach y_bar [list $y_a $y_an $lower_a $lower_an] {
    track metal1 $gate(U5) $y_bar $x_pin_a $y_bar
}

# bridges: A from the upper tree's A bar, A_N from the upper tree's A_N bar
# on to the A_N pin
vwire $x_bridge_a [expr {$y_a - $pad_half}] [expr {$end_a + $pad_half}] poly
poly_contact $x_bridge_a $y_a x
poly_contact $x_bridge_a $end_a x
vwire $x_bridge_an [expr {$y_an - $pad_half}] [expr {$y_an_pin + $pad_half}] poly
poly_contact $x_bridge_an $y_an x
poly_contact $x_bridge_an $end_an x
poly_contact $x_bridge_an $y_an_pin
rect poly [expr {$x_bridge_an - $pad_half}] $end_an [expr {$x_bridge_an + $pad_half}] $y_an_pin

# N1 and P1, N2 and P2, each pair with its own contact beside the strip
vwire $gate(N1) $endcap_y0 [expr {$p_y1 + $endcap}] poly
vwire $gate(N1) [expr {$h - $p_y1 - $endcap}] $endcap_y1 poly
poly_contact $gate(N1) $y_gate
poly_contact $gate(N1) [expr {$h - $y_gate}]

# Y bus under the bottom strips and up the Y bridge, Y_N bus mirrored
copies {same mirrored} {
    hwire $x_pin_y $x(r11) $y_bus poly
    foreach k {1 7 11} { vwire $x(r$k) $y_bus $strip_yc }
    foreach tap [list $x_pin_y $x(r1) $x(r7) $x(r11)] {
        poly_contact $tap $y_bus x
    }
    via1 $x_pin_y 0.55 $stack_w $stack_h
}
# The Y_N bridge runs on below its last contact.  The Y bridge has nothing
# beside it on the left, and the extra length gives Y_N the same extracted
# capacitance as Y.
vwire $x_y $y_bus [expr {$h - $y_gate + $pad_half}] poly
vwire $x_yn $y_yn_tail [expr {$h - $y_bus}] poly
poly_contact $x_y $y_y x
poly_contact $x_y [expr {$h - $y_gate}] x
poly_contact $x_yn $y_gate x
poly_contact $x_yn [expr {$h - $y_y}] x

# GND ties to the rails: N1 and N2, D1 and D2 below, the lower tree's root
# above
foreach k {0 4} { vwire $x(r$k) 0 $strip_yc }
foreach k {0 9} { vwire $x(r$k) [expr {$h - $strip_yc}] $h }

# The off devices' gate lines take GND beside D1 and D2 only.  Beside D3
# and D4 they get no contacts, because GND Metal1 there charges LA and LAN
# more than the GND bar charges UA and UAN, and the energy then follows B.
set pad [expr {$lisca::rule::m1_pad_long / 2.0}]
rect metal1 [expr {$gate(D1) - $cont_half}] [expr {$y_gate - $pad}] \
    [expr {$gate(D2) + $cont_half}] [expr {$y_gate + $pad}]
vwire $x(r4) $strip_yc $y_gate
foreach device {D1 D2} {
    poly_contact $gate($device) $y_gate
}

# Y_N along the bottom strip to N1 and the Y_N bridge, Y mirrored to N2 and
# the Y bridge.  Both links start at the Y bridge, so that Y and Y_N have
# the same Metal1.
#
# The links run below the strips, away from the UA and LA links.  With A low,
# B leaves UA charged in one state and LA in the other, both from Y_N, so UA
# and LA must see Y and Y_N alike.  A Y stub from r7 beside the UA link (Y_N
# beside the LA link) gives UA the coupling to Y that the r2 contact gives it
# to Y_N, and its length sets the balance.
set x_y_stub 6.85
copies {same mirrored} {
    foreach k {2 6 7} { via1 $x(r$k) $strip_yc $stack_w $stack_h }
    track metal2 $x(r6) $strip_yc $x(r6) $y_link $gate(N1) $y_link $gate(N1) $y_gate
    track metal2 $x(r2) $strip_yc $x(r2) $y_link
    track metal2 $x(r7) $strip_yc $x_y_stub $strip_yc
    via1 $gate(N1) $y_gate
    track metal1 $x_y $y_gate $gate(N1) $y_gate
}

# UA and UAN, LA and LAN
copies {same mirrored} {
    foreach k {3 10} {
        vwire $x(r$k) $strip_yc $y_gate
        via1 $x(r$k) $y_gate
    }
    track metal2 $x(r3) $y_gate $x(r10) $y_gate
    track metal1 $x(r5) $strip_yc $x(r5) $y_hop $x(r8) $y_hop $x(r8) $strip_yc
}

# P1's drain to the Y bridge, P2's past the Y_N bridge's contact to the
# same point
copies {same mirrored} {
    track metal1 $p_drain $p_yc $p_drain $y_y $x_y $y_y
}

# PC: upper root, lower off devices and both PMOS sources to the stub.  The
# jog runs on past the root over U1 and the UA via, so that it crosses two A
# and two A_N gates and screens the via from the bar beyond.
set x_jog_end 7.55
track metal1 $x(r9) $strip_yc $x(r9) $y_root $x_pc_stub $y_root $x_pc_stub $y_via
track metal1 $x(r9) $y_root $x_jog_end $y_root
via1 $x_pc_stub $y_via
track metal1 $x(r4) [expr {$h - $strip_yc}] $x(r4) [expr {$h - $y_via}]
via1 $x_pc_stub [expr {$h - $y_via}]
copies {same mirrored} {
    track metal1 $p_source $p_yc $p_source $y_p_pc $x_pc_stub $y_p_pc
    via1 $x_pc_stub $y_p_pc $via1_long $via1_wide
}

# The root's PC jog runs beside the upper tree's UAN link, so the same jog is
# drawn over the lower tree's LAN link, to keep PC alike for both trees.  It
# stops 50 nm short of the upper one.  That leaves C(PC, A_N) 7 aF below
# C(PC, A), which offsets part of the energy step on A that the inner nodes
# leave.
set x_low_jog_end 7.50
track metal1 $x_pc_stub [expr {$h - $y_root}] $x_low_jog_end [expr {$h - $y_root}]

# CS: the line of both fingers to the stub from either side
copies {same mirrored} {
    poly_contact $gate(N7A) $y_gate
    track metal1 $gate(N7A) $y_gate $gate(N7A) $y_via $x_cs_stub $y_via
    via1 $x_cs_stub $y_via
}

# Along the bars the B line lies 0.34 um from the A_N bar and 0.40 um from
# the A bar, and by mirror the B_N line lies nearer the lower tree's A bar.
# Centred, the lines left C(A, B) + C(A_N, B_N) about 490 aF above
# C(A, B_N) + C(A_N, B), and the input drivers' energy then followed the
# data.  Left of the step both lines return to y_b, clear of the PC vias.
set y_b_bars 2.92
set x_b_step 4.75

# pins to their lines: A to the upper tree's A bar, A_N to its bridge, B and
# B_N to their lines
poly_contact $gate(U3) $y_b_bars x
poly_contact $gate(U4) [expr {$h - $y_b}] x
track metal1 $x_pin_a $y_gate $x_pin_a $y_a
track metal1 $x_pin_a [expr {$h - $y_gate}] $x_pin_a $y_an_pin
track metal1 $gate(U4) [expr {$h - $y_b}] $x_b_step [expr {$h - $y_b}] $x_b_step [expr {$h - $y_b_bars}] \
    $x_pin_b [expr {$h - $y_b_bars}] $x_pin_b [expr {$h - $y_gate}]

# The B line is drawn as the mirror image of the B_N line, on past its own
# contact and under both stubs to the B_N gate.  B_N's poly still crosses the
# CS and PC lines and lies beside the CS fingers, so the end of the B line
# widens into a plate between the CS line and the PMOS sources' PC line.
# The plate's two left edges set C(CS, B) and C(PC, B).
set x_plate    3.40
set x_plate_pc 3.15
set x_plate_cs 2.98
set y_plate_cs 2.64
track metal1 $x_pin_b $y_gate $x_pin_b $y_b_bars $x_b_step $y_b_bars $x_b_step $y_b $x_plate $y_b
rect metal1 $x_plate_pc [expr {$y_b - $m1_half}] $x_plate [expr {$y_b + $m1_half}]
rect metal1 $x_plate_cs [expr {$y_plate_cs - $m1_half}] $x_plate [expr {$y_plate_cs + $m1_half}]
rect metal1 $x_plate_pc $y_plate_cs $x_plate $y_b

# Driver loads over the well beside the tap.  B_N's poly runs between GND
# lines and A_N's beside the D2 line, so the complement rails carried about
# 150 aF more to GND and VNW than A and B, and the drivers' energy followed
# the data.  The B line ends in a poly stub and the lower tree's A bar runs
# on to the same column to even that out.  The lower bar passes under the
# B_N line's corner, so the upper A bar gets a short tail under the B line
# to keep C(A, B) + C(A_N, B_N) near C(A, B_N) + C(A_N, B).
set x_load 9.30
track metal1 $x_pin_b $y_b_bars $x_load $y_b_bars
poly_contact $x_load $y_b_bars
vwire $x_load 1.40 3.45 poly
track metal1 $x_pin_a $lower_a $x_load $lower_a
track metal1 $x_pin_a $y_a 8.52 $y_a

foreach x_pin [list $x_pin_a $x_pin_b] {
    via1 $x_pin $y_gate
    via1 $x_pin [expr {$h - $y_gate}]
}

# clock stubs across the band
set stub_y1 [expr {$h - $y_stub0}]
set pc_stub [list [expr {$x_pc_stub - $clock_half}] $y_stub0 [expr {$x_pc_stub + $clock_half}] $stub_y1]
set cs_stub [list [expr {$x_cs_stub - $clock_half}] $y_stub0 [expr {$x_cs_stub + $clock_half}] $stub_y1]
rect metal2 {*}$pc_stub
rect metal2 {*}$cs_stub

# GND shield under the clock band, one notch for both stubs, strapped to the
# rails at both edges
set notch_x0 [expr {$x_cs_stub - $clock_half - $lisca::shield_notch}]
set notch_x1 [expr {$x_pc_stub + $clock_half + $lisca::shield_notch}]
set band_y0 $lisca::shield_bottom
set band_y1 $lisca::shield_top
rect metal2 0 $band_y0 $notch_x0 $band_y1
rect metal2 $notch_x1 $band_y0 $width $band_y1
edge_straps

two_input_pins $x_pin_y $x_pin_a $x_pin_b $pin_half $pc_stub $cs_stub

finish $cell $outdir
quit -noprompt
