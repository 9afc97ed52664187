# Lisca slice template for IHP SG13G2 (lengths in um)
#
# Read by the cell scripts, the assembler, the checks and the tests.  Plain Tcl,
# so it loads in tclsh, Magic, Netgen and OpenROAD alike.

namespace eval lisca {
    variable height      7.56
    variable centre      3.78
    variable x_pitch     0.48

    # supply rails on Metal1
    variable gnd_width   0.44
    variable vnw_width   0.44
    variable gnd_rails   {0.0 7.56}
    variable vnw_rail    3.78

    # NWell band of every slice, so that the band runs on through a row
    variable nwell_bottom 2.30

    # Metal3 tracks, all 18 of them
    variable track_first 0.21
    variable track_pitch 0.42
    variable track_count 18
    variable clock_tracks {5 6 7 8 9 10 11 12}
    variable data_tracks  {0 1 2 3 4 13 14 15 16 17}
    variable clock_nets   {PC1 PC2 PC3 PC4 CS1 CS2 CS3 CS4}

    # data pins are Metal2 stubs centred on this grid
    variable pin_offset  0.24

    # Metal2 and Via2 as the kit's rules give them
    variable m2_width    0.20
    variable m2_space    0.21
    variable m2_space_wide 0.24
    variable m3_width    0.20
    variable via2_size   0.19
    variable via2_side   0.005
    variable via2_end    0.05

    # GND shield on Metal2 under the clock band, from half a pitch below
    # track 5 to half a pitch above track 12, kept clear of stubs by the
    # wide-metal spacing
    variable shield_bottom 2.10
    variable shield_top    5.46
    variable shield_notch  0.24

    # slice orientations allowed in a block
    variable orientations {N FS}
}

proc lisca::track_y {k} {
    variable track_first
    variable track_pitch
    return [expr {$track_first + $track_pitch * $k}]
}

proc lisca::pin_x {i} {
    variable pin_offset
    variable x_pitch
    return [expr {$pin_offset + $x_pitch * $i}]
}

proc lisca::mirror_y {y} {
    variable height
    return [expr {$height - $y}]
}

# Metal2 extent a stub needs around track k for a Via2 to land on it
proc lisca::via2_reach {k} {
    variable via2_size
    variable via2_end
    set y [track_y $k]
    set half [expr {$via2_size / 2.0 + $via2_end}]
    return [list [expr {$y - $half}] [expr {$y + $half}]]
}

proc lisca::is_clock_track {k} {
    variable clock_tracks
    return [expr {$k in $clock_tracks}]
}
