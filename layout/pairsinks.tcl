# ==============================================================================
# pairsinks.tcl  Common-gate pair, coupling capacitors and sinks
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

namespace import ::helpers::snap

proc size_of {table name} {
    variable $table
    set columns [expr {$table eq "devices" ? 4 : 3}]
    set i [lsearch -exact [set $table] $name]
    return [lrange [set $table] [expr {$i + 1}] [expr {$i + $columns - 1}]]
}

# Shapes are given from the centre line
helpers::centred_shapes

# Fingers and finger width of each of a cascode's two groups a side: an odd
# nf is drawn as nf half-width fingers a group, an even nf as nf/2 full ones
proc cascode_groups {nf w} {
    if {$nf % 2} {
        return [list $nf [expr {double($w) / (2 * $nf)}]]
    }
    return [list [expr {$nf / 2}] [expr {double($w) / $nf}]]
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
    helpers::label_port $name $layer
}

# Place a generated device with its bounding box's lower-left corner at x y
proc place {name device flip x y args} {
    variable centre
    helpers::generate $name $device {*}$args
    foreach step $flip {$step}
    helpers::move_to [expr {$x + $centre}] $y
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
    strap_strips $strips $source_y $drain_y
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
    lassign [cascode_groups $mhc_nf $mhc_w] hc_nf hc_w
    lassign [cascode_groups $mlc_nf $mlc_w] lc_nf lc_w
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
    return [draw_namespace_cell pairsinks]
}
