# ==============================================================================
# ophrys_core.tcl  Layout of the ophrys-tank LNA core
# ==============================================================================
# Run by make layout from an empty folder, which receives the generated
# device cells and ophrys_core.gds.

# ==============================================================================
# Bias generator
# ==============================================================================

namespace eval bias {

# ------------------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------------------

# The drawn column is the number of fingers placed in the rows below. It
# differs from nf only where a device is split for height (XNsrc).
#   name      type  w      l      nf  drawn  drain  gate   source
variable devices {
    XPinv1    p     0.84   0.15   1   1      pdb    pd     vdd
    XNinv1    n     0.42   0.15   1   1      pdb    pd     vss
    XPinv2    p     0.84   0.15   1   1      pdi    pdb    vdd
    XNinv2    n     0.42   0.15   1   1      pdi    pdb    vss
    XPnand1   p     0.84   0.15   1   1      hgoff  hg     vdd
    XPnand2   p     0.84   0.15   1   1      hgoff  pdb    vdd
    XNnand1   n     0.84   0.15   1   1      hgoff  hg     nand
    XNnand2   n     0.84   0.15   1   1      nand   pdb    vss
    XPref1    p     8      0.5    2   2      vp     vp     vdd
    XPref2    p     8      0.5    2   2      vn     vp     vdd
    XNref1    n     4      1      1   1      vn     vn     vss
    XNref2    n     16     1      4   4      vp     vn     rs
    XPstop1   p     1      0.15   1   1      vp     pdb    vdd
    XNstop1   n     1      0.15   1   1      vn     pdi    vss
    XPpull    p     0.42   10     1   1      start  pdi    vdd
    XNsense   n     1      1      1   1      start  vn     vss
    XNhold    n     0.42   0.15   1   1      start  pdi    vss
    XNkick    n     1      0.5    1   1      vp     start  vss
    XPcopy    p     8      0.5    2   2      vnt    vp     vdd
    XNtrim    n     40     2      20  20     vnt    vnt    vss
    XNstop2   n     1      0.15   1   1      vnt    pdi    vss
    XNfix     n     32     2      16  16     dfix   vnt    vss
    XSfix     n     1      0.15   1   1      vpt    pdb    dfix
    XNbit0    n     2      2      1   1      dbit0  vnt    vss
    XSbit0    n     1      0.15   1   1      vpt    trim0  dbit0
    XNbit1    n     4      2      2   2      dbit1  vnt    vss
    XSbit1    n     1      0.15   1   1      vpt    trim1  dbit1
    XNbit2    n     8      2      4   4      dbit2  vnt    vss
    XSbit2    n     1      0.15   1   1      vpt    trim2  dbit2
    XPdist    p     8      0.5    2   2      vpt    vpt    vdd
    XPstop2   p     1      0.15   1   1      vpt    pdb    vdd
    XPhg      p     64     0.5    16  16     hgsrc  vpt    vdd
    XPhgsw    p     4      0.15   1   1      bn_hg  hgoff  hgsrc
    XNhgc     n     8      0.15   2   2      bn_hg  ncas   hgmid
    XNhgb     n     4      1      1   1      hgmid  bn_hg  vss
    XNhgoff   n     1      0.15   1   1      bn_hg  hgoff  vss
    XPlg      p     48     0.5    12  12     bn_lg  vpt    vdd
    XNlgc     n     4      0.15   1   1      bn_lg  ncas   lgmid
    XNlgb     n     4      1      1   1      lgmid  bn_lg  vss
    XNlgoff   n     1      0.15   1   1      bn_lg  pdi    vss
    XPcas     p     8      0.5    2   2      ncas   vpt    vdd
    XNcas     n     1      0.15   1   1      ncas   ncas   shift
    XNcasoff  n     1      0.15   1   1      ncas   pdi    vss
    XPrep     p     32     0.5    8   8      vg     vpt    vdd
    XNrep     n     2.67   0.15   1   1      vg     vg     vsrep
    XNvgoff   n     1      0.15   1   1      vg     pdi    vss
    XPsrc     p     1      2      1   1      vx     vpt    vdd
    XNsrc     n     20     0.15   1   5      vx     vsrep  vss
    XNclamp   n     4      0.15   1   1      vdd    vx     vsrep
    XNvxoff   n     1      0.15   1   1      vx     pdi    vss
}

# Resistors are res_high_po w=0.35, drawn as equal segments in series.
#   name      l      segments  first  second
variable resistors {
    XRref     6.15   1         rs     vss
    XRrep     12.8   2         vsrep  vss
    XRcas     41     8         shift  vss
}

# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

# Rows from the top down. A unit is "device fingers", "~device fingers" for a
# dummy tied to the rail, "res name", or "gap width tag" for a clear column.
# The dir column is -1 where the channel lies below the row.
#   name    dir  rail  channel  units
variable rows {
    pmos    -1   vdd   upper {
        {XPinv1 1} {XPinv2 1} {XPnand1 1} {XPnand2 1} {XPstop1 1}
        {XPstop2 1} {XPhgsw 1} {XPsrc 1} {XPpull 1}
        {~XPref1 1} {XPref1 1} {XPref2 1} {XPcopy 1}
        {XPcopy 1} {XPref2 1} {XPref1 1} {~XPref1 1}
        {gap 11.2 top}
        {~XPhg 1} {XPhg 2} {XPrep 2} {XPlg 2} {XPhg 2} {XPhg 2} {XPrep 2}
        {XPlg 2} {XPhg 2} {XPlg 1} {XPdist 2} {XPlg 2} {XPcas 2} {XPlg 1}
        {XPhg 2} {XPlg 2}
        {XPrep 2} {XPhg 2} {XPhg 2} {XPlg 2} {XPrep 2} {XPhg 2} {~XPhg 1}
    }
    nmos    1    vss   lower {
        {XNinv1 1} {XNinv2 1} {XNnand1 1} {XNnand2 1} {XNstop1 1}
        {XNhold 1} {XNsense 1} {XNkick 1} {res XRref}
        {~XNref2 1} {XNref2 2} {XNref1 1} {XNref2 2} {~XNref2 1}
        {XNhgoff 1} {XNhgc 1} {XNhgc 1} {XNhgb 1} {XNlgb 1} {XNlgc 1} {XNlgoff 1}
        {XNcasoff 1} {XNcas 1} {res XRcas}
        {XNvgoff 1} {XNrep 1} {res XRrep}
        {XNsrc 1} {XNsrc 1} {XNsrc 1} {XNsrc 1} {XNsrc 1} {XNclamp 1} {XNvxoff 1}
    }
    dacup   -1   vss   dacup {
        {~XNtrim 1} {XNtrim 2} {XNfix 2} {XNtrim 2} {XNfix 2} {XNtrim 2}
        {XNbit2 2} {XNtrim 2} {XNfix 2} {XNtrim 2} {XNfix 2} {~XNtrim 1}
        {XNstop2 1}
    }
    daclow  1    vss   daclow {
        {~XNtrim 1} {XNfix 2} {XNtrim 2} {XNfix 2} {XNtrim 2} {XNbit2 2}
        {XNbit1 2} {XNbit0 1} {XNtrim 2} {XNfix 2} {XNtrim 2} {XNfix 2}
        {XNtrim 2} {~XNtrim 1}
        {XSfix 1} {XSbit2 1} {XSbit1 1} {XSbit0 1}
        {gap 13.6 bottom}
    }
}

# Channels from the top down, each holding one track per net
variable channels {upper lower dacup daclow}

# Ports on the top and bottom edges, placed in the gaps of the same tag
variable top_ports    {vg bn_hg bn_lg ncas}
variable bottom_ports {pd hg trim2 trim1 trim0}

# ------------------------------------------------------------------------------
# Rules and spacing
# ------------------------------------------------------------------------------

variable unit_gap     0.6     ;# diffusion to diffusion within a row
variable res_margin   0.5     ;# extra room on each side of a resistor
variable res_pitch    0.83
variable res_head     2.16
variable track_pitch  0.7
variable track_width  0.34
variable port_width   2.0
variable port_pitch   2.6
variable rail_height  0.7
variable strap_width  4.0
variable strap_gap    0.6
variable column_pitch 0.8

# ------------------------------------------------------------------------------
# Painting helpers
# ------------------------------------------------------------------------------

proc snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    set left   [snap [expr {min($x1, $x2)}]]
    set right  [snap [expr {max($x1, $x2)}]]
    set bottom [snap [expr {min($y1, $y2)}]]
    set top    [snap [expr {max($y1, $y2)}]]
    box ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.16}] [expr {$x + 0.14}] [expr {$y + 0.16}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect via2   [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Vertical met2 wire of the drop width
proc wire2 {x y1 y2} {
    rect metal2 [expr {$x - 0.14}] $y1 [expr {$x + 0.14}] $y2
}

# Generator cell with its own origin at (x, y)
proc place {name type x y args} {
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    magic::gencell sky130::$type $name {*}$args
    set def [instance list celldef $name]
    select cell $name
    delete
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    getcell $def child 0 0
    identify $name
    select clear
}

# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

proc load_tables {} {
    variable devices
    variable resistors
    variable rows
    variable device
    variable resistor
    array unset device
    array unset resistor
    foreach {name type w l nf drawn drain gate source} $devices {
        set device($name) [list $type $w $l $nf $drawn $drain $gate $source]
    }
    foreach {name l segments first second} $resistors {
        set resistor($name) [list $l $segments $first $second]
    }

    # Every device must be drawn once with its own finger count
    foreach name [array names device] {
        set count($name) 0
    }
    foreach {row dir rail channel units} $rows {
        foreach unit $units {
            set key [lindex $unit 0]
            if {[info exists count($key)]} {
                incr count($key) [lindex $unit 1]
            }
        }
    }
    foreach name [array names device] {
        if {$count($name) != [lindex $device($name) 4]} {
            error "bias: $name drawn with $count($name) fingers"
        }
    }
}

# Finger width, length and type of a unit, dummies taking their model's
proc unit_size {name} {
    variable device
    set name [string trimleft $name ~]
    lassign $device($name) type w l nf drawn
    return [list $type [snap [expr {double($w) / $drawn}]] $l]
}

# Nets of a unit: gate, then one per diffusion strip
proc unit_nets {name fingers rail} {
    variable device
    if {[string index $name 0] eq "~"} {
        return [lrepeat [expr {$fingers + 2}] $rail]
    }
    lassign $device($name) type w l nf drawn drain gate source
    set nets [list $gate]
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend nets [expr {$k % 2 ? $drain : $source}]
    }
    return $nets
}

proc unit_half_width {unit} {
    variable res_pitch
    variable res_margin
    variable resistor
    if {[lindex $unit 0] eq "res"} {
        set segments [lindex $resistor([lindex $unit 1]) 1]
        return [expr {(($segments - 1) * $res_pitch + 0.35) / 2.0 + $res_margin}]
    }
    lassign [unit_size [lindex $unit 0]] type w l
    return [expr {[lindex $unit 1] * ($l + 0.29) / 2.0 + 0.145}]
}

# Extent of a unit from its channel edge into the row
proc unit_depth {unit} {
    variable resistor
    variable res_head
    if {[lindex $unit 0] eq "res"} {
        lassign $resistor([lindex $unit 1]) l segments
        return [expr {double($l) / $segments + 2 * $res_head - 0.16}]
    }
    lassign [unit_size [lindex $unit 0]] type w l
    return [expr {$w + 0.39}]
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# Places units along x and returns {unit centre} pairs; gaps go to gap_at
proc place_row {units x0} {
    variable unit_gap
    variable gap_at
    set cursor [expr {$x0 + $unit_gap / 2.0}]
    set placed {}
    foreach unit $units {
        if {[lindex $unit 0] eq "gap"} {
            set gap_at([lindex $unit 2]) [list $cursor [expr {$cursor + [lindex $unit 1]}]]
            set cursor [expr {$cursor + [lindex $unit 1] + $unit_gap}]
            continue
        }
        set half [unit_half_width $unit]
        set centre [snap [expr {$cursor + $half}]]
        lappend placed [list $unit $centre]
        set cursor [expr {$centre + $half + $unit_gap}]
    }
    return [list $placed [expr {$cursor - $unit_gap / 2.0}]]
}

# Nets that each channel must carry
proc channel_nets {} {
    variable rows
    variable resistor
    variable top_ports
    variable bottom_ports
    variable channels
    foreach channel $channels {
        set nets($channel) {}
    }
    foreach {row dir rail channel units} $rows {
        foreach unit $units {
            switch -- [lindex $unit 0] {
                gap { continue }
                res {
                    lassign $resistor([lindex $unit 1]) l segments first second
                    set used [list $first]
                    if {$segments % 2 == 0} {
                        lappend used $second
                    }
                }
                default {
                    set used {}
                    foreach net [unit_nets [lindex $unit 0] [lindex $unit 1] $rail] {
                        if {$net ne $rail} {
                            lappend used $net
                        }
                    }
                }
            }
            foreach net $used {
                if {[lsearch $nets($channel) $net] < 0} {
                    lappend nets($channel) $net
                }
            }
        }
    }
    foreach net $top_ports {
        if {[lsearch $nets([lindex $channels 0]) $net] < 0} {
            lappend nets([lindex $channels 0]) $net
        }
    }
    foreach net $bottom_ports {
        if {[lsearch $nets([lindex $channels end]) $net] < 0} {
            lappend nets([lindex $channels end]) $net
        }
    }
    return [array get nets]
}

# ------------------------------------------------------------------------------
# Units
# ------------------------------------------------------------------------------

# One MOS unit. yc is the diffusion edge facing the channel and side points
# from the channel into the row. Returns drops as {net x y}.
proc draw_mos {index unit centre yc side rail rail_y chain_left chain_right left_gap right_gap} {
    lassign $unit name fingers
    lassign [unit_size $name] type w l
    if {$fingers > 1 && $l < 0.5} {
        error "bias: draw $name as single fingers"
    }
    set dummy [expr {[string index $name 0] eq "~"}]
    set nets [unit_nets $name $fingers $rail]
    set pitch [expr {$l + 0.29}]
    set pad [expr {max($l / 2.0 - 0.02, 0.145)}]
    set cy [expr {$yc + $side * $w / 2.0}]
    set model [expr {$type eq "p" ? "sky130_fd_pr__pfet_01v8" : "sky130_fd_pr__nfet_01v8"}]
    place bias_[string trimleft $name ~]_$index $model $centre $cy \
        w $w l $l nf $fingers guard 0 topc 1 botc 1

    set strips {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend strips [expr {$centre + ($k - $fingers / 2.0) * $pitch}]
    }
    set gates {}
    for {set k 0} {$k < $fingers} {incr k} {
        lappend gates [expr {$centre + ($k + 0.5 - $fingers / 2.0) * $pitch}]
    }
    set far [expr {$yc + $side * $w}]

    if {$dummy} {
        # Gate, source and drain all on the rail through one plate
        rect metal1 [expr {[lindex $strips 0] - 0.115}] [expr {$far - $side * 0.1}] \
            [expr {[lindex $strips end] + 0.115}] $rail_y
        return {}
    }

    # The unused far pads of short gates are below the met1 minimum area
    if {$l < 0.3} {
        foreach x $gates {
            rect metal1 [expr {$x - $pad}] [expr {$far + $side * 0.16}] \
                [expr {$x + $pad}] [expr {$far + $side * 0.48}]
        }
    }

    set drops {}
    foreach x $strips net [lrange $nets 1 end] {
        if {$net eq $rail} {
            set y [expr {$far - $side * 0.16}]
            via1 $x $y
            wire2 $x $y $rail_y
            via1 $x $rail_y
        } else {
            set y [expr {$yc + $side * 0.16}]
            via1 $x $y
            lappend drops [list $net $x $y]
        }
    }

    # Gate bar along the channel-side pads
    set bar_low  [expr {$yc - $side * 0.16}]
    set bar_high [expr {$yc - $side * 0.39}]
    set bar_left [expr {$chain_left ? $left_gap - 0.05 : [lindex $gates 0] - $pad}]
    set bar_right [expr {$chain_right ? $right_gap + 0.05 : [lindex $gates end] + $pad}]
    if {!$chain_left} {
        set bar_left [expr {$left_gap - 0.13}]
        set y [expr {$yc - $side * 0.32}]
        via1 $left_gap $y
        lappend drops [list [lindex $nets 0] $left_gap $y]
    }
    rect metal1 $bar_left $bar_low $bar_right $bar_high
    return $drops
}

# One resistor as segments in series, joined alternately at the far and the
# channel-side heads
proc draw_resistor {index name centre yc side rail rail_y} {
    variable resistor
    variable res_pitch
    variable res_head
    lassign $resistor($name) l segments first second
    set length [snap [expr {double($l) / $segments}]]
    set depth [expr {$length + 2 * $res_head - 0.16}]
    set cy [expr {$yc + $side * $depth / 2.0}]
    place bias_${name}_$index sky130_fd_pr__res_high_po_0p35 $centre $cy \
        l $length nx $segments guard 0

    set xs {}
    for {set k 0} {$k < $segments} {incr k} {
        lappend xs [expr {$centre + ($k - ($segments - 1) / 2.0) * $res_pitch}]
    }
    set near_head [expr {$yc + $side * 1.4}]
    set far_head  [expr {$yc + $side * ($depth - 1.4)}]
    for {set k 0} {$k < $segments - 1} {incr k} {
        set y [expr {$k % 2 ? $near_head : $far_head}]
        rect metal1 [lindex $xs $k] [expr {$y - 0.2}] [lindex $xs [expr {$k + 1}]] [expr {$y + 0.2}]
    }

    set drops {}
    set y [expr {$yc + $side * 0.19}]
    via1 [lindex $xs 0] $y
    lappend drops [list $first [lindex $xs 0] $y]
    if {$segments % 2} {
        if {$second ne $rail} {
            error "bias: $name must end on the rail"
        }
        set y [expr {$yc + $side * ($depth - 0.19)}]
        via1 [lindex $xs end] $y
        wire2 [lindex $xs end] $y $rail_y
        via1 [lindex $xs end] $rail_y
    } else {
        via1 [lindex $xs end] $y
        lappend drops [list $second [lindex $xs end] $y]
    }
    return $drops
}

# Tap strip with its met1 rail, over the full width
proc draw_rail {net y width} {
    variable rail_height
    set middle [expr {$y + $rail_height / 2.0}]
    if {$net eq "vdd"} {
        set diff nsubdiff
        set contact nsubdiffcont
    } else {
        set diff psubdiff
        set contact psubdiffcont
    }
    rect $diff     0.3 [expr {$middle - 0.25}] [expr {$width - 0.3}] [expr {$middle + 0.25}]
    rect locali    0.3 [expr {$middle - 0.17}] [expr {$width - 0.3}] [expr {$middle + 0.17}]
    rect $contact  0.4 [expr {$middle - 0.085}] [expr {$width - 0.4}] [expr {$middle + 0.085}]
    rect viali     0.4 [expr {$middle - 0.085}] [expr {$width - 0.4}] [expr {$middle + 0.085}]
    rect metal1    0 $y $width [expr {$y + $rail_height}]
}

# ------------------------------------------------------------------------------
# Block
# ------------------------------------------------------------------------------

proc draw {} {
    variable rows
    variable channels
    variable top_ports
    variable bottom_ports
    variable gap_at
    variable track_pitch
    variable track_width
    variable port_width
    variable port_pitch
    variable rail_height
    variable strap_width
    variable strap_gap
    variable column_pitch

    load_tables
    array set nets [channel_nets]

    # Corridor columns for nets carried by more than one channel
    set shared {}
    foreach channel $channels {
        foreach net $nets($channel) {
            if {$net in {vdd vss} || $net in $shared} {
                continue
            }
            set count 0
            foreach other $channels {
                if {$net in $nets($other)} {
                    incr count
                }
            }
            if {$count > 1} {
                lappend shared $net
            }
        }
    }
    set corridor [expr {2 * $strap_width + 2 * $strap_gap}]
    foreach net $shared {
        set column($net) [snap [expr {$corridor + 0.5 + [llength [array names column]] * $column_pitch}]]
    }
    set x0 [expr {$corridor + 0.5 + [llength $shared] * $column_pitch + 0.4}]

    # Rows along x
    set width 0
    foreach {row dir rail channel units} $rows {
        lassign [place_row $units $x0] placed($row) end
        set width [expr {max($width, $end)}]
    }
    set width [snap [expr {$width + 0.6 + $strap_gap + 2 * $strap_width}]]

    # Rows and channels along y, from the bottom
    set y 0.4
    set rail_y(daclow) $y
    set y [expr {$y + $rail_height}]
    set stack [lreverse $rows]
    set previous_side ""
    foreach {units channel rail dir row} $stack {
        set depth 0
        foreach item $placed($row) {
            set depth [expr {max($depth, [unit_depth [lindex $item 0]])}]
        }
        if {$dir == 1} {
            # Row above its rail, channel above the row
            set yc($row) [snap [expr {$y + 0.6 + $depth}]]
            set y [expr {$yc($row) + 0.9}]
            set order $nets($channel)
            foreach net $order {
                set track($channel,$net) [snap $y]
                set y [expr {$y + $track_pitch}]
            }
        } else {
            set order [lreverse $nets($channel)]
            foreach net $order {
                set track($channel,$net) [snap $y]
                set y [expr {$y + $track_pitch}]
            }
            set yc($row) [snap [expr {$y - $track_pitch + 0.9}]]
            set y [expr {$yc($row) + $depth + 0.6}]
            set rail_y($row) [snap $y]
            set y [expr {$y + $rail_height}]
        }
    }
    # Rows facing up share the rail of the row above them
    set rail_y(nmos) $rail_y(dacup)
    set height [snap [expr {$y + 0.3}]]

    # Devices
    set drops {}
    set index 0
    foreach {row dir rail channel units} $rows {
        set side [expr {-$dir}]
        set rail_middle [expr {$rail_y($row) + $rail_height / 2.0}]
        set count [llength $placed($row)]
        for {set k 0} {$k < $count} {incr k} {
            lassign [lindex $placed($row) $k] unit centre
            incr index
            set half [unit_half_width $unit]
            set left_gap [snap [expr {$centre - $half - 0.3}]]
            set right_gap [snap [expr {$centre + $half + 0.3}]]
            if {[lindex $unit 0] eq "res"} {
                foreach drop [draw_resistor $index [lindex $unit 1] $centre $yc($row) $side $rail $rail_middle] {
                    lappend drops [concat $channel $drop]
                }
                continue
            }
            # Neighbours on the same gate share one bar and one drop
            set gate [lindex [unit_nets [lindex $unit 0] 1 $rail] 0]
            set chain_left 0
            set chain_right 0
            if {$k > 0} {
                set before [lindex $placed($row) [expr {$k - 1} ] 0]
                if {[lindex $before 0] ni {res} && [string index [lindex $before 0] 0] ne "~"
                    && [string index [lindex $unit 0] 0] ne "~"
                    && [lindex [unit_nets [lindex $before 0] 1 $rail] 0] eq $gate} {
                    set chain_left 1
                }
            }
            if {$k < $count - 1} {
                set after [lindex $placed($row) [expr {$k + 1}] 0]
                if {[lindex $after 0] ni {res} && [string index [lindex $after 0] 0] ne "~"
                    && [string index [lindex $unit 0] 0] ne "~"
                    && [lindex [unit_nets [lindex $after 0] 1 $rail] 0] eq $gate} {
                    set chain_right 1
                }
            }
            foreach drop [draw_mos $index $unit $centre $yc($row) $side $rail $rail_middle \
                              $chain_left $chain_right $left_gap $right_gap] {
                lappend drops [concat $channel $drop]
            }
        }
    }

    # Ports on the top and bottom edges
    set ports {}
    set x [expr {[lindex $gap_at(top) 0] + 0.3}]
    foreach net $top_ports {
        set middle [expr {$x + $port_width / 2.0}]
        set y [set track([lindex $channels 0],$net)]
        rect metal2 $x [expr {$y - 0.2}] [expr {$x + $port_width}] $height
        lappend drops [list [lindex $channels 0] $net $middle $y]
        lappend ports [list $net $x [expr {$height - $port_width}] [expr {$x + $port_width}] $height]
        set x [expr {$x + $port_pitch}]
    }
    set x [expr {[lindex $gap_at(bottom) 0] + 0.3}]
    foreach net $bottom_ports {
        set middle [expr {$x + $port_width / 2.0}]
        set y [set track([lindex $channels end],$net)]
        rect metal2 $x 0 [expr {$x + $port_width}] [expr {$y + 0.2}]
        lappend drops [list [lindex $channels end] $net $middle $y]
        lappend ports [list $net $x 0 [expr {$x + $port_width}] $port_width]
        set x [expr {$x + $port_pitch}]
    }

    # Supply straps on both sides, vss outermost
    set inner [expr {$strap_width + $strap_gap}]
    set column(vss) [expr {$strap_width / 2.0}]
    set column(vdd) [expr {$inner + $strap_width / 2.0}]
    foreach {net left} [list vss 0 vdd $inner vdd [expr {$width - $inner - $strap_width}] \
                            vss [expr {$width - $strap_width}]] {
        rect metal2 $left 0 [expr {$left + $strap_width}] $height
        lappend ports [list $net $left 0 [expr {$left + $strap_width}] $height]
        foreach row [array names rail_y] {
            if {($net eq "vdd") == ($row eq "pmos")} {
                for {set k 0} {$k < 4} {incr k} {
                    via1 [expr {$left + 0.5 + $k * 1.0}] [expr {$rail_y($row) + $rail_height / 2.0}]
                }
            }
        }
    }
    foreach row {pmos dacup daclow} {
        draw_rail [expr {$row eq "pmos" ? "vdd" : "vss"}] $rail_y($row) $width
    }

    # Well over the PMOS row
    set low [expr {$yc(pmos) - 0.7}]
    rect nwell 0.1 $low [expr {$width - 0.1}] [expr {$rail_y(pmos) + $rail_height + 0.2}]

    # Drops, tracks and corridor columns
    set count [llength $drops]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $drops $i] channel net x y
        set low [expr {min($y, $track($channel,$net))}]
        set high [expr {max($y, $track($channel,$net))}]
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $drops $j] other_channel other_net other_x other_y
            if {$other_net eq $net || abs($other_x - $x) >= 0.42} {
                continue
            }
            set other_low [expr {min($other_y, $track($other_channel,$other_net))}]
            set other_high [expr {max($other_y, $track($other_channel,$other_net))}]
            if {$other_low < $high + 0.5 && $other_high > $low - 0.5} {
                puts "bias: $net at $x crosses $other_net at $other_x"
            }
        }
    }
    foreach drop $drops {
        lassign $drop channel net x y
        set ty $track($channel,$net)
        wire2 $x $y $ty
        via2 $x $ty
        lappend reach($channel,$net) $x
    }
    foreach net [concat $shared vdd vss] {
        set ys {}
        foreach channel $channels {
            if {[info exists track($channel,$net)]} {
                lappend ys $track($channel,$net)
                lappend reach($channel,$net) $column($net)
                via2 $column($net) $track($channel,$net)
            }
        }
        if {$net ni {vdd vss} && [llength $ys] > 1} {
            wire2 $column($net) [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
        }
    }
    foreach key [array names reach] {
        lassign [split $key ,] channel net
        set ty $track($channel,$net)
        set left [expr {[tcl::mathfunc::min {*}$reach($key)] - 0.3}]
        set right [expr {[tcl::mathfunc::max {*}$reach($key)] + 0.3}]
        if {$right - $left < 1.0} {
            set right [expr {$left + 1.0}]
        }
        rect metal3 $left [expr {$ty - $track_width / 2.0}] $right [expr {$ty + $track_width / 2.0}]
    }

    # Port labels
    set table {}
    foreach port $ports {
        lassign $port net x1 y1 x2 y2
        box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
        label $net center metal2
        lappend table [list $net [snap $x1] [snap $y1] [snap $x2] [snap $y2]]
    }
    return [list $width $height $table]
}

}

# ------------------------------------------------------------------------------
# Entry point
# ------------------------------------------------------------------------------

proc draw_bias {} {
    load bias
    box 0 0 0 0
    set result [bias::draw]
    select top cell
    return $result
}


# ==============================================================================
# Common-gate pair, coupling capacitors and sinks
# ==============================================================================

namespace eval pairsinks {

# ------------------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------------------

# W is the total width of one side's device, as in cells/pair.spice and
# cells/sinks.spice. The p and n sides are identical.
#   name   w      l      nf
variable devices {
    M1     80     0.15   16
    Mh     60     1      15
    Mhc    120    0.15   30
    Ml     4      1      1
    Mlc    4      0.15   1
}

#   name   w      l
variable passives {
    Cc     14     14
    Cn     3      3
    Cx     2      2
    Rg     0.35   40
}

# Snake segments of each gate resistor (odd, so its ends are at opposite
# corners). Extraction counts each bend 0.91 um short of the drawn segments,
# so the segments are lengthened by that much to extract at the full l.
variable rg_segments 5
variable rg_bend     0.91

# ------------------------------------------------------------------------------
# Floorplan constants
# ------------------------------------------------------------------------------

variable centre     0.0     ;# x of the centre line in the cell
variable in_height  4.0     ;# inp and inn buses
variable in_gap     1.5
variable bus_height 0.6     ;# hp, hn, lp and ln buses
variable bus_gap    0.4
variable tap_height 0.8
variable riser      4.0     ;# pair source riser width
variable vg_width   1.0

# ------------------------------------------------------------------------------
# Drawing primitives
# ------------------------------------------------------------------------------

proc size_of {table name} {
    variable $table
    set columns [expr {$table eq "devices" ? 4 : 3}]
    set i [lsearch -exact [set $table] $name]
    return [lrange [set $table] [expr {$i + 1}] [expr {$i + $columns - 1}]]
}

proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    variable centre
    box [snap [expr {$x1 + $centre}]]um [snap $y1]um \
        [snap [expr {$x2 + $centre}]]um [snap $y2]um
    paint $layer
}

# Contacts between neighbouring layers, with the metal pads grown around them
proc stack {x1 y1 x2 y2 from to} {
    set layers   {li m1 m2 m3 m4 m5}
    set cuts     {mcon via1 via2 via3 via4}
    set smallest {0.17 0.26 0.28 0.32 1.18}
    set first [lsearch $layers $from]
    set last  [lsearch $layers $to]

    set need 0
    for {set i $first} {$i < $last} {incr i} {
        set need [expr {max($need, [lindex $smallest $i])}]
    }
    set xm [expr {($x1 + $x2) / 2.0}]
    set ym [expr {($y1 + $y2) / 2.0}]
    set hx [expr {max(($x2 - $x1) / 2.0, $need / 2.0)}]
    set hy [expr {max(($y2 - $y1) / 2.0, $need / 2.0)}]

    # metal3 and metal4 pads kept above their 0.24 um2 minimum area
    for {set i $first} {$i <= $last} {incr i} {
        if {$i == 0} {
            set gx $hx
            set gy $hy
        } elseif {$i >= 3} {
            set gx [expr {max($hx + 0.06, 0.25)}]
            set gy [expr {max($hy + 0.06, 0.25)}]
        } else {
            set gx [expr {$hx + 0.06}]
            set gy [expr {$hy + 0.06}]
        }
        rect [lindex $layers $i] [expr {$xm - $gx}] [expr {$ym - $gy}] \
            [expr {$xm + $gx}] [expr {$ym + $gy}]
    }
    for {set i $first} {$i < $last} {incr i} {
        rect [lindex $cuts $i] [expr {$xm - $hx}] [expr {$ym - $hy}] \
            [expr {$xm + $hx}] [expr {$ym + $hy}]
    }
}

# Substrate tap strip under a metal1 strap
proc tap {x1 y1 x2 y2} {
    rect m1 $x1 $y1 $x2 $y2
    if {$x2 - $x1 >= $y2 - $y1} {
        set yc [expr {($y1 + $y2) / 2.0}]
        rect psd [expr {$x1 + 0.05}] [expr {$yc - 0.21}] [expr {$x2 - 0.05}] [expr {$yc + 0.21}]
        rect li  [expr {$x1 + 0.12}] [expr {$yc - 0.085}] [expr {$x2 - 0.12}] [expr {$yc + 0.085}]
        rect psc [expr {$x1 + 0.25}] [expr {$yc - 0.085}] [expr {$x2 - 0.25}] [expr {$yc + 0.085}]
        rect mcon [expr {$x1 + 0.25}] [expr {$yc - 0.085}] [expr {$x2 - 0.25}] [expr {$yc + 0.085}]
    } else {
        set xc [expr {($x1 + $x2) / 2.0}]
        rect psd [expr {$xc - 0.21}] [expr {$y1 + 0.05}] [expr {$xc + 0.21}] [expr {$y2 - 0.05}]
        rect li  [expr {$xc - 0.085}] [expr {$y1 + 0.12}] [expr {$xc + 0.085}] [expr {$y2 - 0.12}]
        rect psc [expr {$xc - 0.085}] [expr {$y1 + 0.25}] [expr {$xc + 0.085}] [expr {$y2 - 0.25}]
        rect mcon [expr {$xc - 0.085}] [expr {$y1 + 0.25}] [expr {$xc + 0.085}] [expr {$y2 - 0.25}]
    }
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Place a generated device with its bounding box's lower-left corner at x y
proc place {name device flip x y args} {
    variable centre
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    foreach step $flip {$step}
    move to [snap [expr {$x + $centre}]]um [snap $y]um
    select cell $name
    set bounds {}
    foreach value [box values] {lappend bounds [magic::i2u $value]}
    select clear
    lset bounds 0 [expr {[lindex $bounds 0] - $centre}]
    lset bounds 2 [expr {[lindex $bounds 2] - $centre}]
    return $bounds
}

# ------------------------------------------------------------------------------
# Transistors
# ------------------------------------------------------------------------------

# Below an l of 0.26 the generator staggers gate contacts above and below the
# fingers. Its finger pitch is widened to 0.54 um instead, so every gate is
# contacted on the source side and no gate net reaches the drain side.
proc pitch {l nf} {
    if {$nf > 1 && $l < 0.26} {return 0.54}
    return [expr {$l + 0.29}]
}

proc mos_width {l nf} {
    return [expr {$nf * [pitch $l $nf] + 0.29}]
}

# nfet with bottom gate contacts only; x y is the lower-left corner. The
# result gives the strip centres, diffusion edges and gate contact row.
proc mos {name w l nf x y {viagate 0} args} {
    set options [list w $w l $l nf $nf guard 0 topc 0 botc 1 viagate $viagate {*}$args]
    if {$nf > 1 && $l < 0.26} {lappend options min_allc 0 min_effl 0.25}
    set bounds [place $name sky130_fd_pr__nfet_01v8 {} $x $y {*}$options]

    set dx [pitch $l $nf]
    set width [expr {[lindex $bounds 2] - [lindex $bounds 0]}]
    if {abs($width - [mos_width $l $nf]) > 0.006} {
        error "$name is [format %.3f $width] um wide, not [mos_width $l $nf]"
    }
    set strips {}
    set gates {}
    for {set k 0} {$k <= $nf} {incr k} {
        set s [expr {[lindex $bounds 0] + 0.145 + $k * $dx}]
        lappend strips $s
        if {$k < $nf} {lappend gates [expr {$s + $dx / 2.0}]}
    }
    set bottom [expr {[lindex $bounds 1] + 0.44}]
    return [dict create strips $strips gates $gates pitch $dx \
        bottom $bottom top [expr {$bottom + $w}] pad [expr {$bottom - 0.275}] \
        left [lindex $bounds 0] right [lindex $bounds 2]]
}

# Gate, source and drain of a dummy tied together in local interconnect
proc tie_dummy {d} {
    set strips [dict get $d strips]
    rect li [expr {[lindex $strips 0] - 0.085}] [expr {[dict get $d pad] - 0.085}] \
        [expr {[lindex $strips end] + 0.085}] [dict get $d bottom]
}

# Drawn fingers of one side of a sink: even, and at least four so that the
# two sides can be interleaved as ABBA
proc sink_fingers {nf} {
    set drawn [expr {$nf % 2 ? 2 * $nf : $nf}]
    return [expr {max($drawn, 4)}]
}

# ------------------------------------------------------------------------------
# Sink bottom rows
# ------------------------------------------------------------------------------

# One diffusion of two-finger units, each around its own drain strip, with a
# vss strip between units and a dummy finger at each end. Gates are joined in
# local interconnect. Drains rise on the riser layer to the bus of their net.
proc sink_row {name w l units x tap_y riser buses} {
    variable tap_height
    set nf [expr {2 * [llength $units] + 2}]
    set d [mos $name $w $l $nf $x [expr {$tap_y + 2.0 - 0.44}]]
    set strips [dict get $d strips]
    set gates  [dict get $d gates]
    set pad    [dict get $d pad]
    set bottom [dict get $d bottom]
    set top    [dict get $d top]

    # gate strap
    set first [lindex $gates 1]
    set last  [lindex $gates end-1]
    rect li [expr {$first - $l / 2.0}] [expr {$pad - 0.085}] \
        [expr {$last + $l / 2.0}] [expr {$pad + 0.085}]

    # end dummies
    set s0 [lindex $strips 0]
    set sn [lindex $strips end]
    rect li [expr {$s0 - 0.085}] [expr {$pad - 0.085}] [lindex $gates 0] $bottom
    rect li [lindex $gates end] [expr {$pad - 0.085}] [expr {$sn + 0.085}] $bottom

    # vss strips down to the tap strap
    for {set k 0} {$k <= $nf} {incr k} {
        if {$k == 0 || $k == $nf || $k % 2} {
            set s [lindex $strips $k]
            rect m1 [expr {$s - 0.115}] [expr {$tap_y + 0.3}] [expr {$s + 0.115}] [expr {$bottom + 0.3}]
        }
    }
    tap [expr {$s0 - 0.5}] $tap_y [expr {$sn + 0.5}] [expr {$tap_y + $tap_height}]

    # drains up to their buses
    set drains {}
    set k 2
    foreach net $units {
        lappend drains $net [lindex $strips $k]
        set s [lindex $strips $k]
        set yc [dict get $buses $net]
        stack [expr {$s - 0.16}] [expr {$top - 0.5}] [expr {$s + 0.16}] [expr {$top - 0.18}] m1 $riser
        rect $riser [expr {$s - 0.2}] [expr {$top - 0.5}] [expr {$s + 0.2}] [expr {$yc + 0.2}]
        stack [expr {$s - 0.16}] [expr {$yc - 0.16}] [expr {$s + 0.16}] [expr {$yc + 0.16}] m2 $riser
        incr k 2
    }

    # gate strap ends down to metal2
    set stack_y [expr {$pad - 0.55}]
    foreach g [list $first $last] {
        rect li [expr {$g - 0.17}] [expr {$stack_y - 0.13}] [expr {$g + 0.17}] $pad
        stack [expr {$g - 0.13}] [expr {$stack_y - 0.13}] [expr {$g + 0.13}] [expr {$stack_y + 0.13}] li m2
    }
    return [dict merge $d [dict create stack_y $stack_y ends [list $first $last] drains $drains]]
}

# ------------------------------------------------------------------------------
# Cascode row
# ------------------------------------------------------------------------------

# Each group is {name w nf up down}: up is the drain net, which rises to the
# input buses, down the source net, which falls to the sink buses. A group
# with no nets is a dummy. Groups share one gate contact row (ncas).
proc cascode_row {groups l x bottom in_buses sink_buses tie_x} {
    set gap 0.6
    set end_gap 1.2
    set placed {}
    foreach group $groups {
        lassign $group name w nf up down
        if {[llength $placed] == 1 || ($up eq "" && [llength $placed] > 0)} {
            set x [expr {$x + $end_gap - $gap}]
        }
        # contacts on the lower half of sources and upper half of drains only,
        # so the two do not run side by side in metal1
        if {$up eq ""} {
            set d [mos $name $w $l $nf $x [expr {$bottom - 0.44}]]
        } else {
            set d [mos $name $w $l $nf $x [expr {$bottom - 0.44}] 0 viadrn -45 viasrc +45]
        }
        lappend placed [list $d $up $down]
        set x [expr {[dict get $d right] + $gap}]
    }

    set pad [expr {$bottom - 0.275}]
    set ends {}
    set downs {}
    set index 0
    foreach item $placed {
        lassign $item d up down
        set strips [dict get $d strips]
        if {$up eq ""} {
            # dummy, strapped across to the vss bar on its side
            tie_dummy $d
            set outer [expr {$index == 0 ? [lindex $tie_x 0] : [lindex $tie_x 1]}]
            set ym [expr {$bottom + 1.0}]
            rect m1 [expr {min($outer, [lindex $strips 0] - 0.115)}] $ym \
                [expr {max($outer, [lindex $strips end] + 0.115)}] [expr {$ym + 0.6}]
        } else {
            set k 0
            foreach s $strips {
                if {$k % 2 == 0} {
                    set yc [dict get $in_buses $up]
                    rect m1 [expr {$s - 0.115}] [expr {[dict get $d top] - 0.3}] \
                        [expr {$s + 0.115}] [expr {$yc + 0.2}]
                    stack [expr {$s - 0.14}] [expr {$yc - 0.14}] [expr {$s + 0.14}] [expr {$yc + 0.14}] m1 m3
                } else {
                    set yc [dict get $sink_buses $down]
                    lappend downs $down $s
                    rect m1 [expr {$s - 0.115}] [expr {$yc - 0.2}] \
                        [expr {$s + 0.115}] [expr {$bottom + 0.3}]
                    stack [expr {$s - 0.13}] [expr {$yc - 0.13}] [expr {$s + 0.13}] [expr {$yc + 0.13}] m1 m2
                }
                incr k
            }
            lappend ends [dict get $d left] [dict get $d right]
        }
        incr index
    }

    # ncas strap, with its ends taken to metal2 in the gaps before the dummies
    set left  [expr {[lindex [lsort -real $ends] 0] - 0.6}]
    set right [expr {[lindex [lsort -real $ends] end] + 0.6}]
    rect li $left [expr {$pad - 0.085}] $right [expr {$pad + 0.085}]
    foreach g [list $left $right] {
        stack [expr {$g - 0.13}] [expr {$pad - 0.13}] [expr {$g + 0.13}] [expr {$pad + 0.13}] li m2
    }
    return [dict create ends [list $left $right] pad $pad downs $downs \
        left [dict get [lindex $placed 0 0] left] right [dict get [lindex $placed end 0] right]]
}

# ------------------------------------------------------------------------------
# Common-gate device with its dummies
# ------------------------------------------------------------------------------

# side is -1 for M1p (left) and 1 for M1n; inner is the x of the inner end.
# Sources are strapped in metal2 over the lower half and drains over the
# upper half; the gate row leaves towards the centre in metal2.
proc pair_device {side inner bottom tap_y} {
    variable devices
    lassign [size_of devices M1] W l nf
    set w [expr {double($W) / $nf}]
    set gap 1.2
    set dummy_width [mos_width $l 2]
    set width [mos_width $l $nf]
    set tag [expr {$side < 0 ? "p" : "n"}]

    if {$side < 0} {
        set x_inner_dummy [expr {$inner - $dummy_width}]
        set x_main  [expr {$x_inner_dummy - $gap - $width}]
        set x_outer_dummy [expr {$x_main - $gap - $dummy_width}]
    } else {
        set x_inner_dummy $inner
        set x_main  [expr {$inner + $dummy_width + $gap}]
        set x_outer_dummy [expr {$x_main + $width + $gap}]
    }
    # The generator's even strips are the sources here. Their contacts cover
    # the lower 45 % and the drains' the upper 45 %, which halves the wiring
    # capacitance from input to output.
    set y [expr {$bottom - 0.44}]
    set d  [mos xm1$tag $w $l $nf $x_main $y 100 viadrn +45 viasrc -45]
    set d1 [mos xm1${tag}_dummy_inner $w $l 2 $x_inner_dummy $y 100]
    set d2 [mos xm1${tag}_dummy_outer $w $l 2 $x_outer_dummy $y 100]

    set strips [dict get $d strips]
    set gates  [dict get $d gates]
    set pad    [dict get $d pad]
    set top    [dict get $d top]

    # dummies tied down to the tap strap
    foreach dummy [list $d1 $d2] {
        tie_dummy $dummy
        set ds [dict get $dummy strips]
        rect m1 [expr {[lindex $ds 0] - 0.115}] [expr {$tap_y + 0.2}] \
            [expr {[lindex $ds end] + 0.115}] [expr {$bottom + 0.3}]
    }

    # gate strap, out past the inner end
    set exit [expr {$side < 0 ? [lindex $strips end] + 0.6 : [lindex $strips 0] - 0.6}]
    rect m1 [expr {min($exit, [lindex $gates 0] - 0.165)}] [expr {$pad - 0.2}] \
        [expr {max($exit, [lindex $gates end] + 0.165)}] [expr {$pad + 0.115}]
    stack [expr {$exit - 0.13}] [expr {$pad - 0.13}] [expr {$exit + 0.13}] [expr {$pad + 0.13}] m1 m2

    # source and drain straps
    set source_y [list [expr {$bottom + 0.3}] [expr {$bottom + 2.1}]]
    set drain_y  [list [expr {$top - 2.1}] [expr {$top - 0.3}]]
    set k 0
    foreach s $strips {
        set span [expr {$k % 2 ? $drain_y : $source_y}]
        stack [expr {$s - 0.13}] [lindex $span 0] [expr {$s + 0.13}] [lindex $span 1] m1 m2
        incr k
    }
    set x1 [expr {[lindex $strips 0] - 0.2}]
    set x2 [expr {[lindex $strips end] + 0.2}]
    rect m2 $x1 [lindex $source_y 0] $x2 [lindex $source_y 1]
    rect m2 $x1 [lindex $drain_y 0] $x2 [lindex $drain_y 1]
    stack [expr {$x1 + 0.1}] [expr {[lindex $drain_y 0] + 0.1}] \
        [expr {$x2 - 0.1}] [expr {[lindex $drain_y 1] - 0.1}] m2 m4

    return [dict merge $d [dict create exit $exit source_y $source_y drain_y $drain_y x1 $x1 x2 $x2]]
}

# ------------------------------------------------------------------------------
# Whole block
# ------------------------------------------------------------------------------

proc draw {} {
    variable devices
    variable passives
    variable rg_segments
    variable rg_bend
    variable centre
    variable in_height
    variable in_gap
    variable bus_height
    variable bus_gap
    variable tap_height
    variable riser
    variable vg_width

    lassign [size_of devices Mh]  mh_w  mh_l  mh_nf
    lassign [size_of devices Mhc] mhc_w mhc_l mhc_nf
    lassign [size_of devices Ml]  ml_w  ml_l  ml_nf
    lassign [size_of devices Mlc] mlc_w mlc_l mlc_nf
    lassign [size_of passives Cc] cc_w cc_l
    lassign [size_of passives Cn] cn_w cn_l
    lassign [size_of passives Cx] cx_w cx_l
    lassign [size_of passives Rg] rg_w rg_l

    # --------------------------------------------------------------------------
    # Widths and the centre line
    # --------------------------------------------------------------------------

    set mh_drawn [sink_fingers $mh_nf]
    set mh_units [expr {$mh_drawn / 2}]
    set mh_finger [expr {double($mh_w) / $mh_drawn}]
    set row_width [expr {[mos_width $mh_l [expr {2 * $mh_units + 2}]] + [pitch $mh_l 2]}]

    set ml_drawn [sink_fingers $ml_nf]
    set ml_units [expr {$ml_drawn / 2}]
    set ml_finger [expr {double($ml_w) / $ml_drawn}]

    # cascodes: two groups a side
    if {$mhc_nf % 2} {
        set hc_nf $mhc_nf
        set hc_w [expr {double($mhc_w) / (2 * $mhc_nf)}]
    } else {
        set hc_nf [expr {$mhc_nf / 2}]
        set hc_w [expr {double($mhc_w) / $mhc_nf}]
    }
    if {$mlc_nf % 2} {
        set lc_nf $mlc_nf
        set lc_w [expr {double($mlc_w) / (2 * $mlc_nf)}]
    } else {
        set lc_nf [expr {$mlc_nf / 2}]
        set lc_w [expr {double($mlc_w) / $mlc_nf}]
    }
    set casc_width [expr {2 * [mos_width $mhc_l 2] + 4 * [mos_width $mlc_l $lc_nf] \
        + 4 * [mos_width $mhc_l $hc_nf] + 7 * 0.6 + 2 * 1.2}]

    set sink_half [expr {max($casc_width, $row_width) / 2.0 + 3.3}]
    set cc_cell [expr {$cc_w + 1.86}]
    set rg_cell [expr {$rg_segments * 0.665 + 0.345}]
    set rg_inner [expr {$vg_width / 2.0 + 0.7}]
    set rg_outer [expr {$rg_inner + $rg_cell}]
    set cc_inner [expr {$rg_outer + 1.5}]
    set cc_outer [expr {$cc_inner + $cc_cell}]
    set riser_inner [expr {max($cc_outer + 1.0, $casc_width / 2.0 + 1.1)}]
    set riser_outer [expr {$riser_inner + $riser}]
    set half [expr {max($sink_half, $riser_outer + 1.8)}]
    set half [expr {ceil($half * 10) / 10.0}]
    set centre $half

    set bar [list [expr {-$half + 0.1}] [expr {-$half + 0.9}]]
    set ncas_track [expr {-$half + 1.5}]
    set hg_track   [expr {-$half + 2.5}]

    # --------------------------------------------------------------------------
    # Bottom band and ports on metal2
    # --------------------------------------------------------------------------

    set ncas_line {3.0 3.5}
    set hg_line   {4.0 4.5}
    set tap3 5.0
    pin ncas  m2 -10.5 0 -8.5 2.5
    pin bn_hg m2 -8.0  0 -6.0 2.5
    pin vss   m2 -5.5  0 -1.5 2.5
    pin vg    m2 -1.0  0  1.0 2.5
    pin bn_lg m2  1.5  0  3.5 2.5
    rect m2 -10.5 0 -8.5 [lindex $ncas_line 1]
    stack -10.4 [lindex $ncas_line 0] -8.6 [lindex $ncas_line 1] m1 m2
    rect m2 -8.0 0 -6.0 [lindex $hg_line 1]
    stack -7.9 [lindex $hg_line 0] -6.1 [lindex $hg_line 1] m1 m2
    rect m2 -5.5 0 -1.5 [expr {$tap3 + 0.6}]
    stack -5.4 [expr {$tap3 + 0.1}] -1.6 [expr {$tap3 + 0.5}] m1 m2
    foreach sign {-1 1} {
        set xn [expr {$sign * $ncas_track}]
        set xh [expr {$sign * $hg_track}]
        stack [expr {$xn - 0.2}] [lindex $ncas_line 0] [expr {$xn + 0.2}] [lindex $ncas_line 1] m1 m2
        stack [expr {$xh - 0.2}] [lindex $hg_line 0] [expr {$xh + 0.2}] [lindex $hg_line 1] m1 m2
    }
    rect m1 [expr {-$ncas_track - 0.26}] [lindex $ncas_line 0] [expr {$ncas_track + 0.26}] [lindex $ncas_line 1]
    rect m1 [expr {-$hg_track - 0.26}] [lindex $hg_line 0] [expr {$hg_track + 0.26}] [lindex $hg_line 1]

    # --------------------------------------------------------------------------
    # Sink rows
    # --------------------------------------------------------------------------

    # buses, lowest first
    set bus_names {hn hp ln lp}
    set tap2 [expr {$tap3 + 2.0 + $ml_finger + 0.6}]
    set tap1 [expr {$tap2 + 2.0 + $mh_finger + 0.6}]
    set bus0 [expr {$tap1 + 2.0 + $mh_finger + 0.6}]
    set buses {}
    set y $bus0
    foreach net $bus_names {
        dict set buses $net [expr {$y + $bus_height / 2.0}]
        set y [expr {$y + $bus_height + $bus_gap}]
    }
    set bus_top [expr {$y - $bus_gap}]

    # high-gain bottom devices, checkered over two rows
    set row1 {}
    set row2 {}
    for {set u 0} {$u < $mh_units} {incr u} {
        lappend row1 [expr {$u % 2 ? "hn" : "hp"}]
        lappend row2 [expr {$u % 2 ? "hp" : "hn"}]
    }
    set x_row [expr {-$row_width / 2.0}]
    set r1 [sink_row xmh_row1 $mh_finger $mh_l $row1 $x_row $tap1 m3 $buses]
    set r2 [sink_row xmh_row2 $mh_finger $mh_l $row2 [expr {$x_row + [pitch $mh_l 2]}] $tap2 m3 $buses]

    # low-gain bottom devices, one ABBA row under the centre
    set half_units {}
    for {set u 0} {$u < $ml_units} {incr u} {lappend half_units [expr {$u % 2 ? "ln" : "lp"}]}
    if {$ml_units % 2} {
        set other {}
        foreach net $half_units {lappend other [expr {$net eq "lp" ? "ln" : "lp"}]}
        set row3 [concat $half_units [lreverse $other]]
    } else {
        set row3 [concat $half_units [lreverse $half_units]]
    }
    set row3_width [mos_width $ml_l [expr {4 * $ml_units + 2}]]
    set r3 [sink_row xml_row $ml_finger $ml_l $row3 [expr {-$row3_width / 2.0}] $tap3 m4 $buses]

    # gate straps to the side tracks and the bn_lg port
    foreach r [list $r1 $r2] {
        set sy [dict get $r stack_y]
        rect m2 [expr {-$hg_track - 0.2}] [expr {$sy - 0.19}] [expr {$hg_track + 0.2}] [expr {$sy + 0.19}]
    }
    set sy [dict get $r3 stack_y]
    lassign [dict get $r3 ends] e1 e2
    rect m2 [expr {$e1 - 0.19}] [expr {$sy - 0.19}] [expr {$e2 + 0.19}] [expr {$sy + 0.19}]
    rect m2 2.0 0 3.0 [expr {$sy + 0.19}]

    # --------------------------------------------------------------------------
    # Cascode row
    # --------------------------------------------------------------------------

    set casc_bottom [expr {$bus_top + 1.0}]
    set in_bottom   [expr {$casc_bottom + $hc_w + 0.8}]
    set inn_y [expr {$in_bottom + $in_height / 2.0}]
    set inp_y [expr {$in_bottom + 1.5 * $in_height + $in_gap}]
    set in_top [expr {$in_bottom + 2 * $in_height + $in_gap}]
    set in_buses [dict create inp $inp_y inn $inn_y]

    set groups [list \
        [list xmc_dummy_left  $hc_w 2 "" ""] \
        [list xmlcp_a  $lc_w $lc_nf inp lp] \
        [list xmlcn_a  $lc_w $lc_nf inn ln] \
        [list xmhcp_a  $hc_w $hc_nf inp hp] \
        [list xmhcn_a  $hc_w $hc_nf inn hn] \
        [list xmhcn_b  $hc_w $hc_nf inn hn] \
        [list xmhcp_b  $hc_w $hc_nf inp hp] \
        [list xmlcn_b  $lc_w $lc_nf inn ln] \
        [list xmlcp_b  $lc_w $lc_nf inp lp] \
        [list xmc_dummy_right $hc_w 2 "" ""]]
    set c [cascode_row $groups $mhc_l [expr {-$casc_width / 2.0}] $casc_bottom \
        $in_buses $buses [list [lindex $bar 1] [expr {-[lindex $bar 1]}]]]

    set cy [dict get $c pad]
    lassign [dict get $c ends] e1 e2
    rect m2 [expr {-$ncas_track - 0.2}] [expr {$cy - 0.19}] [expr {$e1 + 0.19}] [expr {$cy + 0.19}]
    rect m2 [expr {$e2 - 0.19}] [expr {$cy - 0.19}] [expr {$ncas_track + 0.2}] [expr {$cy + 0.19}]

    # side tracks
    foreach sign {-1 1} {
        set xn [expr {$sign * $ncas_track}]
        set xh [expr {$sign * $hg_track}]
        rect m2 [expr {$xn - 0.2}] [lindex $ncas_line 0] [expr {$xn + 0.2}] [expr {$cy + 0.19}]
        rect m2 [expr {$xh - 0.2}] [lindex $hg_line 0] [expr {$xh + 0.2}] [expr {[dict get $r1 stack_y] + 0.19}]
    }

    # sink buses, each as long as its connections
    set spans [dict create]
    foreach {net x} [concat [dict get $r1 drains] [dict get $r2 drains] \
            [dict get $r3 drains] [dict get $c downs]] {
        dict lappend spans $net $x
    }
    foreach net $bus_names {
        set xs [lsort -real [dict get $spans $net]]
        set yc [dict get $buses $net]
        rect m2 [expr {[lindex $xs 0] - 0.4}] [expr {$yc - $bus_height / 2.0}] \
            [expr {[lindex $xs end] + 0.4}] [expr {$yc + $bus_height / 2.0}]
    }

    # --------------------------------------------------------------------------
    # Input buses on metal3
    # --------------------------------------------------------------------------

    set casc_edge [expr {$casc_width / 2.0 + 0.5}]
    rect m3 [expr {-$half}] [expr {$inp_y - $in_height / 2.0}] $casc_edge [expr {$inp_y + $in_height / 2.0}]
    rect m3 [expr {-$casc_edge}] [expr {$inn_y - $in_height / 2.0}] $half [expr {$inn_y + $in_height / 2.0}]
    if {$casc_edge + 0.5 > $riser_inner} {
        error "inp bus reaches the M1n source riser"
    }
    pin inp m3 [expr {-$half}] [expr {$inp_y - $in_height / 2.0}] [expr {-$half + 4.0}] [expr {$inp_y + $in_height / 2.0}]
    pin inn m3 [expr {$half - 4.0}] [expr {$inn_y - $in_height / 2.0}] $half [expr {$inn_y + $in_height / 2.0}]

    # --------------------------------------------------------------------------
    # Cross-coupling capacitors and gate resistors
    # --------------------------------------------------------------------------

    set cc_bottom [expr {$in_top + 1.5}]
    set ccp [place xccp sky130_fd_pr__cap_mim_m3_1 sideways [expr {-$cc_outer}] $cc_bottom w $cc_w l $cc_l]
    place xccn sky130_fd_pr__cap_mim_m3_1 {} $cc_inner $cc_bottom w $cc_w l $cc_l
    set cc_top [lindex $ccp 3]

    # Ccp's plate strip meets inn over the inp bus; Ccn's plate drops onto inp
    set jx [expr {-$cc_outer + 0.02}]
    rect m4 $jx [expr {$inn_y - 1.0}] [expr {$jx + 1.4}] [expr {$cc_bottom + 1.0}]
    stack [expr {$jx + 0.1}] [expr {$inn_y - 0.9}] [expr {$jx + 1.3}] [expr {$inn_y + 0.9}] m3 m4
    set xm [expr {($cc_inner + $cc_outer) / 2.0}]
    rect m3 [expr {$xm - 2.0}] [expr {$inp_y}] [expr {$xm + 2.0}] [expr {$cc_bottom + 0.1}]

    # gate resistors, gp end up and vg end down beside the centre line
    set rg_seg [snap [expr {($rg_l + ($rg_segments - 1) * $rg_bend) / $rg_segments}]]
    set rg_bottom [expr {$cc_bottom + 1.0}]
    set rgp [place xrgp sky130_fd_pr__res_high_po_0p35 upsidedown [expr {-$rg_outer}] $rg_bottom \
        w $rg_w l $rg_seg nx $rg_segments snake 1 guard 0]
    place xrgn sky130_fd_pr__res_high_po_0p35 {upsidedown sideways} $rg_inner $rg_bottom \
        w $rg_w l $rg_seg nx $rg_segments snake 1 guard 0
    if {abs([lindex $rgp 2] - [lindex $rgp 0] - $rg_cell) > 0.006} {
        error "gate resistor is not $rg_cell um wide"
    }
    set rg_top [lindex $rgp 3]
    set gate_y [expr {$rg_top - 0.4}]
    set vg_y [expr {$rg_bottom + 0.4}]
    foreach sign {-1 1} {
        set xg [expr {$sign * ($rg_outer - $rg_w / 2.0)}]
        set xv [expr {$sign * ($rg_inner + $rg_w / 2.0)}]
        stack [expr {$xg - 0.16}] [expr {$gate_y - 0.16}] [expr {$xg + 0.16}] [expr {$gate_y + 0.16}] li m4
        stack [expr {$xv - 0.16}] [expr {$vg_y - 0.16}] [expr {$xv + 0.16}] [expr {$vg_y + 0.16}] li m4
    }
    rect m4 [expr {-$rg_inner - $rg_w}] [expr {$vg_y - 0.3}] [expr {$rg_inner + $rg_w}] [expr {$vg_y + 0.3}]

    # vg down the centre line to its port
    rect m4 [expr {-$vg_width / 2.0}] 1.4 [expr {$vg_width / 2.0}] [expr {$vg_y + 0.3}]
    stack -0.4 1.5 0.4 2.3 m2 m4

    # --------------------------------------------------------------------------
    # Pair
    # --------------------------------------------------------------------------

    set pair_tap [expr {$cc_top + 1.0}]
    set pair_bottom [expr {$pair_tap + 1.5}]
    set cn_cell [expr {$cn_w + 1.86}]
    set spine_x [expr {$rg_outer - $rg_w / 2.0}]
    set cn_x [expr {$spine_x + 0.2 + $cn_w / 2.0}]
    set cn_bottom [expr {$pair_bottom + 0.5}]
    set cnp [place xcnp sky130_fd_pr__cap_mim_m3_1 {} [expr {-$cn_x}] $cn_bottom w $cn_w l $cn_l]
    place xcnn sky130_fd_pr__cap_mim_m3_1 sideways [expr {$cn_x - $cn_cell}] $cn_bottom w $cn_w l $cn_l
    set cn_top [lindex $cnp 3]

    set m1p [pair_device -1 [expr {-$cn_x - 1.0}] $pair_bottom $pair_tap]
    set m1n [pair_device  1 [expr {$cn_x + 1.0}] $pair_bottom $pair_tap]
    set pad [dict get $m1p pad]
    set top [dict get $m1p top]
    set outp_line [list [expr {$top - 0.9}] [expr {$top - 0.3}]]
    set outn_line [list [expr {$top + 0.3}] [expr {$top + 1.1}]]
    set cell_top [expr {[lindex $outn_line 1] + 0.9}]

    tap [expr {-$half + 0.1}] $pair_tap [expr {$half - 0.1}] [expr {$pair_tap + $tap_height}]

    foreach m [list $m1p $m1n] sign {-1 1} {
        # gate row to the spine, spine down to the resistor and Cc
        set xs [expr {$sign * $spine_x}]
        set exit [dict get $m exit]
        rect m2 [expr {min($exit, $xs)}] [expr {$pad - 0.19}] [expr {max($exit, $xs)}] [expr {$pad + 0.19}]
        set low [expr {$pad - 0.85}]
        rect m2 [expr {$xs - 0.25}] [expr {$low - 0.25}] [expr {$xs + 0.25}] [expr {$pad + 0.19}]
        stack [expr {$xs - 0.2}] [expr {$low - 0.16}] [expr {$xs + 0.2}] [expr {$low + 0.16}] m2 m4
        rect m4 [expr {$xs - 0.5}] [expr {$gate_y - 0.3}] [expr {$xs + 0.5}] [expr {$cn_bottom + $cn_l / 2.0 + 0.2}]
        set cc_plate [expr {$sign * ($cc_inner + 1.0)}]
        rect m4 [expr {min($xs, $cc_plate)}] [expr {$gate_y + 1.0}] [expr {max($xs, $cc_plate)}] [expr {$gate_y + 3.0}]

        # source strap out to the riser and down to the input buses
        lassign [dict get $m source_y] y1 y2
        set r1x [expr {$sign * $riser_inner}]
        set r2x [expr {$sign * $riser_outer}]
        set xin [expr {$sign < 0 ? [dict get $m x1] : [dict get $m x2]}]
        rect m2 [expr {min($xin, $r2x)}] $y1 [expr {max($xin, $r2x)}] $y2
        stack [expr {min($r1x, $r2x) + 0.1}] [expr {$y1 + 0.1}] [expr {max($r1x, $r2x) - 0.1}] [expr {$y2 - 0.1}] m2 m3
        set land [expr {$sign < 0 ? $inp_y : $inn_y}]
        rect m3 [expr {min($r1x, $r2x)}] [expr {$land - $in_height / 2.0}] [expr {max($r1x, $r2x)}] $y2
    }

    # outp crosses to Cnn on metal2, outn to Cnp on metal3
    set cn_mid $spine_x
    rect m2 [dict get $m1p x2] [lindex $outp_line 0] [expr {$cn_mid + 0.5}] [lindex $outp_line 1]
    rect m3 [expr {$cn_mid - 0.5}] [expr {$cn_top - 0.1}] [expr {$cn_mid + 0.5}] [lindex $outp_line 1]
    stack [expr {$cn_mid - 0.4}] [expr {[lindex $outp_line 0] + 0.1}] [expr {$cn_mid + 0.4}] [expr {[lindex $outp_line 1] - 0.1}] m2 m3
    rect m3 [expr {-$cn_mid - 0.5}] [expr {$cn_top - 0.1}] [expr {-$cn_mid + 0.5}] [lindex $outn_line 1]
    rect m3 [expr {-$cn_mid - 0.5}] [lindex $outn_line 0] [expr {[dict get $m1n x1] + 1.0}] [lindex $outn_line 1]
    rect m3 [dict get $m1n x1] [lindex [dict get $m1n drain_y] 0] [expr {[dict get $m1n x1] + 1.0}] [lindex $outn_line 1]

    # outputs up to the top edge on metal4
    foreach m [list $m1p $m1n] net {outp outn} {
        set x1 [dict get $m x1]
        set x2 [dict get $m x2]
        rect m4 $x1 [lindex [dict get $m drain_y] 0] $x2 $cell_top
        pin $net m4 $x1 [expr {$cell_top - 2.0}] $x2 $cell_top
    }

    # --------------------------------------------------------------------------
    # Cross feedback capacitors
    # --------------------------------------------------------------------------

    # Each sits in the top corner of its output's side. Its bottom plate drops
    # onto the Cc plate below, which carries the opposite input, and its top
    # plate joins the drain strap beside it, so neither comes near a gate.
    # The capacitor clears the riser's metal3 by 1.34 um (capm.11) and the
    # drop clears it by 0.4 um (met3.3d).
    set cx_inner  [expr {$cc_outer - 0.6}]
    set cx_bottom [expr {[lindex [dict get $m1n source_y] 1] + 1.2}]
    set cx_cell   [expr {$cx_w + 1.86}]
    set cxp [place xcxp sky130_fd_pr__cap_mim_m3_1 {} $cx_inner $cx_bottom w $cx_w l $cx_l]
    place xcxn sky130_fd_pr__cap_mim_m3_1 sideways [expr {-$cx_inner - $cx_cell}] $cx_bottom w $cx_w l $cx_l
    if {[lindex $cxp 3] > $cell_top - 1.0} {
        error "cross capacitor reaches the top edge"
    }

    set plate_x [expr {$cx_inner + 0.2 + $cx_w / 2.0}]
    set plate_y [expr {$cx_bottom + 0.2 + $cx_l / 2.0}]
    foreach m [list $m1p $m1n] sign {-1 1} {
        set drop_x [expr {$sign * $cx_inner}]
        set drop_end [expr {$sign * ($cx_inner + 1.8)}]
        rect m3 [expr {min($drop_x, $drop_end)}] [expr {$cc_top - 0.5}] \
            [expr {max($drop_x, $drop_end)}] [expr {$cx_bottom + 0.5}]
        set edge [expr {$sign < 0 ? [dict get $m x1] : [dict get $m x2]}]
        set plate [expr {$sign * $plate_x}]
        rect m4 [expr {min($edge, $plate)}] [expr {$plate_y - 0.6}] \
            [expr {max($edge, $plate)}] [expr {$plate_y + 0.6}]
    }

    # --------------------------------------------------------------------------
    # Side vss bars
    # --------------------------------------------------------------------------

    foreach sign {-1 1} {
        set x1 [expr {$sign * [lindex $bar 0]}]
        set x2 [expr {$sign * [lindex $bar 1]}]
        tap [expr {min($x1, $x2)}] $tap3 [expr {max($x1, $x2)}] [expr {$pair_tap + $tap_height}]
    }
    foreach y [list $tap3 $tap2 $tap1] {
        rect m1 [expr {-$half}] $y $half [expr {$y + $tap_height}]
    }

    return [list [expr {2 * $half}] $cell_top]
}

}

# ------------------------------------------------------------------------------
# Entry point
# ------------------------------------------------------------------------------

proc draw_pairsinks {} {
    load pairsinks -silent
    set size [pairsinks::draw]
    select clear
    box 0 0 0 0
    return $size
}


# ==============================================================================
# Tuning bank, fixed tank capacitor and bit drivers
# ==============================================================================

# ------------------------------------------------------------------------------
# Sizes (um)
# ------------------------------------------------------------------------------
# x is measured from the centre line and y from the bottom edge of the cell.
# The p half is drawn left of the centre line and mirrored for the n half,
# and the finished cell has its lower-left corner at the origin.

# Capacitor array
set bt(unit_side)            3.40     ;# 3.30 to 3.62, keep side in cells/bank_gen.py equal to it
set bt(fixed_units)          23       ;# 10 to 25, keep nfix in cells/bank_gen.py equal to it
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
    {d 3 3 1 3 3 d}
    {d 2 2 0 2 2 d}
    {d 3 3 1 3 3 d}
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

proc bt_hole {layer x y w} {
    set a [bt_x [expr {$x - $w / 2.0}]]
    set b [bt_x [expr {$x + $w / 2.0}]]
    if {$a > $b} {lassign [list $a $b] b a}
    box [bt_um $a] [bt_um [expr {$y - $w / 2.0}]] [bt_um $b] [bt_um [expr {$y + $w / 2.0}]]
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
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set lx [expr {[bt_x $x] - ($x2 - $x1) / 400.0}]
    set ly [expr {$y - ($y2 - $y1) / 400.0}]
    move to [bt_um $lx] [bt_um $ly]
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
    set bt(cell_left)   [expr {$u + 0.93}]
    set bt(cell_right)  [expr {$u - 0.53}]
    set bt(cell_half)   [expr {$u + 0.20}]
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
proc bt_unit {x y} {
    global bt
    set at [bt_x $x]
    if {$bt(mirror)} {
        set left [expr {$at - $bt(cell_right)}]
    } else {
        set left [expr {$at - $bt(cell_left)}]
    }
    set bottom [expr {$y - $bt(cell_half)}]
    box [bt_um $left] [bt_um $bottom] [bt_um $left] [bt_um $bottom]
    if {$bt(mirror)} {getcell $bt(unit_cell) h} else {getcell $bt(unit_cell)}
}

proc bt_array_half {} {
    global bt
    lassign $bt(sheet_margin) mx my

    # Units
    for {set row 0} {$row <= 8} {incr row} {
        for {set column 0} {$column <= 6} {incr column} {
            bt_unit [bt_column_x $column] [bt_row_y $row]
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
    bt_unit_geometry
    bt_fillers
    set bt(centre_x) [expr {[lindex $bt(sheet_margin) 0] - [bt_column_x 0]}]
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


# ==============================================================================
# Core
# ==============================================================================

namespace eval core {

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# Ports and centre lines, in um from each block's lower-left corner. The
# block sizes come from their draw procedures.
variable bias_centre      65.655
variable pairsinks_centre 29.9
variable banktank_centre  49.68

variable bias_top         {vg {61.41 63.41} bn_hg {64.01 66.01} bn_lg {66.61 68.61} ncas {69.21 71.21}}
variable bias_bottom      {pd {99.33 101.33} hg {101.93 103.93} trim2 {104.53 106.53} trim1 {107.13 109.13} trim0 {109.73 111.73}}
variable bias_vss         {0 4}
variable bias_vdd         {4.6 8.6}
variable pairsinks_bottom {ncas {19.4 21.4} bn_hg {21.9 23.9} vss {24.4 28.4} vg {28.9 30.9} bn_lg {31.4 33.4}}
variable pairsinks_out    {outp {10.95 19.99} outn {39.81 48.85}}
variable pairsinks_in     {inp {0 32.7 4 36.7} inn {55.8 27.2 59.8 31.2}}
variable banktank_bottom  {vdd {38.68 40.68} code0 {41.18 43.18} code1 {43.68 45.68} vss {47.68 51.68} code2 {53.68 55.68} code3 {56.18 58.18}}
variable banktank_out     {outp {0.28 37.68} outn {61.68 99.08}}

# Channels between blocks, tracks bottom up. A track order keeps every met2
# drop clear of the drops of other nets above and below it.
variable lower_tracks {ncas bn_hg bn_lg vg vss}
variable upper_tracks {code3 code2 code1 code0 vdd vss}
variable track_pitch 1.3
variable track_width 0.6
variable lower_channel 7.0
variable upper_channel 9.5

# Substrate ring, its clearance to the blocks, and the pins beyond it
variable ring_width 1.0
variable ring_clear 3.0

# ------------------------------------------------------------------------------
# Drawing primitives
# ------------------------------------------------------------------------------

proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

# Cuts between neighbouring metals, each metal grown around the cut
proc stack {x1 y1 x2 y2 from to} {
    set layers {li m1 m2 m3 m4 m5}
    set cuts   {mcon via1 via2 via3 via4}
    set least  {0.17 0.26 0.28 0.32 1.18}
    set first [lsearch $layers $from]
    set last  [lsearch $layers $to]
    set need 0
    for {set i $first} {$i < $last} {incr i} {
        set need [expr {max($need, [lindex $least $i])}]
    }
    set xm [expr {($x1 + $x2) / 2.0}]
    set ym [expr {($y1 + $y2) / 2.0}]
    set hx [expr {max(($x2 - $x1) / 2.0 - 0.2, $need / 2.0)}]
    set hy [expr {max(($y2 - $y1) / 2.0 - 0.2, $need / 2.0)}]
    for {set i $first} {$i <= $last} {incr i} {
        set gx [expr {max($hx + 0.2, 0.25)}]
        set gy [expr {max($hy + 0.2, 0.25)}]
        rect [lindex $layers $i] [expr {$xm - $gx}] [expr {$ym - $gy}] [expr {$xm + $gx}] [expr {$ym + $gy}]
    }
    for {set i $first} {$i < $last} {incr i} {
        rect [lindex $cuts $i] [expr {$xm - $hx}] [expr {$ym - $hy}] [expr {$xm + $hx}] [expr {$ym + $hy}]
    }
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc instance {cell name x y} {
    box 0 0 0 0
    getcell $cell
    identify $name
    select cell $name
    move to [grid $x]um [grid $y]um
    select clear
}

# A channel: each net drops on met2 from its lower port to its met3 track and
# rises on met2 from the track to its upper port
proc channel {tracks bottom top lower upper} {
    variable track_pitch
    variable track_width
    foreach net $tracks {
        set y [track_y $tracks $net $bottom]
        set y1 [expr {$y - $track_width / 2.0}]
        set y2 [expr {$y + $track_width / 2.0}]
        set xs {}
        if {[dict exists $lower $net]} {
            lassign [dict get $lower $net] x1 x2
            rect m2 $x1 $bottom $x2 $y2
            stack $x1 $y1 $x2 $y2 m2 m3
            lappend xs $x1 $x2
        }
        if {[dict exists $upper $net]} {
            lassign [dict get $upper $net] x1 x2
            rect m2 $x1 $y1 $x2 $top
            stack $x1 $y1 $x2 $y2 m2 m3
            lappend xs $x1 $x2
        }
        rect m3 [tcl::mathfunc::min {*}$xs] $y1 [tcl::mathfunc::max {*}$xs] $y2
    }
}

proc track_y {tracks net bottom} {
    variable track_pitch
    return [expr {$bottom + 0.9 + [lsearch $tracks $net] * $track_pitch}]
}

proc shifted {ports dx} {
    set moved {}
    dict for {net span} $ports {
        lassign $span x1 x2
        dict set moved $net [list [expr {$x1 + $dx}] [expr {$x2 + $dx}]]
    }
    return $moved
}

# Substrate tap ring on metal1, outer edge on the given box
proc ring {x1 y1 x2 y2 width} {
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + $width}] \
                            $x1 [expr {$y2 - $width}] $x2 $y2 \
                            $x1 $y1 [expr {$x1 + $width}] $y2 \
                            [expr {$x2 - $width}] $y1 $x2 $y2] {
        rect psd $a $b $c $d
        rect li $a $b $c $d
        rect m1 $a $b $c $d
        rect psc [expr {$a + 0.3}] [expr {$b + 0.3}] [expr {$c - 0.3}] [expr {$d - 0.3}]
        rect mcon [expr {$a + 0.3}] [expr {$b + 0.3}] [expr {$c - 0.3}] [expr {$d - 0.3}]
    }
}

# ------------------------------------------------------------------------------
# Core
# ------------------------------------------------------------------------------

proc draw {} {
    variable bias_centre; variable pairsinks_centre; variable banktank_centre
    variable bias_top; variable bias_bottom; variable bias_vss; variable bias_vdd
    variable pairsinks_bottom; variable pairsinks_out; variable pairsinks_in
    variable banktank_bottom; variable banktank_out
    variable lower_tracks; variable upper_tracks
    variable lower_channel; variable upper_channel
    variable ring_width; variable ring_clear

    lassign [draw_bias] bias_w bias_h
    lassign [draw_pairsinks] pair_w pair_h
    lassign [draw_banktank] bank_w bank_h
    load ophrys_core -silent

    # Blocks on one centre line, bias at the origin
    set px [expr {$bias_centre - $pairsinks_centre}]
    set py [expr {$bias_h + $lower_channel}]
    set bx [expr {$bias_centre - $banktank_centre}]
    set by [expr {$py + $pair_h + $upper_channel}]
    instance bias xbias 0 0
    instance pairsinks xpairsinks $px $py
    instance banktank xbanktank $bx $by

    # Ring and core edge
    set left   [expr {min(0, $bx) - $ring_clear - $ring_width}]
    set right  [expr {max($bias_w, $bx + $bank_w) + $ring_clear + $ring_width}]
    set bottom [expr {-$ring_clear - $ring_width}]
    set top    [expr {$by + $bank_h + $ring_clear + $ring_width}]
    ring $left $bottom $right $top $ring_width

    # Supply straps of the bias, up the left side to the upper channel
    lassign $bias_vss vss1 vss2
    lassign $bias_vdd vdd1 vdd2
    set strap_top [expr {$by - 0.5}]
    rect m2 $vss1 $bias_h $vss2 $strap_top
    rect m2 $vdd1 $bias_h $vdd2 $strap_top

    # Bias to sinks and pair
    set pair_ports [shifted $pairsinks_bottom $px]
    set lower [dict merge $bias_top [list vss $bias_vss]]
    channel $lower_tracks $bias_h $py $lower $pair_ports

    # Supplies and control lines to the bank, control lines on to the left edge
    set bank_ports [shifted $banktank_bottom $bx]
    set lower [list vss $bias_vss vdd $bias_vdd]
    set upper_bottom [expr {$py + $pair_h}]
    channel $upper_tracks $upper_bottom $by $lower $bank_ports
    foreach net {code3 code2 code1 code0} {
        set y [track_y $upper_tracks $net $upper_bottom]
        set x1 [lindex [dict get $bank_ports $net] 0]
        rect m3 $left [expr {$y - 0.3}] $x1 [expr {$y + 0.3}]
        pin $net m3 $left [expr {$y - 0.3}] [expr {$left + 1.0}] [expr {$y + 0.3}]
    }

    # Outputs from the pair's drains up to the bank, met5 pads over the joins
    foreach net {outp outn} {
        lassign [dict get $pairsinks_out $net] a1 a2
        lassign [dict get $banktank_out $net] b1 b2
        set x1 [expr {max($a1 + $px, $b1 + $bx)}]
        set x2 [expr {min($a2 + $px, $b2 + $bx)}]
        rect m4 $x1 [expr {$upper_bottom - 1.0}] $x2 [expr {$by + 1.0}]
    }

    # Substrate ring to vss at the bottom
    rect m2 $vss1 $bottom $vss2 0
    stack $vss1 $bottom $vss2 [expr {$bottom + $ring_width}] m1 m2

    # Pins
    foreach net {pd hg trim2 trim1 trim0} {
        lassign [dict get $bias_bottom $net] x1 x2
        pin $net m2 $x1 $bottom $x2 0
    }
    pin vss m2 $vss1 $bottom $vss2 0
    rect m2 $vdd1 $bottom $vdd2 0
    pin vdd m2 $vdd1 $bottom $vdd2 0
    lassign [dict get $pairsinks_in inp] x1 y1 x2 y2
    rect m3 $left [expr {$py + $y1}] [expr {$px + $x2}] [expr {$py + $y2}]
    pin inp m3 $left [expr {$py + $y1}] [expr {$left + 2.0}] [expr {$py + $y2}]
    lassign [dict get $pairsinks_in inn] x1 y1 x2 y2
    rect m3 [expr {$px + $x1}] [expr {$py + $y1}] $right [expr {$py + $y2}]
    pin inn m3 [expr {$right - 2.0}] [expr {$py + $y1}] $right [expr {$py + $y2}]
    foreach net {outp outn} {
        lassign [dict get $pairsinks_out $net] a1 a2
        lassign [dict get $banktank_out $net] b1 b2
        set x1 [expr {max($a1 + $px, $b1 + $bx)}]
        set x2 [expr {min($a2 + $px, $b2 + $bx)}]
        set ym [expr {($upper_bottom + $by) / 2.0}]
        stack $x1 [expr {$ym - 2.5}] $x2 [expr {$ym + 2.5}] m4 m5
        pin $net m5 $x1 [expr {$ym - 2.5}] $x2 [expr {$ym + 2.5}]
    }
    return [list [expr {$right - $left}] [expr {$top - $bottom}]]
}
}

# ==============================================================================
# Main
# ==============================================================================

if {[catch {
    core::draw
    select top cell
    gds write ophrys_core.gds
} problem]} {
    puts stderr "ophrys_core.tcl: $problem"
    file delete -force ophrys_core.gds
}
quit -noprompt
