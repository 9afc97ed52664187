# lisca_xorxnor_x1 layout: the upper tree in the bottom p-region, the lower
# tree as its mirror image about y = 3.78 in the top p-region
#
# The mirror maps PC to GND and Y to Y_N, and maps the upper tree onto the
# lower one with every column keeping its input, so each input's gate lines
# run straight across the slice.  The tree columns read B_N B A A_N B B_N,
# which the turn about the root with A and A_N, Y and Y_N, UA and UAN
# exchanged maps onto itself.

source [file join [file dirname [info script]] .. .. tech lisca_draw.tcl]
namespace import lisca::draw::*
namespace upvar lisca::rule gate_half gate_half cont_pitch pitch diff_end diff_end \
    poly_endcap endcap poly_pad_half pad_half m1_half m1_half cont_half cont_half \
    m1_space m1_space via1_m1_wide via1_wide via1_m1_long via1_long diff_space diff_space

set cell   lisca_xorxnor_x1
set width  9.60
set h      $lisca::height
set outdir [expr {[info exists ::env(LISCA_BUILD)] ? $::env(LISCA_BUILD) : "build"}]

set wn 0.50
set wp 0.50

# Strips of the bottom p-region, left to right, regions and gates:
#   GND N1 Y N7A Y_N | UAN U6 Y_N U3 UA U1 PC U2 UAN U5 Y U4 UA
# The top p-region has the same columns with L for U, GND for PC, and Y and
# Y_N exchanged.
set p_clear [lisca::rule::um {$pitch + $diff_end + $lisca::rule::poly_diff_space + $gate_half}]
set break   0.74
set x(r0) 2.005
set previous r0
foreach {name step} [list g0 $pitch r1 $pitch g1 [expr {$p_clear - $pitch}] r2 $pitch \
        c0 $break t0 $pitch c1 $pitch t1 $pitch c2 $pitch t2 $pitch c3 $pitch \
        t3 $pitch c4 $pitch t4 $pitch c5 $pitch t5 $pitch c6 $pitch] {
    set x($name) [expr {$x($previous) + $step}]
    set previous $name
}
foreach {device column} {N1 g0 N7A g1 U6 t0 U3 t1 U1 t2 U2 t3 U5 t4 U4 t5} {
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
set y_inner 0.72
set y_gate  1.745
set y_ua    1.70
set y_via   2.16
set y_a     2.525
set y_p_pc  2.89
set y_b     3.255

# Y and Y_N bridges left of the strips; P1 on the N1 line, P2 on the N2 line
set x_y     0.80
set x_yn    1.35
set y_y     2.60
set y_yn_tail 1.00
set p_y0    2.97
set p_y1    [expr {$p_y0 + $wp}]
set p_yc    [expr {($p_y0 + $p_y1) / 2.0}]

# pins and stubs
set x_pin_y   0.72
set x_pin_a   7.44
set x_pin_b   8.88
set pin_half  0.12
set clock_half 0.11
set x_pc_stub $x(c3)
set x_cs_stub $gate(N7A)

# Metal1 and Metal2 pads of a via stacked on a contact, big enough for the
# minimum Metal1 area
set stack_w 0.31
set stack_h 0.30
set stack_narrow 0.23
set stack_tall 0.40
set pad_long 0.43

start $cell $width
set lisca::draw::copies {same}

# rails, wells and taps
rails

taps {7.50 7.90} 0.40 9.12

# NMOS strips and the gates on them
copies {same mirrored} {
    pair ndiff [expr {$x(r0) - $diff_end}] $strip_y0 [expr {$x(r2) + $diff_end}] $strip_y1
    pair ndiff [expr {$x(c0) - $diff_end}] $strip_y0 [expr {$x(c6) + $diff_end}] $strip_y1
    foreach column {r0 r1 r2 c0 c1 c2 c3 c4 c5 c6} { cut ndiffc $x($column) $strip_yc }
    foreach column {g0 g1 t0 t1 t2 t3 t4 t5} {
        pair nmos [expr {$x($column) - $gate_half}] $strip_y0 [expr {$x($column) + $gate_half}] $strip_y1
    }
}

# P1 above N1 and P2 below N2, drains on the bridges' side
lassign [latch_pmos $gate(N1) $p_y0 $p_y1] p_drain p_source

# input gate lines, straight across the slice
foreach column {t0 t1 t2 t3 t4 t5} {
    vwire $x($column) $endcap_y0 $endcap_y1 poly
}

# N1 and P1, N2 and P2, each pair with its own contact beside the strip
vwire $gate(N1) $endcap_y0 [expr {$p_y1 + $endcap}] poly
vwire $gate(N1) [expr {$h - $p_y1 - $endcap}] $endcap_y1 poly
poly_contact $gate(N1) $y_gate
poly_contact $gate(N1) [expr {$h - $y_gate}]

# Y bus under the bottom strips and up the Y bridge, Y_N bus mirrored
copies {same mirrored} {
    hwire $x_pin_y $x(c5) $y_bus poly
    foreach column {r1 c5} { vwire $x($column) $y_bus $strip_yc }
    foreach tap [list $x_pin_y $x(r1) $x(c5)] {
        poly_contact $tap $y_bus x
    }
    via1 $x_pin_y 0.55 $stack_w $stack_h
}
vwire $x_y $y_bus [expr {$h - $y_gate + $pad_half}] poly
vwire $x_yn $y_yn_tail [expr {$h - $y_bus}] poly
poly_contact $x_y $y_y x
poly_contact $x_y [expr {$h - $y_gate}] x
poly_contact $x_yn $y_gate x
poly_contact $x_yn [expr {$h - $y_y}] x

# GND ties of N1 and N2 to the rails
vwire $x(r0) 0 $strip_yc
vwire $x(r0) [expr {$h - $strip_yc}] $h

# Y_N under the strips from the tree to N1 and the Y_N bridge, Y mirrored
copies {same mirrored} {
    via1 $x(r2) $strip_yc $stack_narrow $stack_tall
    via1 $x(c1) $strip_yc $stack_w $stack_h
    track metal2 $x(c1) $strip_yc $x(c1) $y_link $gate(N1) $y_link $gate(N1) $y_gate
    track metal2 $x(r2) $strip_yc $x(r2) $y_link
    via1 $gate(N1) $y_gate
    track metal1 $x_y $y_gate $gate(N1) $y_gate
}

# UA on Metal2 above the strip, UAN on Metal1 below it; LA and LAN mirrored
copies {same mirrored} {
    foreach column {c2 c6} {
        via1 $x($column) $strip_yc $stack_w $stack_h
        track metal2 $x($column) $strip_yc $x($column) $y_ua
    }
    track metal2 $x(c2) $y_ua $x(c6) $y_ua
    track metal1 $x(c0) $strip_yc $x(c0) $y_inner $x(c4) $y_inner $x(c4) $strip_yc
}

# Without this Y pad under UA's Metal2, C(UA, Y_N) - C(UA, Y) came out about
# 50 aF above C(UAN, Y_N) - C(UAN, Y), and the energy followed B.  The pad
# also needs Metal2's minimum area, so it runs on down over the Y riser.
set y_y_pad 1.04
set m2_min_length 0.72 ;# M2.d at the minimum width
set y_y_stub [expr {$y_y_pad + $lisca::rule::via1_m2_long / 2.0 - $m2_min_length}]
copies {same mirrored} {
    via1 $x(c5) $y_y_pad
    track metal2 $x(c5) $y_y_pad $x(c5) [expr {$y_y_stub + $lisca::m2_width / 2.0}]
}

# GND from both rails to the shield between the two stubs, through the gap
# between the strips
set x_drop [expr {$x(r2) + 0.385}]
copies {same mirrored} {
    track metal1 $x_drop 0 $x_drop $y_via
    via1 $x_drop $y_via $via1_long $via1_wide
}

# P1's drain to the Y bridge, P2's to the Y_N bridge
copies {same mirrored} {
    track metal1 $p_drain $p_yc $p_drain $y_y $x_y $y_y
}

# PC: the upper root straight up to the stub, both PMOS sources along the
# row between the A and B bars
track metal1 $x(c3) $strip_yc $x(c3) $y_via
set x_pc_end $x(c6)
copies {same mirrored} {
    track metal1 $p_source $p_yc $p_source $y_p_pc $x_pc_end $y_p_pc
    via1 $x_pc_stub $y_p_pc $via1_long $via1_wide
}

# The lower root can't reach the top rail past the LAN link, so it takes
# GND from the shield left of the PC stub.  Both halves get the same pads on
# the via row, PC on the stub and GND left of it, and the root's jog runs on
# past the root, so that A and A_N see the same.
set x_root_jog 0.55
set x_tie [expr {$x(c3) - $x_root_jog}]
# The PC pads sit 60 nm right of the stub.  Centred, they left C(PC, A)
# 7 aF above C(PC, A_N).
set x_pc_pad [expr {$x_pc_stub + 0.06}]
copies {same mirrored} {
    via1 $x_pc_stub $y_via $via1_long $via1_wide
    centred_pair metal1 $x_pc_pad $y_via $pad_long $via1_wide
    via1 $x_tie $y_via $via1_long $via1_wide
    track metal1 $x_tie $y_via $x_tie $y_gate
}
track metal1 $x(c3) [expr {$h - $strip_yc}] $x(c3) [expr {$h - $y_gate}]
track metal1 $x_tie [expr {$h - $y_gate}] [expr {$x(c3) + 0.35}] [expr {$h - $y_gate}]

# CS: each finger ends at its contact, straight below or above the stub
copies {same mirrored} {
    vwire $gate(N7A) $endcap_y0 [expr {$y_gate + $pad_half}] poly
    poly_contact $gate(N7A) $y_gate
    track metal1 $gate(N7A) $y_gate $gate(N7A) $y_via
    via1 $x_cs_stub $y_via $via1_long $via1_wide
}

# Input bars: A and B in the bottom half, A_N and B_N on the mirror rows.
# Each pair of bars has the same extent, so only the contacts differ.
set bar_a0 [expr {$x(t2) - $pad_half}]
set bar_b0 [expr {$x(t0) - $pad_half}]
hwire $bar_a0 $x_pin_a $y_a
hwire $bar_a0 $x_pin_a [expr {$h - $y_a}]
# B_N's outer columns carry more load to GND and VNW than B's inner ones, and
# the drivers pay for it while B_N is high.  The B bar runs on past its pin
# into a poly stub down the cell's edge to even that out.
set x_b_load 9.26
set y_b_load 0.88
hwire $bar_b0 $x_b_load $y_b
poly_contact $x_b_load $y_b x
vwire $x_b_load $y_b_load $y_b poly
hwire $bar_b0 $x_pin_b [expr {$h - $y_b}]
poly_contact $x(t2) $y_a x
poly_contact $x(t3) [expr {$h - $y_a}] x
foreach column {t1 t4} { poly_contact $x($column) $y_b x }
foreach column {t0 t5} { poly_contact $x($column) [expr {$h - $y_b}] x }

# The bars of the two inputs lie side by side in each half, A beside B and
# A_N beside B_N.  A B_N plate under the A bar and a B pad under the A_N bar
# give the opposite pairs the same coupling.  The plate sits right of the
# B_N contact and the pad grows away from the bar, to keep both clear of the
# PC pads and of the Y and Y_N contacts below.
set plate_x0 [expr {$x(t5) - $pad_half + 0.02}]
set plate_x1 [expr {$plate_x0 + 0.46}]
rect metal1 $plate_x0 [expr {$y_via - $m1_half - 0.04}] $plate_x1 [expr {$y_via + $m1_half}]
poly_contact $x(t5) $y_via x
poly_contact $x(t4) [expr {$h - $y_via}] x
rect metal1 [expr {$x(t4) - $cont_half - 0.05}] [expr {$h - $y_via - $m1_half}] \
    [expr {$x(t4) + $cont_half + 0.05}] [expr {$h - $y_via + 0.27}]

copies {same mirrored} {
    track metal1 $x_pin_a $y_gate $x_pin_a $y_a
    track metal1 $x_pin_b $y_gate $x_pin_b $y_b
    foreach x_pin [list $x_pin_a $x_pin_b] {
        via1 $x_pin $y_gate
    }
}

# Clock stubs across the band.  They reach down and up to the outer edges of
# the vias at y_via, because a via pad that sticks out of the pin is written
# to the LEF as an obstruction beside the track 5 and track 12 landings.
set y_stub0 [expr {$y_via - $lisca::rule::via1_m2_long / 2.0}]
set stub_y1 [expr {$h - $y_stub0}]
set pc_stub [list [expr {$x_pc_stub - $clock_half}] $y_stub0 [expr {$x_pc_stub + $clock_half}] $stub_y1]
set cs_stub [list [expr {$x_cs_stub - $clock_half}] $y_stub0 [expr {$x_cs_stub + $clock_half}] $stub_y1]
rect metal2 {*}$pc_stub
rect metal2 {*}$cs_stub

# GND shield under the clock band, a notch for each stub, strapped to the
# rails at both edges
set notch [expr {$clock_half + $lisca::shield_notch}]
set band_y0 $lisca::shield_bottom
set band_y1 $lisca::shield_top
rect metal2 0 $band_y0 [expr {$x_cs_stub - $notch}] $band_y1
rect metal2 [expr {$x_cs_stub + $notch}] $band_y0 [expr {$x_pc_stub - $notch}] $band_y1
rect metal2 [expr {$x_pc_stub + $notch}] $band_y0 $width $band_y1
edge_straps

two_input_pins $x_pin_y $x_pin_a $x_pin_b $pin_half $pc_stub $cs_stub

finish $cell $outdir
quit -noprompt
