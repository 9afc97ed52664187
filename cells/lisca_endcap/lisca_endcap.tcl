# lisca_endcap layout: closes a slice row, ties the well band to VNW and
# the substrate to GND on both sides of the centre line

source [file join [file dirname [info script]] .. .. tech lisca_draw.tcl]
namespace import lisca::draw::*

set cell   lisca_endcap
set width  2.40
set outdir [expr {[info exists ::env(LISCA_BUILD)] ? $::env(LISCA_BUILD) : "build"}]

start $cell $width

rails

# substrate ties under both GND rails
pair psubdiff 0.30 0.25 2.10 0.55
foreach x {0.50 0.90 1.30 1.70} { cut psubdiffcont $x 0.40 }
pair metal1 0.30 0.22 2.10 0.48

# well tie under the VNW rail
rect nsubdiff 0.40 3.63 2.00 3.93
foreach x {0.60 1.00 1.40 1.80} {
    rect nsubdiffcont [expr {$x - 0.08}] 3.70 [expr {$x + 0.08}] 3.86
}

supply_pins 1 2

finish $cell $outdir
quit -noprompt
