# SG13G2 layout rules used by the Lisca drawing scripts (lengths in um)

namespace eval lisca::rule {
    # front end
    variable gate_length        0.13 ;# Gat.a
    variable poly_endcap        0.18 ;# Gat.c
    variable poly_diff_space    0.07 ;# Gat.d
    variable diff_space         0.21 ;# Act.b
    variable cont_size          0.16 ;# Cnt.a
    variable diff_cont_margin   0.07 ;# Cnt.c
    variable poly_cont_margin   0.07 ;# Cnt.d
    variable cont_gate_space    0.11 ;# Cnt.f

    # Metal1 and Via1
    variable m1_width           0.16 ;# M1.a
    variable m1_space           0.18 ;# M1.b
    variable m1_cont_endcap     0.05 ;# M1.c1
    variable via1_size          0.19 ;# V1.a
    variable via1_space         0.22 ;# V1.b
    variable m1_via1_margin     0.01 ;# V1.c
    variable m1_via1_endcap     0.05 ;# V1.c1
    variable m2_via1_margin     0.005 ;# M2.c
    variable m2_via1_endcap     0.05 ;# M2.c1
}

# Sums of rules come out of expr with float noise, and Magic must see them
# on the grid, so every derived length is rounded to 0.1 nm.
proc lisca::rule::um {expression} {
    set value [uplevel 1 [list expr $expression]]
    return [expr {round($value * 10000) / 10000.0}]
}

namespace eval lisca::rule {
    # transistor
    variable gate_half    [um {$gate_length / 2.0}]
    variable cont_half    [um {$cont_size / 2.0}]
    variable cont_pitch   [um {$gate_half + $cont_gate_space + $cont_half}]
    variable diff_end     [um {$cont_half + $diff_cont_margin}]
    variable poly_pad     [um {$cont_size + 2 * $poly_cont_margin}]
    variable poly_pad_half [um {$poly_pad / 2.0}]

    # Metal1 over a contact, long along one axis
    variable m1_half      [um {$m1_width / 2.0}]
    variable m1_pad_long  [um {$cont_size + 2 * $m1_cont_endcap}]

    # Magic draws via1 as the cut with its Metal2 side margin (0.20 for a
    # 0.19 cut) and writes the cut alone
    variable via1_drawn   [um {$via1_size + 2 * $m2_via1_margin}]
    variable via1_m1_wide [um {$via1_size + 2 * $m1_via1_margin}]
    variable via1_m1_long [um {$via1_size + 2 * $m1_via1_endcap}]
    variable via1_m2_wide [um {$via1_size + 2 * $m2_via1_margin}]
    variable via1_m2_long [um {$via1_size + 2 * $m2_via1_endcap}]

    # Via1 centres keep this far from a slice's side edges, so that the cuts
    # of two slices side by side keep V1.b whatever stands next to them.  A
    # GND strap at a side edge is as wide as the Metal2 pad of such a via, or
    # the pad leaves a notch against the strap of the slice stacked below.
    variable via1_edge    [um {$via1_space / 2.0 + $via1_size / 2.0}]
    variable edge_strap   [um {$via1_edge + $via1_m2_wide / 2.0}]
}
