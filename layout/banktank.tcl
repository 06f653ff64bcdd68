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
set bt(unit_side)            3.62
set bt(pitch_x)              5.80
set bt(pitch_y)              5.60
set bt(dummy_offset)         6.62     ;# dummy column to its neighbour, for capm.11
set bt(inner_column_x)     -10.50     ;# inner dummy column
set bt(centre_row_y)        62.01
set bt(track_width)          0.40
set bt(track_offset)         2.45     ;# channel track above or below its row
set bt(bus_x)              {0 -3.00  1 -4.00  2 -5.00  3 -6.00  mid -7.00}
set bt(bus_width)          {0  0.30  1  0.40  2  0.50  3  0.50  mid  0.30}
set bt(feeder_width)         0.30
set bt(strip_x)             -8.80     ;# vss strip under the inner dummy column
set bt(strip_tie_y)         32.20
set bt(ring_tie_x)         -32.35     ;# dummy ring to the resistor guard ring

# Unit plan of the left half, top row first, centre-line column last.
# Digits are bits, f a fixed unit, d a filler shorted to outp.
set bt(plan) {
    {d f f f d}
    {f f 2 f f}
    {f f 2 f f}
    {d 3 1 3 d}
    {3 3 0 3 3}
    {d 3 1 3 d}
    {f f 2 f f}
    {f f 2 f f}
    {f f d f f}
}

# Switches, one per listed row
set bt(switch_fingers)       7
set bt(switch_finger_width) {0 1.0  1 2.0  2 2.0    3 8.0}
set bt(switch_rows)         {0 -2   1 2    2 {3 -3} 3 0}
set bt(switch_ring_x)        2.25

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
set bt(left_y)             {0 28.10  1 28.90  2 29.70  3 30.50}
set bt(hold_y)             {0 27.30  1 26.50  2 25.70  3 24.90}
set bt(mid_y)               31.30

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

proc bt_um {v} {
    return [format "%.3fum" [expr {round($v * 200.0) / 200.0}]]
}

proc bt_x {x} {
    global bt
    if {$bt(mirror)} {set x [expr {-$x}]}
    return [expr {$x + $bt(centre_x)}]
}

proc bt_rect {layer x1 y1 x2 y2} {
    set a [bt_x $x1]
    set b [bt_x $x2]
    if {$a > $b} {lassign [list $a $b] b a}
    if {$y1 > $y2} {lassign [list $y1 $y2] y2 y1}
    box [bt_um $a] [bt_um $y1] [bt_um $b] [bt_um $y2]
    paint $layer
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

# Kit device centred on x y
proc bt_device {name device x y args} {
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set lx [expr {[bt_x $x] - ($x2 - $x1) / 400.0}]
    set ly [expr {$y - ($y2 - $y1) / 400.0}]
    move to [bt_um $lx] [bt_um $ly]
    select clear
}

# ------------------------------------------------------------------------------
# Capacitor array, one half
# ------------------------------------------------------------------------------
proc bt_unit_x {column} {
    global bt
    if {$column == 3} {return $bt(inner_column_x)}
    set x [expr {$bt(inner_column_x) - $bt(dummy_offset) - $bt(pitch_x) * (2 - $column)}]
    if {$column == -3} {set x [expr {$x - $bt(dummy_offset) + $bt(pitch_x)}]}
    return $x
}

proc bt_unit_y {row} {
    global bt
    return [expr {$bt(centre_row_y) + $bt(pitch_y) * $row}]
}

# The unit's bounding box runs from -2.74 to 1.28 in x and -2.01 to 2.01 in y
proc bt_unit {x y} {
    global bt
    set at [bt_x $x]
    if {$bt(mirror)} {set left [expr {$at - 1.28}]} else {set left [expr {$at - 2.74}]}
    box [bt_um $left] [bt_um [expr {$y - 2.01}]] [bt_um $left] [bt_um [expr {$y - 2.01}]]
    if {$bt(mirror)} {getcell $bt(unit_cell) h} else {getcell $bt(unit_cell)}
}

proc bt_net_of {code} {
    if {$code eq "f"} {return mid}
    return $code
}

proc bt_array_half {} {
    global bt
    set xl [expr {[bt_unit_x -3] - 2.74}]
    set xr [expr {[bt_unit_x 3] + 2.74}]
    set yb [bt_unit_y -5]
    set yt [bt_unit_y 5]

    # Units
    for {set row -5} {$row <= 5} {incr row} {
        for {set column -3} {$column <= 3} {incr column} {
            bt_unit [bt_unit_x $column] [bt_unit_y $row]
        }
    }

    # Bottom-plate sheet
    set sl [expr {[bt_unit_x -2] - 2.74}]
    set sr [expr {[bt_unit_x 2] + 2.74}]
    bt_rect met3 $sl [expr {[bt_unit_y -4] - 2.01}] $sr [expr {[bt_unit_y 4] + 2.01}]

    # Dummy ring plates and strip
    bt_rect met3 $xl [expr {$yt - 2.01}] $xr [expr {$yt + 2.01}]
    bt_rect met3 $xl [expr {$yb - 2.01}] $xr [expr {$yb + 2.01}]
    bt_rect met3 $xl $yb [expr {[bt_unit_x -3] + 2.74}] $yt
    set sx $bt(strip_x)
    set ty $bt(strip_tie_y)
    bt_rect met2 [expr {$sx - 0.40}] [expr {$ty - 0.16}] [expr {$sx + 0.40}] [expr {$yt + 0.40}]
    for {set row -5} {$row <= 5} {incr row} {
        bt_via via2 $sx [bt_unit_y $row]
    }

    # Strip to the vss line
    set gx [expr {-$bt(resistor_inner_x) - 0.085}]
    bt_rect met2 $sx [expr {$ty - 0.16}] $gx [expr {$ty + 0.16}]
    bt_via via1 $gx $ty
    bt_rect met1 [expr {$gx - 0.145}] [dict get $bt(row_y) 0] [expr {$gx + 0.145}] $ty
    for {set y 4.60} {$y < $bt(resistor_top)} {set y [expr {$y + 4.20}]} {
        bt_pad mcon $gx $y 0.17
    }

    # Ring to the resistor guard ring
    set cx [expr {-$bt(resistor_inner_x) - $bt(resistor_width) + 0.085}]
    set cy [expr {$bt(resistor_top) - 0.085}]
    set rx $bt(ring_tie_x)
    bt_via via2 $rx $yb
    bt_rect met2 [expr {$rx - 0.16}] [expr {$cy - 0.16}] [expr {$rx + 0.16}] $yb
    bt_rect met2 [expr {$rx - 0.16}] [expr {$cy - 0.16}] $cx [expr {$cy + 0.16}]
    bt_via via1 $cx $cy
    bt_via mcon $cx $cy

    # Dummy and filler shorts
    for {set row -5} {$row <= 5} {incr row} {
        for {set column -3} {$column <= 3} {incr column} {
            if {abs($row) < 5 && abs($column) < 3} {
                set code [lindex $bt(plan) [expr {4 - $row}] [expr {$column + 2}]]
                if {$code ne "d"} continue
            }
            set x [bt_unit_x $column]
            set y [bt_unit_y $row]
            bt_rect met4 [expr {$x + 0.80}] [expr {$y - 1.00}] [expr {$x + 2.30}] [expr {$y + 1.00}]
        }
    }

    # Active units to their channel tracks, the first net of a row upwards
    # and the second downwards. The mid tracks run on across the centre line
    # so that the fixed capacitance does not see the resistance of the buses.
    set h [expr {$bt(track_width) / 2.0}]
    for {set i 0} {$i < 9} {incr i} {
        set row [expr {4 - $i}]
        set y [bt_unit_y $row]
        set codes [lindex $bt(plan) $i]
        set nets {}
        foreach code $codes {
            if {$code eq "d"} continue
            set net [bt_net_of $code]
            if {[lsearch $nets $net] < 0} {lappend nets $net}
        }
        foreach net $nets direction {1 -1} {
            if {$net eq ""} continue
            set ty [expr {$y + $bt(track_offset) * $direction}]
            set first {}
            for {set column -2} {$column <= 2} {incr column} {
                set code [lindex $codes [expr {$column + 2}]]
                if {$code eq "d" || [bt_net_of $code] ne $net} continue
                set stub [expr {[bt_unit_x $column] - 0.73}]
                if {$first eq ""} {set first $stub}
                bt_rect met4 [expr {$stub - 0.30}] [expr {$y + 1.00 * $direction}] \
                    [expr {$stub + 0.30}] [expr {$ty + $h * $direction}]
            }
            set bx [dict get $bt(bus_x) $net]
            if {$net eq "mid"} {set end 0} else {set end [expr {$bx + 0.22}]}
            bt_rect met4 [expr {$first - 0.30}] [expr {$ty - $h}] $end [expr {$ty + $h}]
            bt_via via3 $bx $ty
            lappend bt(bus_y,$net) $ty
        }
    }
}

# ------------------------------------------------------------------------------
# Output strap, one half
# ------------------------------------------------------------------------------
# The dummy ring closes every way out of the sheet on met3 and met4, so the
# output leaves under the bottom dummy row on met2 and rises to met4 beyond
# the outer end of the resistors.
proc bt_output_half {} {
    global bt
    set sl [expr {[bt_unit_x -2] - 2.74}]
    set edge [expr {[bt_unit_y -4] - 2.01}]
    set right [expr {$bt(ring_tie_x) - 0.65}]
    set top [expr {[bt_unit_y -5] - 1.81 - 1.40}]
    lassign $bt(out_x) left inner
    set lower [expr {$top - 3.30}]

    # Sheet edge into met2
    bt_rect met3 $sl [expr {$edge - 0.32}] $right $edge
    bt_rect via2 [expr {$sl + 0.20}] [expr {$edge - 0.28}] [expr {$right - 0.20}] $edge
    bt_rect met2 $sl $lower $right [expr {$edge + 0.05}]
    bt_rect met2 [expr {$left + 2.60}] $lower $right $top

    # Up to met4 below the ring
    bt_rect met3 [expr {$left + 2.60}] $lower $right $top
    bt_rect via2 [expr {$left + 2.80}] [expr {$lower + 0.20}] [expr {$right - 0.20}] [expr {$top - 1.80}]
    bt_rect via3 [expr {$left + 2.80}] [expr {$top - 1.50}] [expr {$right - 0.20}] [expr {$top - 0.20}]
    bt_rect met4 $left 0 $right $top
    bt_rect met4 $left 0 $inner $bt(out_height)
}

# ------------------------------------------------------------------------------
# Switch column
# ------------------------------------------------------------------------------
proc bt_switch {bit row} {
    global bt
    set w  [dict get $bt(switch_finger_width) $bit]
    set y  [bt_unit_y $row]
    set nf $bt(switch_fingers)
    set h  [expr {$w / 2.0}]
    set name [string map {- m} sw${bit}_$row]
    bt_device $name sky130_fd_pr__nfet_01v8 0 $y w $w l 0.15 nf $nf guard 1

    # Gate contacts alternate between the two ends of the fingers, so both
    # rows of contacts are strapped and taken up to the gate line
    set gx [dict get $bt(gate_x) $bit]
    bt_rect met1 -1.25 [expr {$y + $h + 0.16}] 1.25 [expr {$y + $h + 0.45}]
    bt_rect met1 -1.585 [expr {$y - $h - 0.45}] 1.585 [expr {$y - $h - 0.16}]
    foreach side {1 -1} {
        set y1 [expr {$y + ($h + 0.305) * $side}]
        set y2 [expr {$y + ($h + 0.75) * $side}]
        bt_pad via1 $gx $y1 0.26
        bt_rect met2 [expr {$gx - 0.16}] [expr {$y1 - 0.16 * $side}] [expr {$gx + 0.16}] $y2
        bt_via via2 $gx $y2
    }
    lappend bt(gate_top,$bit) [expr {$y + $h + 0.75}]

    # Even stripes to left_k, odd to right_k
    set d [expr {$w < 2 ? 0.25 : ($w < 4 ? 0.70 : 1.00)}]
    set x0 [expr {-0.24 * $nf}]
    for {set i 0} {$i <= $nf} {incr i} {
        set sx [expr {$x0 + 0.48 * $i}]
        set sy [expr {$i % 2 == 0 ? $y + $d : $y - $d}]
        bt_via via1 $sx $sy
    }
    set bx [dict get $bt(bus_x) $bit]
    set xe [expr {-$x0 - 0.32}]
    foreach side {1 -1} {
        set save $bt(mirror)
        if {$side < 0} {set bt(mirror) [expr {!$save}]}
        set sy [expr {$y + $d * $side}]
        bt_rect met2 $bx [expr {$sy - 0.16}] $xe [expr {$sy + 0.16}]
        bt_via via2 $bx $sy
        set bt(mirror) $save
    }
    lappend bt(bus_y,$bit) [expr {$y + $d}] [expr {$y - $d}]

    # Guard ring to the vss strips
    set ry [expr {$y - $h - 0.785}]
    foreach side {1 -1} {
        set x [expr {$bt(switch_ring_x) * $side}]
        bt_via mcon $x $ry
        bt_via via1 $x $ry
        bt_rect met2 $x [expr {$ry - 0.16}] [expr {-$bt(strip_x) * $side}] [expr {$ry + 0.16}]
    }
}

# ------------------------------------------------------------------------------
# Buses from the channel tracks to the switches and resistors
# ------------------------------------------------------------------------------
proc bt_buses {} {
    global bt
    dict for {net bx} $bt(bus_x) {
        set ys [lsort -real $bt(bus_y,$net)]
        set lo [expr {[lindex $ys 0] - 0.25}]
        set hi [expr {[lindex $ys end] + 0.25}]
        if {$net eq "mid"} {set end $bt(mid_y)} else {set end [dict get $bt(left_y) $net]}
        set h [expr {[dict get $bt(bus_width) $net] / 2.0}]
        set f [expr {$bt(feeder_width) / 2.0}]
        foreach m {0 1} {
            set bt(mirror) $m
            bt_rect met3 [expr {$bx - $h}] $lo [expr {$bx + $h}] $hi
            bt_rect met3 [expr {$bx - $f}] $end [expr {$bx + $f}] $lo
            bt_via via2 $bx $end
        }
    }
    set bt(mirror) 0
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

# Heads are 2.1 um of met1 starting 0.68 um inside the guard ring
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
        bt_head_tap [bt_segment_x $first] $head_lo $head_hi [dict get $bt(left_y) $bit]
        bt_head_tap [bt_segment_x $last] $head_lo $head_hi [dict get $bt(hold_y) $bit]
        set bt(first,$bit) [bt_segment_x $first]
        set bt(last,$bit) [bt_segment_x $last]
        set i [expr {$last - 1}]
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

    # Rmid, mid at its left end and vss at its right end
    set rw [expr {4.14 + ($bt(rmid_segments) - 4) * $bt(segment_pitch)}]
    set rh [expr {$bt(rmid_length) + 5.46}]
    set cy [expr {$bt(resistor_top) - $rh / 2.0}]
    bt_device rmid sky130_fd_pr__res_high_po_0p35 0 $cy \
        l $bt(rmid_length) nx $bt(rmid_segments) guard 1
    set x0 [expr {-$rw / 2.0 + 0.825}]
    set bottom [expr {$bt(resistor_top) - $rh + 1.73}]
    set top [expr {$bt(resistor_top) - 1.73}]
    for {set j 0} {$j < $bt(rmid_segments) - 1} {incr j} {
        set a [expr {$x0 + $bt(segment_pitch) * $j}]
        bt_strap $a [expr {$a + $bt(segment_pitch)}] [expr {$j % 2 == 0 ? $bottom : $top}]
    }
    bt_head_tap $x0 [expr {$bt(resistor_top) - 2.785}] [expr {$bt(resistor_top) - 0.68}] $bt(mid_y)
    bt_rect li [expr {-$x0 + 0.175}] [expr {$top - 0.25}] [expr {$rw / 2.0 - 0.17}] [expr {$top + 0.25}]

    # Rmid ring to resistor rings
    set yt [expr {$bt(resistor_top) - $rh + 4.75}]
    foreach m {0 1} {
        set bt(mirror) $m
        set a [expr {-$bt(resistor_inner_x) - 0.085}]
        set b [expr {-$rw / 2.0 + 0.085}]
        bt_via mcon $a $yt
        bt_via mcon $b $yt
        bt_rect met1 $a [expr {$yt - 0.145}] $b [expr {$yt + 0.145}]
    }
    set bt(mirror) 0
}

# ------------------------------------------------------------------------------
# Tracks between the buses, the resistors and the drivers
# ------------------------------------------------------------------------------
proc bt_tracks {} {
    global bt
    set h [expr {$bt(track_width) / 2.0}]
    foreach bit {0 1 2 3} {
        set y [dict get $bt(left_y) $bit]
        set bx [dict get $bt(bus_x) $bit]
        foreach m {0 1} {
            set bt(mirror) $m
            bt_rect met2 [expr {$bt(first,$bit) - 0.16}] [expr {$y - $h}] [expr {$bx + 0.19}] [expr {$y + $h}]
        }
        set bt(mirror) 0
        set y [dict get $bt(hold_y) $bit]
        set x [expr {abs($bt(last,$bit)) + 0.16}]
        bt_rect met2 -$x [expr {$y - $h}] $x [expr {$y + $h}]
    }
    set x [expr {abs([dict get $bt(bus_x) mid]) + 0.19}]
    bt_rect met2 -$x [expr {$bt(mid_y) - $h}] $x [expr {$bt(mid_y) + $h}]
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
    box [bt_um $x1] [bt_um $y1] [bt_um $x2] [bt_um $y2]
    label $net center $layer
    port make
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
    set bt(centre_x) [expr {2.74 - [bt_unit_x -3]}]
    set bt(resistor_width) [expr {4.14 + ($bt(segments) - 4) * $bt(segment_pitch)}]
    set bt(resistor_top) [expr {$bt(resistor_bottom) + $bt(segment_length) + 5.46}]

    # Unit cell for getcell
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 unit_probe \
        w $bt(unit_side) l $bt(unit_side)
    set bt(unit_cell) [instance list celldef unit_probe]
    select cell unit_probe
    delete
    select clear

    foreach m {1 0} {
        set bt(mirror) $m
        foreach net {0 1 2 3 mid} {set bt(bus_y,$net) {}}
        bt_array_half
        bt_output_half
    }
    set bt(mirror) 0
    dict for {bit rows} $bt(switch_rows) {
        set bt(gate_top,$bit) {}
        foreach row $rows {bt_switch $bit $row}
    }
    bt_buses
    bt_resistors
    bt_tracks
    foreach bit {0 1 2 3} {bt_driver $bit}
    bt_lines
    bt_ports
    select top cell
    lassign [box values] x1 y1 x2 y2
    return [list [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}] $bt(port_table)]
}
