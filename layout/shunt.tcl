# ==============================================================================
# shunt.tcl  Switched low-gain shunt across the tank
# ==============================================================================

namespace eval shunt {

# ------------------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------------------

# As in cells/shunt.spice
#   name   model                     w     l      nf
variable devices {
    Msw    sky130_fd_pr__pfet_01v8   70    0.15   14
    Pdrv   sky130_fd_pr__pfet_01v8   2     0.15   1
    Ndrv   sky130_fd_pr__nfet_01v8   1     0.15   1
}

# res_high_po units of each half, drawn as two rows
variable unit_w     1.41
variable unit_l     0.70
variable units      14
variable unit_pitch 1.89
variable unit_cell  [expr {$unit_l + 4.15}]                          ;# head end to head end
variable unit_pad   [list [expr {$unit_l / 2 - 0.06}] [expr {$unit_l / 2 + 2.045}] 0.655]   ;# head pad from the unit centre: y1 y2 half width

# ------------------------------------------------------------------------------
# Floorplan constants
# ------------------------------------------------------------------------------

# x is measured from the centre line and y from the bottom edge. The halves
# are centred on the core's output risers, which run 12.0 to 18.95 um off
# the centre line.
variable half_centre 15.475
variable out_half    3.2      ;# output via stack
variable row_bottom  0.4
variable row_gap     0.6
variable margin      0.4
variable link_x      8.4      ;# head links beside the switch
variable link_half   0.2
variable switch_y    3.5      ;# switch cell origin
variable driver_top  8.7      ;# top of both driver diffusions
variable driver_x    0.8
variable tap_x       2.2
variable port_width  1.2
variable port_x      {vdd -2.3 lgon 0 vss 2.3}

# ------------------------------------------------------------------------------
# Drawing primitives
# ------------------------------------------------------------------------------

variable centre 0.0

namespace import ::helpers::snap

proc size_of {name} {
    variable devices
    set i [lsearch -exact $devices $name]
    return [lrange $devices [expr {$i + 1}] [expr {$i + 4}]]
}

# Shapes are given from the centre line
helpers::centred_shapes

proc via1 {x y} {
    rect m1   [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2   [expr {$x - 0.14}] [expr {$y - 0.16}] [expr {$x + 0.14}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    helpers::label_port $name $layer
}

# Generator cell with its own origin at x y
proc place {name device x y args} {
    variable centre
    set cell [helpers::definition $name $device {*}$args]
    helpers::set_box [expr {$x + $centre}] $y [expr {$x + $centre}] $y
    getcell $cell child 0 0
    identify $name
    select clear
}

# MOS with its gate contacts above the fingers, placed by the bottom edge of
# its diffusion; returns the strip centres. The kit centres the cell on
# diffusion and contact row together, so the diffusion's centre lies 0.18 um
# (pfet) or 0.155 um (nfet) below the cell origin.
proc mos {name x bottom args} {
    lassign [size_of $name] model w l nf
    set finger [expr {double($w) / $nf}]
    set shift [expr {[string match *pfet* $model] ? 0.18 : 0.155}]
    set options [list w $finger l $l nf $nf guard 0 topc 1 botc 0 {*}$args]
    set pitch [expr {$l + 0.29}]
    if {$nf > 1} {
        # Every gate contacted above, at a 0.54 um finger pitch
        lappend options min_allc 0 min_effl 0.25
        set pitch 0.54
    }
    place x[string tolower $name] $model $x [expr {$bottom + $finger / 2.0 + $shift}] {*}$options
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$x + ($k - $nf / 2.0) * $pitch}]
    }
    return $strips
}

# Tap column with its contacts up to metal1
proc tap {diff contact x1 y1 x2 y2} {
    set xc [expr {($x1 + $x2) / 2.0}]
    rect $diff $x1 $y1 $x2 $y2
    rect li [expr {$xc - 0.17}] [expr {$y1 + 0.12}] [expr {$xc + 0.17}] [expr {$y2 - 0.12}]
    rect $contact [expr {$xc - 0.085}] [expr {$y1 + 0.2}] [expr {$xc + 0.085}] [expr {$y2 - 0.2}]
    rect mcon [expr {$xc - 0.085}] [expr {$y1 + 0.2}] [expr {$xc + 0.085}] [expr {$y2 - 0.2}]
    rect m1 [expr {$xc - 0.145}] [expr {$y1 + 0.14}] [expr {$xc + 0.145}] [expr {$y2 - 0.14}]
}

# ------------------------------------------------------------------------------
# Halves
# ------------------------------------------------------------------------------

# side is -1 for the outp half (left) and 1 for the outn half. The facing
# heads of the two rows share the output plate, and the far heads are joined
# by the link beside the switch. Returns the bottom and top of the heads.
proc half_array {side net} {
    variable unit_w
    variable unit_l
    variable units
    variable unit_pitch
    variable unit_cell
    variable unit_pad
    variable half_centre
    variable out_half
    variable row_bottom
    variable row_gap
    variable link_x
    variable link_half

    set per_row [expr {$units / 2}]
    set hc [expr {$side * $half_centre}]
    set tag [expr {$side < 0 ? "p" : "n"}]
    lassign $unit_pad pad_low pad_high pad_half
    set reach [expr {($per_row - 1) * $unit_pitch / 2.0 + $pad_half}]
    set outer [expr {$hc + $side * $reach}]
    set inner [expr {$hc - $side * $reach}]
    set link [expr {$side * $link_x}]

    # Rows
    set centre_a [expr {$row_bottom + $unit_cell / 2.0}]
    set centre_b [expr {$centre_a + $unit_cell + $row_gap}]
    foreach row {a b} yc [list $centre_a $centre_b] {
        place xr${tag}_$row sky130_fd_pr__res_high_po_1p41 $hc $yc \
            w $unit_w l $unit_l nx $per_row guard 0
    }

    # Output plate, up to metal4 under the riser
    set low [expr {$centre_a + $pad_low}]
    set high [expr {$centre_b - $pad_low}]
    rect m1 $outer $low $inner $high
    set x1 [expr {$hc - $out_half}]
    set x2 [expr {$hc + $out_half}]
    stack $x1 [expr {$low + 0.3}] $x2 [expr {$high - 0.3}] m1 m4
    pin $net m4 $x1 [expr {$low + 0.3}] $x2 [expr {$high - 0.3}]

    # Far heads and their link
    set bottom [list [expr {$centre_a - $pad_high}] [expr {$centre_a - $pad_low}]]
    set top [list [expr {$centre_b + $pad_low}] [expr {$centre_b + $pad_high}]]
    foreach span [list $bottom $top] {
        rect m1 $outer [lindex $span 0] [expr {$link - $side * $link_half}] [lindex $span 1]
    }
    rect m1 [expr {$link - $link_half}] [lindex $bottom 0] [expr {$link + $link_half}] [lindex $top 1]
    return [list [lindex $bottom 0] [lindex $top 1]]
}

# ------------------------------------------------------------------------------
# Switch
# ------------------------------------------------------------------------------

# With viasrc -45 and viadrn +45 the kit contacts the even strips on the
# lower half of the fingers and the odd ones on the upper half, so the right
# strap runs low and the left strap high without crossing. Returns the
# bottom and top of the gate strap.
proc switch_device {} {
    variable switch_y
    variable link_x
    lassign [size_of Msw] model w l nf
    set finger [expr {double($w) / $nf}]
    set bottom [expr {$switch_y - $finger / 2.0 - 0.18}]
    set top [expr {$bottom + $finger}]
    set strips [mos Msw 0 $bottom viasrc -45 viadrn +45]

    # Strips to their straps, straps out to the links
    set lower [list [expr {$bottom + 0.3}] [expr {$bottom + 2.1}]]
    set upper [list [expr {$top - 2.1}] [expr {$top - 0.3}]]
    strap_strips $strips $lower $upper
    rect m2 [expr {-$link_x - 0.2}] [lindex $upper 0] [expr {[lindex $strips end-1] + 0.19}] [lindex $upper 1]
    rect m2 [expr {[lindex $strips 0] - 0.19}] [lindex $lower 0] [expr {$link_x + 0.2}] [lindex $lower 1]
    foreach x [list [expr {-$link_x}] $link_x] span [list $upper $lower] {
        stack [expr {$x - 0.13}] [lindex $span 0] [expr {$x + 0.13}] [lindex $span 1] m1 m2
    }

    # Gate strap over the contact row
    set gate_low [expr {$top + 0.205}]
    set first [expr {[lindex $strips 0] + 0.27}]
    set last [expr {[lindex $strips end] - 0.27}]
    rect m1 [expr {$first - 0.145}] $gate_low [expr {$last + 0.145}] [expr {$gate_low + 0.23}]
    return [list $gate_low [expr {$gate_low + 0.23}]]
}

# ------------------------------------------------------------------------------
# Driver
# ------------------------------------------------------------------------------

# Inverter from lgon to the switch gate, above the switch. The pfet shares
# the switch's well, which is drawn on over it to the vdd tap. Returns the
# vias of lgon, vdd and vss as {x y}.
proc driver {gate_strap} {
    variable driver_top
    variable driver_x
    variable tap_x
    variable switch_y

    lassign [size_of Pdrv] - wp
    lassign [size_of Ndrv] - wn
    set p_bottom [expr {$driver_top - $wp}]
    set n_bottom [expr {$driver_top - $wn}]
    set p [mos Pdrv -$driver_x $p_bottom]
    set n [mos Ndrv $driver_x $n_bottom]

    # Well and taps
    rect nwell [expr {-$tap_x - 0.6}] [expr {$switch_y + 2.5}] \
        [expr {-$driver_x + 0.545}] [expr {$driver_top + 0.6}]
    tap nsd nsc [expr {-$tap_x - 0.3}] $p_bottom [expr {-$tap_x + 0.3}] $driver_top
    tap psd psc [expr {$tap_x - 0.3}] $n_bottom [expr {$tap_x + 0.3}] $driver_top

    # Sources to the taps
    set y [expr {$p_bottom + 0.2}]
    rect m1 [expr {-$tap_x}] $y [expr {[lindex $p 0] + 0.115}] [expr {$y + 0.3}]
    set y [expr {$n_bottom + 0.5}]
    rect m1 [expr {[lindex $n 1] - 0.115}] $y $tap_x [expr {$y + 0.3}]

    # Drains to the switch gate
    set y [expr {$n_bottom + 0.2}]
    rect m1 [lindex $p 1] $y [lindex $n 0] [expr {$y + 0.3}]
    rect m1 -0.15 [lindex $gate_strap 0] 0.15 [expr {$y + 0.3}]

    # Gates to lgon
    set gate_low [expr {$driver_top + 0.16}]
    rect m1 [expr {-$driver_x - 0.145}] $gate_low [expr {$driver_x + 0.145}] [expr {$gate_low + 0.275}]
    rect m1 -0.19 $gate_low 0.19 [expr {$gate_low + 0.7}]

    return [dict create lgon [list 0 [expr {$gate_low + 0.45}]] \
        vdd [list [expr {-$tap_x}] [expr {$driver_top - 0.5}]] \
        vss [list $tap_x [expr {$driver_top - 0.5}]]]
}

# ------------------------------------------------------------------------------
# Whole block
# ------------------------------------------------------------------------------

proc draw {} {
    variable units
    variable unit_pitch
    variable unit_pad
    variable half_centre
    variable margin
    variable centre
    variable port_x
    variable port_width

    set reach [expr {($units / 2 - 1) * $unit_pitch / 2.0 + [lindex $unit_pad 2]}]
    set half [snap [expr {$half_centre + $reach + 0.3 + $margin}]]
    set centre $half

    set heads [half_array -1 outp]
    half_array 1 outn
    set top [snap [expr {[lindex $heads 1] + $margin}]]
    set vias [driver [switch_device]]

    # Ports on the top edge
    foreach {net x} $port_x {
        lassign [dict get $vias $net] vx vy
        set x1 [expr {$x - $port_width / 2.0}]
        set x2 [expr {$x + $port_width / 2.0}]
        via1 $vx $vy
        rect m2 [expr {min($x1, $vx - 0.14)}] [expr {$vy - 0.16}] [expr {max($x2, $vx + 0.14)}] [expr {$vy + 0.16}]
        rect m2 $x1 [expr {$vy - 0.16}] $x2 $top
        pin $net m2 $x1 [expr {$top - 1.0}] $x2 $top
    }

    return [list [expr {2 * $half}] $top]
}

}

# ------------------------------------------------------------------------------
# Entry point
# ------------------------------------------------------------------------------

proc draw_shunt {} {
    return [draw_namespace_cell shunt]
}
