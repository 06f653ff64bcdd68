# ==============================================================================
# helpers.tcl  Drawing helpers shared by the layout blocks
# ==============================================================================

# Kept in their own namespace because Magic has global commands of the same
# names (snap among them) that the kit's generators still call.
namespace eval helpers {

namespace export snap rect pin

# ------------------------------------------------------------------------------
# Grid and boxes
# ------------------------------------------------------------------------------

# Nearest point of the 5 nm grid, in um. The bank has values half-way
# between grid points, and round(value / 0.005) takes some of them the other
# way, so keep this form.
proc snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

# Magic's box on the snapped rectangle, corners in any order
proc set_box {x1 y1 x2 y2} {
    set left   [snap [expr {min($x1, $x2)}]]
    set right  [snap [expr {max($x1, $x2)}]]
    set bottom [snap [expr {min($y1, $y2)}]]
    set top    [snap [expr {max($y1, $y2)}]]
    box ${left}um ${bottom}um ${right}um ${top}um
}

proc rect {layer x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
    paint $layer
}

# ------------------------------------------------------------------------------
# Contacts
# ------------------------------------------------------------------------------

# Rectangles of a contact stack from one layer to another, li to m5, as
# {layer x1 y1 x2 y2}. The cut is the box less the inset on each side, but
# no smaller than the largest minimum cut on the way, and each metal
# overhangs it by the enclosure.
proc stack_shapes {x1 y1 x2 y2 from to {enclosure 0.06} {inset 0}} {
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
    set hx [expr {max(($x2 - $x1) / 2.0 - $inset, $need / 2.0)}]
    set hy [expr {max(($y2 - $y1) / 2.0 - $inset, $need / 2.0)}]

    # metal3 and up kept above their 0.24 um2 minimum area
    set shapes {}
    for {set i $first} {$i <= $last} {incr i} {
        if {$i == 0} {
            set gx $hx
            set gy $hy
        } elseif {$i >= 3} {
            set gx [expr {max($hx + $enclosure, 0.25)}]
            set gy [expr {max($hy + $enclosure, 0.25)}]
        } else {
            set gx [expr {$hx + $enclosure}]
            set gy [expr {$hy + $enclosure}]
        }
        lappend shapes [list [lindex $layers $i] [expr {$xm - $gx}] [expr {$ym - $gy}] \
            [expr {$xm + $gx}] [expr {$ym + $gy}]]
    }
    for {set i $first} {$i < $last} {incr i} {
        lappend shapes [list [lindex $cuts $i] [expr {$xm - $hx}] [expr {$ym - $hy}] \
            [expr {$xm + $hx}] [expr {$ym + $hy}]]
    }
    return $shapes
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

# Port label over the whole of the box
proc label_port {name layer} {
    label $name center $layer
    port make
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label_port $name $layer
}

# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

# Kit generator cell at the origin, left selected
proc generate {name device args} {
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
}

# Definition of a kit generator cell, with no instance left behind
proc definition {name device args} {
    generate $name $device {*}$args
    set cell [instance list celldef $name]
    delete
    select clear
    return $cell
}

# Lower-left corner of the selection to x y
proc move_to {x y} {
    move to [snap $x]um [snap $y]um
}

# Defines rect, stack and strap_strips in the calling block's namespace, with x given from
# the block's centre line, its variable centre
proc centred_shapes {} {
    uplevel 1 {
        proc rect {layer x1 y1 x2 y2} {
            variable centre
            helpers::rect $layer [expr {$x1 + $centre}] $y1 [expr {$x2 + $centre}] $y2
        }
        proc stack {x1 y1 x2 y2 from to} {
            foreach shape [helpers::stack_shapes $x1 $y1 $x2 $y2 $from $to] {
                rect {*}$shape
            }
        }
        # Metal 1 to metal 2 on each diffusion strip of a device, over the
        # span of the even strips' strap and then of the odd strips' one
        proc strap_strips {strips even odd} {
            set k 0
            foreach s $strips {
                set span [expr {$k % 2 ? $odd : $even}]
                stack [expr {$s - 0.13}] [lindex $span 0] [expr {$s + 0.13}] [lindex $span 1] m1 m2
                incr k
            }
        }
    }
}

}

# Draws a block whose namespace holds a draw procedure into its own cell,
# and returns the block's width and height
proc draw_namespace_cell {name} {
    load $name -silent
    set size [${name}::draw]
    select clear
    box 0 0 0 0
    return $size
}
