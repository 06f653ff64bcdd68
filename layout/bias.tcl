# ==============================================================================
# bias.tcl  Bias generator of the ophrys-tank core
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
    XPnor1    p     0.84   0.15   1   1      normid hg     vdd
    XPnor2    p     0.84   0.15   1   1      lgon   pd     normid
    XNnor1    n     0.42   0.15   1   1      lgon   hg     vss
    XNnor2    n     0.42   0.15   1   1      lgon   pd     vss
    XPref1    p     48     3      6   6      vp     vp     vdd
    XPref2    p     48     3      6   6      vn     vp     vdd
    XNref1    n     16     2      2   2      vn     vn     vss
    XNref2    n     1280   1      128 128    vp     vn     rs
    XPstop1   p     1      0.15   1   1      vp     pdb    vdd
    XNstop1   n     1      0.15   1   1      vn     pdi    vss
    XPpull    p     0.42   10     1   1      start  pdi    vdd
    XNsense   n     8      1      1   1      start  vn     vss
    XNhold    n     0.42   0.15   1   1      start  pdi    vss
    XNkick    n     1      0.5    1   1      vp     start  vss
    XPcopy    p     48     3      6   6      vnt    vp     vdd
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
    XPdist    p     32     2      4   4      vpt    vpt    vdd
    XPstop2   p     1      0.15   1   1      vpt    pdb    vdd
    XPhg      p     128    2      16  16     hgsrc  vpt    vdd
    XPhgsw    p     4      0.15   1   1      bn_hg  hgoff  hgsrc
    XPbase    p     128    2      16  16     basesrc vpt   vdd
    XPbasesw  p     4      0.15   1   1      bn_hg  pdi    basesrc
    XNhgc     n     8      0.15   2   2      bn_hg  ncas   hgmid
    XNhgb     n     4      1      1   1      hgmid  bn_hg  vss
    XNhgoff   n     1      0.15   1   1      bn_hg  pdi    vss
    XPlg      p     192    2      24  24     bn_lg  vpt    vdd
    XNlgc     n     4      0.15   1   1      bn_lg  ncas   lgmid
    XNlgb     n     4      1      1   1      lgmid  bn_lg  vss
    XNlgoff   n     1      0.15   1   1      bn_lg  pdi    vss
    XPcas     p     32     2      4   4      ncas   vpt    vdd
    XNcas     n     1      0.15   1   1      ncas   ncas   shift
    XNcasoff  n     1      0.15   1   1      ncas   pdi    vss
    XPrep     p     128    2      16  16     vg     vpt    vdd
    XNrep     n     2.67   0.15   1   1      vg     vg     vsrep
    XNvgoff   n     1      0.15   1   1      vg     pdi    vss
    XPsrc     p     1      2      1   1      vx     vpt    vdd
    XNsrc     n     20     0.15   1   5      vx     vsrep  vss
    XNclamp   n     4      0.15   1   1      vdd    vx     vsrep
    XNvxoff   n     1      0.15   1   1      vx     pdi    vss
}

# Resistors are res_high_po of the generator's widths, drawn as equal
# segments in series.
#   name      w      l      segments  first  second
variable resistors {
    XRref     1.41   70     10        rs     vss
    XRrep     0.35   11.8   2         vsrep  vss
    XRcas     0.35   38     8         shift  vss
}

# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

# Rows from the top down. A unit is "device fingers", "~device fingers" for a
# dummy tied to the rail, "res name", or "gap width tag" for a clear column.
# The dir column is -1 where the channel lies below the row. A row facing up
# sits on the rail of the row under it.
#   name    dir  rail  channel  units
variable rows {
    pmos    -1   vdd   upper {
        {XPinv1 1} {XPinv2 1} {XPnand1 1} {XPnand2 1} {XPnor1 1} {XPnor2 1}
        {XPstop1 1} {XPstop2 1} {XPhgsw 1} {XPbasesw 1} {XPsrc 1} {XPpull 1}
        {~XPref1 1} {XPref1 3} {XPref2 3} {XPcopy 3}
        {XPcopy 3} {XPref2 3} {XPref1 3} {~XPref1 1}
        {gap 12.4 top}
    }
    mirrorup 1   vdd   mirrorup {
        {~XPhg 1} {XPhg 4} {XPrep 4} {XPlg 6} {XPbase 4}
        {XPdist 1} {XPcas 2} {XPdist 1}
        {XPbase 4} {XPlg 6} {XPrep 4} {XPhg 4} {~XPhg 1}
    }
    mirrorlow -1 vdd   mirrorlow {
        {~XPhg 1} {XPhg 4} {XPbase 4} {XPlg 6} {XPrep 4}
        {XPcas 1} {XPdist 2} {XPcas 1}
        {XPrep 4} {XPlg 6} {XPbase 4} {XPhg 4} {~XPhg 1}
    }
    refup   1    vss   refup {
        {~XNref2 1} {XNref2 32} {XNref1 1} {XNref2 32} {~XNref2 1}
        {XNstop1 1} {XNhold 1} {XNsense 1} {XNkick 1}
    }
    reflow  -1   vss   reflow {
        {~XNref2 1} {XNref2 32} {XNref1 1} {XNref2 32} {~XNref2 1}
    }
    nmos    1    vss   lower {
        {XNinv1 1} {XNinv2 1} {XNnand1 1} {XNnand2 1}
        {XNhgoff 1} {XNhgc 1} {XNhgc 1} {XNhgb 1} {XNlgb 1} {XNlgc 1} {XNlgoff 1}
        {res XRref}
        {XNcasoff 1} {XNcas 1} {res XRcas}
        {XNvgoff 1} {XNrep 1} {res XRrep}
        {XNsrc 1} {XNsrc 1} {XNsrc 1} {XNsrc 1} {XNsrc 1} {XNclamp 1} {XNvxoff 1}
        {XNnor1 1} {XNnor2 1}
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
variable channels {upper mirrorup mirrorlow refup reflow lower dacup daclow}

# Ports on the top and bottom edges, placed in the gaps of the same tag
variable top_ports    {vg bn_hg bn_lg ncas lgon}
variable bottom_ports {pd hg trim2 trim1 trim0}

# ------------------------------------------------------------------------------
# Rules and spacing
# ------------------------------------------------------------------------------

variable unit_gap     0.6     ;# diffusion to diffusion within a row
variable res_margin   0.5     ;# extra room on each side of a resistor
variable res_space    0.48    ;# poly to poly between segments
variable res_head     2.16
variable track_pitch  0.7
variable track_width  0.34
variable port_width   2.0
variable port_pitch   2.4
variable rail_height  0.7
variable strap_width  4.0
variable strap_gap    0.6
variable column_pitch 0.45

# ------------------------------------------------------------------------------
# Painting helpers
# ------------------------------------------------------------------------------

namespace import ::helpers::snap ::helpers::rect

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

# Generator cell with its own origin at (x, y), not the corner of its
# bounding box
proc place {name type x y args} {
    set cell [helpers::definition $name $type {*}$args]
    helpers::set_box $x $y $x $y
    getcell $cell child 0 0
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
    foreach {name w l segments first second} $resistors {
        set resistor($name) [list $w $l $segments $first $second]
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
    variable res_space
    variable res_margin
    variable resistor
    if {[lindex $unit 0] eq "res"} {
        lassign $resistor([lindex $unit 1]) w l segments
        return [expr {(($segments - 1) * ($w + $res_space) + $w) / 2.0 + $res_margin}]
    }
    lassign [unit_size [lindex $unit 0]] type w l
    return [expr {[lindex $unit 1] * ($l + 0.29) / 2.0 + 0.145}]
}

# Extent of a unit from its channel edge into the row
proc unit_depth {unit} {
    variable resistor
    variable res_head
    if {[lindex $unit 0] eq "res"} {
        lassign $resistor([lindex $unit 1]) w l segments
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
                    lassign $resistor([lindex $unit 1]) w l segments first second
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
    variable taps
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
            lappend taps [list $rail_y $x]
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
    variable taps
    variable resistor
    variable res_space
    variable res_head
    lassign $resistor($name) w l segments first second
    set length [snap [expr {double($l) / $segments}]]
    set depth [expr {$length + 2 * $res_head - 0.16}]
    set cy [expr {$yc + $side * $depth / 2.0}]
    set model sky130_fd_pr__res_high_po_[string map {. p} $w]
    place bias_${name}_$index $model $centre $cy l $length nx $segments guard 0

    set pitch [expr {$w + $res_space}]
    set xs {}
    for {set k 0} {$k < $segments} {incr k} {
        lappend xs [expr {$centre + ($k - ($segments - 1) / 2.0) * $pitch}]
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
        lappend taps [list $rail_y [lindex $xs end]]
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
    set below $y
    set y [expr {$y + $rail_height}]
    set stack [lreverse $rows]
    foreach {units channel rail dir row} $stack {
        set depth 0
        foreach item $placed($row) {
            set depth [expr {max($depth, [unit_depth [lindex $item 0]])}]
        }
        if {$dir == 1} {
            # Row above its rail, channel above the row
            if {$below eq ""} {
                error "bias: $row faces up with no rail under it"
            }
            set rail_y($row) $below
            set below ""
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
            set below $rail_y($row)
            set y [expr {$y + $rail_height}]
        }
        set rail_net($row) $rail
    }
    set height [snap [expr {$y + 0.3}]]

    # Devices
    variable taps {}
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

    # Rows on either side of a rail can land their taps a notch apart, so
    # close taps are bridged on met2
    set taps [lsort -real -index 0 [lsort -real -index 1 $taps]]
    foreach previous [lrange $taps 0 end-1] next [lrange $taps 1 end] {
        lassign $previous y1 x1
        lassign $next y2 x2
        if {$y1 == $y2 && $x2 - $x1 < 0.7} {
            rect metal2 [expr {$x1 - 0.14}] [expr {$y1 - 0.16}] [expr {$x2 + 0.14}] [expr {$y1 + 0.16}]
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

    # Rails, each shared by the rows on either side of it
    foreach row [array names rail_y] {
        dict set rails $rail_y($row) $rail_net($row)
    }

    # Supply straps on both sides, vss outermost
    set inner [expr {$strap_width + $strap_gap}]
    set column(vss) [expr {$strap_width / 2.0}]
    set column(vdd) [expr {$inner + $strap_width / 2.0}]
    foreach {net left} [list vss 0 vdd $inner vdd [expr {$width - $inner - $strap_width}] \
                            vss [expr {$width - $strap_width}]] {
        rect metal2 $left 0 [expr {$left + $strap_width}] $height
        lappend ports [list $net $left 0 [expr {$left + $strap_width}] $height]
        dict for {y rail} $rails {
            if {$rail eq $net} {
                for {set k 0} {$k < 4} {incr k} {
                    via1 [expr {$left + 0.5 + $k * 1.0}] [expr {$y + $rail_height / 2.0}]
                }
            }
        }
    }
    dict for {y rail} $rails {
        draw_rail $rail $y $width
    }

    # One well over the PMOS rows and their rails
    set well {}
    foreach {row dir rail channel units} $rows {
        if {$rail eq "vdd"} {
            lappend well [expr {$yc($row) + $dir * 0.7}] \
                [expr {$rail_y($row) - 0.2}] [expr {$rail_y($row) + $rail_height + 0.2}]
        }
    }
    rect nwell 0.1 [tcl::mathfunc::min {*}$well] [expr {$width - 0.1}] [tcl::mathfunc::max {*}$well]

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
        helpers::set_box $x1 $y1 $x2 $y2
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
