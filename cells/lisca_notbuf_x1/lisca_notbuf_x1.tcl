# lisca_notbuf_x1 layout, drawn point-symmetric about the slice centre
#
# Mirror symmetry about y = 3.78 can't be drawn: A, A_N, Y and Y_N are each
# needed on both sides of the centre line, and a shape that crosses the line
# is its own mirror image.  A 180 degree turn maps Y to Y_N and A to A_N just
# as well, so we draw the Y half and turn it.  The data pins sit on x = W/2,
# where the turn and the mirror agree.

source [file join [file dirname [info script]] .. .. tech lisca_draw.tcl]
namespace import lisca::draw::*
namespace upvar lisca::rule gate_half gate_half cont_pitch pitch diff_end diff_end \
    poly_endcap endcap poly_pad_half pad_half m1_half m1_half

set cell   lisca_notbuf_x1
set width  4.32
set c      [expr {$width / 2.0}]
set outdir [expr {[info exists ::env(LISCA_BUILD)] ? $::env(LISCA_BUILD) : "build"}]

set wn 0.50
set wp 0.50

# NMOS strip of the Y half: PC N3 Y N5 GND N1 Y N7a Y_N
set strip_y0 1.20
set strip_y1 [expr {$strip_y0 + $wn}]
set strip_yc [expr {($strip_y0 + $strip_y1) / 2.0}]
set x_pc  [expr {$c - 0.645}]
set x_n3  [expr {$c - $pitch}]
set x_y1  $c
set x_n5  [expr {$c + $pitch}]
set x_gnd [expr {$x_n5 + $pitch}]
set x_n1  [expr {$c + 0.90}]
set x_y2  [expr {$x_n1 + $pitch}]
set x_n7  [expr {$c + 1.55}]
set x_yn  [expr {$x_n7 + $pitch}]

# P1 above the strip, on the N1 gate line
set p1_y0 2.95
set p1_y1 [expr {$p1_y0 + $wp}]
set p1_yc [expr {($p1_y0 + $p1_y1) / 2.0}]

set y_low   0.80
set y_cs    1.92
set y_via   2.30
set y_bus   2.72
set y_stub0 2.155
set x_pc_stub 1.05
set clock_half 0.11
set data_half  0.12

start $cell $width

# rails, wells and taps
rails

set ptap_x {0.45 0.85}
set ptap_y 0.40
set tap_x1 [expr {[lindex $ptap_x end] + $m1_half}]
pair psubdiff [expr {[lindex $ptap_x 0] - $diff_end}] [expr {$ptap_y - $diff_end}] \
    [expr {[lindex $ptap_x end] + $diff_end}] [expr {$ptap_y + $diff_end}]
foreach x $ptap_x { cut psubdiffcont $x $ptap_y }
pair metal1 [expr {[lindex $ptap_x 0] - $m1_half}] [expr {$lisca::gnd_width / 2.0}] $tap_x1 [expr {$ptap_y + $m1_half}]
pair nsubdiff 0.24 [expr {$lisca::vnw_rail - $diff_end}] 0.66 [expr {$lisca::vnw_rail + $diff_end}]
cut nsubdiffcont 0.45 $lisca::vnw_rail x

# NMOS strip
pair ndiff [expr {$x_pc - $diff_end}] $strip_y0 [expr {$x_yn + $diff_end}] $strip_y1
foreach x [list $x_pc $x_y1 $x_gnd $x_y2 $x_yn] { cut ndiffc $x $strip_yc }
foreach x [list $x_n3 $x_n5 $x_n1 $x_n7] {
    pair nmos [expr {$x - $gate_half}] $strip_y0 [expr {$x + $gate_half}] $strip_y1
}

# P1
set p1_pc [expr {$x_n1 - $pitch}]
set p1_y  [expr {$x_n1 + $pitch}]
pair pdiff [expr {$p1_pc - $diff_end}] $p1_y0 [expr {$p1_y + $diff_end}] $p1_y1
pair pmos [expr {$x_n1 - $gate_half}] $p1_y0 [expr {$x_n1 + $gate_half}] $p1_y1
foreach x [list $p1_pc $p1_y] { cut pdiffc $x $p1_yc }

# gate lines: L3 (A), L1 (Y_N) crossing to the far half, N7a (CS)
set top [expr {$lisca::height - $y_bus}]
vwire $x_n3 [expr {$y_low - $pad_half}] [expr {$lisca::height - $strip_y0 + $endcap}] poly
vwire $x_n1 [expr {$y_low - $pad_half}] [expr {$top + $pad_half}] poly
vwire $x_n7 [expr {$strip_y0 - $endcap}] [expr {$y_cs + $pad_half}] poly
poly_contact $x_n3 $y_low x
poly_contact $x_n1 $y_low x
poly_contact $x_n7 $y_cs
poly_contact $x_n1 $top x

# A: pin stub, via and link to L3
via1 $c $y_low
hwire $x_n3 $c $y_low

# GND tie from the strip
vwire $x_gnd 0 $strip_yc

# Y_N link below the strip
hwire $x_n1 [expr {$x_yn + $m1_half}] $y_low
vwire $x_yn $y_low $strip_yc

# Y: pin via, bus to L2's contact and up to P1's drain
via1 $c $strip_yc
vwire $c $strip_yc [expr {$y_bus + $m1_half}]
hwire [expr {$width - $x_n1 - $m1_half}] [expr {$x_y2 + $m1_half}] $y_bus
vwire $x_y2 $strip_yc $p1_yc

# PC: strip and P1 source to one stub, its turned copy serves the far half
vwire $x_pc $strip_yc [expr {$y_via + $m1_half}]
hwire $x_pc_stub $x_pc $y_via
via1 $x_pc_stub $y_via
hwire $x_pc_stub $p1_pc $p1_yc
via1 $x_pc_stub $p1_yc

# CS to its stub
vwire $x_n7 $y_cs $y_via
via1 $x_n7 $y_via

# stubs across the clock band, one for each half
set stub_y1 [expr {$lisca::height - $y_stub0}]
set clock_stubs {}
foreach {name x} [list PC $x_pc_stub PC [expr {$width - $x_pc_stub}] CS $x_n7 CS [expr {$width - $x_n7}]] {
    lappend clock_stubs $name [list [expr {$x - $clock_half}] $y_stub0 [expr {$x + $clock_half}] $stub_y1]
}
foreach {name box} $clock_stubs { rect metal2 {*}$box }

# GND shield under the clock band, cut by the stubs into edge pieces and a
# centre piece, each strapped to a GND rail outside the band
set notch     [expr {$clock_half + $lisca::shield_notch}]
set edge_x1   [expr {$width - $x_n7 - $notch}]
set centre_x0 [expr {$x_pc_stub + $notch}]
set centre_x1 [expr {$width - $x_pc_stub - $notch}]
set band_y0   $lisca::shield_bottom
set band_y1   $lisca::shield_top
pair metal2 0 $band_y0 $edge_x1 $band_y1
rect metal2 $centre_x0 $band_y0 $centre_x1 $band_y1

set strap_x1 [expr {$c - $data_half - $lisca::m2_space}]
set strap_x0 [expr {$strap_x1 - 0.35}]
pair metal2 0 0 $edge_x1 $band_y0
pair metal2 $strap_x0 0 $strap_x1 $band_y0
# the vias sit 0.25 up, so that they keep the Via1 space from their mirror
# images in a flipped slice across the rail; the edge strap widens to the
# edge via's pad below it only, because the CS stub passes above
pair metal2 0 0 $lisca::rule::edge_strap [expr {0.25 + $lisca::rule::via1_m2_long / 2.0}]
pair metal1 0 0 $tap_x1 0.40
pair metal1 $strap_x0 0 $strap_x1 0.40
via1 $lisca::rule::via1_edge 0.25
via1 [expr {($strap_x0 + $strap_x1) / 2.0}] 0.25

# data pins on the centre line, complements turned (and so mirrored)
set a_pin [list [expr {$c - $data_half}] 0.30 [expr {$c + $data_half}] 0.95]
set y_pin [list [expr {$c - $data_half}] 1.165 [expr {$c + $data_half}] 1.885]
pair metal2 {*}$a_pin
pair metal2 {*}$y_pin

# ports
pin A   metal2 {*}$a_pin 1 input signal
pin A_N metal2 {*}[turned {*}$a_pin] 2 input signal
pin Y   metal2 {*}$y_pin 3 output signal
pin Y_N metal2 {*}[turned {*}$y_pin] 4 output signal
foreach {name box} $clock_stubs {
    pin $name metal2 {*}$box [dict get {PC 5 CS 6} $name] input signal
}
supply_pins 7 8

finish $cell $outdir
quit -noprompt
