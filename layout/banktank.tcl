# ==============================================================================
# banktank.tcl  Tuning bank, fixed tank capacitor and bit drivers
# ==============================================================================

# ------------------------------------------------------------------------------
# Sizes (um)
# ------------------------------------------------------------------------------
# x is measured from the centre line and y from the bottom edge of the cell.
# The p half is drawn left of the centre line and mirrored for the n half,
# and the finished cell has its lower-left corner at the origin.

# Capacitor array
set bt(unit_side)            3.28     ;# 3.20 to 3.62, keep side in cells/bank_gen.py equal to it
# Bits 0 to 2 have units of their own, a little larger, so that each bit's
# step keeps its binary weight (keep bit_side in cells/bank_gen.py equal)
set bt(bit_side)           {0 3.36  1 3.31  2 3.30  3 3.28}
set bt(fixed_units)          19       ;# 10 to 25, keep nfix in cells/bank_gen.py equal to it
set bt(pitch_x)              5.80
set bt(pitch_y)              7.00
set bt(inner_column_x)     -12.14     ;# column 6, beside the centre column
set bt(bottom_row_y)        34.01     ;# row 8
set bt(sheet_margin)       {2.74 2.01}

# Unit plan of the left half, row 0 at the top and column 0 at the outer
# edge. Digits are bits, f a fixed unit and d a dummy shorted to outp.
set bt(plan) {
    {d f f f f f d}
    {d f f f f f d}
    {d f f f f f d}
    {d f f f f f d}
    {d f f f f f d}
    {d 3 3 3 1 3 d}
    {d 2 2 2 0 2 d}
    {d 3 3 3 1 3 d}
    {d d d d d d d}
}

# Fixed units that become fillers first, as {row column}
set bt(filler_order) {
    {0 1} {0 5} {0 3} {0 2} {0 4}
    {1 1} {1 5} {1 3} {1 2} {1 4}
    {2 1} {2 5} {2 3} {2 2} {2 4}
}

# Channels, each named by the row below it. Channels 1 to 4 carry mid and
# channels 5 to 8 the bit tracks, given as {bit {low high}} from the centre
# of the channel. A shared channel has a middle shield.
set bt(channels) {
    5 {3 {-0.875  0.875}}
    6 {1 { 0.585  0.885}  2 {-0.885 -0.395}  shield {-0.095 0.205}}
    7 {0 { 0.585  0.885}  1 {-0.885 -0.585}  shield {-0.150 0.150}}
    8 {3 {-0.875  0.875}}
}
set bt(shield_offset)      {1.185 1.485}   ;# outer shields, both sides
set bt(shield_clearance)     0.30
set bt(linked_bits)        {0 1}     ;# outer shields beside these tracks only link the bars
set bt(stub_width)           0.60
set bt(mid_width)            1.00
set bt(mid_overlap)          0.30
set bt(inner_strap_x)     {-9.12 -6.30}
set bt(inner_strap_bottom)  33.00

# Bias feeds on met2, {x width via_x}, and their outp shields on met2,
# {x bottom top ties}
set bt(feeds) {
    0 { -6.500  0.14   -6.500}
    1 { -8.200  0.14   -8.200}
    2 {-11.250  2.60   -8.700}
    3 {-17.445  1.50  -17.445}
}
set bt(feed_bottom)         30.60
set bt(feed_shields) {
    {-18.525  31.20  59.20  {51.565 44.51}}
    {-16.365  31.20  59.20  {51.565 44.51}}
    {-12.880  31.20  51.50  {44.51}}
    { -9.610  31.20  50.30  {44.51}}
    { -7.350  31.00  46.30  {46.30}}
}
set bt(feed_shield_width)    0.14
set bt(sheet_clearance)      0.41

# Output riser, {x1 y1 x2 y2}
set bt(riser)             {-49.40 27.00 -33.00 30.80}

# Switches, one per track, as {bit channel y fingers finger_width}
set bt(switches) {
    {3 5 58.51 15 1.865}
    {1 6 53.70  5 1.40}
    {2 6 49.60 15 1.865}
    {0 7 45.18  5 1.40}
    {1 7 41.50  5 1.40}
    {3 8 37.51 15 1.865}
}
set bt(terminal_x)           5.65
set bt(terminal_offset)      0.35     ;# source and drain via rows, times the finger width

# Centre met3 lines
set bt(line_width)           0.30
set bt(gate_x)             {0 -1.05  1 -0.35  2  0.35  3  1.05}
set bt(hold_x)             {0 -2.37  1 -1.71  2  1.71  3  2.37}
set bt(vdd_x)               -3.03

# Bias resistors
set bt(segment_length)      25.00
set bt(segments)            30
set bt(resistor_inner_x)     5.00     ;# guard ring edge nearest the centre line
set bt(resistor_bottom)      0.50
set bt(segment_pitch)        0.83
set bt(bit_segments)       {0 2  1 4  2 8  3 16}
set bt(rmid_length)          6.25
set bt(rmid_segments)        8
set bt(rmid_top)            74.50
set bt(mid_y)               72.50
set bt(hold_y)             {0 27.30  1 26.50  2 25.70  3 24.90}
set bt(hold_width)           0.40
set bt(strip_top)           72.50

# Bit drivers, one row each
set bt(row_y)              {0 2.40  1 6.60  2 10.80  3 15.00}
set bt(device_x)           {n1 -3.475  p1 -1.225  p2 1.225  n2 3.475}
set bt(first_gap_x)         -2.35
set bt(second_gap_x)         2.35

# Ports along the bottom edge
set bt(ports) {
    vdd    -11.00  -9.00
    code0   -8.50  -6.50
    code1   -6.00  -4.00
    vss     -2.00   2.00
    code2    4.00   6.00
    code3    6.50   8.50
}
set bt(port_height)          2.00
set bt(fan_y)              {code1 0.45  code2 0.45  code0 1.10  code3 1.10  vdd 1.75}
set bt(out_x)              {-49.40 -12.00}
set bt(out_height)           6.00

# ------------------------------------------------------------------------------
# Painting helpers
# ------------------------------------------------------------------------------
# Shapes are mirrored about the centre line while bt(mirror) is set.
set bt(mirror) 0
set bt(centre_x) 0

proc bt_x {x} {
    global bt
    if {$bt(mirror)} {set x [expr {-$x}]}
    return [expr {$x + $bt(centre_x)}]
}

proc bt_rect {layer x1 y1 x2 y2} {
    helpers::rect $layer [bt_x $x1] $y1 [bt_x $x2] $y2
}

proc bt_hole {layer x y w} {
    helpers::set_box [bt_x [expr {$x - $w / 2.0}]] [expr {$y - $w / 2.0}] \
        [bt_x [expr {$x + $w / 2.0}]] [expr {$y + $w / 2.0}]
    erase $layer
}

proc bt_pad {layer x y w {h ""}} {
    if {$h eq ""} {set h $w}
    bt_rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] \
        [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# Contact with its metal pads. An mcon lands on li that is already drawn.
proc bt_via {cut x y} {
    switch $cut {
        mcon {bt_pad met1 $x $y 0.29; set size 0.17}
        via1 {bt_pad met1 $x $y 0.32; bt_pad met2 $x $y 0.32; set size 0.26}
        via2 {bt_pad met2 $x $y 0.38; bt_pad met3 $x $y 0.38; set size 0.28}
        via3 {bt_pad met3 $x $y 0.38; bt_pad met4 $x $y 0.38; set size 0.32}
    }
    bt_pad $cut $x $y $size
}

# met2 to met4, with the met3 island grown to its minimum area
proc bt_stack {x y} {
    bt_via via2 $x $y
    bt_via via3 $x $y
    bt_pad met3 $x $y 0.50
}

# Kit device centred on x y, returning its half width
proc bt_device {name device x y args} {
    helpers::generate $name $device {*}$args
    lassign [box values] x1 y1 x2 y2
    set lx [expr {[bt_x $x] - ($x2 - $x1) / 400.0}]
    set ly [expr {$y - ($y2 - $y1) / 400.0}]
    helpers::move_to $lx $ly
    select clear
    return [expr {($x2 - $x1) / 400.0}]
}

# ------------------------------------------------------------------------------
# Unit geometry
# ------------------------------------------------------------------------------
# Offsets of the kit's MIM unit from its origin, u being half the side. The
# top plate is met4 over the capacitor, the bottom-plate bar is met4 on a
# via3 column at the right of the met3 plate, and cell_* give the bounding
# box.
proc bt_unit_geometry {} {
    global bt
    set u [expr {$bt(unit_side) / 2.0}]
    set bt(plate_x)     -0.73
    set bt(plate_half)  [expr {$u - 0.195}]
    set bt(bar_left)    [expr {$u + 0.43}]
    set bt(bar_right)   [expr {$u + 0.91}]
    set bt(bar_half)    [expr {$u + 0.14}]
}

# Placement offsets of a unit cell of the given side. A larger unit is moved
# away from its bar by the growth of its half side, so that every bar lies
# on the same track and the bars drawn to the shields meet it without a
# notch.
proc bt_cell_offsets {side} {
    global bt
    set u [expr {$side / 2.0}]
    set d [expr {$u - $bt(unit_side) / 2.0}]
    return [list [expr {$u + 0.93 + $d}] [expr {$u - 0.53 - $d}] [expr {$u + 0.20}]]
}

# Side of the unit at a place of the plan: bank bits have their own
proc bt_side_of {code} {
    global bt
    if {[string is digit $code]} {return [dict get $bt(bit_side) $code]}
    return $bt(unit_side)
}

proc bt_column_x {column} {
    global bt
    return [expr {$bt(inner_column_x) - $bt(pitch_x) * (6 - $column)}]
}

proc bt_row_y {row} {
    global bt
    return [expr {$bt(bottom_row_y) + $bt(pitch_y) * (8 - $row)}]
}

proc bt_channel_y {channel} {
    global bt
    return [expr {[bt_row_y $channel] + $bt(pitch_y) / 2.0}]
}

proc bt_stub_x {column} {
    global bt
    return [expr {[bt_column_x $column] + $bt(plate_x)}]
}

proc bt_bar {column side} {
    global bt
    return [expr {[bt_column_x $column] + $bt(bar_$side)}]
}

proc bt_code {row column} {
    global bt
    return [lindex $bt(units) $row $column]
}

# The plan with the fixed units beyond bt(fixed_units) turned into fillers
proc bt_fillers {} {
    global bt
    set fillers [expr {25 - $bt(fixed_units)}]
    if {$fillers < 0 || $fillers > [llength $bt(filler_order)]} {
        error "bt(fixed_units) must be 10 to 25"
    }
    set bt(units) $bt(plan)
    foreach place [lrange $bt(filler_order) 0 [expr {$fillers - 1}]] {
        lset bt(units) {*}$place d
    }
}

# Tracks of a channel, each as {bit low high via_y}. A track narrower than
# a via pad has its via flush with its outer edge.
proc bt_tracks_of {channel} {
    global bt
    set y [bt_channel_y $channel]
    set tracks {}
    dict for {bit span} [dict get $bt(channels) $channel] {
        if {$bit eq "shield"} continue
        lassign $span lo hi
        if {$hi - $lo >= 0.38} {
            set via [expr {($lo + $hi) / 2.0}]
        } elseif {$lo > 0} {
            set via [expr {$hi - 0.19}]
        } else {
            set via [expr {$lo + 0.19}]
        }
        lappend tracks [list $bit [expr {$y + $lo}] [expr {$y + $hi}] [expr {$y + $via}]]
    }
    return $tracks
}

proc bt_track {channel bit} {
    foreach track [bt_tracks_of $channel] {
        if {[lindex $track 0] == $bit} {return $track}
    }
    return {}
}

# Columns of a row whose stubs cross into a channel
proc bt_crossings {row channel} {
    set columns {}
    for {set column 1} {$column <= 5} {incr column} {
        set code [bt_code $row $column]
        if {[string is digit $code] && [bt_track $channel $code] ne ""} {
            lappend columns $column
        }
    }
    return $columns
}

# ------------------------------------------------------------------------------
# Capacitor array, one half
# ------------------------------------------------------------------------------
proc bt_unit {x y side} {
    global bt
    lassign [bt_cell_offsets $side] cell_left cell_right cell_half
    set at [bt_x $x]
    if {$bt(mirror)} {
        set left [expr {$at - $cell_right}]
    } else {
        set left [expr {$at - $cell_left}]
    }
    set bottom [expr {$y - $cell_half}]
    helpers::set_box $left $bottom $left $bottom
    set cell $bt(unit_cell,$side)
    if {$bt(mirror)} {getcell $cell h} else {getcell $cell}
}

proc bt_array_half {} {
    global bt
    lassign $bt(sheet_margin) mx my

    # Units
    for {set row 0} {$row <= 8} {incr row} {
        for {set column 0} {$column <= 6} {incr column} {
            bt_unit [bt_column_x $column] [bt_row_y $row] [bt_side_of [bt_code $row $column]]
        }
    }

    # Bottom-plate sheet
    bt_rect met3 [expr {[bt_column_x 0] - $mx}] [expr {[bt_row_y 8] - $my}] \
        [expr {[bt_column_x 6] + $mx}] [expr {[bt_row_y 0] + $my}]

    # Dummy and filler shorts
    for {set row 0} {$row <= 8} {incr row} {
        for {set column 0} {$column <= 6} {incr column} {
            if {[bt_code $row $column] ne "d"} continue
            set x [bt_column_x $column]
            set y [bt_row_y $row]
            bt_rect met4 [expr {$x + $bt(plate_x) + $bt(plate_half) - 0.085}] [expr {$y - 1.00}] \
                [expr {$x + $bt(bar_left) + 0.06}] [expr {$y + 1.00}]
        }
    }

    # Bars to the outer shields
    lassign $bt(shield_offset) near far
    for {set row 4} {$row <= 8} {incr row} {
        set y [bt_row_y $row]
        for {set column 0} {$column <= 6} {incr column} {
            set b1 [bt_bar $column left]
            set b2 [bt_bar $column right]
            if {[dict exists $bt(channels) $row]} {
                set c [bt_channel_y $row]
                bt_rect met4 $b1 [expr {$y + $bt(bar_half) - 0.05}] $b2 [expr {$c - $far + 0.085}]
            }
            if {[dict exists $bt(channels) [expr {$row + 1}]]} {
                set c [bt_channel_y [expr {$row + 1}]]
                bt_rect met4 $b1 [expr {$c + $far - 0.085}] $b2 [expr {$y - $bt(bar_half) + 0.05}]
            }
        }
    }

    # Top plates to their tracks
    set w [expr {$bt(stub_width) / 2.0}]
    foreach bit {0 1 2 3} {
        dict for {channel spec} $bt(channels) {
            set track [bt_track $channel $bit]
            if {$track eq ""} continue
            lassign $track - lo hi
            foreach row [list [expr {$channel - 1}] $channel] {
                set y [bt_row_y $row]
                if {$row < $channel} {
                    set y1 [expr {$y - $bt(plate_half)}]
                    set y2 $lo
                } else {
                    set y1 [expr {$y + $bt(plate_half)}]
                    set y2 $hi
                }
                foreach column [bt_crossings $row $channel] {
                    if {[bt_code $row $column] != $bit} continue
                    set x [bt_stub_x $column]
                    bt_rect met4 [expr {$x - $w}] $y1 [expr {$x + $w}] $y2
                }
            }
        }
    }
}

# ------------------------------------------------------------------------------
# Channels, one half
# ------------------------------------------------------------------------------
# An outer shield runs from the outer bars to the inner strap with a gap at
# every crossing stub. Beside the tracks of bt(linked_bits) it only links
# the bars of columns 0 to 5, split where a stub crosses.
proc bt_shield {y1 y2 crossings linked} {
    global bt
    set start [bt_bar 0 left]
    if {$linked} {
        foreach column $crossings {
            bt_rect met4 $start $y1 [bt_bar [expr {$column - 1}] right] $y2
            set start [bt_bar $column left]
        }
        bt_rect met4 $start $y1 [bt_bar 5 right] $y2
        return
    }
    set gap [expr {$bt(stub_width) / 2.0 + $bt(shield_clearance)}]
    foreach column $crossings {
        set x [bt_stub_x $column]
        bt_rect met4 $start $y1 [expr {$x - $gap}] $y2
        set start [expr {$x + $gap}]
    }
    bt_rect met4 $start $y1 [lindex $bt(inner_strap_x) 1] $y2
}

proc bt_channels_half {} {
    global bt
    lassign $bt(shield_offset) near far
    set edge [expr {[bt_column_x 6] + [lindex $bt(sheet_margin) 0]}]
    set end [expr {-$bt(terminal_x) + 0.19}]
    dict for {channel spec} $bt(channels) {
        set c [bt_channel_y $channel]
        set tracks [bt_tracks_of $channel]

        # Outer and middle shields, joined at the outer bars
        set upper [lindex $tracks 0 0]
        set lower [lindex $tracks end 0]
        bt_shield [expr {$c + $near}] [expr {$c + $far}] \
            [bt_crossings [expr {$channel - 1}] $channel] [expr {$upper in $bt(linked_bits)}]
        bt_shield [expr {$c - $far}] [expr {$c - $near}] \
            [bt_crossings $channel $channel] [expr {$lower in $bt(linked_bits)}]
        if {[dict exists $spec shield]} {
            lassign [dict get $spec shield] lo hi
            bt_shield [expr {$c + $lo}] [expr {$c + $hi}] {} 0
        }
        bt_rect met4 [bt_bar 0 left] [expr {$c - $far - 0.10}] [bt_bar 0 right] [expr {$c + $far + 0.10}]

        # Tracks, widened beyond the sheet to take their vias
        foreach track $tracks {
            lassign $track bit lo hi via
            set first $edge
            foreach row [list [expr {$channel - 1}] $channel] {
                foreach column [bt_crossings $row $channel] {
                    if {[bt_code $row $column] != $bit} continue
                    set first [expr {min($first, [bt_stub_x $column] - $bt(stub_width) / 2.0)}]
                }
            }
            bt_rect met4 $edge [expr {min($lo, $via - 0.19)}] $end [expr {max($hi, $via + 0.19)}]
            bt_rect met4 $first $lo $edge $hi
        }
    }
}

# ------------------------------------------------------------------------------
# Mid channels, one half
# ------------------------------------------------------------------------------
# The mid tracks cross the centre line and join the two halves.
proc bt_mid_half {} {
    global bt
    set h [expr {$bt(mid_width) / 2.0}]
    set left [expr {[bt_stub_x 0] - $bt(plate_half)}]
    for {set channel 1} {$channel <= 4} {incr channel} {
        set c [bt_channel_y $channel]
        bt_rect met4 $left [expr {$c - $h}] 0 [expr {$c + $h}]
    }
    set reach [expr {$h - $bt(mid_overlap)}]
    for {set row 0} {$row <= 4} {incr row} {
        set y [bt_row_y $row]
        for {set column 1} {$column <= 5} {incr column} {
            if {[bt_code $row $column] ne "f"} continue
            set x [bt_stub_x $column]
            if {$row > 0} {
                bt_rect met4 [expr {$x - $h}] [expr {$y + $bt(plate_half)}] \
                    [expr {$x + $h}] [expr {[bt_channel_y $row] - $reach}]
            }
            if {$row < 4} {
                bt_rect met4 [expr {$x - $h}] [expr {[bt_channel_y [expr {$row + 1}]] + $reach}] \
                    [expr {$x + $h}] [expr {$y - $bt(plate_half)}]
            }
        }
    }
}

# ------------------------------------------------------------------------------
# outp straps, one half
# ------------------------------------------------------------------------------
proc bt_outp_half {} {
    global bt
    lassign $bt(shield_offset) near far

    # Inner straps between the shields, one per row
    lassign $bt(inner_strap_x) x1 x2
    for {set row 4} {$row <= 8} {incr row} {
        if {$row == 4} {
            set top [expr {[bt_channel_y 4] - $bt(mid_width) / 2.0 - $bt(shield_clearance)}]
        } else {
            set top [expr {[bt_channel_y $row] - $near}]
        }
        if {$row == 8} {
            set bottom $bt(inner_strap_bottom)
        } else {
            set bottom [expr {[bt_channel_y [expr {$row + 1}]] + $near}]
        }
        bt_rect met4 $x1 $bottom $x2 $top
    }

    # Riser from the sheet to the port
    lassign $bt(riser) x1 y1 x2 y2
    set sheet [expr {[bt_row_y 8] - [lindex $bt(sheet_margin) 1]}]
    bt_rect met3 $x1 $y1 $x2 [expr {$sheet + 0.05}]
    bt_rect via3 [expr {$x1 + 0.20}] [expr {$y1 + 0.20}] [expr {$x2 - 0.20}] [expr {$y2 - 0.20}]
    bt_rect met4 $x1 0 $x2 $y2
    lassign $bt(out_x) left inner
    bt_rect met4 $left 0 $inner $bt(out_height)
}

# ------------------------------------------------------------------------------
# Bias feeds, one half
# ------------------------------------------------------------------------------
# Each feed drops on met2 from its track vias to the head of its resistor.
# Bits 2 and 3 have wide feeds under the sheet, whose capacitance to outp
# evens out the per-unit weights of the bits.
proc bt_feeds_half {} {
    global bt
    set edge [expr {[bt_column_x 6] + [lindex $bt(sheet_margin) 0]}]
    set y0 $bt(feed_bottom)
    set head_lo [expr {$bt(resistor_top) - 2.785}]
    set head_hi [expr {$bt(resistor_top) - 0.68}]
    dict for {bit feed} $bt(feeds) {
        lassign $feed fx width vx
        set top $y0
        dict for {channel spec} $bt(channels) {
            set track [bt_track $channel $bit]
            if {$track eq ""} continue
            set vy [lindex $track 3]
            if {$vx < $edge} {
                bt_hole met3 $vx $vy [expr {0.50 + 2 * $bt(sheet_clearance)}]
            }
            bt_stack $vx $vy
            if {$vx != $fx} {
                bt_rect met2 $fx [expr {$vy - 0.16}] $vx [expr {$vy + 0.16}]
            }
            set top [expr {max($top, $vy)}]
        }
        set h [expr {$width / 2.0}]
        bt_rect met2 [expr {$fx - $h}] $y0 [expr {$fx + $h}] $top
        set hx $bt(first,$bit)
        if {abs($hx - $fx) > 0.001} {
            bt_rect met2 $fx [expr {$y0 - 0.16}] $hx [expr {$y0 + 0.16}]
        }
        bt_head_tap $hx $head_lo $head_hi $y0
    }

    # Shields, tied to the sheet or, beyond it, to the inner straps
    set h [expr {$bt(feed_shield_width) / 2.0}]
    foreach shield $bt(feed_shields) {
        lassign $shield x y1 y2 ties
        bt_rect met2 [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
        foreach y $ties {
            if {$x < $edge} {bt_via via2 $x $y} else {bt_stack $x $y}
        }
    }
}

# ------------------------------------------------------------------------------
# Switch column
# ------------------------------------------------------------------------------
# With viasrc -45 and viadrn +45 the kit puts the source contacts on the
# lower half of each finger and the drain contacts on the upper half, so
# the left_k strap runs below the centre of the fingers and the right_k
# strap above it without crossing.
proc bt_switch {bit channel y nf w} {
    global bt
    set h [expr {$w / 2.0}]
    set half [bt_device sw${bit}_$channel sky130_fd_pr__nfet_01v8 0 $y \
        w $w l 0.15 nf $nf guard 1 viasrc -45 viadrn +45]

    # Gate contacts alternate between the two ends of the fingers, so both
    # rows of contacts are strapped and taken up to the gate line
    set gx [dict get $bt(gate_x) $bit]
    set gw [expr {max(1.25, 0.24 * ($nf - 1) + 0.16)}]
    bt_rect met1 -$gw [expr {$y + $h + 0.16}] $gw [expr {$y + $h + 0.45}]
    bt_rect met1 -$gw [expr {$y - $h - 0.45}] $gw [expr {$y - $h - 0.16}]
    foreach side {1 -1} {
        set y1 [expr {$y + ($h + 0.305) * $side}]
        set y2 [expr {$y + ($h + 0.75) * $side}]
        bt_pad via1 $gx $y1 0.26
        bt_rect met2 [expr {$gx - 0.16}] [expr {$y1 - 0.16 * $side}] [expr {$gx + 0.16}] $y2
        bt_via via2 $gx $y2
    }
    lappend bt(gate_top,$bit) [expr {$y + $h + 0.75}]

    # Even stripes to left_k, odd to right_k
    set d [expr {$bt(terminal_offset) * $w}]
    set x0 [expr {-0.24 * $nf}]
    for {set i 0} {$i <= $nf} {incr i} {
        set sx [expr {$x0 + 0.48 * $i}]
        set sy [expr {$i % 2 == 0 ? $y - $d : $y + $d}]
        bt_via via1 $sx $sy
    }
    set tx $bt(terminal_x)
    set xe [expr {-$x0 - 0.32}]
    bt_rect met2 -$tx [expr {$y - $d - 0.16}] $xe [expr {$y - $d + 0.16}]
    bt_rect met2 -$xe [expr {$y + $d - 0.16}] $tx [expr {$y + $d + 0.16}]
    bt_via via2 -$tx [expr {$y - $d}]
    bt_via via2 $tx [expr {$y + $d}]

    # Straps to the tracks on met3
    set ty [lindex [bt_track $channel $bit] 3]
    set lo [expr {min($y - $d, $ty) - 0.19}]
    set hi [expr {max($y + $d, $ty) + 0.19}]
    foreach x [list -$tx $tx] {
        bt_rect met3 [expr {$x - 0.19}] $lo [expr {$x + 0.19}] $hi
        bt_via via3 $x $ty
    }

    # Guard ring to the vss strips
    set ring [expr {$half - 0.265}]
    set strip [expr {$bt(resistor_inner_x) + 0.085}]
    foreach side {-1 1} {
        bt_via mcon [expr {$ring * $side}] $y
        bt_rect met1 [expr {$strip * $side}] [expr {$y - 0.145}] [expr {$ring * $side}] [expr {$y + 0.145}]
    }
}

# ------------------------------------------------------------------------------
# Bias resistors
# ------------------------------------------------------------------------------
# Every segment is its own device, chained by met1 straps, so that LVS sees
# series resistors of exactly the drawn length.
proc bt_segment_x {i} {
    global bt
    return [expr {-$bt(resistor_inner_x) - $bt(resistor_width) + 0.825 + $bt(segment_pitch) * $i}]
}

proc bt_strap {x1 x2 y} {
    bt_rect met1 [expr {$x1 - 0.125}] [expr {$y - 0.25}] [expr {$x2 + 0.125}] [expr {$y + 0.25}]
}

# Head of an end segment to its track
proc bt_head_tap {x head_lo head_hi y} {
    set lo [expr {min($head_lo, $y - 0.16)}]
    set hi [expr {max($head_hi, $y + 0.16)}]
    bt_rect met1 [expr {$x - 0.125}] $lo [expr {$x + 0.125}] $hi
    bt_via via1 $x $y
}

# Heads are 2.1 um of met1 starting 0.68 um inside the guard ring. The
# first segment of a bit takes its feed and the last one its hold track.
proc bt_resistor_half {} {
    global bt
    set bottom [expr {$bt(resistor_bottom) + 1.73}]
    set top [expr {$bt(resistor_top) - 1.73}]
    set head_lo [expr {$bt(resistor_top) - 2.785}]
    set head_hi [expr {$bt(resistor_top) - 0.68}]
    set i [expr {$bt(segments) - 1}]
    foreach {bit n} $bt(bit_segments) {
        set first $i
        for {set j 0} {$j < $n - 1} {incr j} {
            set a [bt_segment_x [expr {$first - $j}]]
            set b [bt_segment_x [expr {$first - $j - 1}]]
            bt_strap $b $a [expr {$j % 2 == 0 ? $bottom : $top}]
        }
        set last [expr {$first - $n + 1}]
        bt_head_tap [bt_segment_x $last] $head_lo $head_hi [dict get $bt(hold_y) $bit]
        set bt(first,$bit) [bt_segment_x $first]
        set bt(last,$bit) [bt_segment_x $last]
        set i [expr {$last - 1}]
    }

    # Guard ring contacts under the vss strip
    set gx [expr {-$bt(resistor_inner_x) - 0.085}]
    for {set y 4.60} {$y < $bt(resistor_top)} {set y [expr {$y + 4.20}]} {
        bt_pad mcon $gx $y 0.17
    }
}

proc bt_resistors {} {
    global bt
    set cx [expr {$bt(resistor_inner_x) + $bt(resistor_width) / 2.0}]
    set cy [expr {($bt(resistor_bottom) + $bt(resistor_top)) / 2.0}]
    foreach m {0 1} {
        set bt(mirror) $m
        bt_device res$m sky130_fd_pr__res_high_po_0p35 -$cx $cy \
            l $bt(segment_length) nx $bt(segments) guard 1
        bt_resistor_half
    }
    set bt(mirror) 0
}

# Rmid sits in the centre column under the mid channels, mid at its left
# end and vss at its right end
proc bt_rmid {} {
    global bt
    set rw [expr {4.14 + ($bt(rmid_segments) - 4) * $bt(segment_pitch)}]
    set rh [expr {$bt(rmid_length) + 5.46}]
    set cy [expr {$bt(rmid_top) - $rh / 2.0}]
    bt_device rmid sky130_fd_pr__res_high_po_0p35 0 $cy \
        l $bt(rmid_length) nx $bt(rmid_segments) guard 1
    set x0 [expr {-$rw / 2.0 + 0.825}]
    set bottom [expr {$bt(rmid_top) - $rh + 1.73}]
    set top [expr {$bt(rmid_top) - 1.73}]
    for {set j 0} {$j < $bt(rmid_segments) - 1} {incr j} {
        set a [expr {$x0 + $bt(segment_pitch) * $j}]
        bt_strap $a [expr {$a + $bt(segment_pitch)}] [expr {$j % 2 == 0 ? $bottom : $top}]
    }
    bt_head_tap $x0 [expr {$bt(rmid_top) - 2.785}] [expr {$bt(rmid_top) - 0.68}] $bt(mid_y)
    bt_stack $x0 $bt(mid_y)
    bt_rect li [expr {-$x0 + 0.175}] [expr {$top - 0.25}] [expr {$rw / 2.0 - 0.17}] [expr {$top + 0.25}]

    # Guard ring to the vss strips
    foreach m {0 1} {
        set bt(mirror) $m
        set a [expr {-$bt(resistor_inner_x) - 0.085}]
        set b [expr {-$rw / 2.0 + 0.085}]
        bt_via mcon $b $cy
        bt_rect met1 $a [expr {$cy - 0.145}] $b [expr {$cy + 0.145}]
    }
    set bt(mirror) 0
}

# ------------------------------------------------------------------------------
# Hold tracks and vss strips
# ------------------------------------------------------------------------------
proc bt_tracks {} {
    global bt
    set h [expr {$bt(hold_width) / 2.0}]
    foreach bit {0 1 2 3} {
        set y [dict get $bt(hold_y) $bit]
        set x [expr {abs($bt(last,$bit)) + 0.16}]
        bt_rect met2 -$x [expr {$y - $h}] $x [expr {$y + $h}]
    }
}

# The vss strips run up the inner edges of the resistor guard rings and on
# past the switches to Rmid
proc bt_strips {} {
    global bt
    set x [expr {-$bt(resistor_inner_x) - 0.085}]
    foreach m {0 1} {
        set bt(mirror) $m
        bt_rect met1 [expr {$x - 0.145}] [dict get $bt(row_y) 0] [expr {$x + 0.145}] $bt(strip_top)
    }
    set bt(mirror) 0
}

# ------------------------------------------------------------------------------
# Bit drivers
# ------------------------------------------------------------------------------
# Each row holds two inverters as n1 p1 and p2 n2, with vss along the bottom
# and vdd along the top. hold_k rises on its own met3 line and gate_k on the
# gate line, while code_k comes up from the bottom edge on the gate line's
# track.
proc bt_driver {bit} {
    global bt
    set yr [dict get $bt(row_y) $bit]
    set yn [expr {$yr + 1.37}]
    set yp [expr {$yr + 1.915}]
    dict with bt(device_x) {}
    set g1 $bt(first_gap_x)
    set g2 $bt(second_gap_x)
    set gx [dict get $bt(gate_x) $bit]
    set hx [dict get $bt(hold_x) $bit]

    bt_device drv${bit}_n1 sky130_fd_pr__nfet_01v8 $n1 $yn w 1 l 0.15 nf 1 guard 1
    bt_device drv${bit}_p1 sky130_fd_pr__pfet_01v8 $p1 $yp w 2 l 0.15 nf 1 guard 1
    bt_device drv${bit}_p2 sky130_fd_pr__pfet_01v8 $p2 $yp w 2 l 0.15 nf 1 guard 1
    bt_device drv${bit}_n2 sky130_fd_pr__nfet_01v8 $n2 $yn w 1 l 0.15 nf 1 guard 1

    # Shared n-well
    set reach [expr {$bit < 3 ? 4.38 : 4.01}]
    bt_rect nwell [expr {$p1 - 1.055}] [expr {$yr - 0.18}] [expr {$p2 + 1.055}] [expr {$yr + $reach}]

    # Supply rails
    set edge [expr {$bt(resistor_inner_x) + 0.23}]
    bt_rect met1 -$edge [expr {$yr - 0.05}] $edge [expr {$yr + 0.29}]
    bt_rect met1 [expr {$n1 - 0.875}] [expr {$yr + 3.58}] [expr {$n2 + 0.875}] [expr {$yr + 3.92}]
    set ring [expr {$bt(resistor_inner_x) + 0.085}]
    foreach x [list -$ring $ring [expr {$n1 - 0.5}] $n1 [expr {$n1 + 0.5}] \
                   [expr {$n2 - 0.5}] $n2 [expr {$n2 + 0.5}]] {
        bt_pad mcon $x [expr {$yr + 0.085}] 0.17
    }
    foreach x [list [expr {$p1 - 0.5}] $p1 [expr {$p1 + 0.5}] \
                   [expr {$p2 - 0.5}] $p2 [expr {$p2 + 0.5}]] {
        bt_pad mcon $x [expr {$yr + 3.745}] 0.17
    }

    # Sources to their own guard rings
    bt_rect li [expr {$n1 - 0.705}] [expr {$yr + 1.10}] [expr {$n1 - 0.135}] [expr {$yr + 1.60}]
    bt_rect li [expr {$p1 + 0.135}] [expr {$yr + 1.50}] [expr {$p1 + 0.705}] [expr {$yr + 2.00}]
    bt_rect li [expr {$p2 - 0.705}] [expr {$yr + 1.50}] [expr {$p2 - 0.135}] [expr {$yr + 2.00}]
    bt_rect li [expr {$n2 + 0.135}] [expr {$yr + 1.10}] [expr {$n2 + 0.705}] [expr {$yr + 1.60}]

    # Unused gate contacts, grown to the minimum met1 area
    bt_rect met1 [expr {$n1 - 0.20}] [expr {$yr + 2.03}] [expr {$n1 + 0.20}] [expr {$yr + 2.26}]
    bt_rect met1 [expr {$p1 - 0.20}] [expr {$yr + 3.12}] [expr {$p1 + 0.20}] [expr {$yr + 3.35}]
    bt_rect met1 [expr {$p2 - 0.20}] [expr {$yr + 0.48}] [expr {$p2 + 0.20}] [expr {$yr + 0.71}]
    bt_rect met1 [expr {$n2 - 0.20}] [expr {$yr + 0.48}] [expr {$n2 + 0.20}] [expr {$yr + 0.71}]

    # First inverter, code_k to hold_k
    bt_rect met1 [expr {$n1 - 0.145}] [expr {$yr + 0.48}] [expr {$p1 + 0.145}] [expr {$yr + 0.71}]
    bt_rect met1 [expr {$n1 + 0.105}] [expr {$yr + 0.95}] [expr {$p1 - 0.105}] [expr {$yr + 1.35}]
    bt_via via1 $g1 [expr {$yr + 0.62}]
    bt_via via1 $g1 [expr {$yr + 1.15}]

    # Second inverter, hold_k to gate_k
    bt_rect met1 [expr {$p2 - 0.145}] [expr {$yr + 3.12}] [expr {$g2 + 0.16}] [expr {$yr + 3.35}]
    bt_rect met1 [expr {$g2 - 0.16}] [expr {$yr + 2.03}] [expr {$g2 + 0.16}] [expr {$yr + 3.35}]
    bt_rect met1 [expr {$g2 - 0.16}] [expr {$yr + 2.03}] [expr {$n2 + 0.145}] [expr {$yr + 2.26}]
    bt_rect met1 [expr {$p2 + 0.105}] [expr {$yr + 0.95}] [expr {$n2 - 0.105}] [expr {$yr + 1.35}]
    bt_via via1 $g2 [expr {$yr + 2.60}]
    bt_via via1 $g2 [expr {$yr + 1.15}]

    # Driver nets to met3 lines
    bt_rect met2 [expr {$g1 - 0.16}] [expr {$yr + 0.43}] [expr {$gx + 0.19}] [expr {$yr + 0.81}]
    bt_via via2 $gx [expr {$yr + 0.62}]
    bt_rect met2 [expr {$gx - 0.19}] [expr {$yr + 0.99}] [expr {$g2 + 0.16}] [expr {$yr + 1.54}]
    bt_via via2 $gx [expr {$yr + 1.35}]
    bt_rect met2 [expr {$g1 - 0.16}] [expr {$yr + 0.99}] [expr {$g1 + 0.16}] [expr {$yr + 2.76}]
    bt_rect met2 [expr {$g1 - 0.16}] [expr {$yr + 2.44}] [expr {$g2 + 0.16}] [expr {$yr + 2.76}]
    if {abs($hx - $g2) < 0.5} {
        # The riser's via2 is lifted clear of the second gate's via1
        set hy [expr {$yr + 3.15}]
        bt_rect met2 [expr {$hx - 0.19}] [expr {$yr + 2.44}] [expr {$hx + 0.19}] $hy
    } else {
        set hy [expr {$yr + 2.60}]
    }
    bt_via via2 $hx $hy
    set bt(hold_at,$bit) $hy
    set bt(gate_at,$bit) [expr {$yr + 1.35}]
    set bt(code_at,$bit) [expr {$yr + 0.62}]

    # vdd rail to the vdd line
    bt_via via1 $bt(vdd_x) [expr {$yr + 3.75}]
    bt_via via2 $bt(vdd_x) [expr {$yr + 3.75}]
}

# ------------------------------------------------------------------------------
# Vertical met3 lines and the port fan-out
# ------------------------------------------------------------------------------
proc bt_lines {} {
    global bt
    set h [expr {$bt(line_width) / 2.0}]
    foreach bit {0 1 2 3} {
        set gx [dict get $bt(gate_x) $bit]
        set top [tcl::mathfunc::max {*}$bt(gate_top,$bit)]
        bt_rect met3 [expr {$gx - $h}] $bt(gate_at,$bit) [expr {$gx + $h}] $top

        set fy [dict get $bt(fan_y) code$bit]
        bt_rect met3 [expr {$gx - $h}] [expr {$fy - $h}] [expr {$gx + $h}] $bt(code_at,$bit)

        set hx [dict get $bt(hold_x) $bit]
        set hy [dict get $bt(hold_y) $bit]
        bt_rect met3 [expr {$hx - $h}] $bt(hold_at,$bit) [expr {$hx + $h}] $hy
        bt_via via2 $hx $hy
    }
    set top [expr {[dict get $bt(row_y) 3] + 3.75}]
    set fy [dict get $bt(fan_y) vdd]
    bt_rect met3 [expr {$bt(vdd_x) - $h}] [expr {$fy - $h}] [expr {$bt(vdd_x) + $h}] $top

    # Port stubs
    foreach {net x1 x2} $bt(ports) {
        bt_rect met2 $x1 0 $x2 $bt(port_height)
        if {$net eq "vss"} continue
        if {$net eq "vdd"} {
            set from $bt(vdd_x)
        } else {
            set from [dict get $bt(gate_x) [string index $net end]]
        }
        set fy [dict get $bt(fan_y) $net]
        set to [expr {($x1 + $x2) / 2.0}]
        bt_rect met3 [expr {min($from, $to) - $h}] [expr {$fy - $h}] \
            [expr {max($from, $to) + $h}] [expr {$fy + $h}]
        bt_via via2 $to $fy
    }

    # vss port up to the bottom rail
    set yr [dict get $bt(row_y) 0]
    bt_rect met2 0.50 $bt(port_height) 1.90 [expr {$yr + 0.28}]
    bt_rect via1 0.60 [expr {$yr - 0.01}] 1.80 [expr {$yr + 0.25}]
}

# ------------------------------------------------------------------------------
# Port labels
# ------------------------------------------------------------------------------
proc bt_label {net layer x1 y1 x2 y2} {
    global bt
    set x1 [bt_x $x1]
    set x2 [bt_x $x2]
    helpers::set_box $x1 $y1 $x2 $y2
    helpers::label_port $net $layer
    lappend bt(port_table) [format "%s %s %.3f %.3f %.3f %.3f" $net $layer $x1 $y1 $x2 $y2]
}

proc bt_ports {} {
    global bt
    foreach {net x1 x2} $bt(ports) {
        bt_label $net met2 $x1 0 $x2 $bt(port_height)
    }
    lassign $bt(out_x) x1 x2
    bt_label outp met4 $x1 0 $x2 $bt(out_height)
    bt_label outn met4 [expr {-$x2}] 0 [expr {-$x1}] $bt(out_height)
}

# ------------------------------------------------------------------------------
# Top level of the block
# ------------------------------------------------------------------------------
# Returns the width, the height and the port table {net layer x1 y1 x2 y2}.
proc draw_banktank {} {
    global bt
    load banktank -force
    box -200um -200um 200um 200um
    select area
    delete
    select clear
    set bt(port_table) {}
    set bt(mirror) 0
    bt_unit_geometry
    bt_fillers
    set bt(centre_x) [expr {[lindex $bt(sheet_margin) 0] - [bt_column_x 0]}]
    set bt(resistor_width) [expr {4.14 + ($bt(segments) - 4) * $bt(segment_pitch)}]
    set bt(resistor_top) [expr {$bt(resistor_bottom) + $bt(segment_length) + 5.46}]

    # Unit cells for getcell, one a side length
    set i 0
    foreach side [lsort -unique [concat $bt(unit_side) [dict values $bt(bit_side)]]] {
        set bt(unit_cell,$side) [helpers::definition unit_probe$i sky130_fd_pr__cap_mim_m3_1 \
            w $side l $side]
        incr i
    }

    # The feeds land on the resistor heads, so the resistors come first
    bt_resistors
    foreach m {1 0} {
        set bt(mirror) $m
        bt_array_half
        bt_channels_half
        bt_mid_half
        bt_outp_half
        bt_feeds_half
    }
    set bt(mirror) 0
    foreach bit {0 1 2 3} {set bt(gate_top,$bit) {}}
    foreach switch $bt(switches) {bt_switch {*}$switch}
    bt_rmid
    bt_tracks
    bt_strips
    foreach bit {0 1 2 3} {bt_driver $bit}
    bt_lines
    bt_ports
    select top cell
    lassign [box values] x1 y1 x2 y2
    return [list [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}] $bt(port_table)]
}
